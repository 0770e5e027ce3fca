import re

import pytest

from imad import kit as kit_module
from imad.kit import KitError, open_kit, subcircuit

CORNERS = ["typ_1p20V_25C", "slow_1p08V_125C"]


def test_unknown_kit_is_refused():
    with pytest.raises(KitError, match="nokit"):
        open_kit("nokit")


def test_missing_root_is_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        open_kit()


def test_missing_kit_file_is_named(tmp_path, monkeypatch):
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    empty = open_kit()
    with pytest.raises(KitError, match="cornerMOSlv.lib"):
        empty.process_section("ss")
    with pytest.raises(KitError, match="sg13g2_stdcell.spice"):
        empty.subcircuit("sg13g2_inv_1")
    with pytest.raises(KitError, match="sg13g2_stdcell_typ_1p20V_25C.lib"):
        empty.liberty_header("typ_1p20V_25C")


def test_process_sections(kit):
    assert kit.process_section("ss") == "mos_ss"
    with pytest.raises(KitError, match="unknown process"):
        kit.process_section("sf2")


def test_subcircuit_ports_and_devices(kit):
    text, ports = kit.subcircuit("sg13g2_nand3_1")
    assert ports == ["Y", "A", "B", "C", "VDD", "VSS"]
    assert text.count("sg13_lv_pmos") == 3 and text.count("sg13_lv_nmos") == 3
    with pytest.raises(KitError, match="no subcircuit"):
        kit.subcircuit("sg13g2_absent_1")


def test_subcircuit_without_ends_is_refused(tmp_path):
    path = tmp_path / "cut.spice"
    path.write_text(".subckt cut Y A VDD VSS\nXP0 Y A VDD VDD sg13_lv_pmos w=1u l=130n\n")
    with pytest.raises(KitError, match="no .ends"):
        subcircuit(path, "cut")


def test_area_from_lef(kit):
    assert kit.area("sg13g2_inv_1") == pytest.approx(1.44 * 3.78)


def kit_attribute(text, name):
    match = re.search(rf"^\s*{name}\s*:\s*\"?([^\";]+)\"?\s*;", text, re.M)
    assert match, name
    return match.group(1).strip()


@pytest.mark.parametrize("corner", CORNERS)
def test_header_equals_the_kit_value_by_value(kit, corner):
    header = kit.liberty_header(corner)
    text = kit.liberty(corner).read_text()
    for name in kit_module.HEADER_ATTRIBUTES:
        if name == "capacitive_load_unit":
            match = re.search(r"capacitive_load_unit\s*\(\s*([\d.]+)\s*,\s*(\w+)\s*\)", text)
            assert [float(header[name][0]), header[name][1]] == [float(match.group(1)), match.group(2)]
            continue
        expected = kit_attribute(text, name)
        try:
            assert float(header[name]) == float(expected), name
        except ValueError:
            assert header[name] == expected, name


def test_header_without_an_attribute_is_refused(tmp_path):
    path = tmp_path / "cut.lib"
    path.write_text('library (cut) {\n  delay_model : table_lookup;\n  time_unit : "1ns";\n}\n')
    with pytest.raises(KitError, match="voltage_unit"):
        kit_module.liberty_header(path)


def test_each_cell_takes_its_own_index(kit):
    inverter = kit.cell_index("slow_1p08V_125C", "sg13g2_inv_1")
    aoi = kit.cell_index("slow_1p08V_125C", "sg13g2_a21oi_2")
    assert inverter[0] == aoi[0] and len(inverter[0]) == 7
    assert inverter[1][-1] == 0.3 and aoi[1][-1] == 0.6
    with pytest.raises(KitError, match="no cell sg13g2_absent_1"):
        kit.cell_index("slow_1p08V_125C", "sg13g2_absent_1")


def test_sub_grid_of_sg13g2_buf_8_lies_on_its_own_loads(kit):
    # G3 of the design review: the sensitivity sub-grid comes from the cell's own index, not the template's
    from imad.sensitivity import SUB_GRID

    slews, loads = kit.cell_index("slow_1p08V_125C", "sg13g2_buf_8")
    assert [loads[k] for k in SUB_GRID] == [0.001, 0.5184, 2.4]
    assert [slews[k] for k in SUB_GRID] == [0.0186, 0.3294, 2.5074]


def test_cell_with_two_indices_is_refused(tmp_path):
    table = 'cell_rise (t) {{ index_1 ("0.1, 0.2"); index_2 ("{}"); values ("1, 2", "3, 4"); }}'
    path = tmp_path / "two.lib"
    path.write_text("library (two) {\n  lu_table_template (t) { variable_1 : input_net_transition; "
                    "variable_2 : total_output_net_capacitance; }\n  cell (c) {\n    pin (Y) {\n"
                    "      timing () { related_pin : \"A\"; " + table.format("1, 2") + " }\n"
                    "      timing () { related_pin : \"B\"; " + table.format("1, 3") + " }\n    }\n  }\n}\n")
    with pytest.raises(KitError, match="2 different indices"):
        kit_module.cell_index(path, "c")


def test_cell_without_delay_tables_is_refused(tmp_path):
    path = tmp_path / "bare.lib"
    path.write_text("library (bare) {\n  cell (c) {\n    pin (A) { direction : input; }\n  }\n}\n")
    with pytest.raises(KitError, match="no delay tables"):
        kit_module.cell_index(path, "c")
