# ----------------------------------------------------------------------
# test_paper.py     Table I parser and the IC recompute
# ----------------------------------------------------------------------

import pytest

from paperpad import cli, kits, paper, tables

TEXT = paper.read_text()


def edited(old, new):
    assert old in TEXT
    return TEXT.replace(old, new, 1)


# ----------------------------------------------------------------------
# Parser
# ----------------------------------------------------------------------

def test_table_one_holds_every_device():
    sizes = paper.table_one(TEXT)
    assert len(sizes) == 14
    assert sizes["MN1"] == (0.2, 0.18) and sizes["MN4"] == (17.0, 0.18) and sizes["MN9"] == (10.0, 0.18)


def test_section_four_currents_and_claims():
    currents, claims = paper.section_four(TEXT)
    assert currents == pytest.approx({"arm": 100e-9, "tail": 200e-9, "stage2": 4e-6, "output": 10e-6})
    assert claims == (12.0, 0.005)


def test_missing_row_fails():
    text = edited("MN 8\t5 μ\t0.18 μ\n", "")
    with pytest.raises(paper.PaperError, match="Table I has no row for MN8"):
        paper.table_one(text)


def test_garbled_width_fails():
    with pytest.raises(paper.PaperError, match=r"Table I, MN7: W '3l μ' is not a number and a unit"):
        paper.table_one(edited("MN 7\t31 μ", "MN 7\t3l μ"))


@pytest.mark.parametrize("unit", ["n", "mm", "mil"])
def test_unit_other_than_um_fails(unit):
    with pytest.raises(paper.PaperError, match=f"Table I, MN9: L '0.18 {unit}' is not in um"):
        paper.table_one(edited("MN 9\t10 μ\t0.18 μ", f"MN 9\t10 μ\t0.18 {unit}"))


def test_row_with_a_cell_too_few_fails():
    with pytest.raises(paper.PaperError, match="has 2 cells, not 3"):
        paper.table_one(edited("MN 9\t10 μ\t0.18 μ", "MN 9\t10 μ"))


def test_missing_current_fails():
    with pytest.raises(paper.PaperError, match="the stage2 current is not stated"):
        paper.section_four(edited("was kept at 4 μ A", "was kept near 4 μ A"))


def test_missing_paper_fails(tmp_path):
    with pytest.raises(paper.PaperError, match="the copy of the paper is missing"):
        paper.read_text(tmp_path / "paper.txt")


def test_rows_in_another_order_give_the_same_result():
    kit = kits.get("sky130")
    start = TEXT.index("MN 1, MN 3")
    end = TEXT.index("SECOND GAIN STAGE")
    block = TEXT[start:end].splitlines(keepends=True)
    shuffled = TEXT[:start] + "".join(reversed(block)) + TEXT[end:]
    assert shuffled != TEXT
    first = {row.device: row for row in paper.recompute(kit, TEXT)}
    second = {row.device: row for row in paper.recompute(kit, shuffled)}
    assert first == second


# ----------------------------------------------------------------------
# Recompute
# ----------------------------------------------------------------------

def test_mn1_on_sky130_against_a_hand_calculation():
    # I0 of the nfet at L 0.18 um, the 0.42 um finger, VDS 0.9 V and VSB 0 from the
    # summary, then IC = 100 nA / (I0 x 0.2 / 0.18).
    kit = kits.get("sky130")
    summary = tables.load(kit).summary
    row = summary[(summary["device"] == kit.nmos) & (summary["corner"] == "tt") & (summary["l_um"] == 0.18)
                  & (summary["w_um"] == 0.42) & (summary["vds"] == 0.9) & (summary["vsb"] == 0)]
    assert len(row) == 1
    hand = 100e-9 / (float(row["i0_a"].iloc[0]) * 0.2 / 0.18)
    found = {entry.device: entry for entry in paper.recompute(kit, TEXT)}["MN1"]
    assert found.ic == pytest.approx(hand, rel=1e-6)
    assert found.ratio == pytest.approx(hand / 12, rel=1e-6)
    assert found.note == "W under the kit's minimum 0.42 um"


@pytest.mark.parametrize("values", [[0.15, 0.18], [0.18, 0.15]])
def test_nearest_length_in_either_order(values):
    assert paper.nearest(values, 0.17) == 0.18
    assert paper.nearest(values, 0.16) == 0.15


def test_width_at_the_minimum_is_not_flagged():
    rows = {row.device: row for row in paper.recompute(kits.get("sg13g2"), TEXT)}
    assert rows["MP5"].width == 0.3 and rows["MP5"].note == ""
    assert rows["MP2"].note == "W under the kit's minimum 0.3 um"


def test_command_prints_both_kits(capsys):
    assert cli.main(["paper", "--kit", "sky130", "sg13g2"]) == 0
    out = capsys.readouterr().out
    assert "sky130: Table I" in out and "sg13g2: Table I" in out and out.count("MN9") == 2


def test_wrong_kit_fails(capsys):
    assert cli.main(["paper", "--kit", "nokit"]) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_committed_report_is_the_one_the_command_gives():
    path = kits.ROOT / "doc" / "paper_recompute.rst"
    assert path.read_text() == paper.document(["sky130", "sg13g2"])


def test_the_form_of_each_kit_is_read_from_its_design_file(monkeypatch):
    assert paper.form_sentence("sky130") == ("On SKY130 (form pmos-input) the design turns the paper's polarity over so "
                                             "that the input pair is PMOS, and keeps the paper's NMOS stage-2 driver.")
    assert paper.form_sentence("sg13g2").endswith("the stage-2 driver is PMOS, and keeps the paper's NMOS input pair.")
    monkeypatch.setattr(paper.size, "load", lambda path: {"form": "pmos-input"})
    assert "so that the input pair is PMOS" in paper.form_sentence("sg13g2")


def test_a_missing_or_garbled_design_file_fails(tmp_path, monkeypatch):
    from paperpad import size
    monkeypatch.setattr(kits, "ROOT", tmp_path)
    with pytest.raises(size.DesignError, match="missing"):
        paper.form_sentence("sg13g2")
    (tmp_path / "designs").mkdir()
    (tmp_path / "designs" / "opamp_sg13g2.toml").write_text('kit = "sg13g2"\ncell = "opamp"\nform = "both"\n')
    with pytest.raises(size.DesignError, match="form"):
        paper.form_sentence("sg13g2")
