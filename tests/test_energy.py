import numpy as np
import pytest

from imad import logic, spice
from imad.characterise import corner_conditions, edge_decks, energy_table, write_netlist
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
        f"alterparam ramp={point['ramp']}",
        f"alterparam load={point['load']}",
        "reset",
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
@pytest.mark.parametrize("input_edge", ["fall", "rise"])
def test_inverter_energy_against_supply_current(kit, inverter, tmp_path, input_edge):
    conditions, netlist, ports, arc = inverter
    [deck] = edge_decks("energy.sp.j2", conditions, "sg13g2_inv_1", ports, netlist, arc, (), input_edge,
                        [("p0_0", SLEW, LOAD)], {"kind": "energy"})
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
