import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from imad import kit as kit_module
from imad.characterise import Conditions
from imad.corners import corner
from imad.liberty import render_library, sdf_condition

CASE = Path(__file__).parent / "cases" / "sg13g2_inv_1.json"


@pytest.fixture(scope="module")
def library(kit):
    slow = corner("slow_1p08V_125C")
    conditions = Conditions(slow.name, "mos_ss", slow.vdd, slow.temp, kit.liberty_header(slow.name),
                            kit.timing_index(slow.name), kit.liberty(slow.name))
    return render_library("RUN-ID", slow, conditions, [json.loads(CASE.read_text())])


def test_first_comment_names_generator_and_run(library):
    first = library.splitlines()[0]
    assert first.startswith("/*") and "imad" in first and "RUN-ID" in first


def test_every_table_has_its_index(library):
    tables = re.findall(r"(\w+) \((?:delay|energy)_template\) \{\n\s*index_1 \(\"[^\"]+\"\);\n\s*index_2 \(\"[^\"]+\"\);",
                        library)
    assert sorted(tables) == sorted(["cell_rise", "rise_transition", "cell_fall", "fall_transition",
                                     "rise_power", "fall_power"])


def test_written_header_equals_the_kit(kit, library):
    parsed = parse_liberty(library)
    kit_text = kit.liberty("slow_1p08V_125C").read_text()
    for name in kit_module.HEADER_ATTRIBUTES:
        if name == "capacitive_load_unit":
            assert re.search(r"capacitive_load_unit \(1,pf\);", library)
            continue
        expected = re.search(rf"^\s*{name}\s*:\s*\"?([^\";]+)\"?\s*;", kit_text, re.M).group(1)
        written = str(parsed[name]).strip('"')
        try:
            assert float(written) == float(expected), name
        except ValueError:
            assert written == expected, name


def test_tables_and_figures_survive_a_read_back(library):
    cell = parse_liberty(library).get_groups("cell")[0]
    pin = cell.get_groups("pin", "A")[0]
    assert float(pin["capacitance"]) == pytest.approx(0.00365)
    assert float(cell["cell_leakage_power"]) == pytest.approx(60.0)
    timing = cell.get_groups("pin", "Y")[0].get_groups("timing")[0]
    values = timing.get_groups("cell_fall")[0].get_array("values")
    assert values[1][1] == pytest.approx(0.018 * 3.3)


def test_sdf_condition():
    assert sdf_condition("A0&!A1") == "A0 == 1'b1 && A1 == 1'b0"


def xor_entry():
    """A made-up sg13g2_xor2_1 whose four conditional arcs carry constant tables of their own value, so a
    timed path shows which arc OpenSTA took."""
    base = json.loads(CASE.read_text())
    arc = base["arcs"][0]
    entry = {key: base[key] for key in ("area", "leakage")}
    entry.update(cell="sg13g2_xor2_1", inputs=["A", "B"], outputs=["X"], functions={"X": "(A^B)"},
                 pins={"A": base["pins"]["A"], "B": base["pins"]["A"]}, arcs=[])
    delays = {("A", "!B"): 0.11, ("A", "B"): 0.12, ("B", "!A"): 0.13, ("B", "A"): 0.14}
    for (pin, when), value in delays.items():
        tables = {name: dict(table, values=[[value + (0.005 if name.startswith("cell_fall") else 0.0)] * len(row)
                                            for row in table["values"]])
                  for name, table in arc["tables"].items()}
        entry["arcs"].append(dict(arc, pin=pin, output="X", name=f"{pin}->X[{when}]", when=when, tables=tables,
                                  sense="negative_unate" if not when.startswith("!") else "positive_unate"))
    return entry


def test_opensta_reaches_every_conditional_arc_by_pins_and_edges(kit, tmp_path):
    """No default arc is written beside the conditional ones: with no case analysis OpenSTA times a path
    through each of them, chosen by the input and output edge."""
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is not installed")
    slow = corner("slow_1p08V_125C")
    conditions = Conditions(slow.name, "mos_ss", slow.vdd, slow.temp, kit.liberty_header(slow.name),
                            kit.timing_index(slow.name), kit.liberty(slow.name))
    (tmp_path / "xor.lib").write_text(render_library("RUN-ID", slow, conditions, [xor_entry()]))
    (tmp_path / "top.v").write_text("module top (a, b, x);\n  input a, b;\n  output x;\n"
                                    "  sg13g2_xor2_1 u (.A(a), .B(b), .X(x));\nendmodule\n")
    checks = [("A", "rise", "rise"), ("A", "rise", "fall"), ("B", "fall", "fall"), ("B", "fall", "rise")]
    lines = ["read_liberty xor.lib", "read_verilog top.v", "link_design top", "set_input_delay 0 [all_inputs]",
             "set_output_delay 0 [all_outputs]"]
    for pin, from_edge, to_edge in checks:
        lines.append(f"report_checks -unconstrained -{from_edge}_from [get_ports {pin.lower()}] "
                     f"-{to_edge}_to [get_ports x] -format end -digits 3")
    (tmp_path / "paths.tcl").write_text("\n".join(lines) + "\n")
    process = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "paths.tcl"], cwd=tmp_path,
                             capture_output=True, text=True, timeout=60)
    delays = [float(value) for value in re.findall(r"^x \(output\)\s+INF\s+([\d.]+)", process.stdout, re.M)]
    # A rising: B=0 passes it (0.11), B=1 inverts it (0.12 plus 0.005 on the falling output); B falling:
    # A=0 passes it (0.13 plus 0.005), A=1 inverts it (0.14)
    assert delays == [0.11, 0.125, 0.135, 0.14], process.stdout
