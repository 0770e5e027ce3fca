import re
import subprocess
from pathlib import Path

from imad import corners as corner_table
from imad import mapping
from imad.mapping import PathError
from imad.paths import BUILD

_BLANKED = re.compile(r'/\*.*?\*/|"(?:\\.|[^"\\\n])*"', re.S)
_CELL = re.compile(r'\bcell\s*\(\s*("?)(\w+)\1\s*\)\s*\{')
_LINK_LINE = re.compile(r"^imad link (\d+) (\d+)$")


# LIBERTY CELL GROUPS
def _masked(text):
    """The text with every comment and quoted string blanked to spaces, newlines kept, so that a brace or a
    cell name inside one is never read as Liberty."""
    masked = _BLANKED.sub(lambda match: re.sub(r"[^\n]", " ", match.group()), text)
    if '"' in masked or "/*" in masked:
        raise PathError("an unterminated string or comment")
    return masked


def cell_groups(text, name="library"):
    """Span of each `cell (NAME) { ... }` group of a Liberty text, from the start of its first line through the
    end of its last, in the order of the file."""
    try:
        masked = _masked(text)
    except PathError as error:
        raise PathError(f"{name}: {error}") from None
    closing, depth, open_at = {}, {}, []
    for match in re.finditer(r"[{}]", masked):
        if match.group() == "{":
            depth[match.start()] = len(open_at)
            open_at.append(match.start())
        elif open_at:
            closing[open_at.pop()] = match.start()
        else:
            raise PathError(f"{name}: a closing brace on line {masked.count(chr(10), 0, match.start()) + 1} "
                            f"closes no group")
    if open_at:
        raise PathError(f"{name}: the group opened on line {masked.count(chr(10), 0, open_at[-1]) + 1} "
                        f"is never closed")

    groups = {}
    for match in _CELL.finditer(text):
        brace = match.end() - 1
        if masked[match.start()] != "c" or depth.get(brace) != 1:
            continue
        cell = match.group(2)
        if cell in groups:
            raise PathError(f"{name}: cell {cell} is defined twice")
        start = text.rfind("\n", 0, match.start()) + 1
        if text[start:match.start()].strip():
            start = match.start()
        end = closing[brace] + 1
        line_end = text.find("\n", end)
        line_end = len(text) if line_end < 0 else line_end + 1
        if not masked[end:line_end].strip():
            end = line_end
        groups[cell] = (start, end)
    if not groups:
        raise PathError(f"{name} holds no cell")
    return groups


def drop_cells(text, cells, name="library"):
    """The Liberty text without the groups of the named cells; a named cell without a group fails."""
    groups = cell_groups(text, name)
    missing = [cell for cell in cells if cell not in groups]
    if missing:
        raise PathError(f"{name} has no cell group {', '.join(missing)}")
    for cell in sorted(set(cells), key=lambda cell: groups[cell][0], reverse=True):
        start, end = groups[cell]
        text = text[:start] + text[end:]
    return text


def _read(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PathError(f"cannot read {path} ({error})") from None


def read_cells(library):
    """The cells of a Liberty file, in its order."""
    return list(cell_groups(_read(library), str(library)))


def write_subset(source, cells, target):
    """A copy of a Liberty file that holds only the named cells, written by dropping the other cell groups."""
    source, target = Path(source), Path(target)
    text = _read(source)
    held = list(cell_groups(text, str(source)))
    dropped = [cell for cell in held if cell not in cells]
    subset = drop_cells(text, dropped, str(source))
    kept = list(cell_groups(subset, str(target)))
    if kept != [cell for cell in held if cell in cells]:
        raise PathError(f"the copy of {source.name} holds {', '.join(kept)}, not {', '.join(cells)}")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"/* {source.name} without {', '.join(dropped)} */\n" + subset)
    return target


def split_cells(fresh, aged, owed):
    """The fresh cells that the aged library holds, and those it leaves out. A left-out cell that the set owes
    at the aged corner fails."""
    lacking = [cell for cell in fresh if cell not in aged and cell in owed]
    if lacking:
        raise PathError(f"the aged library lacks {', '.join(lacking)}, which the fresh library holds")
    return [cell for cell in fresh if cell in aged], [cell for cell in fresh if cell not in aged]


# OPENSTA LINK
def link_script(library, netlist, top):
    return "\n".join([
        f"read_liberty {{{library}}}",
        f"read_verilog {{{netlist}}}",
        f"link_design {top}",
        "set linked 0",
        "foreach instance [get_cells *] {",
        '  if {[get_property $instance liberty_cell] ne "NULL"} { incr linked }',
        "}",
        'puts "imad link [llength [get_cells *]] $linked"',
    ]) + "\n"


def link(library, netlist, instances, folder, top=mapping.TOP):
    """Link a mapped netlist under a library in OpenSTA. A warning or an error, a black box, an instance count
    other than `instances` or any line OpenSTA prints besides the count fails."""
    library, netlist, folder = Path(library), Path(netlist), Path(folder)
    for path in (library, netlist):
        if not path.is_file():
            raise PathError(f"no file {path}")
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "link.tcl"
    script.write_text(link_script(library, netlist, top))
    try:
        process = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                                 text=True, timeout=mapping.MOST_SECONDS)
    except FileNotFoundError:
        raise PathError("sta (OpenSTA) is not installed") from None
    except subprocess.TimeoutExpired:
        raise PathError(f"sta did not finish within {mapping.MOST_SECONDS} s") from None
    output = process.stdout + process.stderr
    (folder / "link.log").write_text(output)

    bad = [line.strip() for line in output.splitlines() if re.search(r"warning|error", line, re.I)]
    if bad:
        raise PathError(f"OpenSTA linking {netlist.name} under {library.name} reported {len(bad)} warning or "
                        f"error lines:\n  " + "\n  ".join(bad[:5]))
    if process.returncode != 0:
        raise PathError(f"sta exited with {process.returncode}: {output[-400:]}")
    counts = []
    for line in output.splitlines():
        matched = _LINK_LINE.match(line.strip())
        if matched:
            counts.append((int(matched.group(1)), int(matched.group(2))))
        elif line.strip():
            raise PathError(f"OpenSTA printed an unexpected line: {line.strip()}")
    if len(counts) != 1:
        raise PathError(f"OpenSTA printed {len(counts)} instance counts of {netlist.name}, not one")
    total, linked = counts[0]
    if total != instances:
        raise PathError(f"OpenSTA found {total} instances in {netlist.name}, the netlist holds {instances}")
    if linked != total:
        raise PathError(f"{total - linked} of {total} instances of {netlist.name} have no cell in {library.name}")
    return total


# CORNER PAIRS
def link_corner(aged, fresh, set_name):
    """Map designs/paths onto the fresh library, cut to the cells of the aged library where the set leaves
    some out there, and link the netlist under the aged library. Returns the line that reports it."""
    from imad import flipflop

    fresh_library = BUILD / "lib" / f"{fresh}.lib"
    aged_library = BUILD / "lib" / f"{aged}.lib"
    fresh_cells = read_cells(fresh_library)
    aged_cells = read_cells(aged_library)
    owed = corner_table.set_cells(set_name, aged, fresh_cells)
    kept, left_out = split_cells(fresh_cells, aged_cells, owed)

    folder = BUILD / "paths" / f"link_{aged}"
    library = fresh_library
    subset = folder / f"{fresh}.lib"
    subset.unlink(missing_ok=True)
    if left_out:
        library = write_subset(fresh_library, kept, subset)
    design = mapping.map_design(library, folder, kept, flipflop.CELL)
    count = link(aged_library, folder / "mapped.v", len(design.instances), folder)
    line = f"{fresh} netlist linked under {aged}: {count} instances, no warning"
    if left_out:
        line += f"; release only: {', '.join(left_out)}"
    return line


def check_links(corners, set_name):
    """The link check of every aged corner whose fresh corner is among those timed, a line each."""
    names = {corner.name for corner in corners}
    lines = []
    for corner in corners:
        if not corner.aged:
            continue
        if corner.fresh not in names:
            print(f"{corner.name}: no link check, because its fresh corner {corner.fresh} is not timed", flush=True)
            continue
        lines.append(link_corner(corner.name, corner.fresh, set_name))
        print(lines[-1], flush=True)
    return lines
