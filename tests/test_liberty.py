import json
import re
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
