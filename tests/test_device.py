import math
from pathlib import Path

import numpy as np
import pytest

from imad import corners, device, spice
from imad.device import DeviceError, Row, crossing, failures

CASES = Path(__file__).parent / "cases"
SLOPE = 0.08  # V a decade of the made-up curve


def exponential(volts, start=1e-9):
    return start * 10 ** (np.asarray(volts) / SLOPE)


def row(label, target, shift, nmos=0.0):
    return Row(label, target, shift, nmos, 0.45 + shift, 0.45 + nmos)


class CaseRun:
    def __init__(self, folder, kit):
        self.folder = folder
        self.kit = kit
        self.id = "test"
        self.steps = []

    def account(self, label, results):
        self.steps.append((label, len(results)))


# CROSSING
def test_crossing_between_points():
    volts = np.arange(0, 0.5001, 0.0005)
    target = 1e-9 * 10 ** (0.30123 / SLOPE)
    assert crossing(volts, exponential(volts), target) == pytest.approx(0.30123, abs=1e-9)


def test_crossing_of_a_falling_curve_with_negative_current():
    volts = np.arange(0, 0.5001, 0.0005)
    currents = -exponential(0.5 - volts)
    target = 1e-9 * 10 ** (0.21007 / SLOPE)
    assert crossing(volts, currents, target) == pytest.approx(0.5 - 0.21007, abs=1e-9)


def test_crossing_in_the_last_interval():
    volts = np.array([0.0, 0.2, 0.4, 0.4008])
    currents = np.array([1e-9, 2e-9, 4e-9, 6e-9])
    expected = 0.4 + 0.0008 * math.log(5 / 4) / math.log(6 / 4)
    assert crossing(volts, currents, 5e-9, step_limit=0.2) == pytest.approx(expected, abs=1e-12)


def test_crossing_on_a_point():
    volts = np.array([0.0, 0.0005, 0.001])
    assert crossing(volts, np.array([1e-9, 2e-9, 3e-9]), 2e-9) == pytest.approx(0.0005, abs=1e-12)


def test_no_crossing_fails():
    volts = np.arange(0, 0.5001, 0.0005)
    with pytest.raises(DeviceError, match="never crosses"):
        crossing(volts, exponential(volts), 1.0)
    with pytest.raises(DeviceError, match="never crosses"):
        crossing(volts, exponential(volts), 1e-12)


def test_two_crossings_fail():
    volts = np.arange(0, 0.01, 0.0005)
    currents = np.where((volts > 0.003) & (volts < 0.006), 5e-9, 1e-9)
    with pytest.raises(DeviceError, match="2 times"):
        crossing(volts, currents, 2e-9)


def test_step_just_past_the_limit_fails():
    currents = np.array([1e-9, 4e-9])
    assert crossing(np.array([0.1, 0.101]), currents, 2e-9) == pytest.approx(0.1005, abs=1e-12)
    with pytest.raises(DeviceError, match="coarser than 1 mV"):
        crossing(np.array([0.1, 0.101001]), currents, 2e-9)


@pytest.mark.parametrize("volts, currents, message", [
    ([0.0, 0.0005, 0.001], [1e-9, math.nan, 3e-9], "not a number"),
    ([0.0, 0.0005], [1e-9, 2e-9, 3e-9], "not a curve"),
    ([0.0], [1e-9], "not a curve"),
    ([0.0, 0.001, 0.0005], [1e-9, 2e-9, 3e-9], "do not rise"),
    ([0.0, 0.0005, 0.001], [0.0, 2e-9, 3e-9], "zero current"),
])
def test_garbled_sweeps_fail(volts, currents, message):
    with pytest.raises(DeviceError, match=message):
        crossing(np.array(volts), np.array(currents), 1.5e-9)


# DECISION
def test_pmos_errors_just_past_the_bound_in_both_orders():
    inside, outside = row("inside", 0.05, 0.05049), row("outside", 0.1, 0.10051)
    for rows in ([inside, outside], [outside, inside]):
        [message] = failures(rows)
        assert message.startswith("outside: pMOS Vt shift 100.510 mV against the target 100.000 mV")
    [message] = failures([row("low", 0.05, 0.04949), row("inside", 0.05, 0.04951)])
    assert message.startswith("low: pMOS Vt shift 49.490 mV")


def test_nmos_changes_just_past_the_bound_in_both_orders():
    inside, outside = row("inside", 0.05, 0.05, 0.000099), row("outside", 0.05, 0.05, -0.000101)
    for rows in ([inside, outside], [outside, inside]):
        assert failures(rows) == ["outside: nMOS Vt moved -0.101 mV from fresh (bound 0.1 mV)"]


def test_every_failing_row_is_named():
    messages = failures([row("a", 0.05, 0.0, -0.05), row("b", 0.1, -0.1)])
    assert [message.split(":")[0] for message in messages] == ["a", "a", "b"]
    assert "nMOS Vt moved" in messages[1] and "pMOS Vt shift" in messages[2]


def test_non_finite_measurement_fails():
    assert failures([row("a", 0.05, math.nan)])


def test_report_table(tmp_path):
    rows = [row("fresh", 0.0, 0.0), row("forced 50 mV", 0.05, 0.0502), row("s_max", 0.23, 0.2306)]
    path = device.report(rows, corners.corner("slow_1p08V_125C"), "r1", tmp_path / "device.md")
    table = [line for line in path.read_text().splitlines() if line.startswith("| ")]
    assert table[1:] == ["| forced 50 mV | 50.000 | 50.200 | +0.200 | +0.0000 | pass |",
                         "| s_max | 230.000 | 230.600 | +0.600 | +0.0000 | fail |"]
    assert "run r1" in path.read_text()


# INPUTS
def test_shift_from_the_table():
    assert device.read_shift(CASES / "device_shifts.csv") == pytest.approx(0.16525)


@pytest.mark.parametrize("name, message", [
    ("device_shifts_garbled.csv", "shift_mV of sg13g2_inv_1 XP0 is '16S.25'"),
    ("device_shifts_no_column.csv", "lacks the columns shift_mV"),
    ("device_shifts_twice.csv", "2 rows for sg13g2_inv_1 XP0"),
    ("device_shifts_negative.csv", "not a shift in volts"),
    ("device_shifts_absent.csv", "cannot read"),
])
def test_bad_shift_tables_fail(name, message):
    with pytest.raises(DeviceError, match=message):
        device.read_shift(CASES / name)


def test_sweep_file():
    volts, currents = device.read_sweep(CASES / "device_sweep.dat", 3)
    assert list(volts) == [0.0, 0.0002, 0.0004]
    assert currents[2] == pytest.approx(-1.775375303094e-05)


@pytest.mark.parametrize("name, count, message", [
    ("device_sweep.dat", 4, "3 rows of 2 columns, the deck reported 4 points"),
    ("device_sweep_garbled.dat", 2, "cannot read sweep"),
    ("device_sweep_absent.dat", 2, "cannot read sweep"),
])
def test_bad_sweep_files_fail(name, count, message):
    with pytest.raises(DeviceError, match=message):
        device.read_sweep(CASES / name, count)


def test_aged_corner_of_a_profile():
    assert device.aged_corner("slow_1p08V_125C", "worst10y") == "slow_1p08V_125C_worst10y"
    with pytest.raises(DeviceError, match="0 aged corners"):
        device.aged_corner("slow_1p08V_125C", "typ10y")
    with pytest.raises(DeviceError, match="is an aged corner"):
        device.aged_corner("slow_1p08V_125C_worst10y", "worst10y")


def test_aspect_of_the_inverter(kit):
    text, _ = kit.subcircuit("sg13g2_inv_1")
    assert device.aspect(text, "XP0") == pytest.approx(1.12 / 0.13)
    assert device.aspect(text, "XN0") == pytest.approx(0.74 / 0.13)
    with pytest.raises(DeviceError, match="no instance XP9"):
        device.aspect(text, "XP9")
    with pytest.raises(DeviceError, match="unreadable SPICE number"):
        device.aspect(text.replace("w=1.12u", "w=1.12q"), "XP0")


@pytest.mark.parametrize("computed, s_max, message", [
    (-0.001, 0.23, "computed shift is -0.001"),
    (None, 0.23, "computed shift is None"),
    (0.1, math.nan, "s_max is nan"),
    (0.2301, 0.23, "past s_max"),
])
def test_bad_shifts_fail_before_any_run(kit, tmp_path, computed, s_max, message):
    with pytest.raises(DeviceError, match=message):
        device.check_device(CaseRun(tmp_path, kit), corners.corner("slow_1p08V_125C"), computed, s_max)
    assert not (tmp_path / "device").exists()


# NGSPICE
@pytest.mark.spice
def test_forced_shift_through_the_writer(kit, ngspice, tmp_path):
    run = CaseRun(tmp_path, kit)
    rows = device.measure(run, corners.corner("slow_1p08V_125C"), [("forced 50 mV", 0.050)])
    assert not failures(rows), "\n".join(failures(rows))
    fresh, forced = rows
    assert 0.3 < fresh.pmos_vt < 0.7 and 0.3 < fresh.nmos_vt < 0.7
    assert forced.pmos_vt == pytest.approx(fresh.pmos_vt + 0.050, abs=0.5e-3)
    assert run.steps == [("device sweeps", 2)]
    deck = (tmp_path / "work").glob("worker*/idvg_forced_50_mV.sp")
    assert "set num_threads=1" in next(deck).read_text()


@pytest.mark.spice
def test_fresh_thresholds_against_a_measure_in_ngspice(kit, ngspice, tmp_path):
    # second simulation: the kit's own inverter, and ngspice's own crossing search in place of ours
    run = CaseRun(tmp_path / "product", kit)
    [fresh] = device.measure(run, corners.corner("slow_1p08V_125C"), [])
    pmos_current = 100e-9 * 1.12 / 0.13
    nmos_current = 100e-9 * 0.74 / 0.13
    text = "\n".join([
        "* fresh inverter thresholds by meas when",
        ".lib cornerMOSlv.lib mos_ss",
        ".include sg13g2_stdcell.spice",
        ".temp 125",
        "VDD VDD 0 1.08", "VSS VSS 0 0", "VY Y 0 1.03", "VA A 0 0",
        "XDUT Y A VDD VSS sg13g2_inv_1",
        ".control", "set num_threads=1",
        "dc VA 0 1.08 0.5m",
        f"meas dc pmos when i(VDD)=-{pmos_current:.6e} rise=1",
        "echo point p vt=$&pmos",
        "alter VY dc=0.05",
        "dc VA 0 1.08 0.5m",
        f"meas dc nmos when i(VSS)={nmos_current:.6e} rise=1",
        "echo point n vt=$&nmos",
        ".endc", ".end", ""])
    records = spice.run(spice.Deck("when", text, ["p", "n"], 0), tmp_path / "second", kit).records
    assert fresh.pmos_vt == pytest.approx(1.08 - records["p"]["vt"], abs=0.5e-3)
    assert fresh.nmos_vt == pytest.approx(records["n"]["vt"], abs=0.5e-3)
