import argparse
import sys
from pathlib import Path

from imad import corners as corner_table
from imad.reportcli import (cached_cells, command_benchmark, command_constraints, command_delay, command_device,
                            command_fit, command_histograms, command_paths, command_pending, command_sample,
                            selected_cells)

# ERRORS
# The error of each module that a command reports in one line. Modules are imported by the commands that use them,
# so that a query from the cache does not load liberty-parser or jinja2, and a module that was never imported
# cannot have raised its error.
ERRORS = {
    "imad.nbti": "NbtiError", "imad.pending": "PendingError", "imad.kit": "KitError", "imad.spice": "SpiceError",
    "imad.characterise": "CharacteriseError", "imad.liberty": "LibertyError", "imad.logic": "LogicError",
    "imad.run": "BudgetError", "imad.corners": "CornerError", "imad.device": "DeviceError",
    "imad.netlist": "NetlistError", "imad.fit": "FitError", "imad.sensitivity": "SensitivityError",
    "imad.unseen": "UnseenError", "imad.validate": "ValidationError", "imad.histograms": "HistogramError",
    "imad.grid": "GridError", "imad.delay": "DelayError", "imad.flopbench": "ConstraintError",
    "imad.mapping": "PathError",
}


def reported(error):
    return any(isinstance(error, getattr(sys.modules[module], name)) for module, name in ERRORS.items()
               if module in sys.modules)


def command_grid(arguments):
    from imad import flipflop
    from imad.characterise import corner_conditions
    from imad.grid import build_grid, write_grid
    from imad.paths import DATA
    from imad.run import Run

    corner = corner_table.corner(arguments.corner)
    cells = selected_cells(arguments)
    run = Run("grid", [corner.name], cells)
    conditions = corner_conditions(run.kit, corner)
    combinational = [cell for cell in cells if cell != flipflop.CELL]
    if combinational:
        print(f"wrote {build_grid(run, conditions, combinational)}")
    if flipflop.CELL in cells:
        s_max, grids = flipflop.refine_grid(run, conditions)
        print(f"wrote {write_grid(DATA / 'grids' / f'{corner.name}.toml', corner.name, run.id, s_max, grids)}")
    run.close()


def command_characterise(arguments):
    from imad.characterise import Grid, corner_conditions
    from imad.liberty import write_library
    from imad.run import Run

    corner = corner_table.corner(arguments.corner)
    cells = selected_cells(arguments)
    run = Run("characterise", [corner.name], cells)
    conditions = corner_conditions(run.kit, corner)
    characterise_fresh(run, conditions, cells, Grid(corner.name))
    print(f"wrote {write_library(run.id, corner, conditions, cells)}")
    run.close()


def characterise_fresh(run, conditions, cells, grid):
    """Tables of the combinational cells, then of the flip-flop, at one fresh corner."""
    from imad import flipflop
    from imad.characterise import characterise

    combinational = [cell for cell in cells if cell != flipflop.CELL]
    if combinational:
        from imad import sidecheck

        sidecheck.gate(run, conditions, characterise(run, conditions, combinational, grid))
    if flipflop.CELL in cells:
        from imad.characterise import write_netlist

        netlist, ports = write_netlist(run.kit, flipflop.CELL)
        entry = flipflop.characterise_flop(run, conditions, grid, netlist, ports)
        flipflop.write_entry(conditions.corner, entry)


def command_sides(arguments):
    from imad import flipflop, sidecheck
    from imad.age import read_entries
    from imad.characterise import corner_conditions
    from imad.run import Run

    corner = corner_table.corner(arguments.corner)
    cells = [cell for cell in selected_cells(arguments) if cell != flipflop.CELL]
    if not getattr(arguments, "cells", None):
        cells = cached_cells(f"{corner.name}/cells", cells)
    run = Run(f"sides --corner {corner.name}", [corner.name], cells)
    sidecheck.gate(run, corner_conditions(run.kit, corner), read_entries(corner.name, cells))
    run.close()


def age_flop(run, corner, cached=False, axes=True):
    """The flip-flop at an aged corner: delay and slew tables from its sensitivity model at the profile's shifts,
    built here unless `cached`, with per-pMOS axes where `axes` and diagonal otherwise; energy, capacitance,
    leakage and the constraints measured on the aged netlist in the fresh side states, the constraints bracketed
    about the fresh values."""
    from imad import flipflop, flopmodel, nbti, sensitivity
    from imad.age import derated, read_entries, shift_vectors
    from imad.characterise import Grid, corner_conditions
    from imad.netlist import write_netlist
    from imad.paths import BUILD

    fresh = corner_table.corner(corner.fresh)
    fresh_entry = read_entries(fresh.name, [flipflop.CELL])[flipflop.CELL]
    if cached:
        _, models = sensitivity.load(fresh.name, flipflop.CELL)
    else:
        _, models = flopmodel.build(run, corner_conditions(run.kit, fresh), fresh_entry, Grid(fresh.name),
                                    nbti.s_max(fresh.name, run.kit), nbti.pmos_instances(run.kit, flipflop.CELL),
                                    axes)
    shifts = shift_vectors(corner.name, [flipflop.CELL])[flipflop.CELL]
    netlist, ports = write_netlist(run.kit, corner.name, flipflop.CELL, shifts)
    entry = flipflop.characterise_flop(run, corner_conditions(run.kit, corner), Grid(fresh.name), netlist, ports,
                                       flipflop.sides_of(fresh_entry), fresh_entry["constraint_values_s"], "aged_",
                                       delays=False)
    entry["shifts"] = shifts
    entry["s_max"] = nbti.s_max(fresh.name, run.kit)
    stored = {arc["name"]: arc for arc in fresh_entry["arcs"]}
    for arc in entry["arcs"]:
        tables, arc["derates"] = derated(stored[arc["name"]], models, shifts)
        arc["tables"].update(tables)
    flipflop.write_entry(corner.name, entry)
    path = BUILD / "reports" / "constraints.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(flipflop.report_lines(run.id, corner.name, fresh_entry, entry)) + "\n")
    for kind, row in flipflop.largest_changes(fresh_entry["constraint_values_s"],
                                              entry["constraint_values_s"]).items():
        print(f"{corner.name} {flipflop.CELL} largest aged change of {kind}: {row['change_ps']:+.1f} ps "
              f"({row['table']} {row['entry']})")
    print(f"wrote {path}", flush=True)


def profile_text(corner):
    from imad import nbti
    from imad.kit import open_kit
    from imad.profile import read_profile, stress_temperature

    if not corner.aged:
        return "fresh, no ageing"
    profile = read_profile(corner.profile)
    process = corner_table.corner(corner.fresh).process
    chosen = stress_temperature(nbti.Parameters(), profile, open_kit().pmos_oxide(process))
    temperature = (f"{profile.temperature:g} C" if profile.temperature is not None
                   else f"{chosen:g} C, the stress temperature of largest shift from {profile.search[0]:g} to "
                        f"{profile.search[1]:g} C")
    return (f"mission profile {profile.name}: {profile.voltage:g} V for {profile.years:g} years at {temperature}, "
            f"duty {profile.duty:g} unless listed")


def listed_misses(corner):
    from imad.validate import read_misses

    return {(row["cell"], row["arc"]) for row in read_misses() if row["corner"] == corner.name}


def command_liberty(arguments):
    from imad.characterise import corner_conditions
    from imad.kit import open_kit
    from imad.liberty import write_library

    corner = corner_table.corner(arguments.corner)
    cells = selected_cells(arguments, corner.aged)
    if not getattr(arguments, "cells", None):
        # the cells whose tables the last run cached at this corner
        candidates = cells + (corner_table.cells("sequential") if corner.aged else [])
        cells = cached_cells(f"{corner.name}/cells", candidates)
    kit = open_kit()
    misses = listed_misses(corner) if corner.aged else ()
    path = write_library(arguments.run or "of cached tables", corner, corner_conditions(kit, corner), cells, misses,
                         profile_text(corner))
    print(f"wrote {path}")


def command_age(arguments):
    from imad.age import age
    from imad.characterise import CharacteriseError
    from imad.run import Run

    corner = corner_table.corner(arguments.corner)
    if not corner.aged:
        raise CharacteriseError(f"{corner.name} is a fresh corner")
    cells = selected_cells(arguments, aged=True)
    if not getattr(arguments, "cells", None):
        cells += corner_table.cells("sequential")
    if arguments.rewrite:
        from imad.age import rewrite

        rewrite(corner, cells)
        print(f"{corner.name}: aged delay and slew tables of {', '.join(cells)} rewritten from the cached "
              "sensitivities; `imad liberty` writes the library")
        return
    sequential = [cell for cell in cells if cell in corner_table.cells("sequential")]
    combinational = [cell for cell in cells if cell not in sequential]
    run = Run(f"age --corner {corner.name}", [corner.name], cells)
    if combinational:
        age(run, corner, combinational, cached=arguments.cached)
    if sequential:
        age_flop(run, corner, cached=arguments.cached, axes=corner_table.flop_axes(arguments.set))
    run.close()


def validation(run, corner, cells, points=None):
    from imad.validate import POINTS, validate

    rows, summary, derates, release_only = validate(run, corner, cells, points or POINTS)
    for row in summary:
        print(f"{corner.name} {row['cell']} {row['arc']} {row['edge']} {row['kind']}: worst {row['worst_pct']:+.2f} % "
              f"({row['worst_ps']:+.2f} ps), median {row['median_pct']:.2f} %{', MISS' if row['miss'] else ''}")
    for row in derates:
        print(f"{corner.name} derate check {row['cell']} {row['arc']} {row['table']} at {row['point']}: written "
              f"{row['written']:.5g}, direct aged {row['direct']:.5g} ({row['error_pct']:+.2f} %)"
              f"{'' if row['pass'] else ', MISS'}")
    for cell, count in release_only.items():
        print(f"{corner.name} {cell}: release only, {count} unseen points off the diagonal, which its diagonal "
              "model does not answer; the release run judges them")


def command_validate(arguments):
    from imad.run import Run

    corner = corner_table.corner(arguments.corner)
    cells = selected_cells(arguments, aged=True)
    if not getattr(arguments, "cells", None):
        cells += corner_table.cells("sequential")
    run = Run(f"validate --corner {corner.name}", [corner.name], cells)
    validation(run, corner, cells, arguments.points)
    run.close()


def command_run(arguments):
    from imad.age import age
    from imad.characterise import CharacteriseError, Grid, corner_conditions
    from imad.liberty import write_library
    from imad.run import Run

    chosen = corner_table.corner_set(arguments.set)
    cells = selected_cells(arguments)
    if arguments.set == "ci":
        print("the CI set, a fixed sample of the release set (data/corners.toml):")
        for line in corner_table.sample_lines():
            print(f"  {line}")
    run = Run(f"run --set {arguments.set}", [corner.name for corner in chosen], cells,
              budget_name=arguments.set if arguments.set == "ci" else None)
    aged = [corner for corner in chosen if corner.aged]
    if aged:
        command_nbti(argparse.Namespace(corner=[corner.name for corner in aged], profile=None, set=arguments.set),
                     run)
    for corner in chosen:
        if corner.aged:
            continue
        conditions = corner_conditions(run.kit, corner)
        own = corner_table.set_cells(arguments.set, corner.name, cells)
        characterise_fresh(run, conditions, own, Grid(corner.name))
        print(f"wrote {write_library(run.id, corner, conditions, own)}", flush=True)
    aged_cells = [cell for cell in selected_cells(arguments, aged=True) if cell in cells]
    sequential = [cell for cell in corner_table.cells("sequential") if cell in cells]
    for corner in aged:
        if corner.fresh not in [item.name for item in chosen]:
            raise CharacteriseError(f"{corner.name} needs its fresh corner {corner.fresh} in the set")
        combinational = corner_table.set_cells(arguments.set, corner.name, aged_cells)
        flops = corner_table.set_cells(arguments.set, corner.name, sequential)
        age(run, corner, combinational)
        if flops:
            age_flop(run, corner, axes=corner_table.flop_axes(arguments.set))
        validation(run, corner, combinational + flops)
        path = write_library(run.id, corner, corner_conditions(run.kit, corner), combinational + flops,
                             listed_misses(corner), profile_text(corner))
        print(f"wrote {path}", flush=True)
    run.close()


def command_nbti(arguments, run=None):
    from imad import nbti
    from imad.characterise import CharacteriseError
    from imad.kit import open_kit
    from imad.paths import BUILD
    from imad.profile import read_profile

    kit = open_kit()
    parameters = nbti.Parameters()
    chosen = ([corner_table.corner(name) for name in arguments.corner] if arguments.corner
              else [corner for corner in corner_table.corner_set(arguments.set) if corner.aged])
    cells = corner_table.cells("all")
    hottest = max(corner.temp for corner in corner_table.corners().values())
    lines = ["# NBTI threshold shift", "",
             "Every shift comes from Eqs. 9 to 12 of the reference paper, Statistical mechanics based model for "
             "negative bias temperature instability induced degradation, with the parameters of "
             "data/reference_paper.toml. The oxide field of the kit's PSP model comes from an ngspice gate-charge "
             "deck of each corner and is reported beside the model, not used by it.", ""]
    lines += [f"- {statement}" for statement in nbti.statements(parameters, hottest)] + [""]
    for corner in chosen:
        if not corner.aged:
            raise CharacteriseError(f"{corner.name} is a fresh corner; name an aged corner such as "
                                    f"{corner.name}_worst10y")
        profile = read_profile(arguments.profile or corner.profile)
        temperature, rows = nbti.corner_shifts(kit, parameters, corner.process, profile, cells)
        nbti.write_shifts(BUILD / corner.name / "shifts.csv", rows)
        limit = nbti.s_max(corner.fresh, kit, parameters)
        charges = nbti.psp_field(kit, parameters, corner.process, profile.voltage, temperature,
                                 BUILD / corner.name / "gatecharge", run)
        lines += nbti.corner_report(kit, parameters, corner, profile, temperature, rows, limit, charges, hottest)
        shifts = sorted({round(row[3] * 1e3, 2) for row in rows})
        field = nbti.oxide_field(parameters, profile.voltage, kit.pmos_oxide(corner.process), temperature)
        print(f"{corner.name}: profile {profile.name} at {temperature:g} C, shifts {shifts} mV, "
              f"s_max {limit * 1e3:.0f} mV, Eox {field / 1e8:.2f} MV/cm by Eq. 12 and "
              f"{charges['flat'].field / 1e8:.2f} MV/cm by gate charge")
    path = BUILD / "reports" / "nbti.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    print(f"wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="imad", description="NBTI-aged Liberty for SG13G2 cells")
    verbs = parser.add_subparsers(dest="verb", required=True)

    grid = verbs.add_parser("grid", help="refine the delay index of every arc and write data/grids/CORNER.toml")
    grid.add_argument("--corner", required=True)
    grid.add_argument("--cells", help="comma-separated cells (default: the built cells)")
    grid.set_defaults(handler=command_grid)

    character = verbs.add_parser("characterise", help="characterise cells at one corner and write its Liberty")
    character.add_argument("--corner", required=True)
    character.add_argument("--cells")
    character.set_defaults(handler=command_characterise)

    sides = verbs.add_parser("sides", help="run every legal side state of each arc without a condition against the "
                             "fresh tables of the last run (build/reports/side_check_CORNER.csv)")
    sides.add_argument("--corner", required=True, help="fresh corner")
    sides.add_argument("--cells")
    sides.set_defaults(handler=command_sides)

    ageing = verbs.add_parser("age", help="aged tables of an aged corner from the sensitivity model")
    ageing.add_argument("--corner", required=True)
    ageing.add_argument("--cells")
    ageing.add_argument("--cached", action="store_true", help="reuse the sensitivity files of the last run")
    ageing.add_argument("--set", default="release",
                        help="the set whose flip-flop model is built: the release set's has per-pMOS axes, the CI "
                             "set's is diagonal (data/corners.toml)")
    ageing.add_argument("--rewrite", action="store_true",
                        help="only the delay and slew tables again from the cached sensitivities, with no ngspice run")
    ageing.set_defaults(handler=command_age)

    validating = verbs.add_parser("validate", help="unseen points and the derate check of an aged corner")
    validating.add_argument("--corner", required=True)
    validating.add_argument("--cells")
    validating.add_argument("--points", type=Path,
                            help="score another draw of unseen points; its reports go to build/reports/score_<name>/")
    validating.set_defaults(handler=command_validate)

    asking = verbs.add_parser("delay", help="fresh and aged delay and slew of one arc for a stress, from the cache")
    asking.add_argument("--cell", required=True)
    asking.add_argument("--arc", required=True, help="input and output pin, such as A->Y")
    asking.add_argument("--when", help="the arc's condition, where the cell has several arcs between two pins")
    asking.add_argument("--edge", required=True, choices=("rise", "fall"), help="output edge, as cell_rise or cell_fall")
    asking.add_argument("--slew", type=float, required=True, help="input slew in the library's time unit")
    asking.add_argument("--load", type=float, required=True, help="load in the library's capacitance unit")
    asking.add_argument("--corner", default="slow_1p08V_125C", help="fresh corner whose sensitivities are cached")
    asking.add_argument("--voltage", type=float, help="stress voltage, V")
    asking.add_argument("--temperature", type=float, help="stress temperature, C")
    asking.add_argument("--years", type=float, help="lifetime")
    asking.add_argument("--duty", type=float, help="duty of every pMOS not given its own")
    asking.add_argument("--duty-of", action="append", metavar="INSTANCE=DUTY", help="duty of one pMOS")
    asking.add_argument("--profile", help="a profile file in place of the stress options")
    asking.add_argument("--json", action="store_true")
    asking.add_argument("--direct", action="store_true", help="also run the point in ngspice and judge the answer")
    asking.set_defaults(handler=command_delay)

    bench = verbs.add_parser("benchmark", help="aged tables of another profile from the cached sensitivities")
    bench.add_argument("--corner", required=True, help="fresh corner whose sensitivities are cached")
    bench.add_argument("--profile", required=True)
    bench.add_argument("--cells")
    bench.set_defaults(handler=command_benchmark)

    liberty = verbs.add_parser("liberty", help="write a corner's Liberty from its cached tables")
    liberty.add_argument("--corner", required=True)
    liberty.add_argument("--cells")
    liberty.add_argument("--run", help="run id to name in the file's comment")
    liberty.set_defaults(handler=command_liberty)

    run = verbs.add_parser("run", help="every step for a set of corners")
    run.add_argument("--set", default="ci", choices=["ci", "release"])
    run.add_argument("--cells")
    run.set_defaults(handler=command_run)

    nbti = verbs.add_parser("nbti", help="pMOS threshold shifts of aged corners and the NBTI report")
    nbti.add_argument("--corner", action="append", help="aged corner (default: those of --set)")
    nbti.add_argument("--profile", help="mission profile (default: the corner's)")
    nbti.add_argument("--set", default="ci", choices=["ci", "release"])
    nbti.set_defaults(handler=command_nbti)

    device = verbs.add_parser("device", help="Id-Vg check of the pMOS shift in the netlist writer's sg13g2_inv_1")
    device.add_argument("--corner", required=True, help="fresh corner, such as slow_1p08V_125C")
    device.add_argument("--profile", required=True, help="mission profile of its aged corner, such as worst10y")
    device.set_defaults(handler=command_device)

    fitting = verbs.add_parser("fit", help="Eq. 10 fit of Table III curves, or of one series with --series")
    fitting.add_argument("--series", help="CSV of time (s) and value with a header line")
    fitting.add_argument("--relative", action="store_true", help="weigh residuals by 1/value (multiplicative noise)")
    fitting.set_defaults(handler=command_fit)

    histograms = verbs.add_parser("histograms", help="histograms of the fresh tables' error against the kit's")
    histograms.add_argument("--signoff", default="build/signoff/fresh", help="signoff's output folder")
    histograms.add_argument("--set", default="ci", choices=["ci", "release"], help="the set whose fresh corners "
                                                                              "that signoff run judged")
    histograms.set_defaults(handler=command_histograms)

    timing = verbs.add_parser("paths", help="map designs/paths onto each written library and compare OpenSTA's "
                                            "path arrivals with ngspice")
    timing.add_argument("--set", default="ci", choices=["ci", "release"])
    timing.add_argument("--corner", action="append", help="one corner's library (default: those of --set)")
    timing.set_defaults(handler=command_paths)

    constraints = verbs.add_parser("constraints", help="the constraint report with the change from an earlier build")
    constraints.add_argument("--corner", default="slow_1p08V_125C_worst10y")
    constraints.add_argument("--before", type=Path, required=True, help="build folder of the earlier run")
    constraints.add_argument("--before-run", required=True, help="run id of the earlier build")
    constraints.add_argument("--run", required=True, help="run id of this build")
    constraints.set_defaults(handler=command_constraints)

    sample = verbs.add_parser("sample", help="print the CI sample and what only the release run covers")
    sample.set_defaults(handler=command_sample)

    pending = verbs.add_parser("pending", help="check and print the list of open items")
    pending.add_argument("--file", default="signoff/pending")
    pending.add_argument("--built", action="append", help="an aged corner the run built, whose misses are compared")
    pending.set_defaults(handler=command_pending)

    arguments = parser.parse_args(argv)
    try:
        arguments.handler(arguments)
    except Exception as error:
        if not reported(error):
            raise
        print(f"imad: {error}", file=sys.stderr)
        return 1
    return 0
