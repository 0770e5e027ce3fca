import math
import re
import resource
import subprocess
from dataclasses import dataclass, field
from functools import cache
from pathlib import Path

from imad.paths import ROOT

RECORD = re.compile(r"^point\s+(\S+)((?:\s+[A-Za-z_]\w*=\S*)+)\s*$")
FAILURE = re.compile(r"(^\s*error\b|\berror:|\bfailed!?\s*$|^\s*fatal\b|\bsingular matrix\b|\btimestep too small\b)", re.I)


class SpiceError(Exception):
    pass


@dataclass
class Deck:
    name: str
    text: str
    points: list  # point ids the deck must report, each once
    transients: int
    tags: dict = field(default_factory=dict)


@dataclass
class Result:
    deck: str
    records: dict
    transients: int
    cpu_seconds: float
    tags: dict


@cache
def _templates():
    from jinja2 import Environment, FileSystemLoader, StrictUndefined

    return Environment(
        loader=FileSystemLoader(str(ROOT / "decks")),
        undefined=StrictUndefined,
        keep_trailing_newline=True,
        trim_blocks=True,
        lstrip_blocks=True,
    )


def render(template, **values):
    return _templates().get_template(template).render(**values)


def number(value):
    """SPICE literal of a float, with enough digits for a 0.1 % table."""
    if not math.isfinite(value):
        raise SpiceError(f"non-finite value {value} in a deck")
    return f"{value:.9g}"


def parse(output, expected):
    """Parse the point records of one ngspice output; raise on any sign of failure."""
    records = {}
    for line in output.splitlines():
        if FAILURE.search(line):
            raise SpiceError(f"ngspice reported: {line.strip()}")
        if not line.startswith("point"):
            continue
        match = RECORD.match(line)
        if not match:
            raise SpiceError(f"unparsed point line: {line.strip()!r}")
        point = match.group(1)
        values = {}
        for pair in match.group(2).split():
            key, text = pair.split("=", 1)
            try:
                value = float(text)
            except ValueError:
                raise SpiceError(f"point {point}: {key} has no value ({text!r}), a .meas is missing") from None
            if not math.isfinite(value):
                raise SpiceError(f"point {point}: {key} is {text}")
            values[key] = value
        if point in records:
            raise SpiceError(f"point {point} reported twice")
        records[point] = values
    missing = [point for point in expected if str(point) not in records]
    if missing:
        raise SpiceError(f"no record for points {missing[:5]} ({len(missing)} missing)")
    extra = set(records) - {str(point) for point in expected}
    if extra:
        raise SpiceError(f"records for unexpected points {sorted(extra)[:5]}")
    return records


def run(deck, folder, kit, ngspice="ngspice"):
    """Run one deck in its folder with ngspice -b and return its parsed records."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit.place_spiceinit(folder)
    path = folder / f"{deck.name}.sp"
    path.write_text(deck.text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        process = subprocess.run(
            [ngspice, "-b", path.name],
            cwd=folder,
            env=kit.environment(),
            stdin=subprocess.DEVNULL,
            capture_output=True,
            text=True,
        )
    except FileNotFoundError:
        raise SpiceError(f"{ngspice} is not installed") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = process.stdout + process.stderr
    (folder / f"{deck.name}.log").write_text(output)
    if process.returncode != 0:
        tail = " | ".join(output.strip().splitlines()[-3:])
        raise SpiceError(f"deck {deck.name}: ngspice exited with {process.returncode}: {tail}")
    try:
        records = parse(output, deck.points)
    except SpiceError as error:
        raise SpiceError(f"deck {deck.name}: {error}") from None
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return Result(deck.name, records, deck.transients, cpu, deck.tags)
