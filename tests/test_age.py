import json

import pytest

from imad import age, sensitivity
from imad.characterise import CharacteriseError
from imad.corners import corner

INDEX_1, INDEX_2 = [0.1, 0.5, 2.0], [0.001, 0.05, 0.3]
S_MAX = 0.23
SHIFTS = [0.0] + [share * S_MAX for share in sensitivity.LEVELS]
FRESH, AGED = "slow_1p08V_125C", "slow_1p08V_125C_worst10y"


def value(shift, i, j, kind):
    # cubic in the shift through its levels, on a table whose corners all differ
    base = (0.1 + 0.3 * i + 0.07 * j + 0.02 * i * j) * (1.0 if kind == "delay" else 0.8)
    return base * (1 + (1.0 + 0.2 * i - 0.1 * j) * shift + 0.5 * shift ** 2)


def table(shift, kind):
    return {"index_1": INDEX_1, "index_2": INDEX_2,
            "values": [[value(shift, i, j, kind) for j in range(3)] for i in range(3)]}


@pytest.fixture
def folders(tmp_path, monkeypatch):
    """A made-up sg13g2_inv_1 with one pMOS: fresh tables, a sensitivity cache and a stale aged entry."""
    monkeypatch.setattr(age, "BUILD", tmp_path)
    monkeypatch.setattr(sensitivity, "BUILD", tmp_path)
    edges = {}
    for input_edge, output_edge in (("rise", "fall"), ("fall", "rise")):
        edges[input_edge] = {"index_1": INDEX_1, "index_2": INDEX_2, "sub_1": INDEX_1, "sub_2": INDEX_2,
                             "devices": ["XP0"], "kept": ["XP0"], "screened": {"delay": [], "slew": []},
                             "output_edge": output_edge}
        for kind in ("delay", "slew"):
            edges[input_edge][kind] = {"levels": [table(shift, kind)["values"] for shift in SHIFTS], "axes": {}}
    (tmp_path / FRESH / "sensitivity").mkdir(parents=True)
    (tmp_path / FRESH / "sensitivity" / "sg13g2_inv_1.json").write_text(json.dumps(
        {"version": sensitivity.VERSION, "s_max": S_MAX, "levels": list(sensitivity.LEVELS),
         "axis_levels": list(sensitivity.AXIS_LEVELS),
         "arcs": [{"name": "A->Y", "pin": "A", "output": "Y", "edges": edges}]}))
    fresh_tables = {f"cell_{edge}": table(0.0, "delay") for edge in ("rise", "fall")}
    fresh_tables.update({f"{edge}_transition": table(0.0, "slew") for edge in ("rise", "fall")})
    arc = {"name": "A->Y", "pin": "A", "output": "Y", "sense": "negative_unate", "when": ""}
    for name, entry in ((FRESH, {"cell": "sg13g2_inv_1", "arcs": [dict(arc, tables=fresh_tables)]}),
                        (AGED, {"cell": "sg13g2_inv_1", "shifts": {"XP0": 0.1991},
                                "arcs": [dict(arc, tables={name: table(0.0, "delay") for name in fresh_tables},
                                              power={"rise_power": "measured"})]})):
        (tmp_path / name / "cells").mkdir(parents=True)
        (tmp_path / name / "cells" / "sg13g2_inv_1.json").write_text(json.dumps(entry))
    return tmp_path


def test_rewrite_writes_fresh_times_derate_at_the_stored_shifts(folders):
    age.rewrite(corner(AGED), ["sg13g2_inv_1"])
    written = json.loads((folders / AGED / "cells" / "sg13g2_inv_1.json").read_text())
    [arc] = written["arcs"]
    # one pMOS whose levels follow a cubic in the shift: the written table is that cubic at 199.1 mV
    assert arc["tables"]["cell_rise"]["values"][2][1] == pytest.approx(value(0.1991, 2, 1, "delay"), rel=1e-9)
    assert arc["tables"]["fall_transition"]["values"][0][2] == pytest.approx(value(0.1991, 0, 2, "slew"), rel=1e-9)
    assert arc["derates"]["cell_fall"][1][0] == pytest.approx(value(0.1991, 1, 0, "delay") / value(0, 1, 0, "delay"))
    assert arc["power"] == {"rise_power": "measured"}


def test_rewrite_without_stored_shifts_fails(folders):
    path = folders / AGED / "cells" / "sg13g2_inv_1.json"
    entry = json.loads(path.read_text())
    del entry["shifts"]
    path.write_text(json.dumps(entry))
    with pytest.raises(CharacteriseError, match="has no shifts"):
        age.rewrite(corner(AGED), ["sg13g2_inv_1"])


def test_rewrite_without_a_cache_fails(folders):
    (folders / FRESH / "sensitivity" / "sg13g2_inv_1.json").unlink()
    with pytest.raises(sensitivity.SensitivityError, match="no sensitivity file"):
        age.rewrite(corner(AGED), ["sg13g2_inv_1"])


def test_model_transients_come_from_the_manifest_that_built_the_model(tmp_path, monkeypatch):
    monkeypatch.setattr(age, "BUILD", tmp_path)
    lone = {"arcs": [{"edges": {"rise": {"delay": {"axes": {"XP0": []}}, "slew": {"axes": {}}}}}]}
    caches = {"sg13g2_inv_1": ({"run": "R1", "arcs": []}, None), "sg13g2_nand2_1": (dict(lone, run="R1"), None)}
    with pytest.raises(CharacteriseError, match="no manifest of run R1"):
        age.model_transients(FRESH, caches)
    (tmp_path / "runs" / "R1").mkdir(parents=True)
    first, second = sensitivity.step_labels(FRESH)
    steps = {first: {"cells": {"sg13g2_inv_1": {"transients": 792}, "sg13g2_nand2_1": {"transients": 1452},
                               "sg13g2_xor2_1": {"transients": 2526}}}}
    (tmp_path / "runs" / "R1" / "manifest.json").write_text(json.dumps({"steps": steps}))
    with pytest.raises(CharacteriseError, match="has no step"):
        age.model_transients(FRESH, caches)
    steps[second] = {"cells": {"sg13g2_nand2_1": {"transients": 10}}}
    (tmp_path / "runs" / "R1" / "manifest.json").write_text(json.dumps({"steps": steps}))
    # the other cell of the run is not counted
    assert age.model_transients(FRESH, caches) == 792 + 1452 + 10
    # a cell missing from the uniform levels is a garbled manifest, never a zero
    steps[first]["cells"].pop("sg13g2_inv_1")
    (tmp_path / "runs" / "R1" / "manifest.json").write_text(json.dumps({"steps": steps}))
    with pytest.raises(CharacteriseError, match="counts no transients of sg13g2_inv_1"):
        age.model_transients(FRESH, caches)
    steps[first]["cells"]["sg13g2_inv_1"] = {"transients": 792}
    # with one pMOS kept on every arc edge there are no lone levels to count
    del steps[second]
    (tmp_path / "runs" / "R1" / "manifest.json").write_text(json.dumps({"steps": steps}))
    assert age.model_transients(FRESH, {"sg13g2_inv_1": caches["sg13g2_inv_1"]}) == 792
