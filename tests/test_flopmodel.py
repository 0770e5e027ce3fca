import pytest
from conftest import FLOP_VDD

from imad import flipflop as ff, flopmodel, sensitivity

VDD = FLOP_VDD
S_MAX = 0.23
PMOS = [f"XP{number}" for number in range(17)]
KIT_1 = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
KIT_2 = [0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108]
# the grid holds the sub-grid (kit positions 0, 3 and 6) and one value between, so that lone levels run off it
INDEX_1 = [KIT_1[0], KIT_1[3], KIT_1[4], KIT_1[6]]
INDEX_2 = [KIT_2[0], KIT_2[3], KIT_2[5], KIT_2[6]]
# each pMOS alone at s_max moves every figure by this share of its fresh value; XP5 by less than 1 % of the
# summed movement, so screening drops it; the reset arcs see XP0 alone
WEIGHTS = {"XP2": 0.2, "XP16": 0.1, "XP5": 0.0001}
RESET_WEIGHTS = {"XP0": 0.3}
JOINT = 0.05  # the uniform levels hold this times the squared share beyond the summed lone movements


class FakeGrid:
    def index(self, cell, arc):
        return INDEX_1, INDEX_2


def fresh_value(kind, state, i, j):
    """Fresh tables that differ at every point, between figures and between the reset arcs' states."""
    base = 0.30 if kind == "delay" else 0.10
    return base + 0.05 * i + 0.02 * j + 0.003 * i * j + 0.01 * state


def fake_entry():
    arcs = []
    for name in ff.arc_names():
        edges = [edge for edge in ff.ARC_EDGES if edge.name == name]
        arc = {"name": name, "pin": edges[0].pin, "output": edges[0].output, "side_state": {}, "state_tables": {},
               "tables": {}}
        for edge in edges:
            sides = ff.legal_sides(edge)[:2]
            arc["side_state"][edge.edge] = [[list(pair) for pair in side] for side in sides]
            arc["state_tables"][edge.edge] = [
                {f"cell_{edge.edge}": {"values": [[fresh_value("delay", n, i, j) for j in range(4)]
                                                  for i in range(4)]},
                 f"{edge.edge}_transition": {"values": [[fresh_value("slew", n, i, j) for j in range(4)]
                                                        for i in range(4)]}}
                for n, _ in enumerate(sides)]
            for table_name in (f"cell_{edge.edge}", f"{edge.edge}_transition"):
                arc["tables"][table_name] = {"values": [
                    [max(state[table_name]["values"][i][j] for state in arc["state_tables"][edge.edge])
                     for j in range(4)] for i in range(4)]}
        arcs.append(arc)
    return {"arcs": arcs}


def gain(tag, arc_name):
    """Movement over the fresh value of a run: a lone pMOS its weight times its share of s_max, a uniform level
    the summed weights times its share and the joint term."""
    weights = RESET_WEIGHTS if arc_name.startswith("RESET_B") else WEIGHTS
    if tag.startswith("level"):
        share = sensitivity.FLOP_LEVELS[int(tag[-1]) - 1]
        return sum(weights.values()) * share + JOINT * share ** 2
    _, name, share = tag.split("_")
    # the tag rounds the share to 4 digits
    share = next(level for level in sensitivity.AXIS_LEVELS if abs(level - float(share)) < 1e-4)
    return weights.get(name, 0.0) * share


def build(monkeypatch, tmp_path, conditions, kit, axes, start=None):
    """flopmodel.build on fake ngspice results; returns the cache, the models and the requests by tag."""
    from imad.netlist import netlist_text
    from imad.spice import Result

    text, ports = netlist_text(kit, ff.CELL, None)
    (tmp_path / "fresh.sp").write_text(text)
    monkeypatch.setattr(sensitivity, "BUILD", tmp_path)
    monkeypatch.setattr(flopmodel, "netlists", lambda kit, corner, shifts: {
        tag: (tmp_path / "fresh.sp", ports) for tag in shifts})
    monkeypatch.setattr(type(conditions), "cell_index", lambda self, cell: (KIT_1, KIT_2))
    entry = fake_entry()
    asked = {}

    def run_decks(decks, run, label):
        results = []
        for deck in decks:
            edge = ff.flop_edge(deck.tags["arc"], deck.tags["edge"])
            state, tag = deck.tags["state"], deck.tags["tag"]
            asked.setdefault((edge.name, edge.edge, state, tag), []).extend(deck.points)
            records = {}
            for point_id in deck.points:
                i, j = (int(value) for value in point_id[1:].split("_"))
                factor = 1 + gain(tag, edge.name)
                records[point_id] = {"delay": fresh_value("delay", state, i, j) * factor * 1e-9,
                                     "slew": fresh_value("slew", state, i, j) * factor * 1e-9,
                                     "start": edge.start(VDD) if start is None else start}
            results.append(Result(deck.name, records, len(records), 0.0, deck.tags))
        return results

    monkeypatch.setattr(flopmodel.jobs, "run_decks", run_decks)

    class Run:
        kit = None
        id = "test"

    cache, models = flopmodel.build(Run(), conditions, entry, FakeGrid(), S_MAX, PMOS, axes)
    return cache, models, asked


@pytest.fixture
def conditions(flop_conditions):
    return flop_conditions


# DIAGONAL MODEL
def test_diagonal_model_holds_each_side_state_and_the_reset_arcs_take_the_larger(monkeypatch, tmp_path, conditions,
                                                                                 kit):
    cache, models, asked = build(monkeypatch, tmp_path, conditions, kit, axes=False)
    assert cache["diagonal"] and [arc["name"] for arc in cache["arcs"]] == ff.arc_names()
    assert {key[3] for key in asked} == {"level1", "level2"}
    reset = models[("RESET_B->Q", "fall")]
    assert len(reset.states) == 2 and reset.diagonal
    # the second state is 0.01 larger fresh at every point and grows by the same share, so it is written
    at_s_max = reset.table("delay", dict.fromkeys(PMOS, S_MAX))
    assert at_s_max[0][0] == pytest.approx(fresh_value("delay", 1, 0, 0) * (1 + 0.3 + JOINT))
    # the derate divides by the written table, the larger state
    assert reset.derate("slew", dict.fromkeys(PMOS, S_MAX))[2][3] == pytest.approx(1.35)
    with pytest.raises(sensitivity.SensitivityError, match="a diagonal model answers one duty"):
        reset.table("delay", {**dict.fromkeys(PMOS, S_MAX), "XP0": 0.0})
    assert len(models[("CLK->Q", "rise")].states) == 1


def test_a_level_run_off_its_rail_before_the_edge_is_an_error(monkeypatch, tmp_path, conditions, kit):
    with pytest.raises(ff.CharacteriseError, match="level1 p0_0: output at"):
        build(monkeypatch, tmp_path, conditions, kit, axes=False, start=0.5 * VDD)


# AXIS MODEL
def test_screening_keeps_the_pmos_that_move_a_figure_and_runs_their_lone_levels(monkeypatch, tmp_path, conditions,
                                                                               kit):
    cache, models, asked = build(monkeypatch, tmp_path, conditions, kit, axes=True)
    assert not cache.get("diagonal") and cache["levels"] == list(sensitivity.FLOP_LEVELS)
    clock = cache["arcs"][0]["edges"]["rise"]
    assert clock["kept"] == ["XP2", "XP16"] and "XP5" in clock["screened"]["delay"]
    assert clock["sub_1"] == [KIT_1[0], KIT_1[3], KIT_1[6]]
    # screening runs every pMOS alone at s_max on the sub-grid alone
    sub = {f"p{i}_{j}" for i in (0, 1, 3) for j in (0, 1, 3)}
    assert set(asked[("CLK->Q", "rise", 0, sensitivity.alone_tag("XP5", 1.0))]) == sub
    # a kept pMOS runs alone at 2 s_max/3 on the whole grid, and at s_max on the points off the sub-grid
    assert len(asked[("CLK->Q", "rise", 0, sensitivity.alone_tag("XP2", 2 / 3))]) == 16
    assert set(asked[("CLK->Q", "rise", 0, sensitivity.alone_tag("XP2", 1.0))]) == {
        f"p{i}_{j}" for i in range(4) for j in range(4)}
    assert ("CLK->Q", "rise", 0, sensitivity.alone_tag("XP5", 2 / 3)) not in asked
    # an arc edge that keeps one pMOS takes the uniform curve as its axis and runs no lone level
    reset = models[("RESET_B->Q", "fall")]
    assert [state.kept for state in reset.states] == [["XP0"], ["XP0"]]
    assert not any(key[0] == "RESET_B->Q" and key[3] == sensitivity.alone_tag("XP0", 2 / 3) for key in asked)


def test_axis_model_answers_shifts_that_differ(monkeypatch, tmp_path, conditions, kit):
    _, models, _ = build(monkeypatch, tmp_path, conditions, kit, axes=True)
    clock = models[("CLK->Q", "fall")]
    fresh = fresh_value("delay", 0, 3, 2)
    # one pMOS alone: its own line, whatever the others that screening dropped hold
    alone = {**dict.fromkeys(PMOS, 0.0), "XP2": S_MAX, "XP5": S_MAX}
    assert clock.table("delay", alone)[3][2] == pytest.approx(fresh * 1.2)
    alone = {**dict.fromkeys(PMOS, 0.0), "XP16": S_MAX / 2}
    assert clock.table("delay", alone)[3][2] == pytest.approx(fresh * 1.05)
    # on the diagonal the uniform curve exactly, off the levels
    share = 0.7
    diagonal = dict.fromkeys(PMOS, share * S_MAX)
    assert clock.table("delay", diagonal)[3][2] == pytest.approx(fresh * (1 + 0.3001 * share + JOINT * share ** 2))
    # between: the lone lines and the joint term weighted by the pair product
    mixed = {**dict.fromkeys(PMOS, 0.0), "XP2": S_MAX, "XP16": S_MAX / 2}
    joint = sensitivity.pair_weight([S_MAX, S_MAX / 2])
    mean = 0.75
    residual = 0.0001 * mean + JOINT * mean ** 2
    assert clock.table("delay", mixed)[3][2] == pytest.approx(fresh * (1 + 0.2 + 0.05 + joint * residual))
