import hashlib
import os
import re
import shutil
from dataclasses import dataclass
from functools import cache
from pathlib import Path

KIT = "ihp-sg13g2"
PROCESSES = ("tt", "ss", "ff")

# Liberty header attributes that the written libraries take from the kit
HEADER_ATTRIBUTES = (
    "delay_model",
    "time_unit",
    "voltage_unit",
    "current_unit",
    "pulling_resistance_unit",
    "leakage_power_unit",
    "capacitive_load_unit",
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
    "nom_process",
    "nom_voltage",
    "nom_temperature",
)


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path

    @property
    def spiceinit(self):
        return self.root / "libs.tech/ngspice/.spiceinit"

    @property
    def models(self):
        return self.root / "libs.tech/ngspice/models"

    @property
    def corner_lib(self):
        return self.models / "cornerMOSlv.lib"

    @property
    def parameter_lib(self):
        return self.models / "sg13g2_moslv_parm.lib"

    @property
    def cell_spice(self):
        return self.root / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

    @property
    def verilog(self):
        return self.root / "libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v"

    @property
    def udp_verilog(self):
        return self.root / "libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v"

    @property
    def lef(self):
        return self.root / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"

    def liberty(self, corner):
        return self.root / f"libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"

    def require(self, path):
        path = Path(path)
        if not path.is_file():
            raise KitError(f"kit {self.name}: missing file {path}")
        return path

    def environment(self):
        environment = dict(os.environ)
        environment["PDK"] = self.name
        environment["PDK_ROOT"] = str(self.root.parent)
        return environment

    def place_spiceinit(self, folder):
        shutil.copyfile(self.require(self.spiceinit), Path(folder) / ".spiceinit")

    # PROCESS CORNERS
    def process_section(self, process):
        if process not in PROCESSES:
            raise KitError(f"kit {self.name}: unknown process corner {process!r}")
        section = f"mos_{process}"
        text = self.require(self.corner_lib).read_text()
        if not re.search(rf"^\s*\.lib\s+{section}\s*$", text, re.I | re.M):
            raise KitError(f"kit {self.name}: {self.corner_lib} has no section {section}")
        return section

    def pmos_oxide(self, process):
        """Oxide thickness in m of sg13g2_lv_pmos_psp: the card's toxo times the corner's factor."""
        section = self.process_section(process)
        card = model_card(self.require(self.parameter_lib), "sg13g2_lv_pmos_psp")
        match = re.search(r"\btoxo\s*=\s*'?\s*([0-9.eE+-]+)\s*\*\s*sg13g2_lv_pmos_toxo\s*'?", card)
        if not match:
            raise KitError(f"{self.parameter_lib}: no toxo of the form 'VALUE*sg13g2_lv_pmos_toxo' in sg13g2_lv_pmos_psp")
        factor = corner_parameter(self.corner_lib, section, "sg13g2_lv_pmos_toxo")
        return float(match.group(1)) * factor

    # CELL NETLISTS
    def subcircuit(self, cell):
        return subcircuit(self.require(self.cell_spice), cell)

    def area(self, cell):
        text = self.require(self.lef).read_text()
        match = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", text, re.M | re.S)
        if not match:
            raise KitError(f"kit {self.name}: {self.lef} has no macro {cell}")
        size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", match.group(1), re.M)
        if not size:
            raise KitError(f"kit {self.name}: macro {cell} in {self.lef} has no SIZE")
        return round(float(size.group(1)) * float(size.group(2)), 6)

    # LIBERTY HEADER
    def liberty_header(self, corner):
        return liberty_header(self.require(self.liberty(corner)))

    def timing_index(self, corner):
        return timing_index(self.require(self.liberty(corner)))

    def cell_index(self, corner, cell):
        return cell_index(self.require(self.liberty(corner)), cell)

    def version(self):
        digest = hashlib.sha256(self.require(self.cell_spice).read_bytes())
        digest.update(self.require(self.corner_lib).read_bytes())
        return {"kit": self.name, "netlists_and_corners_sha256": digest.hexdigest()[:16]}


def open_kit(name=None):
    name = name or os.environ.get("PDK_KIT", KIT)
    if name != KIT:
        raise KitError(f"unknown kit {name!r}: imad knows {KIT} only")
    base = os.environ.get("PDK_ROOT")
    if not base:
        raise KitError("PDK_ROOT is not set")
    root = Path(base) / name
    if not root.is_dir():
        raise KitError(f"kit {name}: folder {root} does not exist")
    return Kit(name, root)


def start_of(text, keyword, name):
    """Text from the first line that opens with a keyword (any case) and a name, or empty text, so that a card is
    read without splitting every line of the file ahead of it."""
    # a pattern anchored at every line start is slower than splitting the lines, so the line start is found after
    for match in re.finditer(rf"(?i:{re.escape(keyword)})[ \t]+{re.escape(name)}(?=\s|$)", text):
        line = text.rfind("\n", 0, match.start()) + 1
        if not text[line:match.start()].strip(" \t"):
            return text[line:]
    return ""


def subcircuit(path, cell):
    """Return (text, ports) of one .subckt, continuation lines joined."""
    lines = []
    inside = False
    for line in start_of(Path(path).read_text(), ".subckt", cell).splitlines():
        if not inside:
            fields = line.split()
            if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
                inside = True
                lines.append(line)
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
            continue
        lines.append(line)
        if line.split() and line.split()[0].lower() == ".ends":
            break
    if not lines:
        raise KitError(f"{path} has no subcircuit {cell}")
    if lines[-1].split()[0].lower() != ".ends":
        raise KitError(f"{path}: subcircuit {cell} has no .ends")
    ports = lines[0].split()[2:]
    return "\n".join(lines) + "\n", ports


@cache
def _parsed(path):
    # liberty-parser builds its boolean functions on sympy, which is slow to import
    from liberty.parser import parse_liberty

    return parse_liberty(Path(path).read_text())


def _plain(value):
    if isinstance(value, list):
        return [_plain(item) for item in value]
    if isinstance(value, (int, float)):
        return value
    return str(value).strip('"')


def liberty_header(path):
    library = _parsed(str(path))
    header = {}
    for name in HEADER_ATTRIBUTES:
        value = library.get(name)
        if value is None:
            raise KitError(f"{path}: the library has no attribute {name}")
        header[name] = _plain(value)
    conditions = library.get_groups("operating_conditions")
    if not conditions:
        raise KitError(f"{path}: the library has no operating_conditions")
    group = conditions[0]
    header["operating_conditions"] = {
        "name": _plain(group.args[0]),
        "process": _plain(group["process"]),
        "temperature": _plain(group["temperature"]),
        "voltage": _plain(group["voltage"]),
    }
    header["revision"] = _plain(library.get("revision", ""))
    return header


def _floats(value):
    text = ",".join(str(item) for item in value) if isinstance(value, list) else str(value)
    return [float(item) for item in text.strip('"').replace(",", " ").split()]


def timing_index(path):
    """Slew and load index of the kit's delay table template."""
    library = _parsed(str(path))
    for template in library.get_groups("lu_table_template"):
        if (_plain(template.get("variable_1")) == "input_net_transition"
                and _plain(template.get("variable_2")) == "total_output_net_capacitance"):
            return _floats(template["index_1"]), _floats(template["index_2"])
    raise KitError(f"{path}: no delay table template over input_net_transition and total_output_net_capacitance")


def cell_index(path, cell):
    """Slew and load index of one cell's delay tables; every delay table of the cell must share it."""
    library = _parsed(str(path))
    templates = {_plain(group.args[0]): group for group in library.get_groups("lu_table_template")}
    groups = [group for group in library.get_groups("cell") if _plain(group.args[0]) == cell]
    if not groups:
        raise KitError(f"{path}: no cell {cell}")
    found = set()
    for pin in groups[0].get_groups("pin"):
        for timing in pin.get_groups("timing"):
            for kind in ("cell_rise", "cell_fall"):
                for table in timing.get_groups(kind):
                    source = table if "index_1" in table else templates.get(_plain(table.args[0]))
                    if source is None or "index_1" not in source or "index_2" not in source:
                        raise KitError(f"{path}: {cell} {kind} has no index of its own or of its template")
                    found.add((tuple(_floats(source["index_1"])), tuple(_floats(source["index_2"]))))
    if not found:
        raise KitError(f"{path}: {cell} has no delay tables")
    if len(found) > 1:
        raise KitError(f"{path}: the delay tables of {cell} use {len(found)} different indices")
    index_1, index_2 = found.pop()
    return list(index_1), list(index_2)


def model_card(path, name):
    """Text of one .model card, continuation lines included."""
    lines = start_of(Path(path).read_text(), ".model", name).splitlines()
    for number, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".model" and fields[1] == name:
            card = [line]
            for following in lines[number + 1:]:
                if following.startswith("+"):
                    card.append(following[1:])
                elif following.strip() and not following.lstrip().startswith("*"):
                    break
            return "\n".join(card)
    raise KitError(f"{path} has no model {name}")


def corner_parameter(path, section, name):
    inside = False
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".lib":
            inside = fields[1] == section
        elif fields and fields[0].lower() == ".endl":
            inside = False
        elif inside:
            match = re.match(rf"\s*\.param\s+{re.escape(name)}\s*=\s*([0-9.eE+-]+)\s*$", line)
            if match:
                try:
                    return float(match.group(1))
                except ValueError:
                    break
    raise KitError(f"{path}: section {section} has no readable {name}")
