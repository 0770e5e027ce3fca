import csv
import math
import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

from imad import jobs
from imad.netlist import NetlistError, instances, netlist_text
from imad.paths import BUILD
from imad.spice import Deck, number, render

CELL = "sg13g2_inv_1"
PORTS = ["Y", "A", "VDD", "VSS"]
PMOS_INSTANCE = "XP0"
NMOS_INSTANCE = "XN0"
CURRENT_PER_SQUARE = 100e-9  # constant-current Vt criterion, times W/L
DRAIN_VOLTS = 0.05
STEP = 0.2e-3  # sweep step of the input
STEP_LIMIT = 1e-3
PMOS_TOLERANCE = 0.5e-3
NMOS_TOLERANCE = 0.1e-3
FORCED = (0.010, 0.050, 0.100)


class DeviceError(Exception):
    pass


class Row(NamedTuple):
    label: str
    target: float  # V
    pmos_shift: float  # measured |Vt| change of the pMOS, V
    nmos_change: float  # measured Vt change of the nMOS, V
    pmos_vt: float
    nmos_vt: float


# CROSSING
def crossing(volts, currents, target, step_limit=STEP_LIMIT):
    """Input voltage where |current| passes target, linear in log|current| between sweep points."""
    volts = np.asarray(volts, dtype=float)
    currents = np.abs(np.asarray(currents, dtype=float))
    if volts.ndim != 1 or volts.shape != currents.shape or len(volts) < 2:
        raise DeviceError(f"sweep of {volts.shape} voltages and {currents.shape} currents is not a curve")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(currents))):
        raise DeviceError("sweep holds a value that is not a number")
    if not np.all(np.diff(volts) > 0):
        raise DeviceError("sweep voltages do not rise from point to point")
    if not (math.isfinite(target) and target > 0):
        raise DeviceError(f"target current {target} A is not positive")
    if np.any(currents <= 0):
        raise DeviceError("sweep holds a zero current, which has no logarithm")

    above = currents >= target
    changes = np.flatnonzero(above[1:] != above[:-1])
    if len(changes) == 0:
        raise DeviceError(f"|Id| never crosses {target:.4g} A between {volts[0]:.4g} and {volts[-1]:.4g} V "
                          f"(from {currents.min():.4g} to {currents.max():.4g} A)")
    if len(changes) > 1:
        places = ", ".join(f"{volts[index]:.4f}" for index in changes[:5])
        raise DeviceError(f"|Id| crosses {target:.4g} A {len(changes)} times (near {places} V)")
    index = changes[0]
    width = volts[index + 1] - volts[index]
    if width > step_limit * (1 + 1e-9):
        raise DeviceError(f"sweep step {width * 1e3:.4g} mV at the crossing is coarser than {step_limit * 1e3:g} mV")
    low, high = np.log(currents[index]), np.log(currents[index + 1])
    return float(volts[index] + (math.log(target) - low) / (high - low) * width)


# DECKS
def aspect(text, name):
    """W/L of one instance line, times its multiplier."""
    matches = [instance for instance in instances(text, CELL) if instance.name == name]
    if len(matches) != 1:
        raise DeviceError(f"{CELL} has no instance {name}")
    instance = matches[0]
    try:
        ratio = instance.parameter("w") / instance.parameter("l")
        multiplier = instance.parameter("m") if "m" in instance.parameters else 1.0
    except NetlistError as error:
        raise DeviceError(str(error)) from None
    if not (ratio > 0 and multiplier > 0):
        raise DeviceError(f"{name}: W/L {ratio} and m {multiplier} must be positive")
    return ratio * multiplier


def _case_name(label):
    return re.sub(r"\W", "_", label)


def sweep_decks(run, corner, cases):
    """One deck for each (label, shift): the pMOS sweep and the nMOS sweep of the netlist writer's inverter."""
    folder = run.folder / "device"
    folder.mkdir(parents=True, exist_ok=True)
    section = run.kit.process_section(corner.process)
    decks, files = [], {}
    for label, shift in cases:
        name = _case_name(label)
        text, ports = netlist_text(run.kit, CELL, {PMOS_INSTANCE: shift})
        if ports != PORTS:
            raise DeviceError(f"{CELL} has ports {' '.join(ports)}, the device deck drives {' '.join(PORTS)}")
        netlist = folder / f"{CELL}_{name}.sp"
        netlist.write_text(text)
        pmos_file, nmos_file = folder / f"{name}_pmos.dat", folder / f"{name}_nmos.dat"
        sweeps = [
            {"id": "pmos", "drain": number(corner.vdd - DRAIN_VOLTS), "supply": "VDD", "file": str(pmos_file)},
            {"id": "nmos", "drain": number(DRAIN_VOLTS), "supply": "VSS", "file": str(nmos_file)},
        ]
        deck = render("idvg.sp.j2", cell=CELL, label=label, corner=corner.name, section=section,
                      netlist=str(netlist), temp=number(corner.temp), vdd=number(corner.vdd),
                      pmos_drain=sweeps[0]["drain"], output="Y", input="A", ports=" ".join(ports),
                      step=number(STEP), sweeps=sweeps)
        decks.append(Deck(f"idvg_{name}", deck, ["pmos", "nmos"], 0, {"label": label}))
        files[label] = (pmos_file, nmos_file)
    return decks, files


def read_sweep(path, count):
    """Input voltage and current columns of one wrdata file; the row count must match the deck's record."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise DeviceError(f"cannot read sweep {path}: {error}") from None
    if data.shape[1] != 2 or data.shape[0] != int(count):
        raise DeviceError(f"sweep {path} has {data.shape[0]} rows of {data.shape[1]} columns, "
                          f"the deck reported {int(count)} points of 2 columns")
    return data[:, 0], data[:, 1]


def measure(run, corner, cases):
    """Rows of pMOS |Vt| shift and nMOS Vt change against the fresh netlist, for each (label, shift)."""
    if corner.aged:
        raise DeviceError(f"{corner.name} is an aged corner; the device check runs at a fresh corner")
    cases = [("fresh", 0.0)] + list(cases)
    labels = [label for label, _ in cases]
    if len(set(labels)) != len(labels):
        raise DeviceError(f"device cases repeat a label: {labels}")
    text, _ = run.kit.subcircuit(CELL)
    pmos_current = CURRENT_PER_SQUARE * aspect(text, PMOS_INSTANCE)
    nmos_current = CURRENT_PER_SQUARE * aspect(text, NMOS_INSTANCE)

    decks, files = sweep_decks(run, corner, cases)
    results = jobs.run_decks(decks, run, "device sweeps")
    thresholds = {}
    for result in results:
        label = result.tags["label"]
        pmos_file, nmos_file = files[label]
        try:
            pmos_vt = corner.vdd - crossing(*read_sweep(pmos_file, result.records["pmos"]["count"]), pmos_current)
            nmos_vt = crossing(*read_sweep(nmos_file, result.records["nmos"]["count"]), nmos_current)
        except DeviceError as error:
            raise DeviceError(f"device sweep {label}: {error}") from None
        thresholds[label] = (pmos_vt, nmos_vt)

    fresh_pmos, fresh_nmos = thresholds["fresh"]
    return [Row(label, shift, thresholds[label][0] - fresh_pmos, thresholds[label][1] - fresh_nmos,
                *thresholds[label]) for label, shift in cases]


# DECISION
def failures(rows):
    """One message for each row whose pMOS shift or nMOS Vt misses its bound."""
    messages = []
    for row in rows:
        error = row.pmos_shift - row.target
        if not abs(error) <= PMOS_TOLERANCE:
            messages.append(f"{row.label}: pMOS Vt shift {row.pmos_shift * 1e3:.3f} mV against the target "
                            f"{row.target * 1e3:.3f} mV (error {error * 1e3:+.3f} mV, "
                            f"bound {PMOS_TOLERANCE * 1e3:g} mV)")
        if not abs(row.nmos_change) <= NMOS_TOLERANCE:
            messages.append(f"{row.label}: nMOS Vt moved {row.nmos_change * 1e3:+.3f} mV from fresh "
                            f"(bound {NMOS_TOLERANCE * 1e3:g} mV)")
    return messages


def passed(row):
    return abs(row.pmos_shift - row.target) <= PMOS_TOLERANCE and abs(row.nmos_change) <= NMOS_TOLERANCE


def _millivolts(volts, digits):
    # adding 0.0 turns a rounded -0.0 into 0.0
    return f"{round(volts * 1e3, digits) + 0.0:+.{digits}f}"


def report(rows, corner, run_id, path):
    fresh = rows[0]
    lines = [
        "# Device check",
        "",
        f"{CELL} from the netlist writer at {corner.name} (run {run_id}). Constant-current Vt at 100 nA times W/L "
        f"and |Vds| = {DRAIN_VOLTS * 1e3:g} mV. Fresh pMOS |Vt| is {fresh.pmos_vt * 1e3:.2f} mV and fresh nMOS Vt "
        f"is {fresh.nmos_vt * 1e3:.2f} mV. The pMOS bound is {PMOS_TOLERANCE * 1e3:g} mV of the target and the "
        f"nMOS bound {NMOS_TOLERANCE * 1e3:g} mV of fresh.",
        "",
        "| case | target mV | pMOS shift mV | error mV | nMOS change mV | result |",
        "|---|---|---|---|---|---|",
    ]
    for row in rows[1:]:
        lines.append(f"| {row.label} | {row.target * 1e3:.3f} | {row.pmos_shift * 1e3:.3f} | "
                     f"{_millivolts(row.pmos_shift - row.target, 3)} | {_millivolts(row.nmos_change, 4)} | "
                     f"{'pass' if passed(row) else 'fail'} |")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def _volts(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise DeviceError(f"{what} is {value!r}, not a shift in volts")
    return float(value)


def check_device(run, corner, computed_shift, s_max, report_path=None):
    """Fresh, computed, forced and s_max shifts of sg13g2_inv_1 XP0; raise DeviceError on any miss."""
    computed_shift = _volts(computed_shift, "the computed shift")
    s_max = _volts(s_max, "s_max")
    if computed_shift > s_max:
        raise DeviceError(f"computed shift {computed_shift * 1e3:.3f} mV is past s_max {s_max * 1e3:.3f} mV")
    cases = [("computed", computed_shift)] + [(f"forced {shift * 1e3:g} mV", shift) for shift in FORCED]
    cases.append(("s_max", s_max))

    rows = measure(run, corner, cases)
    path = report(rows, corner, run.id, report_path or BUILD / "reports" / "device.md")
    for row in rows[1:]:
        print(f"device {row.label}: target {row.target * 1e3:.3f} mV, pMOS shift {row.pmos_shift * 1e3:.3f} mV, "
              f"nMOS change {_millivolts(row.nmos_change, 4)} mV, {'pass' if passed(row) else 'fail'}", flush=True)
    print(f"wrote {path}", flush=True)
    missed = failures(rows)
    if missed:
        raise DeviceError("device check failed:\n  " + "\n  ".join(missed))
    return rows[1:]


# COMPUTED SHIFT
def aged_corner(fresh, profile):
    from imad import corners

    fresh_corner = corners.corner(fresh)
    if fresh_corner.aged:
        raise DeviceError(f"{fresh} is an aged corner; give its fresh corner and the profile")
    matches = [entry.name for entry in corners.corners().values() if entry.fresh == fresh and entry.profile == profile]
    if len(matches) != 1:
        raise DeviceError(f"data/corners.toml has {len(matches)} aged corners of {fresh} with profile {profile}")
    return matches[0]


def read_shift(path, cell=CELL, instance=PMOS_INSTANCE):
    """shift_mV of one pMOS in a shifts.csv, in volts."""
    path = Path(path)
    try:
        with path.open(newline="") as handle:
            table = list(csv.DictReader(handle))
            columns = set(table[0]) if table else set()
    except OSError as error:
        raise DeviceError(f"cannot read {path}: {error}") from None
    needed = {"cell", "instance", "duty", "shift_mV"}
    if not needed <= columns:
        raise DeviceError(f"{path} lacks the columns {', '.join(sorted(needed - columns))}")
    rows = [row for row in table if row["cell"] == cell and row["instance"] == instance]
    if len(rows) != 1:
        raise DeviceError(f"{path} has {len(rows)} rows for {cell} {instance}")
    try:
        shift = float(rows[0]["shift_mV"]) * 1e-3
    except (TypeError, ValueError):
        raise DeviceError(f"{path}: shift_mV of {cell} {instance} is {rows[0]['shift_mV']!r}") from None
    return _volts(shift, f"shift of {cell} {instance} in {path}")


def main_device(arguments):
    from imad import corners, nbti
    from imad.run import Run

    corner = corners.corner(arguments.corner)
    aged = aged_corner(corner.name, arguments.profile)
    computed = read_shift(BUILD / aged / "shifts.csv")
    s_max = nbti.s_max(corner.name)
    run = Run(f"device --corner {corner.name} --profile {arguments.profile}", [corner.name], [CELL])
    run.write(profile=arguments.profile, device={"aged_corner": aged, "computed_shift": computed, "s_max": s_max})
    check_device(run, corner, computed, s_max)
    run.close()
