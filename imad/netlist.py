import math
import re
from dataclasses import dataclass

from imad.paths import BUILD
from imad.spice import number

PMOS = "sg13_lv_pmos"
NMOS = "sg13_lv_nmos"
SOURCE_PREFIX = "VNBTI_"
MOS_MODELS = (PMOS, NMOS)

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
LITERAL = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", re.I)


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Instance:
    name: str
    terminals: tuple
    model: str
    parameters: dict
    line: int  # index in the subcircuit's lines

    @property
    def gate(self):
        return self.terminals[1]

    def parameter(self, key):
        if key not in self.parameters:
            raise NetlistError(f"instance {self.name} has no parameter {key}")
        return value(self.parameters[key])


def value(text):
    """Float of a SPICE literal such as 1.12u or 130.00n."""
    match = LITERAL.fullmatch(text.strip())
    if not match:
        raise NetlistError(f"unreadable SPICE number {text!r}")
    suffix = (match.group(2) or "").lower()
    return float(match.group(1)) * SCALE.get(suffix, 1.0)


def instances(text, cell=""):
    """Every instance line of one subcircuit, MOS lines checked for four terminals."""
    found = []
    for index, line in enumerate(text.splitlines()):
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0].startswith("."):
            continue
        if fields[0][0] not in "Xx":
            raise NetlistError(f"{cell}: line {line.strip()!r} is not a subcircuit instance")
        positional = []
        parameters = {}
        for field in fields:
            if "=" in field:
                key, _, text_value = field.partition("=")
                if not key or not text_value or key.lower() in parameters:
                    raise NetlistError(f"{cell}: garbled parameter {field!r} in {line.strip()!r}")
                parameters[key.lower()] = text_value
            elif parameters:
                raise NetlistError(f"{cell}: {field!r} follows the parameters in {line.strip()!r}")
            else:
                positional.append(field)
        if len(positional) < 3:
            raise NetlistError(f"{cell}: instance line {line.strip()!r} has no terminals or no model")
        instance = Instance(positional[0], tuple(positional[1:-1]), positional[-1], parameters, index)
        if any(model in (field.lower() for field in positional[1:-1]) for model in MOS_MODELS):
            raise NetlistError(f"{cell}: {instance.name} names a MOS model among its terminals in {line.strip()!r}")
        if instance.model.lower() in MOS_MODELS and len(instance.terminals) != 4:
            raise NetlistError(f"{cell}: {instance.name} has {len(instance.terminals)} terminals, "
                               f"a {instance.model} needs drain, gate, source and bulk")
        found.append(instance)
    names = [instance.name.lower() for instance in found]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise NetlistError(f"{cell}: instance names used twice: {', '.join(repeated)}")
    return found


def _checked_shifts(cell, pmos, shifts):
    names = [instance.name for instance in pmos]
    if shifts is None:
        return {name: 0.0 for name in names}
    unknown = sorted(set(shifts) - set(names))
    if unknown:
        raise NetlistError(f"{cell}: shifts for {', '.join(unknown)}, which is not a pMOS of the cell "
                           f"(pMOS: {', '.join(names)})")
    missing = [name for name in names if name not in shifts]
    if missing:
        raise NetlistError(f"{cell}: no shift for pMOS {', '.join(missing)}")
    checked = {}
    for name in names:
        shift = shifts[name]
        if isinstance(shift, bool) or not isinstance(shift, (int, float)) or not math.isfinite(shift):
            raise NetlistError(f"{cell}: shift of {name} is {shift!r}, not a number of volts")
        if shift < 0:
            raise NetlistError(f"{cell}: shift of {name} is {shift} V; an NBTI shift is never negative")
        checked[name] = float(shift)
    return checked


def aged_subcircuit(kit, cell, shifts):
    """The cell's subcircuit with a DC source in series with every pMOS gate; return (text, ports)."""
    text, ports = kit.subcircuit(cell)
    lines = text.splitlines()
    found = instances(text, cell)
    pmos = [instance for instance in found if instance.model.lower() == PMOS]
    if not pmos:
        raise NetlistError(f"{cell} has no {PMOS} instance")
    checked = _checked_shifts(cell, pmos, shifts)

    # NEW NODES AND SOURCES
    nets = {port.lower() for port in ports}
    for instance in found:
        nets.update(terminal.lower() for terminal in instance.terminals)
    for instance in pmos:
        # every element of the cell is an X line, so a V name cannot clash
        node = f"{instance.gate}_{instance.name}"
        source = f"{SOURCE_PREFIX}{instance.name}"
        if node.lower() in nets:
            raise NetlistError(f"{cell}: new gate node {node} of {instance.name} is already a net")
        nets.add(node.lower())
        fields = lines[instance.line].split()
        fields[2] = node
        # the + node is the internal gate, so the source raises it and |Vgs| falls by the shift
        lines[instance.line] = " ".join(fields) + f"\n{source} {node} {instance.gate} DC {number(checked[instance.name])}"
    return "\n".join(lines) + "\n", ports


def netlist_text(kit, cell, shifts):
    """Aged subcircuit with its first line naming the generator."""
    text, ports = aged_subcircuit(kit, cell, shifts)
    shifted = ", ".join(f"{name} {value * 1e3:.3f} mV" for name, value in sorted((shifts or {}).items()))
    header = f"* imad.netlist: {cell} from {kit.cell_spice.name}, NBTI gate sources: {shifted or 'all 0 V'}\n"
    return header + text, ports


def netlist_path(corner_name, cell):
    return BUILD / corner_name / "netlists" / f"{cell}.sp"


def write_netlist(kit, corner_name, cell, shifts):
    text, ports = netlist_text(kit, cell, shifts)
    path = netlist_path(corner_name, cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path, ports
