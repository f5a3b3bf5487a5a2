# ----------------------------------------------------------------------
# test_study.py     First-stage current study
# ----------------------------------------------------------------------

import pytest

from paperpad import kits, size, study

DESIGN = kits.ROOT / "designs" / "opamp_sg13g2.toml"


def test_scaling_sets_each_side_and_twice_the_tail_and_keeps_every_ic():
    design = size.load(DESIGN)
    found = study.scaled(design["intents"], design["form"], 50e-9)
    sides, tail = study.FIRST_STAGE[design["form"]]
    for name in sides:
        assert found[name].current == pytest.approx(50e-9)
    assert found[tail].current == pytest.approx(100e-9)
    for name, intent in design["intents"].items():
        assert found[name].ic == intent.ic
        if name not in (*sides, tail):
            assert found[name] == intent


@pytest.mark.parametrize("current", [0, -1e-9, float("nan"), "50"])
def test_garbled_current_fails(current):
    design = size.load(DESIGN)
    with pytest.raises(study.StudyError):
        study.scaled(design["intents"], design["form"], current)


def test_unknown_form_and_missing_device_fail():
    design = size.load(DESIGN)
    with pytest.raises(study.StudyError, match="form"):
        study.scaled(design["intents"], "nokit-input", 10e-9)
    intents = dict(design["intents"])
    del intents["MN5"]
    with pytest.raises(study.StudyError, match="MN5"):
        study.scaled(intents, design["form"], 10e-9)


@pytest.mark.parametrize("text", ["8.5,25", "8.5,x,50", "8.5,-25,50", ""])
def test_fewer_than_three_or_garbled_currents_fail(text):
    with pytest.raises(study.StudyError):
        study.parse_currents(text)


def test_currents_are_read_in_order():
    assert study.parse_currents("100, 8.5,25") == [100.0, 8.5, 25.0]


def test_missing_corner_fails():
    with pytest.raises(study.StudyError, match="nokit_hot"):
        study.corners_of(kits.get("sg13g2"), ("tt", "nokit_hot"))
