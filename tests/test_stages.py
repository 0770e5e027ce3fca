import json
from pathlib import Path

import pytest

from imad.mapping import PathError
from imad.stages import ROUNDING, spice_stages, sta_stages, stage_rows, table_lines
from imad.stagestudy import crossing, effective_load, read_waveform
from imad.timed import Case, Stage, TimedPath

CASES = Path(__file__).parent / "cases" / "paths"
NS = 1e-9


def p1_fall():
    """The case of stage_report.txt: _24_ launches through a nand2, a buf_8 and a mux2 into _28_."""
    stages = (Stage("_17_", "sg13g2_nand2_1", "B", "Y", "B->Y", "negative_unate", "", ()),
              Stage("_18_", "sg13g2_buf_8", "A", "X", "A->X", "positive_unate", "", ()),
              Stage("_19_", "sg13g2_mux2_1", "A1", "X", "A1->X", "positive_unate", "", ()))
    path = TimedPath("p1", "_24_", "Q", stages, "_28_")
    pins = [("_24_/CLK", "clk", "rise"), ("_24_/Q", "l[0]", "fall"), ("_17_/B", "l[0]", "fall"),
            ("_17_/Y", "_7_", "rise"), ("_18_/A", "_7_", "rise"), ("_18_/X", "_8_", "rise"),
            ("_19_/A1", "_8_", "rise"), ("_19_/X", "_11_[4]", "rise"), ("_28_/D", "_11_[4]", "rise")]
    return Case(path, "fall", pins, {}, [], vector={})


def record():
    return dict(json.loads((CASES / "stage_record.json").read_text())["record"])


# OPENSTA STAGES
def test_each_stage_of_an_opensta_report_against_the_path_run():
    case = p1_fall()
    stages = sta_stages((CASES / "stage_report.txt").read_text(), [case])["p1_fall"]
    assert [(stage["instance"], stage["cell"], stage["arc"], stage["input_edge"], stage["output_edge"])
            for stage in stages] == [("_24_", "sg13g2_dfrbp_1", "CLK->Q", "rise", "fall"),
                                     ("_17_", "sg13g2_nand2_1", "B->Y", "fall", "rise"),
                                     ("_18_", "sg13g2_buf_8", "A->X", "rise", "rise"),
                                     ("_19_", "sg13g2_mux2_1", "A1->X", "rise", "rise")]
    assert (stages[1]["slew"], stages[1]["load"], stages[1]["sta"]) == (0.073428, 0.012453, 0.112714)
    spice = spice_stages(record(), case, NS)
    assert spice[0] == pytest.approx(0.322927) and spice[2] == pytest.approx(0.544664 - 0.426112)
    rows = stage_rows(stages, spice, 0.678119, 0.669572, NS, "p1_fall")
    assert rows[2]["error_ps"] == pytest.approx(107.785 - 118.552, abs=1e-6)
    assert rows[2]["error_pct"] == pytest.approx(100 * (0.107785 - 0.118552) / 0.118552)
    lines = table_lines([{"case": "p1_fall", "stages": rows}], NS)
    assert lines[4] == ("| p1_fall | _18_ | sg13g2_buf_8 | A->X | ^^ | 0.09953 | 0.00683 | 107.8 | 118.6 | -10.8 | "
                        "-9.08 % |")


def test_a_path_that_opensta_does_not_find_has_no_stages():
    assert sta_stages("imad case p1_fall\nNo paths found.\nimad end p1_fall\n", [p1_fall()]) == {"p1_fall": None}


@pytest.mark.parametrize("old, new, message", [
    ("0.012453    0.099533", "0.0124x3    0.099533", "unparsed pin line"),
    ("   0.006826    0.022128    0.107785", "               0.022128    0.107785", "has 3 numbers"),
    ("               0.099533    0.000000    0.446629 ^ _18_/A (sg13g2_buf_8)\n", "", "the stages are not on"),
    ("0.554413 ^ _18_/X (sg13g2_buf_8)", "0.554413 ^ _18_/X (sg13g2_buf_1)", "the path sg13g2_buf_8"),
    ("0.107785    0.554413", "0.107795    0.554413", "is not the time from"),
])
def test_a_garbled_or_missing_opensta_stage_fails(old, new, message):
    text = (CASES / "stage_report.txt").read_text()
    assert old in text
    with pytest.raises(PathError, match=message):
        sta_stages(text.replace(old, new, 1), [p1_fall()])


def test_a_missing_ngspice_crossing_fails():
    values = record()
    del values["t2"]
    with pytest.raises(PathError, match="no crossing of _18_/X"):
        spice_stages(values, p1_fall(), NS)


def test_stages_must_sum_to_the_arrival_in_both_columns():
    case = p1_fall()
    stages = sta_stages((CASES / "stage_report.txt").read_text(), [case])["p1_fall"]
    spice = spice_stages(record(), case, NS)
    limit = ROUNDING * (len(stages) + 1)
    stage_rows(stages, spice, 0.678119, 0.669572 + 0.98 * limit, NS, "p1_fall")
    for sta, measured in ((0.678119, 0.669572 + 1.02 * limit), (0.678119, 0.669572 - 1.02 * limit),
                          (0.678119 + 1.3 * limit, 0.669572)):
        with pytest.raises(PathError, match="stages sum to"):
            stage_rows(stages, spice, sta, measured, NS, "p1_fall")
    with pytest.raises(PathError, match="4 OpenSTA stages against 3 ngspice stages"):
        stage_rows(stages, spice[:3], 0.678119, 0.669572, NS, "p1_fall")


# STAGE STUDY
def test_the_effective_load_between_and_past_the_capacitor_runs_in_either_order():
    loads, delays = [0.8, 1.0, 1.2], [90.0, 100.0, 120.0]
    assert effective_load(loads, delays, 95.0) == pytest.approx(0.9)
    assert effective_load(loads[::-1], delays[::-1], 110.0) == pytest.approx(1.1)
    assert effective_load(loads, delays, 80.0) == pytest.approx(0.6)
    assert effective_load(loads, delays, 130.0) == pytest.approx(1.3)
    with pytest.raises(PathError, match="do not grow"):
        effective_load(loads, [90.0, 90.0, 120.0], 95.0)


def test_a_crossing_of_a_waveform_and_a_waveform_without_one():
    times, values = [0.0, 1.0, 2.0, 3.0], [0.0, 0.2, 1.0, 1.0]
    assert crossing(times, values, 0.6, "rise") == pytest.approx(1.5)
    assert crossing(times, values[::-1], 0.6, "fall") == pytest.approx(1.5)
    with pytest.raises(PathError, match="never falls"):
        crossing(times, values, 0.6, "fall")


def test_a_missing_or_garbled_waveform_fails(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text("time v(a) v(b)\n0 0 1\n1e-12 0.1 0.9\n2e-12 0.2 0.8\n")
    times, columns = read_waveform(path, 2)
    assert times[1] == 1e-12 and columns[1] == [1, 0.9, 0.8]
    path.write_text("time v(a) v(b)\n0 0 1\n1e-12 0.1\n2e-12 0.2 0.8\n")
    with pytest.raises(PathError, match="line 3 has 2 columns"):
        read_waveform(path, 2)
    path.write_text("time v(a) v(b)\n0 0 1\n1e-12 0.1 nan?\n2e-12 0.2 0.8\n")
    with pytest.raises(PathError, match="not numbers"):
        read_waveform(path, 2)
    path.write_text("time v(a) v(b)\n")
    with pytest.raises(PathError, match="no waveform"):
        read_waveform(path, 2)


def test_the_worst_case_of_each_library_or_the_named_ones():
    from imad.corners import corner
    from imad.stagestudy import chosen_rows

    def row(library, case, error, status="compared"):
        return {"library": library, "case": case, "error_pct": error, "status": status}

    fresh, aged = "slow_1p08V_125C", "slow_1p08V_125C_worst10y"
    for rows in ([row(fresh, "p1", 2.0), row(fresh, "p2", -3.0), row(aged, "p3", 7.0), row(aged, "p4", 0.5)],
                 [row(aged, "p4", 0.5), row(aged, "p3", 7.0), row(fresh, "p2", -3.0), row(fresh, "p1", 2.0)]):
        paths = {"run": "r", "rows": rows + [row(fresh, "p9", 50.0, "untimed")]}
        assert [item["case"] for item in chosen_rows(paths, [corner(fresh), corner(aged)])] == ["p2", "p3"]
        assert [item["case"] for item in chosen_rows(paths, [], [f"{aged}/p4"])] == ["p4"]
        with pytest.raises(PathError, match="no compared case slow_1p08V_125C/p9"):
            chosen_rows(paths, [], [f"{fresh}/p9"])
    with pytest.raises(PathError, match="no compared case of typ_1p20V_25C"):
        chosen_rows({"run": "r", "rows": []}, [corner("typ_1p20V_25C")])
