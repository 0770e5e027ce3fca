from pathlib import Path

import pytest

from imad import spice
from imad.spice import Deck, SpiceError

CASES = Path(__file__).parent / "cases" / "spice"
POINTS = ["p0_0", "p0_1"]


def test_good_output_parses():
    records = spice.parse((CASES / "good.out").read_text(), POINTS)
    assert records["p0_1"] == {"delay": 1.08783e-10, "slew": 1.23493e-10}


@pytest.mark.parametrize("case, message", [
    ("garbled_point.out", "unparsed point line"),
    ("missing_meas.out", "a .meas is missing"),
    ("error_line.out", "ngspice reported"),
    ("meas_failed.out", "ngspice reported"),
    ("missing_point.out", "no record for points"),
])
def test_bad_output_raises(case, message):
    with pytest.raises(SpiceError, match=message):
        spice.parse((CASES / case).read_text(), POINTS)


def test_duplicate_point_raises():
    text = "point p0_0 delay=1e-11\npoint p0_0 delay=2e-11\n"
    with pytest.raises(SpiceError, match="twice"):
        spice.parse(text, ["p0_0"])


def test_non_zero_exit_raises(kit, tmp_path):
    deck = Deck("exit", "* title\n.end\n", ["p0"], 0)
    with pytest.raises(SpiceError, match="exited with 3"):
        spice.run(deck, tmp_path, kit, ngspice=str(CASES / "nonzero_exit.sh"))


def test_missing_simulator_raises(kit, tmp_path):
    deck = Deck("absent", "* title\n.end\n", ["p0"], 0)
    with pytest.raises(SpiceError, match="not installed"):
        spice.run(deck, tmp_path, kit, ngspice="ngspice-that-is-not-there")


@pytest.mark.spice
def test_failing_measure_in_ngspice_raises(kit, ngspice, tmp_path):
    deck = Deck("failing_meas", (CASES / "failing_meas.sp").read_text(), ["p0"], 1)
    with pytest.raises(SpiceError, match="ngspice reported"):
        spice.run(deck, tmp_path, kit)
    assert (tmp_path / ".spiceinit").is_file()
    assert "set num_threads=1" in (tmp_path / "failing_meas.sp").read_text()
