import numpy as np
import pytest

from imad import logic, spice
from imad.characterise import corner_conditions, edge_decks, energy_table, stop_voltage, write_netlist
from imad.corners import corner

SLEW = 0.0966  # ns
LOAD = 0.0234  # pF


@pytest.fixture(scope="module")
def inverter(kit):
    conditions = corner_conditions(kit, corner("slow_1p08V_125C"))
    netlist, ports = write_netlist(kit, "sg13g2_inv_1")
    arc = logic.Arc("A", "Y", "negative_unate", "", ((),))
    return conditions, netlist, ports, arc


def supply_energy_from_waveform(kit, folder, deck_text, point):
    """Second calculation: write i(VDD) and v(Y) of the same transient and integrate them here."""
    text = deck_text.split(".control")[0] + "\n".join([
        ".control",
        "set num_threads=1",
        f"tran {point['step']} {point['stop']}",
        "wrdata supply.txt i(VDD) v(Y)",
        "echo point w done=1",
        ".endc",
        ".end",
        "",
    ])
    spice.run(spice.Deck("waveform", text, ["w"], 1), folder, kit)
    data = np.loadtxt(folder / "supply.txt")
    time, current, output = data[:, 0], data[:, 1], data[:, 3]
    start, end = 50e-12, float(point["end"])
    keep = (time >= start) & (time <= end)
    charge = -np.trapezoid(current[keep], time[keep])
    tail = keep & (time >= end - (end - start) / 4)
    leak = -np.trapezoid(current[tail], time[tail]) / (time[tail][-1] - time[tail][0])
    return 1.08 * (charge - leak * (end - start)), np.interp(end, time, output)


@pytest.mark.spice
@pytest.mark.parametrize("template", ["energy.sp.j2", "delay.sp.j2"])
@pytest.mark.parametrize("input_edge", ["fall", "rise"])
def test_inverter_energy_against_supply_current(kit, inverter, tmp_path, input_edge, template):
    """The energy deck of the aged corner and the delay deck that measures energy at the fresh corners."""
    conditions, netlist, ports, arc = inverter
    [deck] = edge_decks(template, conditions, "sg13g2_inv_1", ports, netlist, arc, (), input_edge,
                        [("p0_0", SLEW, LOAD)], {"kind": "energy"}, energy={"p0_0"})
    result = spice.run(deck, tmp_path, kit)
    load = LOAD * 1e-12
    table = energy_table(conditions, result.records, [SLEW], [LOAD], arc.output_edge(input_edge))
    written = table["values"][0][0]

    point = {"ramp": spice.number(conditions.ramp(SLEW, input_edge)), "load": spice.number(load)}
    for line in deck.text.splitlines():
        if line.startswith("tran "):
            point["step"], point["stop"] = line.split()[1:3]
        if "meas tran final avg" in line:
            point["end"] = line.split("to=")[1]
    supplied, settled = supply_energy_from_waveform(kit, tmp_path, deck.text, point)

    if arc.output_edge(input_edge) == "rise":
        assert settled > 0.99 * 1.08
        expected = supplied - load * 1.08 ** 2
    else:
        assert settled < 0.01 * 1.08
        expected = supplied
    # the kit's units are 1 V and 1 pF, so the table holds pJ; the load's CV^2 is 27.3 fJ, and a wrong edge,
    # a halved term or a unit off by the supply misses by far more than 2 %
    assert written == pytest.approx(expected * 1e12, rel=0.02, abs=0.02e-3)
    assert abs(written) < 0.5 * load * 1.08 ** 2 * 1e12


def test_delay_deck_measures_energy_only_at_power_points(inverter):
    conditions, netlist, ports, arc = inverter
    [deck] = edge_decks("delay.sp.j2", conditions, "sg13g2_inv_1", ports, netlist, arc, (), "rise",
                        [("p0_0", SLEW, LOAD), ("p0_1", SLEW, 2 * LOAD)], {"kind": "delay"}, energy={"p0_1"})
    first, second = deck.text.split("echo point p0_0")
    assert "integ i(VDD)" not in first and "integ i(VDD)" in second
    assert "echo point p0_1 delay=$&delay slew=$&slew charge=$&charge" in deck.text


@pytest.mark.spice
@pytest.mark.parametrize("input_edge", ["fall", "rise"])
def test_delay_transient_that_stops_early_measures_the_same(kit, inverter, tmp_path, input_edge):
    """Second simulation: a point run to the settled end of its window (it also measures energy) and the same
    point stopped once the output has passed its thresholds give the same delay and slew."""
    conditions, netlist, ports, arc = inverter
    results = {}
    for energy in ({"p0_0"}, set()):
        [deck] = edge_decks("delay.sp.j2", conditions, "sg13g2_inv_1", ports, netlist, arc, (), input_edge,
                            [("p0_0", 1.263, LOAD)], {"kind": "delay"}, energy=energy)
        assert ("stop when" in deck.text) == (not energy)
        results[bool(energy)] = spice.run(deck, tmp_path, kit).records["p0_0"]
    for key in ("delay", "slew"):
        assert results[False][key] == pytest.approx(results[True][key], rel=1e-9)


@pytest.mark.spice
def test_a_negative_delay_is_measured_before_the_transient_stops(kit, tmp_path):
    """sg13g2_a21oi_2 B1 rising with A1 and A2 low at typ_1p20V_25C, every pMOS 230 mV weaker, 2.5074 ns and
    1 fF: its output has passed 10 % of VDD while B1 is still below its 50 % threshold. A transient that stopped on
    the output alone lost the delay's trigger; the same point run to the end gives the same negative delay."""
    from imad.netlist import netlist_text

    conditions = corner_conditions(kit, corner("typ_1p20V_25C"))
    text, ports = netlist_text(kit, "sg13g2_a21oi_2", {"XP0": 0.23, "XP1": 0.23, "XP2": 0.23})
    netlist = tmp_path / "aged.sp"
    netlist.write_text(text)
    arc = logic.Arc("B1", "Y", "negative_unate", "!A1&!A2", ((("A1", 0), ("A2", 0)),))
    results = {}
    for energy in ({"p0_0"}, set()):
        [deck] = edge_decks("delay.sp.j2", conditions, "sg13g2_a21oi_2", ports, netlist, arc, arc.states[0], "rise",
                            [("p0_0", 2.5074, 0.001)], {"kind": "delay"}, energy=energy)
        results[bool(energy)] = spice.run(deck, tmp_path, kit).records["p0_0"]
    assert results[False]["delay"] < 0
    for key in ("delay", "slew"):
        assert results[False][key] == pytest.approx(results[True][key], rel=1e-9)


def test_stop_level_lies_past_every_measured_threshold(inverter):
    conditions = inverter[0]
    # slow_1p08V_125C: delay at 50 %, slew from 20 to 80 %, so the stop lies at 90 % rising and 10 % falling
    assert stop_voltage(conditions, "rise") == pytest.approx(0.9 * 1.08)
    assert stop_voltage(conditions, "fall") == pytest.approx(0.1 * 1.08)


def test_input_ramp_has_a_vertex_at_every_tenth(inverter):
    conditions, netlist, ports, arc = inverter
    [deck] = edge_decks("delay.sp.j2", conditions, "sg13g2_inv_1", ports, netlist, arc, (), "fall",
                        [("p0_0", SLEW, LOAD)], {"kind": "delay"})
    [line] = [line for line in deck.text.splitlines() if line.startswith("VA ")]
    # a falling input from 1.08 V over 161 ps from 50 ps: 0.972 V after a tenth of the ramp, 0.54 V at half,
    # 0 V at its end
    assert line.startswith("VA A 0 PWL(0 1.08 5e-11 1.08 6.61e-11 0.972 ")
    assert " 1.305e-10 0.54 " in line and line.endswith(" 2.11e-10 0)")
    assert len(line.split("PWL(")[1].split()) == 2 * 12
    [alter] = [line for line in deck.text.splitlines() if line.startswith("alter @VA[pwl]")]
    assert alter == "alter @VA[pwl] = [ " + line.split("PWL(")[1].rstrip(")") + " ]"
