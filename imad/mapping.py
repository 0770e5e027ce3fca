import json
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from imad.paths import ROOT

DESIGN = ROOT / "designs" / "paths" / "paths.v"
TOP = "paths"
# Yosys's default ABC script for -liberty less scorr and dretime, which only warn on the combinational network
# that abc is given, and with ABC's fanout buffering of every internal net that drives more than two pins
BUFFER_FANOUT = 2
ABC_SCRIPT = f"+strash;&get,-n;&fraig,-x;&put;dc2;strash;&get,-n;&dch,-f;&nf;&put;buffer,-N,{BUFFER_FANOUT}"
MOST_SECONDS = 300  # Yosys and OpenSTA, each run


class PathError(Exception):
    pass


# LOGIC FUNCTIONS
_TOKEN = re.compile(r"\s*(?:([A-Za-z_]\w*)|(.))")


def compile_function(text):
    """A Liberty function ('!((A1&A2)|B1)') as a function of pin values, each an int of bits, and a mask."""
    tokens = []
    for name, symbol in _TOKEN.findall(text):
        if name:
            tokens.append(("pin", name))
        elif symbol.strip():
            if symbol not in "!&|^()":
                raise PathError(f"function {text!r}: unknown symbol {symbol!r}")
            tokens.append((symbol, symbol))
    position = 0

    def peek():
        return tokens[position][0] if position < len(tokens) else None

    def take(kind):
        nonlocal position
        if peek() != kind:
            raise PathError(f"function {text!r}: expected {kind} at token {position}")
        position += 1
        return tokens[position - 1][1]

    def binary(operator, lower):
        def parse():
            terms = [lower()]
            while peek() == operator:
                take(operator)
                terms.append(lower())
            if len(terms) == 1:
                return terms[0]
            return lambda values, mask, terms=terms: _fold(operator, [term(values, mask) for term in terms])
        return parse

    def unary():
        if peek() == "!":
            take("!")
            inner = unary()
            return lambda values, mask: ~inner(values, mask) & mask
        if peek() == "(":
            take("(")
            inner = alternative()
            take(")")
            return inner
        name = take("pin")
        return lambda values, mask: values[name]

    conjunction = binary("&", unary)
    exclusive = binary("^", conjunction)
    alternative = binary("|", exclusive)
    result = alternative()
    if position != len(tokens):
        raise PathError(f"function {text!r}: unparsed tail")
    return result


def _fold(operator, values):
    result = values[0]
    for value in values[1:]:
        result = result & value if operator == "&" else result ^ value if operator == "^" else result | value
    return result


def condition_levels(when):
    """Pin levels of a Liberty `when` such as 'A0&!A1'."""
    levels = {}
    for literal in when.split("&"):
        literal = literal.strip()
        name = literal.lstrip("!")
        if not re.fullmatch(r"[A-Za-z_]\w*", name):
            raise PathError(f"condition {when!r} is not a conjunction of pins")
        levels[name] = 0 if literal.startswith("!") else 1
    return levels


# MAPPED DESIGN
@dataclass
class Instance:
    name: str
    cell: str
    pins: dict  # pin: net


@dataclass
class Design:
    inputs: list  # nets of the input ports, clock and reset included
    outputs: list
    instances: list
    flops: list = field(default_factory=list)  # instances of the flip-flop


def net_names(module):
    """A name for every bit: the port or wire name where one is visible, else n<bit>."""
    names = {}
    for source, hidden_allowed in (("ports", False), ("netnames", False), ("netnames", True)):
        for name, item in module[source].items():
            if source == "netnames" and bool(item.get("hide_name")) != hidden_allowed:
                continue
            bits = item["bits"]
            for position, bit in enumerate(bits):
                if isinstance(bit, str):
                    continue
                label = name if len(bits) == 1 else f"{name}[{position}]"
                names.setdefault(bit, label if not hidden_allowed else f"n{bit}")
    return names


def read_mapped(path, flop_cell):
    """The mapped design from Yosys's JSON; a constant on a pin or a bit without a driver name is an error."""
    try:
        module = json.loads(Path(path).read_text())["modules"][TOP]
        names = net_names(module)
        inputs, outputs = [], []
        for name, port in module["ports"].items():
            (inputs if port["direction"] == "input" else outputs).extend(names[bit] for bit in port["bits"])
        instances = []
        for name, cell in module["cells"].items():
            pins = {}
            for pin, bits in cell["connections"].items():
                if len(bits) != 1 or isinstance(bits[0], str):
                    raise PathError(f"{path}: {name} pin {pin} is tied to a constant or is a bus")
                pins[pin] = names[bits[0]]
            instances.append(Instance(name, cell["type"], pins))
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise PathError(f"{path}: unreadable mapped design ({error!r})") from None
    design = Design(inputs, outputs, instances)
    design.flops = [instance for instance in instances if instance.cell == flop_cell]
    return design


# MAPPING
def yosys_script(library, folder):
    return "\n".join([
        f"read_verilog {DESIGN}",
        f"synth -top {TOP} -flatten -noabc",
        f"dfflibmap -liberty {library}",
        f"abc -liberty {library} -script {ABC_SCRIPT}",
        "opt_clean",
        "rename -enumerate",
        f"stat -liberty {library}",
        f"write_verilog -noattr {folder / 'mapped.v'}",
        f"write_json {folder / 'mapped.json'}",
    ]) + "\n"


def check_log(text, tool):
    """Every warning or error line of a Yosys or OpenSTA log; a log that holds one fails."""
    bad = [line.strip() for line in text.splitlines()
           if re.search(r"^\s*(Warning|ERROR|Error)\b|\b(ABC|abc): (Warning|Error)\b", line)]
    if bad:
        shown = "\n  ".join(bad[:5])
        raise PathError(f"{tool} reported {len(bad)} warning or error lines:\n  {shown}")


def check_cells(design, built, library_name):
    """A mapping must use every cell of the library and nothing else, and leave no generic cell."""
    generic = sorted({instance.cell for instance in design.instances if instance.cell.startswith("$")})
    if generic:
        raise PathError(f"the mapping onto {library_name} left generic cells: {', '.join(generic)}")
    used = {instance.cell for instance in design.instances}
    unused = [cell for cell in built if cell not in used]
    if unused:
        raise PathError(f"the mapping onto {library_name} leaves {', '.join(unused)} unused")
    foreign = sorted(used - set(built))
    if foreign:
        raise PathError(f"the mapping onto {library_name} uses {', '.join(foreign)}, which it does not hold")


def map_design(library, folder, built, flop_cell):
    """Map the design onto one library; fails on a warning, a generic cell or a built cell left unused."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "map.ys"
    script.write_text(yosys_script(library, folder))
    log = folder / "yosys.log"
    try:
        # TMPDIR stays as it is: with it set to a folder of the run, Yosys 0.69 blocked reading the output of
        # yosys-abc after its YOSYS_ABC_DONE sentinel until the time-out
        process = subprocess.run(["yosys", "-q", "-l", str(log), "-s", str(script)], capture_output=True,
                                 text=True, timeout=MOST_SECONDS)
    except FileNotFoundError:
        raise PathError("yosys is not installed") from None
    except subprocess.TimeoutExpired:
        raise PathError(f"yosys did not finish within {MOST_SECONDS} s") from None
    text = log.read_text() if log.is_file() else ""
    if process.returncode != 0:
        raise PathError(f"yosys exited with {process.returncode}: {(process.stderr or text)[-400:]}")
    check_log(text + process.stdout + process.stderr, "yosys")
    design = read_mapped(folder / "mapped.json", flop_cell)
    check_cells(design, built, Path(library).name)
    mapped = folder / "mapped.v"
    mapped.write_text(f"// Generated by imad paths (imad/mapping.py): {DESIGN.relative_to(ROOT)} mapped by Yosys onto "
                      f"{Path(library).name}; do not edit.\n" + mapped.read_text())
    return design



# LIBRARIES
def library_cells(library):
    """The cells that a written Liberty file holds."""
    text = Path(library).read_text()
    cells = re.findall(r"^\s*cell \((\w+)\)", text, flags=re.M)
    if not cells:
        raise PathError(f"{library} holds no cell")
    return cells


def dont_use_cells(library):
    """The cells that a written Liberty file marks dont_use, because an arc of theirs is left out."""
    text = Path(library).read_text()
    groups = re.split(r"^\s*cell \((\w+)\)", text, flags=re.M)
    return [name for name, body in zip(groups[1::2], groups[2::2])
            if re.match(r"\s*\{(?:\s*/\*.*?\*/)?\s*dont_use\s*:\s*true\s*;", body, flags=re.S)]
