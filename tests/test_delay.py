import json
import re
import sys
from pathlib import Path

import pytest

from imad import corners, delay, nbti, sensitivity, validate
from imad.cli import main
from imad.delay import DelayError, answer
from imad.nbti import NbtiError, Stress
from imad.table import bilinear

INDEX_1, INDEX_2 = [0.1, 0.5, 2.0], [0.001, 0.05, 0.3]
S_MAX = 0.23
SHIFTS = [0.0] + [share * S_MAX for share in sensitivity.LEVELS]
STRESS = Stress(1.25, 80, 3, 0.5)


def value(shift, i, j, kind):
    # cubic in the shift, and a table whose corners all differ at every level
    base = (0.1 + 0.3 * i + 0.07 * j + 0.02 * i * j) * (1.0 if kind == "delay" else 0.8)
    return base * (1 + (1.0 + 0.2 * i - 0.1 * j) * shift + 0.5 * shift ** 2)


def levels(kind):
    return [[[value(shift, i, j, kind) for j in range(3)] for i in range(3)] for shift in SHIFTS]


MISSES_HEADER = "corner,cell,arc,edge,kind,worst_pct,worst_ps\n"


@pytest.fixture
def cache(tmp_path, monkeypatch):
    edge = {"index_1": INDEX_1, "index_2": INDEX_2, "sub_1": INDEX_1, "sub_2": INDEX_2, "devices": ["XP0"],
            "kept": ["XP0"], "screened": {"delay": [], "slew": []}}
    edges = {}
    for input_edge, output_edge in (("rise", "fall"), ("fall", "rise")):
        edges[input_edge] = dict(edge, output_edge=output_edge, **{
            kind: {"levels": levels(kind), "axes": {}} for kind in ("delay", "slew")})
    (tmp_path / "sensitivity.json").write_text(json.dumps(
        {"version": sensitivity.VERSION, "s_max": S_MAX, "levels": list(sensitivity.LEVELS),
         "axis_levels": list(sensitivity.AXIS_LEVELS),
         "arcs": [{"name": "A->Y", "pin": "A", "output": "Y", "edges": edges}]}))
    monkeypatch.setattr(validate, "BUILD", tmp_path)
    (tmp_path / "reports").mkdir()
    (tmp_path / "reports" / "misses.csv").write_text(MISSES_HEADER)
    tables = {}
    for output_edge in ("rise", "fall"):
        for kind, name in (("delay", f"cell_{output_edge}"), ("slew", f"{output_edge}_transition")):
            tables[name] = {"index_1": INDEX_1, "index_2": INDEX_2, "values": levels(kind)[0]}
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "sg13g2_inv_1.json").write_text(json.dumps(
        {"cell": "sg13g2_inv_1", "arcs": [{"name": "A->Y", "pin": "A", "output": "Y", "sense": "negative_unate",
                                            "when": "", "tables": tables}]}))
    return {"cells_folder": cells, "cache_path": tmp_path / "sensitivity.json"}


def ask(kit, cache, slew=1.25, load=0.175, stress=STRESS, duties=None, arc="A->Y", cell="sg13g2_inv_1"):
    return answer(kit, "slow_1p08V_125C", cell, arc, "fall", slew, load, stress, duties or {}, **cache)


def test_answer_interpolates_the_aged_table(kit, cache):
    result = ask(kit, cache)
    shift = nbti.threshold_shift(nbti.Parameters(), STRESS, kit.pmos_oxide("ss"))
    assert result["devices"]["XP0"]["shift_mV"] == pytest.approx(shift * 1e3)
    # last interval of both axes: u = 0.5, v = 0.5
    for kind in ("delay", "slew"):
        aged = [[value(shift, i, j, kind) for j in range(3)] for i in range(3)]
        assert len({aged[i][j] for i in (1, 2) for j in (1, 2)}) == 4
        expected = (aged[1][1] + aged[2][1] + aged[1][2] + aged[2][2]) / 4
        assert result[kind]["aged_ns"] == pytest.approx(expected, rel=1e-9)
        fresh = bilinear(INDEX_1, INDEX_2, levels(kind)[0], 1.25, 0.175)
        assert result[kind]["fresh_ns"] == pytest.approx(fresh, rel=1e-12)
        assert result[kind]["derate"] == pytest.approx(expected / fresh, rel=1e-9)
        assert result[kind]["movements_ns"]["XP0"] == pytest.approx(expected - fresh, rel=1e-9)
        assert result[kind]["movements_ns"]["joint"] == 0.0
    json.dumps(result)
    text = "\n".join(delay.text_lines(result))
    movement = (result["delay"]["aged_ns"] - result["delay"]["fresh_ns"]) * 1e3
    assert "assumption" in text and f"cell_fall movements: XP0 {movement:+.2f} ps; joint +0.00 ps" in text


@pytest.mark.parametrize("slew, load, message", [
    (0.1 * 0.999, 0.05, "slew 0.0999 lies outside the written index"),
    (2.0 * 1.001, 0.05, "slew 2.002 lies outside"),
    (0.5, 0.001 * 0.999, "load 0.000999 lies outside"),
    (0.5, 0.3 * 1.001, "load 0.3003 lies outside the written index \\(0.001, 0.05, 0.3\\)"),
])
def test_just_past_each_end_of_the_index_is_refused(kit, cache, slew, load, message):
    with pytest.raises(DelayError, match=message):
        ask(kit, cache, slew, load)


def test_ends_of_the_index_answer(kit, cache):
    ask(kit, cache, 0.1, 0.001)
    ask(kit, cache, 2.0, 0.3)


def test_unknown_arc_instance_cell_and_missing_cache(kit, cache, tmp_path):
    with pytest.raises(DelayError, match="has no arc B->Y"):
        ask(kit, cache, arc="B->Y")
    with pytest.raises(DelayError, match="has no pMOS XP9"):
        ask(kit, cache, duties={"XP9": 0.5})
    with pytest.raises(DelayError, match="no characterisation of sg13g2_nand3_1 .*; run `imad run` first"):
        ask(kit, cache, cell="sg13g2_nand3_1")
    with pytest.raises(DelayError, match="no sensitivity file"):
        ask(kit, dict(cache, cache_path=tmp_path / "absent.json"))


def test_stress_outside_the_model_is_refused(kit, cache):
    with pytest.raises(NbtiError):
        ask(kit, cache, stress=Stress(1.7, 80, 3, 0.5))
    with pytest.raises(NbtiError):
        ask(kit, cache, stress=Stress(1.25, 80, 3, 1.01))


def test_a_legal_stress_whose_shift_passes_s_max_is_refused_naming_the_pmos(kit, cache):
    # 1,000 years at 1.65 V and 70 C is a stress the NBTI model accepts, and it shifts XP0 by 233.1 mV
    with pytest.raises(DelayError, match="shift 233.10 mV of XP0 lies outside 0 to 230 mV"):
        ask(kit, cache, stress=Stress(1.65, 70, 1000, 1.0))


class SmallRun:
    """What jobs.run_decks needs of a run, in a temporary folder."""

    def __init__(self, kit, folder):
        self.kit, self.folder, self.accounted = kit, folder, []

    def account(self, label, results):
        self.accounted += results


def test_direct_run_applies_the_shifts_on_the_answered_edge(kit, tmp_path):
    # sg13g2_inv_1 at slow_1p08V_125C, 0.3294 ns and 64.8 fF: 150 mV on the only pMOS slows the rising output
    # by far more than 10 % and leaves the falling output within 5 %, so a swapped edge or a lost shift shows
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "sg13g2_inv_1.json").write_text((Path(__file__).parent / "cases" / "sg13g2_inv_1.json").read_text())
    run = SmallRun(kit, tmp_path)
    measured = {}
    for edge in ("rise", "fall"):
        for shift in (0.0, 150.0):
            result = {"arc": "A->Y", "when": "", "output_edge": edge, "slew_ns": 0.3294, "load_pF": 0.0648,
                      "devices": {"XP0": {"shift_mV": shift}},
                      "delay": {"aged_ns": 1.0}, "slew": {"aged_ns": 1.0}}
            rows = delay.direct(run, "slow_1p08V_125C", "sg13g2_inv_1", result, cells)
            measured[(edge, shift)] = rows["delay"]["direct_ns"]
            assert rows["delay"]["ratio"] > 0 and rows["slew"]["direct_ns"] > 0
    assert measured[("rise", 150.0)] > 1.1 * measured[("rise", 0.0)]
    assert abs(measured[("fall", 150.0)] / measured[("fall", 0.0)] - 1) < 0.05
    assert len(run.accounted) == 4


def test_arc_by_pins_and_when():
    arcs = [{"name": "S->X[A0&!A1]", "pin": "S", "output": "X", "when": "A0&!A1"},
            {"name": "S->X[!A0&A1]", "pin": "S", "output": "X", "when": "!A0&A1"},
            {"name": "A0->X", "pin": "A0", "output": "X", "when": ""}]
    entry = {"cell": "sg13g2_mux2_1", "arcs": arcs}
    assert delay.find_arc(entry, "S->X", "!A0&A1") is arcs[1]
    assert delay.find_arc(entry, "S->X[A0&!A1]") is arcs[0]
    assert delay.find_arc(entry, "A0->X") is arcs[2]
    with pytest.raises(DelayError, match="S->X has several arcs; give --when as one of 'A0&!A1', '!A0&A1'$"):
        delay.find_arc(entry, "S->X")
    with pytest.raises(DelayError, match="has no arc S->X when A0&A1; it has A0->X, S->X when !A0&A1"):
        delay.find_arc(entry, "S->X", "A0&A1")


@pytest.mark.parametrize("cell, pins, conditions", [
    ("sg13g2_xor2_1", ("A", "X"), ["B", "!B"]),
    ("sg13g2_a21oi_2", ("B1", "Y"), ["A1&!A2", "!A1&A2", "!A1&!A2"]),
    ("sg13g2_mux2_1", ("S", "X"), ["A0&!A1", "!A0&A1", ""]),
])
def test_several_arcs_name_every_when(cell, pins, conditions):
    pin, output = pins
    arcs = [{"name": f"{pin}->{output}" + (f"[{when}]" if when else ""), "pin": pin, "output": output, "when": when}
            for when in conditions]
    entry = {"cell": cell, "arcs": arcs + [{"name": "Z->Q", "pin": "Z", "output": "Q", "when": "nokit"}]}
    with pytest.raises(DelayError) as refused:
        delay.find_arc(entry, f"{pin}->{output}")
    choices = ", ".join(f"'{when}'" for when in conditions)
    assert str(refused.value) == f"{cell} {pin}->{output} has several arcs; give --when as one of {choices}"
    # one arc left after the condition answers
    for arc, when in zip(arcs, conditions):
        assert delay.find_arc(entry, f"{pin}->{output}", when) is arc
    with pytest.raises(DelayError, match="has no arc"):
        delay.find_arc(entry, f"{pin}->{output}", "nokit")


def test_an_unknown_cell_is_refused_naming_the_built_cells(kit, cache):
    built = ", ".join(corners.cells("built"))
    with pytest.raises(DelayError, match=re.escape(f"'sg13g2_nokit_9' is not a built cell; the built cells are "
                                                   f"{built}")):
        ask(kit, cache, cell="sg13g2_nokit_9")
    # a cached file does not make a cell built
    cached = json.loads((cache["cells_folder"] / "sg13g2_inv_1.json").read_text())
    (cache["cells_folder"] / "sg13g2_nokit_9.json").write_text(json.dumps(dict(cached, cell="sg13g2_nokit_9")))
    for cell in ("sg13g2_nokit_9", "sg13g2_inv_1_nokit", "SG13G2_INV_1", ""):
        with pytest.raises(DelayError, match="is not a built cell"):
            delay.read_cell("slow_1p08V_125C", cell, cache["cells_folder"])
    assert delay.read_cell("slow_1p08V_125C", "sg13g2_inv_1", cache["cells_folder"])["cell"] == "sg13g2_inv_1"


# COMMAND LINE
NUMBERS = {"slew": "0.5", "load": "0.1", "voltage": "1.2", "temperature": "80", "years": "3", "duty": "0.5"}


def command(cell="sg13g2_nokit_9", duty_of=None, **changes):
    numbers = dict(NUMBERS, **changes)
    argv = ["delay", "--cell", cell, "--arc", "A->Y", "--edge", "fall"]
    argv += [f"--{name}={value}" for name, value in numbers.items() if value is not None]
    return argv + ([f"--duty-of=XP0={duty_of}"] if duty_of is not None else [])


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
@pytest.mark.parametrize("option", list(NUMBERS) + ["duty-of"])
def test_a_number_that_is_not_finite_is_refused_in_one_line(capsys, option, value):
    if option == "duty-of":
        argv, named = command(duty_of=value), "--duty-of XP0"
    else:
        argv, named = command(**{option: value}), f"--{option}"
    assert main(argv) == 1
    assert capsys.readouterr().err.splitlines() == [f"imad: {named} {value} is not a finite number"]


def test_the_largest_finite_numbers_pass_on_to_the_next_check(kit, capsys):
    largest = repr(sys.float_info.max)
    argv = command(duty_of=largest, **{name: ("-" if index % 2 else "") + largest
                                       for index, name in enumerate(NUMBERS)})
    assert main(argv) == 1
    [line] = capsys.readouterr().err.splitlines()
    assert line.startswith("imad: 'sg13g2_nokit_9' is not a built cell")


@pytest.mark.parametrize("option", list(NUMBERS))
def test_a_garbled_number_is_refused_naming_its_option(capsys, option):
    with pytest.raises(SystemExit) as stopped:
        main(command(**{option: "1.2.3"}))
    assert stopped.value.code == 2
    assert f"argument --{option}: invalid float value: '1.2.3'" in capsys.readouterr().err


@pytest.mark.parametrize("duty_of", ["", "1.2.3", "nokit"])
def test_a_garbled_duty_of_is_refused(capsys, duty_of):
    argv = command()
    argv.append(f"--duty-of=XP0{duty_of}" if duty_of == "nokit" else f"--duty-of=XP0={duty_of}")
    assert main(argv) == 1
    [line] = capsys.readouterr().err.splitlines()
    assert line.startswith("imad: --duty-of ") and line.endswith("is not INSTANCE=DUTY")


def test_a_missing_number_is_refused(kit, capsys):
    with pytest.raises(SystemExit) as stopped:
        main(command(slew=None))
    assert stopped.value.code == 2
    assert "the following arguments are required: --slew" in capsys.readouterr().err
    assert main(command(cell="sg13g2_inv_1", years=None)) == 1
    assert capsys.readouterr().err.splitlines() == ["imad: give --profile or every one of --years"]


def test_answer_keys_that_json_prints(kit, cache):
    # `imad delay --json` prints this object as it is
    result = json.loads(json.dumps(ask(kit, cache)))
    assert set(result) == {"corner", "cell", "arc", "when", "output_edge", "slew_ns", "load_pF", "stress", "devices",
                           "s_max_mV", "assumptions", "delay", "slew"}
    assert set(result["stress"]) == {"voltage", "temperature_C", "years"}
    assert set(result["devices"]["XP0"]) == {"duty", "shift_mV", "field_MV_cm", "tau_s", "beta", "saturated_mV"}
    for kind, table in (("delay", "cell_fall"), ("slew", "fall_transition")):
        assert set(result[kind]) == {"table", "fresh_ns", "aged_ns", "derate", "side_state", "kept", "screened",
                                     "movements_ns"}
        assert result[kind]["table"] == table
        assert result[kind]["derate"] == pytest.approx(result[kind]["aged_ns"] / result[kind]["fresh_ns"])
        assert result[kind]["kept"] == ["XP0"] and result[kind]["screened"] == []
        assert set(result[kind]["movements_ns"]) == {"XP0", "joint"}


def test_an_arc_listed_as_a_miss_is_refused_with_its_error(kit, cache, tmp_path):
    (tmp_path / "reports" / "misses.csv").write_text(
        MISSES_HEADER + "slow_1p08V_125C_worst10y,sg13g2_inv_1,A->Y,fall,delay,-6.10,-3.20\n"
        "typ_1p20V_25C_typ10y,sg13g2_inv_1,A->Y,rise,delay,-7.00,-1.00\n")
    with pytest.raises(DelayError, match="left out of the aged library.*delay -6.10 %"):
        ask(kit, cache)
    # a miss of the other edge, or of an aged corner on another fresh corner, refuses nothing
    (tmp_path / "reports" / "misses.csv").write_text(
        MISSES_HEADER + "slow_1p08V_125C_worst10y,sg13g2_inv_1,A->Y,rise,slew,-6.10,-3.20\n"
        "typ_1p20V_25C_typ10y,sg13g2_inv_1,A->Y,fall,delay,-7.00,-1.00\n")
    ask(kit, cache)


def test_a_model_never_validated_is_refused(kit, cache, tmp_path):
    (tmp_path / "reports" / "misses.csv").unlink()
    with pytest.raises(DelayError, match="no misses file"):
        ask(kit, cache)
    (tmp_path / "reports" / "misses.csv").write_text("corner,cell\nslow,sg13g2_inv_1\n")
    with pytest.raises(DelayError, match="unreadable row"):
        ask(kit, cache)


FLOP_PMOS = [f"XP{number}" for number in range(17)]
DIAGONAL_SHIFTS = [0.0] + [share * S_MAX for share in sensitivity.FLOP_LEVELS]


def diagonal_levels(kind):
    return [[[value(shift, i, j, kind) for j in range(3)] for i in range(3)] for shift in DIAGONAL_SHIFTS]


@pytest.fixture
def flop_cache(tmp_path, monkeypatch, cache):
    # a diagonal cache of sg13g2_dfrbp_1: CLK->Q keyed by output edge, its rising edge in one side state
    states = {"side_state": [["D", 1], ["RESET_B", 1]], "diagonal": True, "kept": FLOP_PMOS,
              "screened": {"delay": [], "slew": []}}
    edges = {}
    for output_edge in ("rise", "fall"):
        edges[output_edge] = dict(states, output_edge=output_edge, index_1=INDEX_1, index_2=INDEX_2, sub_1=[],
                                  sub_2=[], devices=FLOP_PMOS, others=[], **{
                                      kind: {"levels": diagonal_levels(kind), "axes": {}}
                                      for kind in ("delay", "slew")})
    path = tmp_path / "flop_sensitivity.json"
    path.write_text(json.dumps(
        {"version": sensitivity.VERSION, "s_max": S_MAX, "levels": list(sensitivity.FLOP_LEVELS),
         "axis_levels": list(sensitivity.AXIS_LEVELS), "diagonal": True,
         "arcs": [{"name": "CLK->Q", "pin": "CLK", "output": "Q", "edges": edges}]}))
    tables = {}
    for output_edge in ("rise", "fall"):
        for kind, name in (("delay", f"cell_{output_edge}"), ("slew", f"{output_edge}_transition")):
            tables[name] = {"index_1": INDEX_1, "index_2": INDEX_2, "values": levels(kind)[0]}
    (cache["cells_folder"] / "sg13g2_dfrbp_1.json").write_text(json.dumps(
        {"cell": "sg13g2_dfrbp_1", "arcs": [{"name": "CLK->Q", "pin": "CLK", "output": "Q", "sense": "non_unate",
                                              "when": "", "tables": tables}]}))
    return {"cells_folder": cache["cells_folder"], "cache_path": path}


def test_flip_flop_answers_one_duty_for_every_pmos(kit, flop_cache):
    result = ask(kit, flop_cache, cell="sg13g2_dfrbp_1", arc="CLK->Q")
    shift = nbti.threshold_shift(nbti.Parameters(), STRESS, kit.pmos_oxide("ss"))
    assert [device["shift_mV"] for device in result["devices"].values()] == [pytest.approx(shift * 1e3)] * 17
    for kind in ("delay", "slew"):
        aged = [[value(shift, i, j, kind) for j in range(3)] for i in range(3)]
        expected = (aged[1][1] + aged[2][1] + aged[1][2] + aged[2][2]) / 4
        assert result[kind]["aged_ns"] == pytest.approx(expected, rel=1e-9)
        fresh = bilinear(INDEX_1, INDEX_2, levels(kind)[0], 1.25, 0.175)
        assert result[kind]["movements_ns"] == {"every pMOS": pytest.approx(expected - fresh, rel=1e-9)}


def test_flip_flop_refuses_a_duty_of_its_own_for_one_pmos(kit, flop_cache):
    # the diagonal model (the CI set's) answers one duty for all 17 pMOS; a duty of one instance that differs is
    # refused with the pMOS named, and one that equals the stress's duty is answered
    with pytest.raises(DelayError, match=r"diagonal \(the CI set's\) and answers one duty for every pMOS \(0.5 "
                                         r"here\), not XP3=0.2; .*imad run --set release"):
        ask(kit, flop_cache, cell="sg13g2_dfrbp_1", arc="CLK->Q", duties={"XP3": 0.2})
    ask(kit, flop_cache, cell="sg13g2_dfrbp_1", arc="CLK->Q", duties={"XP3": 0.5})


# BENCHMARK
def test_a_query_just_past_the_limit_fails():
    assert delay.check_query(delay.QUERY_LIMIT) == delay.QUERY_LIMIT
    with pytest.raises(DelayError, match="past the limit of 20 ms"):
        delay.check_query(delay.QUERY_LIMIT * 1.001)


@pytest.mark.parametrize("seconds", [None, float("nan"), float("inf"), -0.001, "0.007", True])
def test_a_missing_or_garbled_query_time_fails(seconds):
    with pytest.raises(DelayError, match="is not a CPU time"):
        delay.check_query(seconds)


def printing(text, code=0):
    return [sys.executable, "-c", f"import sys; print({text!r}); sys.exit({code})"]


def test_a_timed_command_gives_its_wall_and_cpu_time():
    timed = delay.timed_command(printing(json.dumps({"delay": {"aged_ns": 0.5}})), 0.5)
    assert timed["wall_s"] > 0 and timed["cpu_s"] > 0


@pytest.mark.parametrize("argv, message", [
    (printing(json.dumps({"delay": {"aged_ns": 0.5}}), 1), "failed with exit code 1"),
    (printing("imad: no answer"), "printed no answer"),
    (printing(json.dumps({"slew": {"aged_ns": 0.5}})), "printed no answer"),
    (printing(json.dumps({"delay": {"aged_ns": 0.51}})), "answered 0.51 ns, and the timed query 0.5 ns"),
    ([sys.executable, "-c", "import time; time.sleep(5)"], "took more than 0.5 s"),
    ([sys.executable, "-m", "imad", "delay", "--cell", "sg13g2_nokit_9"], "failed with exit code 2"),
])
def test_a_failed_garbled_different_or_late_command_fails(argv, message):
    with pytest.raises(DelayError, match=message):
        delay.timed_command(argv, 0.5, timeout=0.5 if "sleep" in argv[-1] else 60)


def test_the_timed_command_asks_the_timed_query():
    query = {"cell": "sg13g2_inv_1", "arc": "A->Y", "slew_ns": 1.97667, "load_pF": 0.216}
    argv = delay.query_command("slow_1p08V_125C", "typ10y", query)
    assert argv[1:5] == ["-m", "imad", "delay", "--corner"] and argv[-1] == "--json"
    for option, value in (("--cell", "sg13g2_inv_1"), ("--arc", "A->Y"), ("--edge", "rise"), ("--slew", "1.97667"),
                          ("--load", "0.216")):
        assert argv[argv.index(option) + 1] == value
    assert argv[argv.index("--profile") + 1].endswith("profiles/typ10y.toml")
