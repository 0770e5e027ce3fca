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
