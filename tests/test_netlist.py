import math
from pathlib import Path

import pytest

from imad import kit as kit_module
from imad import netlist
from imad.netlist import NetlistError, aged_subcircuit
from imad.spice import number

CASES = Path(__file__).parent / "cases"
NAND3 = "sg13g2_nand3_1"


class CaseKit:
    cell_spice = CASES / "netlist_cells.sp"

    def subcircuit(self, cell):
        return kit_module.subcircuit(self.cell_spice, cell)


def lines_of(text):
    return [line for line in text.splitlines() if line.strip()]


def test_nand3_gets_a_source_on_each_pmos_only(kit):
    shifts = {"XP0": 0.165, "XP1": 0.012, "XP2": 0.0}
    text, ports = aged_subcircuit(kit, NAND3, shifts)
    original, original_ports = kit.subcircuit(NAND3)
    assert ports == original_ports == ["Y", "A", "B", "C", "VDD", "VSS"]
    assert lines_of(text)[0] == lines_of(original)[0] == ".subckt sg13g2_nand3_1 Y A B C VDD VSS"

    sources = [line.split() for line in lines_of(text) if line.startswith("VNBTI_")]
    assert [source[0] for source in sources] == ["VNBTI_XP0", "VNBTI_XP1", "VNBTI_XP2"]
    nmos = [line for line in lines_of(text) if " sg13_lv_nmos " in line]
    assert nmos == [line for line in lines_of(original) if " sg13_lv_nmos " in line]
    assert len(nmos) == 3

    gates = {"XP0": "A", "XP1": "B", "XP2": "C"}
    for source in sources:
        name = source[0][len("VNBTI_"):]
        [device] = [line.split() for line in lines_of(text) if line.startswith(name + " ")]
        # the + node is the pMOS's own gate node, the - node the cell's net
        assert source[1:] == [f"{gates[name]}_{name}", gates[name], "DC", number(shifts[name])]
        assert device[2] == f"{gates[name]}_{name}"
        assert device[5] == "sg13_lv_pmos"


def test_source_value_as_written(kit):
    text, _ = aged_subcircuit(kit, NAND3, {"XP0": 0.1653, "XP1": 0.2, "XP2": 0.0})
    values = {line.split()[0]: float(line.split()[4]) for line in lines_of(text) if line.startswith("VNBTI_")}
    assert values == {"VNBTI_XP0": 0.1653, "VNBTI_XP1": 0.2, "VNBTI_XP2": 0.0}


def test_fresh_netlist_is_every_source_at_zero(kit):
    fresh, _ = aged_subcircuit(kit, NAND3, None)
    zero, _ = aged_subcircuit(kit, NAND3, {"XP0": 0.0, "XP1": 0.0, "XP2": 0.0})
    assert fresh == zero
    assert [line.split()[-1] for line in lines_of(fresh) if line.startswith("VNBTI_")] == ["0", "0", "0"]


@pytest.mark.parametrize("shifts, message", [
    ({"XP0": 0.1, "XP1": 0.1}, "no shift for pMOS XP2"),
    ({"XP0": 0.1, "XP1": 0.1, "XP2": 0.1, "XN0": 0.1}, "XN0, which is not a pMOS"),
    ({"XP0": 0.1, "XP1": -1e-6, "XP2": 0.1}, "never negative"),
    ({"XP0": 0.1, "XP1": math.nan, "XP2": 0.1}, "not a number"),
    ({"XP0": 0.1, "XP1": "0.1", "XP2": 0.1}, "not a number"),
])
def test_bad_shifts_fail(kit, shifts, message):
    with pytest.raises(NetlistError, match=message):
        aged_subcircuit(kit, NAND3, shifts)


def test_zero_shift_is_accepted(kit):
    text, _ = aged_subcircuit(kit, "sg13g2_inv_1", {"XP0": 0.0})
    assert "VNBTI_XP0 A_XP0 A DC 0" in text


@pytest.mark.parametrize("cell, message", [
    ("case_garbled", "XP0 has 3 terminals"),
    ("case_collision", "A_XP0 of XP0 is already a net"),
    ("case_element", "not a subcircuit instance"),
])
def test_bad_subcircuits_fail(cell, message):
    shifts = {"XP0": 0.05, "XP1": 0.05} if cell == "case_collision" else {"XP0": 0.05}
    with pytest.raises(NetlistError, match=message):
        aged_subcircuit(CaseKit(), cell, shifts)


def test_written_netlist(kit, tmp_path, monkeypatch):
    monkeypatch.setattr(netlist, "BUILD", tmp_path)
    path, ports = netlist.write_netlist(kit, "slow_1p08V_125C_worst10y", "sg13g2_inv_1", {"XP0": 0.165})
    assert path == tmp_path / "slow_1p08V_125C_worst10y" / "netlists" / "sg13g2_inv_1.sp"
    assert ports == ["Y", "A", "VDD", "VSS"]
    text = path.read_text()
    assert text.startswith("* imad.netlist: sg13g2_inv_1 ")
    assert lines_of(text)[1:] == lines_of(aged_subcircuit(kit, "sg13g2_inv_1", {"XP0": 0.165})[0])


@pytest.mark.parametrize("text, expected", [("1.12u", 1.12e-6), ("130.00n", 130e-9), ("2meg", 2e6),
                                            ("3.808e-13", 3.808e-13), ("1", 1.0)])
def test_spice_numbers(text, expected):
    assert netlist.value(text) == pytest.approx(expected)


@pytest.mark.parametrize("text", ["1.12q", "u", "", "1.1.2n"])
def test_garbled_spice_numbers_fail(text):
    with pytest.raises(NetlistError):
        netlist.value(text)
