import tomllib

import pytest

from imad import corners
from imad.paths import ROOT

MAPPABLE = ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_buf_8")  # ABC needs an inverter, a 2-input gate and a buffer


def configuration(name):
    return tomllib.loads((ROOT / "signoff" / f"{name}.toml").read_text())


def table_with(sets):
    """A corners table of the committed corners and cells with other sets."""
    committed = corners._table()
    return lambda: dict(committed, set=sets)


# THE COMMITTED SETS
def test_every_ci_library_maps():
    for corner in corners.corner_set("ci"):
        held = corners.set_cells("ci", corner.name, corners.cells("built"))
        assert set(MAPPABLE) <= set(held), corner.name


def test_ci_configurations_name_exactly_the_sample():
    built = corners.cells("built")
    for name in ("fresh", "aged"):
        entry = configuration(name)
        for listed in entry["corner"]:
            assert sorted(entry["library"]["cells"]) == sorted(corners.set_cells("ci", listed["name"], built)), listed["name"]


def test_release_configurations_name_every_built_cell():
    for name in ("release-fresh", "release-aged"):
        assert sorted(configuration(name)["library"]["cells"]) == sorted(corners.cells("built"))
        for listed in configuration(name)["corner"]:
            assert "release" in corners.corner(listed["name"]).sets


def test_the_fresh_sample_is_every_cell_at_both_ci_fresh_corners():
    built = corners.cells("built")
    fresh = [corner for corner in corners.corner_set("ci") if not corner.aged]
    assert [corner.name for corner in fresh] == ["typ_1p20V_25C", "slow_1p08V_125C"]
    for corner in fresh:
        assert corners.set_cells("ci", corner.name, built) == built


def test_the_release_set_holds_every_built_cell():
    built = corners.cells("built")
    for corner in corners.corner_set("release"):
        assert corners.set_cells("release", corner.name, built) == built


def test_release_only_names_the_cells_the_sample_leaves_out():
    left = corners.release_only()
    assert left == {"slow_1p08V_125C_worst10y": ["sg13g2_a21oi_2", "sg13g2_xor2_1"]}
    assert any("release only sg13g2_a21oi_2, sg13g2_xor2_1" in line for line in corners.sample_lines())


# GARBLED SETS
def test_unknown_set_and_corner_outside_a_set_are_refused():
    with pytest.raises(corners.CornerError, match="no set 'nokit'"):
        corners.set_cells("nokit", "typ_1p20V_25C", corners.cells("built"))
    with pytest.raises(corners.CornerError, match="holds no corner fast_1p32V_m40C"):
        corners.set_cells("ci", "fast_1p32V_m40C", corners.cells("built"))
    with pytest.raises(corners.CornerError, match="no corner belongs to the set"):
        corners.corner_set("nokit")


def test_a_sample_naming_a_cell_not_built_is_refused(monkeypatch):
    sets = {"release": {"corners": ["typ_1p20V_25C"]}, "ci": {"typ_1p20V_25C": ["sg13g2_nokit_1"]}}
    monkeypatch.setattr(corners, "_table", table_with(sets))
    with pytest.raises(corners.CornerError, match="not built at typ_1p20V_25C: sg13g2_nokit_1"):
        corners.set_cells("ci", "typ_1p20V_25C", corners.cells("built"))


def test_a_set_naming_an_unknown_corner_is_refused(monkeypatch):
    sets = {"release": {"corners": ["nokit_1p20V_25C"]}, "ci": {}}
    monkeypatch.setattr(corners, "_table", table_with(sets))
    with pytest.raises(corners.CornerError, match="unknown corners: nokit_1p20V_25C"):
        corners.corners()
