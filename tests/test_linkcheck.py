from pathlib import Path

import pytest

from imad import corners as corner_table
from imad import linkcheck
from imad.linkcheck import cell_groups, check_links, drop_cells, link, link_corner, read_cells, split_cells, \
    write_subset
from imad.mapping import Design, Instance, PathError

CASES = Path(__file__).parent / "cases" / "linkcheck"
INV, NAND, XOR = "sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_xor2_1"
FRESH, AGED = "slow_1p08V_125C", "slow_1p08V_125C_worst10y"


# LIBERTY CELL FILTER
def test_the_cell_groups_of_a_library_skip_comments_and_strings():
    text = (CASES / "fresh.lib").read_text()
    groups = cell_groups(text)
    assert list(groups) == [INV, NAND, XOR]
    start, end = groups[NAND]
    assert text[start:].startswith(f"  cell ({NAND}) {{")
    assert text[:end].endswith("    }\n  }\n")
    assert text[end:].startswith(f"  cell ({XOR}) {{")


def test_dropping_a_cell_removes_its_group_and_nothing_else():
    text = (CASES / "fresh.lib").read_text()
    start, end = cell_groups(text)[XOR]
    left = drop_cells(text, [XOR])
    assert left == text[:start] + text[end:]
    assert list(cell_groups(left)) == [INV, NAND]

    left = drop_cells(text, [INV, NAND])
    assert list(cell_groups(left)) == [XOR]
    assert "/* cell (sg13g2_nor2_1) { area : 3.6; } */" in left
    assert 'comment : "made-up values of a fresh corner { not a group }";' in left


def test_dropping_a_cell_without_a_group_fails():
    text = (CASES / "fresh.lib").read_text()
    with pytest.raises(PathError, match="no cell group sg13g2_nor2_1"):
        drop_cells(text, ["sg13g2_nor2_1"])  # only in a comment
    with pytest.raises(PathError, match="no cell group sg13g2_and2_1"):
        drop_cells(text, [XOR, "sg13g2_and2_1"])
    with pytest.raises(PathError, match="holds no cell"):
        cell_groups(drop_cells(text, [INV, NAND, XOR]))


def test_a_quoted_cell_name_is_a_group_too():
    text = 'library (x) {\n  cell ("inv") {\n    area : 1;\n  }\n  cell (buf) { area : 2; }\n}\n'
    assert list(cell_groups(text)) == ["inv", "buf"]
    assert drop_cells(text, ["inv"]) == "library (x) {\n  cell (buf) { area : 2; }\n}\n"


@pytest.mark.parametrize("text, message", [
    ("library (x) {\n  cell (inv) { area : 1; }\n", "opened on line 1 is never closed"),
    ("library (x) {\n  cell (inv) { area : 1; } }\n}\n", "closing brace on line 3"),
    ('library (x) {\n  comment : "open;\n  cell (inv) { area : 1; }\n}\n', "unterminated"),
    ("library (x) {\n  /* cell (inv) { area : 1; }\n}\n", "unterminated"),
    ("cell (inv) { area : 1; }\n", "holds no cell"),
    ("", "holds no cell"),
])
def test_a_garbled_library_text_fails(text, message):
    with pytest.raises(PathError, match=message):
        cell_groups(text)


def test_a_garbled_or_missing_library_file_fails(tmp_path):
    with pytest.raises(PathError, match="never closed"):
        read_cells(CASES / "garbled.lib")
    with pytest.raises(PathError, match="cannot read"):
        read_cells(tmp_path / "none.lib")
    with pytest.raises(PathError, match="cannot read"):
        write_subset(tmp_path / "none.lib", [INV], tmp_path / "subset.lib")


def test_a_subset_copy_holds_exactly_the_named_cells(tmp_path):
    target = write_subset(CASES / "fresh.lib", [INV, NAND], tmp_path / "subset.lib")
    assert read_cells(target) == [INV, NAND]
    assert target.read_text().startswith(f"/* fresh.lib without {XOR} */\n")


# OPENSTA LINK
def test_a_netlist_whose_cells_the_aged_library_holds_links(tmp_path):
    assert link(CASES / "aged.lib", CASES / "paths.v", 4, tmp_path) == 4
    assert (tmp_path / "link.log").read_text() == "imad link 4 4\n"


def test_a_cell_missing_from_the_aged_library_fails_naming_it(tmp_path):
    with pytest.raises(PathError, match=f"module {XOR} not found"):
        link(CASES / "aged_no_xor.lib", CASES / "paths.v", 4, tmp_path)


@pytest.mark.parametrize("instances", [3, 5])
def test_an_instance_count_one_off_fails(tmp_path, instances):
    with pytest.raises(PathError, match=f"found 4 instances in paths.v, the netlist holds {instances}"):
        link(CASES / "aged.lib", CASES / "paths.v", instances, tmp_path)


def test_a_garbled_or_missing_input_of_the_link_fails(tmp_path):
    with pytest.raises(PathError, match="syntax error"):
        link(CASES / "garbled.lib", CASES / "paths.v", 4, tmp_path)
    with pytest.raises(PathError, match="no file"):
        link(tmp_path / "none.lib", CASES / "paths.v", 4, tmp_path)
    with pytest.raises(PathError, match="no file"):
        link(CASES / "aged.lib", tmp_path / "none.v", 4, tmp_path)
    (tmp_path / "other.v").write_text((CASES / "paths.v").read_text().replace("module paths", "module other"))
    with pytest.raises(PathError, match="warning or error"):
        link(CASES / "aged.lib", tmp_path / "other.v", 4, tmp_path)


def test_a_missing_count_or_a_stray_line_from_opensta_fails(tmp_path, monkeypatch):
    script = linkcheck.link_script
    monkeypatch.setattr(linkcheck, "link_script", lambda *names: script(*names).rsplit("puts", 1)[0])
    with pytest.raises(PathError, match="0 instance counts"):
        link(CASES / "aged.lib", CASES / "paths.v", 4, tmp_path)
    monkeypatch.setattr(linkcheck, "link_script", lambda *names: script(*names) + 'puts "one more line"\n')
    with pytest.raises(PathError, match="unexpected line: one more line"):
        link(CASES / "aged.lib", CASES / "paths.v", 4, tmp_path)


def test_a_missing_opensta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(PathError, match="not installed"):
        link(CASES / "aged.lib", CASES / "paths.v", 4, tmp_path)


# SET RULES
def test_a_fresh_cell_that_the_set_owes_and_the_aged_library_lacks_fails():
    with pytest.raises(PathError, match=f"lacks {XOR}, which the fresh library holds"):
        split_cells([INV, NAND, XOR], [INV, NAND], [INV, NAND, XOR])
    assert split_cells([INV, NAND, XOR], [INV, NAND], [INV, NAND]) == ([INV, NAND], [XOR])
    assert split_cells([INV, NAND], [NAND, INV, XOR], [INV, NAND]) == ([INV, NAND], [])


def built_libraries(tmp_path, monkeypatch, aged_text):
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib" / f"{FRESH}.lib").write_text((CASES / "fresh.lib").read_text())
    (tmp_path / "lib" / f"{AGED}.lib").write_text(aged_text)
    monkeypatch.setattr(linkcheck, "BUILD", tmp_path)


def fake_mapping(calls):
    """Stands in for Yosys: checks the library it is given and writes paths.v with the xor2 swapped for a nand2."""
    def map_design(library, folder, built, flop_cell):
        assert read_cells(library) == built
        calls.append((Path(library), list(built)))
        text = (CASES / "paths.v").read_text()
        if XOR not in built:
            text = text.replace(f"{XOR} u2 (.A(n1), .B(c), .X(n2));", f"{NAND} u2 (.A(n1), .B(c), .Y(n2));")
        Path(folder).mkdir(parents=True, exist_ok=True)
        Path(folder, "mapped.v").write_text(text)
        return Design([], [], [Instance(f"u{k}", INV, {}) for k in range(4)])
    return map_design


def test_the_release_set_fails_on_a_fresh_cell_missing_from_the_aged_library(tmp_path, monkeypatch):
    built_libraries(tmp_path, monkeypatch, (CASES / "aged_no_xor.lib").read_text())
    calls = []
    monkeypatch.setattr(linkcheck.mapping, "map_design", fake_mapping(calls))
    with pytest.raises(PathError, match=f"lacks {XOR}"):
        link_corner(AGED, FRESH, "release")
    assert calls == []


def test_the_ci_set_maps_onto_the_fresh_cells_of_the_aged_library(tmp_path, monkeypatch):
    assert XOR not in corner_table.set_cells("ci", AGED, [INV, NAND, XOR])
    built_libraries(tmp_path, monkeypatch, (CASES / "aged_no_xor.lib").read_text())
    calls = []
    monkeypatch.setattr(linkcheck.mapping, "map_design", fake_mapping(calls))
    line = link_corner(AGED, FRESH, "ci")
    assert line == f"{FRESH} netlist linked under {AGED}: 4 instances, no warning; release only: {XOR}"
    subset = tmp_path / "paths" / f"link_{AGED}" / f"{FRESH}.lib"
    assert calls == [(subset, [INV, NAND])]
    assert link(subset, subset.parent / "mapped.v", 4, tmp_path / "subset") == 4


def test_the_ci_set_fails_on_a_sampled_cell_missing_from_the_aged_library(tmp_path, monkeypatch):
    built_libraries(tmp_path, monkeypatch, drop_cells((CASES / "aged.lib").read_text(), [NAND]))
    monkeypatch.setattr(linkcheck.mapping, "map_design", fake_mapping([]))
    with pytest.raises(PathError, match=f"lacks {NAND}"):
        link_corner(AGED, FRESH, "ci")


def test_a_full_aged_library_maps_onto_the_fresh_library_itself(tmp_path, monkeypatch, capsys):
    built_libraries(tmp_path, monkeypatch, (CASES / "aged.lib").read_text())
    calls = []
    monkeypatch.setattr(linkcheck.mapping, "map_design", fake_mapping(calls))
    corners = [corner_table.corner(FRESH), corner_table.corner(AGED)]
    assert check_links(corners, "release") == [f"{FRESH} netlist linked under {AGED}: 4 instances, no warning"]
    assert calls == [(tmp_path / "lib" / f"{FRESH}.lib", [INV, NAND, XOR])]

    assert check_links([corner_table.corner(AGED)], "release") == []
    assert f"{AGED}: no link check, because its fresh corner {FRESH} is not timed" in capsys.readouterr().out


def test_a_missing_library_of_a_pair_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(linkcheck, "BUILD", tmp_path)
    with pytest.raises(PathError, match="cannot read"):
        link_corner(AGED, FRESH, "ci")
