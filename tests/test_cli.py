# ----------------------------------------------------------------------
# test_cli.py     Command-line errors
# ----------------------------------------------------------------------

import shlex
import subprocess
import tomllib

import pytest

from paperpad import cli, kits


@pytest.mark.parametrize("step", ["size", "characterise", "plot", "layout"])
def test_unknown_kit_fails_with_its_name(step, capsys):
    assert cli.main([step, "--kit", "nokit"]) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_plot_writes_a_png_for_each_device_and_corner(tmp_path, capsys):
    assert cli.main(["plot", "--kit", "sg13g2", "--out", str(tmp_path)]) == 0
    written = sorted(path.name for path in tmp_path.glob("*.png"))
    assert len(written) == 12 and "sg13g2_sg13_lv_pmos_ff_hot.png" in written and "sg13g2_sg13_hv_nmos_tt.png" in written
    assert (tmp_path / written[0]).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_size_of_a_kit_without_a_design_fails(capsys, monkeypatch, tmp_path):
    monkeypatch.setattr(kits, "ROOT", tmp_path)
    assert cli.main(["size", "--kit", "sg13g2", "--build", str(tmp_path / "build")]) == 1
    assert "design file is missing" in capsys.readouterr().err


def test_missing_kit_argument_exits():
    with pytest.raises(SystemExit):
        cli.main(["size"])


# ----------------------------------------------------------------------
# Fault builds
# ----------------------------------------------------------------------

@pytest.mark.parametrize("kit, other", [("sky130", "sg13g2"), ("sg13g2", "sky130")])
def test_fault_builds_remake_their_own_kit_only(root, kit, other):
    configuration = tomllib.loads((root / "signoff" / f"opamp_{kit}.toml").read_text())
    assert len(configuration["fault"]) == 7
    builds = [fault[key] for fault in configuration["fault"] for key in ("build", "command") if key in fault]
    assert len(builds) == 9
    for build in builds:
        words = shlex.split(build)
        assert words[0] == "make" and f"KITS={kit}" in words
        dry = subprocess.run([*words, "-n"], cwd=root, capture_output=True, text=True, check=True).stdout
        assert f"for kit in {kit};" in dry and other not in dry
