import argparse
import sys

from imad import corners as corner_table
from imad.characterise import CharacteriseError, Conditions, Grid, characterise
from imad.kit import KitError, open_kit
from imad.liberty import LibertyError, write_library
from imad.logic import LogicError
from imad.run import BudgetError, Run
from imad.spice import SpiceError

from imad.device import DeviceError, main_device
from imad.fit import FitError
from imad.nbti import NbtiError
from imad.netlist import NetlistError
from imad.pending import PendingError

ERRORS = (NbtiError, PendingError, KitError, SpiceError, CharacteriseError, LibertyError, LogicError, BudgetError,
          corner_table.CornerError, DeviceError, NetlistError, FitError)


def conditions_of(kit, corner):
    if corner.aged:
        raise CharacteriseError(f"{corner.name} is an aged corner, and ageing is not built yet")
    return Conditions(corner.name, kit.process_section(corner.process), corner.vdd, corner.temp,
                      kit.liberty_header(corner.name), kit.timing_index(corner.name))


def _cells(arguments):
    return arguments.cells.split(",") if arguments.cells else corner_table.cells("built")


def command_grid(arguments):
    from imad.grid import build_grid

    corner = corner_table.corner(arguments.corner)
    cells = _cells(arguments)
    run = Run("grid", [corner.name], cells)
    path = build_grid(run, conditions_of(run.kit, corner), cells)
    print(f"wrote {path}")
    run.close()


def command_characterise(arguments):
    corner = corner_table.corner(arguments.corner)
    cells = _cells(arguments)
    run = Run("characterise", [corner.name], cells)
    conditions = conditions_of(run.kit, corner)
    characterise(run, conditions, cells, Grid(corner.name))
    print(f"wrote {write_library(run.id, corner, conditions, cells)}")
    run.close()


def command_liberty(arguments):
    corner = corner_table.corner(arguments.corner)
    cells = _cells(arguments)
    kit = open_kit()
    print(f"wrote {write_library(arguments.run or 'of cached tables', corner, conditions_of(kit, corner), cells)}")


def command_run(arguments):
    chosen = corner_table.corner_set(arguments.set)
    cells = _cells(arguments)
    built = [corner for corner in chosen if not corner.aged]
    run = Run(f"run --set {arguments.set}", [corner.name for corner in built], cells,
              budget_name=arguments.set if arguments.set == "ci" else None)
    aged = [corner.name for corner in chosen if corner.aged]
    if aged:
        command_nbti(argparse.Namespace(corner=aged, profile=None, set=arguments.set))
        for name in aged:
            print(f"{name}: shifts written; the aged library is not built yet (see signoff/pending)")
    for corner in built:
        conditions = conditions_of(run.kit, corner)
        characterise(run, conditions, cells, Grid(corner.name))
        print(f"wrote {write_library(run.id, corner, conditions, cells)}", flush=True)
    run.close()


def command_nbti(arguments):
    from imad import nbti
    from imad.paths import BUILD

    kit = open_kit()
    parameters = nbti.Parameters()
    chosen = ([corner_table.corner(name) for name in arguments.corner] if arguments.corner
              else [corner for corner in corner_table.corner_set(arguments.set) if corner.aged])
    cells = corner_table.cells("all")
    lines = ["# NBTI threshold shift", "",
             "Every figure comes from Eqs. 9 to 12 of the reference paper, Statistical mechanics based model for "
             "negative bias temperature instability induced degradation, with the parameters of "
             "data/reference_paper.toml.", ""]
    lines += [f"- {statement}" for statement in nbti.STATEMENTS] + [""]
    for corner in chosen:
        if not corner.aged:
            raise CharacteriseError(f"{corner.name} is a fresh corner; name an aged corner such as "
                                    f"{corner.name}_worst10y")
        profile = nbti.read_profile(arguments.profile or corner.profile)
        temperature, rows = nbti.corner_shifts(kit, parameters, corner.process, profile, cells)
        nbti.write_shifts(BUILD / corner.name / "shifts.csv", rows)
        limit = nbti.s_max(corner.fresh, kit, parameters)
        lines += nbti.corner_report(kit, parameters, corner, profile, temperature, rows, limit)
        shifts = sorted({round(row[3] * 1e3, 2) for row in rows})
        print(f"{corner.name}: profile {profile.name} at {temperature:g} C, shifts {shifts} mV, "
              f"s_max {limit * 1e3:.0f} mV")
    path = BUILD / "reports" / "nbti.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    print(f"wrote {path}")


def command_fit(arguments):
    from imad import fit
    from imad.paths import BUILD

    if arguments.series:
        result = fit.fit_file(arguments.series, arguments.relative)
        print("\n".join(fit.summary_lines(result)))
        return
    run = Run("fit", [], [])
    run.manifest["seeds"]["fit_noise"] = fit.NOISE_SEED
    run.write()
    try:
        report, _ = fit.run_study(BUILD / "reports", run.id)
        print(f"wrote {report} and {report.with_suffix('.png')}")
    finally:
        run.close()


def command_pending(arguments):
    from imad.pending import check_file

    listed = check_file(arguments.file)
    print(f"{arguments.file}: {len(listed)} open rows")
    for key, reason in listed:
        print(f"  {key}  {reason}")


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
    device.set_defaults(handler=main_device)

    fitting = verbs.add_parser("fit", help="Eq. 10 fit of Table III curves, or of one series with --series")
    fitting.add_argument("--series", help="CSV of time (s) and value with a header line")
    fitting.add_argument("--relative", action="store_true", help="weigh residuals by 1/value (multiplicative noise)")
    fitting.set_defaults(handler=command_fit)

    pending = verbs.add_parser("pending", help="check and print the list of open items")
    pending.add_argument("--file", default="signoff/pending")
    pending.set_defaults(handler=command_pending)

    arguments = parser.parse_args(argv)
    try:
        arguments.handler(arguments)
    except ERRORS as error:
        print(f"imad: {error}", file=sys.stderr)
        return 1
    return 0
