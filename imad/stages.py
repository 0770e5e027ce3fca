import re

from imad.mapping import PathError

ROUNDING = 1e-6  # the last digit of OpenSTA's report at -digits 6, in library time units
_DESCRIPTION = re.compile(r"^(.*?)\s([\^v])\s+(\S+)\s+\((\S+)\)\s*$")
_NUMBER = re.compile(r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?")


# OPENSTA REPORT
def sections(text):
    """Lines of each case's section of an OpenSTA report, by case name."""
    found = {}
    current = None
    for line in text.splitlines():
        start = re.match(r"^imad case (\S+)$", line.strip())
        end = re.match(r"^imad end (\S+)$", line.strip())
        if start:
            current = start.group(1)
            found[current] = []
        elif end:
            if end.group(1) != current:
                raise PathError(f"OpenSTA report: section {end.group(1)} ends where {current} is open")
            current = None
        elif current is not None:
            found[current].append(line)
    return found


def pin_lines(name, lines):
    """(pin, edge, cell, numbers) of every pin line of a section; a pin line whose columns are not numbers
    fails."""
    pins = []
    for line in lines:
        matched = _DESCRIPTION.match(line)
        if not matched:
            continue
        fields = matched.group(1).split()
        if not fields or not all(_NUMBER.fullmatch(field) for field in fields):
            raise PathError(f"OpenSTA report of {name}: unparsed pin line {line.strip()!r}")
        edge = "rise" if matched.group(2) == "^" else "fall"
        pins.append((matched.group(3), edge, matched.group(4), [float(field) for field in fields]))
    return pins


def case_stages(case):
    """(instance, cell or None, arc, input pin index, output pin index) of each stage of a case, the launch
    register's first; the register's cell is read from the report."""
    path = case.path
    stages = [(path.launch, None, f"CLK->{path.launch_output}", 0, 1)]
    for k, stage in enumerate(path.stages, 1):
        stages.append((stage.instance, stage.cell, stage.arc, 2 * k, 2 * k + 1))
    if len(case.pins) != 2 * len(stages) + 1:
        raise PathError(f"{case.name}: {len(case.pins)} pins do not make {len(stages)} stages and a capture pin")
    return stages


def sta_stages(text, cases):
    """Each stage of every timed case from OpenSTA's report: input slew, output load and delay in library units.
    A stage whose lines are missing, garbled or out of step with their times fails."""
    found = sections(text)
    result = {}
    for case in cases:
        if case.name not in found:
            raise PathError(f"OpenSTA report has no section for {case.name}")
        if any("No paths found" in line for line in found[case.name]):
            result[case.name] = None
            continue
        pins = pin_lines(case.name, found[case.name])[:len(case.pins)]
        expected = [(pin, edge) for pin, _, edge in case.pins]
        if [(pin, edge) for pin, edge, _, _ in pins] != expected:
            raise PathError(f"OpenSTA report of {case.name}: the stages are not on {expected}")
        stages = []
        for instance, cell, arc, first, second in case_stages(case):
            source, target = pins[first], pins[second]
            where = f"OpenSTA report of {case.name}: stage {instance} {arc}"
            if len(source[3]) != 3:
                raise PathError(f"{where}: input line {source[0]} has {len(source[3])} numbers, not slew, delay "
                                f"and time")
            if len(target[3]) != 4:
                raise PathError(f"{where}: output line {target[0]} has {len(target[3])} numbers, not load, slew, "
                                f"delay and time")
            if cell is not None and target[2] != cell:
                raise PathError(f"{where}: the report gives {target[2]}, the path {cell}")
            slew, _, start = source[3]
            load, _, delay, end = target[3]
            if abs(end - start - delay) > 2 * ROUNDING:
                raise PathError(f"{where}: delay {delay} is not the time from {start} to {end}")
            stages.append({"instance": instance, "cell": target[2], "arc": arc, "input_edge": source[1],
                           "output_edge": target[1], "slew": slew, "load": load, "sta": delay})
        result[case.name] = stages
    return result


# NGSPICE RECORD
def spice_stages(record, case, time_unit):
    """Each stage's delay in the path run in library units: from its input net's crossing to its output net's,
    the launch register's from the clock's threshold."""
    times = []
    for k, (pin, _, _) in enumerate(case.pins[1:-1:2]):
        if record.get(f"t{k}") is None:
            raise PathError(f"ngspice run of {case.name} has no crossing of {pin}")
        times.append(record[f"t{k}"] / time_unit)
    return [later - earlier for earlier, later in zip([0.0] + times, times)]


# STAGE TABLE
def stage_rows(stages, spice, sta_arrival, spice_arrival, time_unit, name):
    """OpenSTA's stages against ngspice's with the error; both columns must sum to their path's arrival."""
    if stages is None or len(stages) != len(spice):
        raise PathError(f"{name}: {len(stages or ())} OpenSTA stages against {len(spice)} ngspice stages")
    tolerance = ROUNDING * (len(stages) + 1)
    for column, values, arrival in (("OpenSTA", [stage["sta"] for stage in stages], sta_arrival),
                                    ("ngspice", spice, spice_arrival)):
        if abs(sum(values) - arrival) > tolerance:
            raise PathError(f"{name}: the {column} stages sum to {sum(values):.6f}, not the arrival {arrival:.6f}")
    scale = time_unit / 1e-12
    rows = []
    for stage, measured in zip(stages, spice):
        rows.append(dict(stage, spice=measured, error_ps=(stage["sta"] - measured) * scale,
                         error_pct=100 * (stage["sta"] - measured) / abs(measured)))
    return rows


def table_lines(rows, time_unit):
    """The stage table of a library's compared cases."""
    scale = time_unit / 1e-12
    lines = ["| case | instance | cell | arc | edges | slew (ns) | load (pF) | OpenSTA (ps) | ngspice (ps) | "
             "error (ps) | error |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        for stage in row["stages"]:
            edges = "".join("^" if stage[key] == "rise" else "v" for key in ("input_edge", "output_edge"))
            lines.append(f"| {row['case']} | {stage['instance']} | {stage['cell']} | {stage['arc']} | {edges} | "
                         f"{stage['slew']:.5f} | {stage['load']:.5f} | {stage['sta'] * scale:.1f} | "
                         f"{stage['spice'] * scale:.1f} | {stage['error_ps']:+.1f} | {stage['error_pct']:+.2f} % |")
    return lines
