# ----------------------------------------------------------------------
# test_couplings.py     Coupling reader on a netlist of known capacitors
# ----------------------------------------------------------------------

import math

import pytest

from paperpad import couplings, kits, spice

CASE = kits.ROOT / "tests" / "cases" / "couplings_small.spice"

KNOWN = {("inp", "n1"): 9.0, ("inp", "n2"): 0.0, ("inn", "n1"): 0.77, ("inn", "n2"): 0.0,
         ("out", "ibias"): 20.0, ("out", "nb"): 0.12, ("out", "d1"): 0.0}


def test_known_couplings_are_summed_over_their_capacitors():
    rows = couplings.table(CASE)
    assert [(first, second) for first, second, _ in rows] == list(couplings.PAIRS)
    for first, second, femtofarads in rows:
        assert femtofarads == pytest.approx(KNOWN[(first, second)], abs=1e-9)


def test_pair_order_does_not_change_a_coupling():
    forward = couplings.table(CASE, pairs=(("inp", "n1"), ("n2", "out")))
    backward = couplings.table(CASE, pairs=(("n1", "inp"), ("out", "n2")))
    assert [row[2] for row in forward] == pytest.approx([9.0, 7.0])
    assert [row[2] for row in backward] == pytest.approx([9.0, 7.0])


def test_capacitor_outside_the_cell_and_from_a_net_to_itself_are_left_out():
    _, found = couplings.read(CASE)
    assert found[("inp", "n1")] == pytest.approx(9e-15)
    assert ("n1", "n1") not in found


def test_couplings_agree_with_ngspice_on_the_same_netlist(tmp_path):
    """ngspice drives inp and out of two copies of the cell with 1 V at 1 GHz and gives the
    current into n1 (across its 1 Ohm to vss) and into ibias; C = I / (2 pi f). The case's
    capacitor outside the cell joins two nets of the deck's top level, which are tied down."""
    kit = kits.get("sky130")
    deck = "\n".join([
        "* coupling of the small case by ngspice",
        f".include {CASE}",
        "X1 a1 0 0 0 0 0 opamp",
        "Va a1 0 dc 0 ac 1",
        "X2 0 0 b3 b4 0 0 opamp",
        "Vb b3 0 dc 0 ac 1",
        "Vibias b4 0 0",
        "Rinp inp 0 1",
        "Rn1 n1 0 1",
        ".control",
        "ac lin 1 1e9 1e9",
        "let c_inp_n1 = abs(v(x1.n1)) / (2 * pi * 1e9)",
        "let c_out_ibias = abs(i(vibias)) / (2 * pi * 1e9)",
        "print c_inp_n1 c_out_ibias",
        ".endc",
        ".end", ""])
    found = spice.values(spice.run(kit, deck, tmp_path))
    rows = {(first, second): femtofarads for first, second, femtofarads in couplings.table(CASE)}
    assert found["c_inp_n1"] * 1e15 == pytest.approx(rows[("inp", "n1")], rel=1e-3)
    assert found["c_out_ibias"] * 1e15 == pytest.approx(rows[("out", "ibias")], rel=1e-3)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(couplings.CouplingError, match="missing"):
        couplings.table(tmp_path / "opamp.spice")


@pytest.mark.parametrize("line", ["C9 inp n1 five", "C9 inp n1", "C9 inp n1 -2f", "C9 inp n1 nan"])
def test_garbled_capacitor_fails(tmp_path, line):
    path = tmp_path / "opamp.spice"
    path.write_text(CASE.read_text().replace("C6 inn n1 0.77f", line))
    with pytest.raises(couplings.CouplingError):
        couplings.table(path)


def test_net_that_the_netlist_lacks_fails(tmp_path):
    path = tmp_path / "opamp.spice"
    path.write_text(CASE.read_text().replace("R4 d1 vss 1\n", ""))
    with pytest.raises(couplings.CouplingError, match="no net d1"):
        couplings.table(path)


@pytest.mark.parametrize("cut", [".subckt opamp inp inn out ibias vdd vss\n", ".ends opamp\n"])
def test_netlist_without_a_whole_cell_fails(tmp_path, cut):
    path = tmp_path / "opamp.spice"
    path.write_text(CASE.read_text().replace(cut, ""))
    with pytest.raises(couplings.CouplingError):
        couplings.table(path)


@pytest.mark.parametrize("text, farads", [("2.06911e-14", 2.06911e-14), ("1.5fF", 1.5e-15), ("0.02p", 2e-14),
                                          ("1meg", 1e6), ("3", 3.0)])
def test_values_with_their_scale(text, farads):
    assert math.isclose(couplings.value(text, "here"), farads, rel_tol=1e-12)
