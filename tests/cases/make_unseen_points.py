#!/usr/bin/env python3
import argparse
import math
import sys
import tomllib
from dataclasses import replace
from pathlib import Path

import numpy as np

from imad import flipflop, logic, nbti
from imad.kit import open_kit
from imad.paths import DATA
from imad.unseen import COLUMNS, EDGES, Point, UnseenError, check_between, read_box

# a cell is added at the end, so that the points drawn for the cells before it stay as they were; the
# flip-flop follows them all, first with every pMOS at one duty or shift and then over the whole domain
CELLS = ("sg13g2_inv_1", "sg13g2_nand3_1", "sg13g2_nand2_1", "sg13g2_a21oi_2", "sg13g2_buf_8", "sg13g2_mux2_1",
         "sg13g2_xor2_1")
CORNER = "slow_1p08V_125C"
SEED = 20261220
MARGIN = 1e-6
DUTY_ZERO = 0.25  # share of drawn duties at 0, a pMOS whose gate is held high
DUTY_ONE = 0.25  # share at 1, a pMOS that is always on
HIGH_SHARE = 0.8  # the forced vector has one pMOS above this share of s_max and another at 0
HERE = Path(__file__).resolve().parent


def rounded(value):
    return float(f"{value:.6g}")


def log_uniform(generator, low, high):
    return math.exp(generator.uniform(math.log(low), math.log(high)))


# Each arc edge's six points: where its slew and load lie, and whether it is a stress or a shift vector. Both
# kinds reach the last interval of each axis, and the last point forces one pMOS above 0.8 s_max and another to 0.
PLACEMENT = ((("last", "last"), "stress"), (("last", "last"), "shifts"), (("last", "any"), "stress"),
             (("any", "last"), "shifts"), (("any", "any"), "stress"), (("any", "any"), "forced"))


def span(index, where):
    return (index[-2], index[-1]) if where == "last" else (index[0], index[-1])


def duty(generator, box):
    chance = generator.uniform()
    if chance < DUTY_ZERO:
        return 0.0
    if chance < DUTY_ZERO + DUTY_ONE:
        return 1.0
    return rounded(generator.uniform(*box["duty"]))


def shift_vector(generator, instances, s_max, forced):
    shifts = {instance: generator.uniform(0.0, s_max) for instance in instances}
    if forced:
        high = instances[generator.integers(len(instances))]
        shifts[high] = generator.uniform(HIGH_SHARE * s_max, s_max)
        others = [instance for instance in instances if instance != high]
        if others:
            shifts[others[generator.integers(len(others))]] = 0.0
    # in mV to 0.1 uV, rounded down so that no shift passes s_max
    return {instance: math.floor(value * 1e7) / 1e7 for instance, value in shifts.items()}


def draw(generator, cell, arc, edge, index, instances, box, s_max, placement=(("any", "any"), "stress")):
    # Values are checked after rounding to 6 digits, because the rounding can land on a grid value.
    (slew_place, load_place), kind = placement
    slew_span, load_span = span(index["index_1"], slew_place), span(index["index_2"], load_place)
    while True:
        slew = rounded(log_uniform(generator, *slew_span))
        load = rounded(log_uniform(generator, *load_span))
        trial = Point(cell, arc, edge, slew, load)
        try:
            check_between(trial, index["index_1"], index["index_2"], margin=MARGIN)
            break
        except UnseenError:
            continue
    if kind != "stress":
        return Point(cell, arc, edge, slew, load, shifts=shift_vector(generator, instances, s_max, kind == "forced"))
    voltage = rounded(generator.uniform(*box["voltage"]))
    temperature = rounded(generator.uniform(*box["temperature_C"]))
    years = rounded(log_uniform(generator, *box["years"]))
    duties = {instance: duty(generator, box) for instance in instances}
    return Point(cell, arc, edge, slew, load, voltage, temperature, years, duties)


def diagonal(generator, point, box, s_max, forced):
    """The flip-flop's model holds every pMOS at one shift, so its point gives every pMOS one duty or one shift.
    The duty is 1 at a quarter of the points and else uniform over the box, never 0, because a duty of 0 leaves
    every pMOS fresh, where the model's curve returns the fresh table by construction; a forced vector puts the
    shift above 0.8 s_max."""
    if point.shifts is None:
        chance = generator.uniform()
        duty = 1.0 if chance < DUTY_ONE else rounded(generator.uniform(*box["duty"]))
        return replace(point, duties=dict.fromkeys(point.duties, duty))
    low = HIGH_SHARE * s_max if forced else 0.0
    shift = math.floor(generator.uniform(low, s_max) * 1e7) / 1e7
    return replace(point, shifts=dict.fromkeys(point.shifts, shift))


def points(seed):
    kit = open_kit()
    box = read_box()
    s_max = nbti.s_max(CORNER, kit)
    grid = tomllib.loads((DATA / "grids" / f"{CORNER}.toml").read_text())
    generator = np.random.default_rng(seed)
    result = []
    for cell in CELLS:
        function = logic.read_function(kit.verilog, kit.udp_verilog, cell)
        instances = nbti.pmos_instances(kit, cell)
        for arc in logic.arcs(function):
            for edge in EDGES:
                for placement in PLACEMENT:
                    result.append(draw(generator, cell, arc.name, edge, grid[cell][arc.name], instances, box,
                                       s_max, placement))
    # the flip-flop, keyed by output edge, drawn after the combinational cells so that their points stay as they
    # were
    instances = nbti.pmos_instances(kit, flipflop.CELL)
    for edge in flipflop.ARC_EDGES:
        for placement in PLACEMENT:
            point = draw(generator, flipflop.CELL, edge.name, edge.edge, grid[flipflop.CELL][edge.name], instances,
                         box, s_max, placement)
            result.append(diagonal(generator, point, box, s_max, placement[1] == "forced"))
    # then the flip-flop over the whole domain, each pMOS with a duty or shift of its own, as the combinational
    # cells are drawn; a diagonal model (the CI set's) is judged at the points above alone
    for edge in flipflop.ARC_EDGES:
        for placement in PLACEMENT:
            result.append(draw(generator, flipflop.CELL, edge.name, edge.edge, grid[flipflop.CELL][edge.name],
                               instances, box, s_max, placement))
    return result


def row(point):
    head = [point.cell, point.arc, point.input_edge, f"{point.slew:.6g}", f"{point.load:.6g}"]
    if point.shifts is not None:
        shifts = ";".join(f"{instance}={value * 1e3:.4f}" for instance, value in point.shifts.items())
        return ",".join(head + ["", "", "", "", shifts])
    duties = ";".join(f"{instance}={value:.6g}" for instance, value in point.duties.items())
    numbers = (point.voltage, point.temperature_C, point.years)
    return ",".join(head + [f"{value:.6g}" for value in numbers] + [duties, ""])


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="make_unseen_points.py")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--out", type=Path, default=HERE / "unseen_points.csv")
    options = parser.parse_args(arguments)

    lines = [f"# Generated by tests/cases/make_unseen_points.py --seed {options.seed}; do not edit.", ",".join(COLUMNS)]
    lines += [row(point) for point in points(options.seed)]
    options.out.write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
