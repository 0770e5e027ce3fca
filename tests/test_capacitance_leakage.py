import numpy as np
import pytest

from imad import spice
from imad.characterise import (capacitance_decks, corner_conditions, leakage_decks, leakage_power,
                               pin_capacitance, write_netlist)
from imad.corners import corner
from imad.logic import read_function


@pytest.fixture(scope="module")
def inverter(kit):
    conditions = corner_conditions(kit, corner("typ_1p20V_25C"))
    netlist, ports = write_netlist(kit, "sg13g2_inv_1")
    function = read_function(kit.verilog, kit.udp_verilog, "sg13g2_inv_1")
    return conditions, {"sg13g2_inv_1": (function, ports, netlist)}


def waveform(kit, folder, text, rows):
    """Rerun a deck's circuit once and return the columns that wrdata writes."""
    body = text.split(".control")[0]
    control = ["set num_threads=1", *rows, "echo point w done=1"]
    deck = spice.Deck("waveform", body + ".control\n" + "\n".join(control) + "\n.endc\n.end\n", ["w"], 1)
    spice.run(deck, folder, kit)
    return np.loadtxt(folder / "waveform.txt")


@pytest.mark.spice
def test_pin_capacitance_against_the_input_current(kit, inverter, tmp_path):
    conditions, cells = inverter
    [deck] = capacitance_decks(conditions, cells, {("sg13g2_inv_1", "A->Y", "rise"): [()]})
    written = pin_capacitance(conditions, spice.run(deck, tmp_path, kit))

    # second calculation: the falling swing's input current, integrated here
    tran = next(line for line in deck.text.splitlines() if line.startswith("tran "))
    data = waveform(kit, tmp_path, deck.text, ["alterparam start=1.2", "alterparam end=0", "reset", tran,
                                               "wrdata waveform.txt i(VA)"])
    time, current = data[:, 0], data[:, 1]
    charge = np.trapezoid(current[time >= 50e-12], time[time >= 50e-12])
    # about 3.7 fF; the unit is pF, so a factor of 1000 or of the supply would show
    assert written["fall_capacitance"] == pytest.approx(abs(charge) / 1.2 / 1e-12, rel=0.02)
    assert 1e-3 < written["fall_capacitance"] < 10e-3


@pytest.mark.spice
def test_leakage_against_a_settled_transient(kit, inverter, tmp_path):
    conditions, cells = inverter
    [deck] = leakage_decks(conditions, cells)
    result = spice.run(deck, tmp_path, kit)
    high = leakage_power(conditions, result.records["s1"])  # A at VDD

    # second simulation: a transient held at A = VDD, its currents read after 5 ns
    data = waveform(kit, tmp_path, deck.text, ["alterparam level_A=1.2", "reset", "tran 10p 5n",
                                               "wrdata waveform.txt i(VDD) i(VA)"])
    power = -(1.2 * data[-1, 1] + 1.2 * data[-1, 3])
    assert high == pytest.approx(power / 1e-12, rel=0.02)
    assert high > leakage_power(conditions, result.records["s0"])  # the nMOS-off state leaks less here
