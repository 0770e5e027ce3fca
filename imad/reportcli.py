import json
from pathlib import Path

from imad import corners as corner_table


def selected_cells(arguments, aged=False):
    """The cells named on the command line, or those built fresh, or those built aged."""
    if getattr(arguments, "cells", None):
        return arguments.cells.split(",")
    return corner_table.cells("aged" if aged else "built")


def cached_cells(folder, cells):
    """The cells that have a file in a folder of the last run's results, in their order."""
    from imad.paths import BUILD

    return [cell for cell in cells if (BUILD / folder / f"{cell}.json").is_file()]


def command_benchmark(arguments):
    # Eq. 12 imports scipy.optimize on first use. It is imported here, ahead of the timed steps, because start-up
    # belongs to the whole command's figure below.
    import scipy.optimize

    from imad import delay
    from imad.age import benchmark, write_benchmark
    from imad.kit import open_kit

    cells = selected_cells(arguments, aged=True)
    if not getattr(arguments, "cells", None):
        cells = cached_cells(f"{arguments.corner}/sensitivity", cells)
    figures = benchmark(arguments.corner, arguments.profile, cells)
    query = delay.timed_query(open_kit(), arguments.corner, cells[0], arguments.profile)
    command = delay.timed_command(delay.query_command(arguments.corner, arguments.profile, query), query["aged_ns"])
    path = write_benchmark(arguments.corner, arguments.profile, figures["tables"],
                           {"runs": figures["runs"], "query": query, "query_limit_s": delay.QUERY_LIMIT,
                            "command": command})
    runs = ", ".join(figures["runs"])
    print(f"{arguments.corner} with profile {arguments.profile}: {len(figures['tables'])} aged tables from the cached "
          f"sensitivities of run {runs} in {figures['seconds']:.2f} s of CPU, {figures['ngspice_runs']} ngspice runs; "
          f"ageing every grid point directly needs {figures['direct_transients']} transients ({path}); the model "
          f"took {figures['model_transients']} transients to build, as many as "
          f"{figures['model_transients'] / figures['direct_transients']:.1f} profiles aged directly")
    print(f"one imad delay query ({query['cell']} {query['arc']} at {query['slew_ns']:g} ns and {query['load_pF']:g} "
          f"pF): {query['seconds'] * 1e3:.1f} ms of CPU from the cache (limit {delay.QUERY_LIMIT * 1e3:g} ms), "
          "0 ngspice runs; a direct answer needs 1 transient")
    print(f"the whole imad delay command of that query: {command['wall_s']:.2f} s wall and {command['cpu_s']:.2f} s "
          "of CPU, start-up included")
    delay.check_query(query["seconds"])


def command_delay(arguments):
    from imad import delay, nbti
    from imad.kit import open_kit
    from imad.profile import read_profile, stress_temperature

    # finite numbers only
    for name in ("voltage", "temperature", "years", "duty", "slew", "load"):
        delay.finite(f"--{name}", getattr(arguments, name))
    given = {}
    for item in arguments.duty_of or ():
        instance, sign, value = item.partition("=")
        try:
            given[instance.strip()] = delay.finite(f"--duty-of {instance.strip()}", float(value))
        except ValueError:
            raise delay.DelayError(f"--duty-of {item!r} is not INSTANCE=DUTY") from None
        if not sign:
            raise delay.DelayError(f"--duty-of {item!r} is not INSTANCE=DUTY")

    kit = open_kit()
    corner = corner_table.corner(arguments.corner)
    duties = {}
    if arguments.profile:
        path = Path(arguments.profile)
        profile = read_profile(path.stem, path.parent)
        temperature = stress_temperature(nbti.Parameters(), profile, kit.pmos_oxide(corner.process))
        stress = nbti.Stress(profile.voltage, temperature, profile.years, profile.duty)
        duties = {instance: duty for cell, instance, duty in profile.duties if cell == arguments.cell}
    else:
        missing = [name for name in ("voltage", "temperature", "years", "duty") if getattr(arguments, name) is None]
        if missing:
            raise delay.DelayError(f"give --profile or every one of --{', --'.join(missing)}")
        stress = nbti.Stress(arguments.voltage, arguments.temperature, arguments.years, arguments.duty)
    duties.update(given)
    result = delay.answer(kit, corner.name, arguments.cell, arguments.arc, arguments.edge, arguments.slew,
                          arguments.load, stress, duties, arguments.when)
    if arguments.direct:
        from imad.run import Run

        run = Run(f"delay --direct {arguments.cell} {arguments.arc}", [corner.name], [arguments.cell], kit=kit)
        result["direct"] = delay.direct(run, corner.name, arguments.cell, result)
        run.close()
    if arguments.json:
        print(json.dumps(result, indent=1))
    else:
        print("\n".join(delay.text_lines(result)))
        for kind, row in result.get("direct", {}).items():
            print(f"direct aged run, {kind}: {row['direct_ns']:.5f} ns, answer {row['error_pct']:+.2f} % "
                  f"({row['error_ps']:+.2f} ps){'' if row['ratio'] <= 1 else ', past 5 % and 2 ps'}")
    misses = [kind for kind, row in result.get("direct", {}).items() if row["ratio"] > 1]
    if misses:
        raise delay.DelayError(f"the answer misses the direct run by more than 5 % and 2 ps on {', '.join(misses)}")


def command_fit(arguments):
    from imad import fit
    from imad.paths import BUILD
    from imad.run import Run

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


def command_histograms(arguments):
    from imad.histograms import write
    from imad.run import Run

    corners = [corner.name for corner in corner_table.corner_set(arguments.set) if not corner.aged]
    run = Run(f"histograms --set {arguments.set}", corners, [])
    path = write(arguments.signoff, corners, run.id)
    run.close()
    print(f"wrote {path}")


def command_pending(arguments):
    from imad.pending import PendingError, check_file, compare_misses
    from imad.validate import miss_key, read_misses

    listed = check_file(arguments.file)
    print(f"{arguments.file}: {len(listed)} open rows")
    for key, reason in listed:
        print(f"  {key}  {reason}")
    if arguments.built:
        # a derate-check row has no error in ps
        misses = {miss_key(row): f"{row['worst_pct']} %" + (f", {row['worst_ps']} ps" if row["worst_ps"] else "")
                  for row in read_misses()}
        problems, not_run = compare_misses(listed, misses, set(arguments.built))
        for key in not_run:
            print(f"  not run: {key}")
        if problems:
            raise PendingError("; ".join(problems))


def command_constraints(arguments):
    """The constraint report of the aged corner from the last run's flip-flop, with the change from the
    flip-flop of an earlier build folder."""
    import json

    from imad import flipflop
    from imad.characterise import CharacteriseError
    from imad.paths import BUILD

    corner = corner_table.corner(arguments.corner)
    if not corner.aged:
        raise CharacteriseError(f"{corner.name} is not an aged corner")
    values = {}
    for name, folder in (("before", arguments.before), ("after", BUILD)):
        for kind, corner_name in (("fresh", corner.fresh), ("aged", corner.name)):
            path = folder / corner_name / "cells" / f"{flipflop.CELL}.json"
            if not path.is_file():
                raise CharacteriseError(f"no {flipflop.CELL} at {corner_name} in {folder}")
            values.setdefault(name, {})[kind] = json.loads(path.read_text())
    lines = flipflop.report_lines(arguments.run, corner.name, values["after"]["fresh"], values["after"]["aged"])
    lines += flipflop.change_lines(
        arguments.before_run, {kind: entry["constraint_values_s"] for kind, entry in values["before"].items()},
        arguments.run, {kind: entry["constraint_values_s"] for kind, entry in values["after"].items()})
    path = BUILD / "reports" / "constraints.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path}", flush=True)


def command_sample(arguments):
    print("CI set, a fixed sample of the release set (data/corners.toml):")
    for line in corner_table.sample_lines():
        print(f"  {line}")
    print("release only, run by `make run` and not by CI:")
    for corner_name, cells in corner_table.release_only().items():
        corner = corner_table.corner(corner_name)
        gates = ("aged tables, unseen points, derate check, signoff arcs and timed paths" if corner.aged
                 else "fresh tables, signoff arcs and the kit median")
        print(f"  {corner_name}: {gates} of {', '.join(cells)}")
    if corner_table.flop_axes("release") and not corner_table.flop_axes("ci"):
        print("  the per-pMOS axes of sg13g2_dfrbp_1 at every aged corner: their screening and lone levels, their "
              "unseen points off the diagonal and the fixed profile rows, and `imad delay` with a duty of its own "
              "for some pMOS judged by --direct")
    print("  signoff run on signoff/release-fresh.toml and signoff/release-aged.toml")


def command_device(arguments):
    from imad.device import main_device

    main_device(arguments)


def command_paths(arguments):
    from imad.linkcheck import check_links
    from imad.run import Run
    from imad.timed import time_libraries

    chosen = [corner_table.corner(name) for name in arguments.corner] if arguments.corner else \
        corner_table.corner_set(arguments.set)
    run = Run(f"paths --set {arguments.set}", [corner.name for corner in chosen], [])
    time_libraries(run, chosen)
    check_links(chosen, arguments.set)
    run.close()
