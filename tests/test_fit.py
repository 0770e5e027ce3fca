import math
from pathlib import Path

import numpy as np
import pytest

from imad import fit, nbti
from imad.fit import FitError

CASES = Path(__file__).parent / "cases"


# EQ. 10
def test_equation_against_hand_calculation():
    # t = tau gives 1 - 1/e whatever beta
    assert fit.stretched(126000.0, 7e11, 126000.0, 0.3) == pytest.approx(7e11 * (1 - math.exp(-1)), rel=1e-12)

    # (1e6 / 126000)^0.3 = 1.861611, exp(-1.861611) = 0.155422, 7e11 (1 - 0.155422) = 5.912045e11
    assert fit.stretched(1e6, 7e11, 126000.0, 0.3) == pytest.approx(5.912045e11, rel=1e-6)


# RECOVERY
def test_table_row_recovered():
    temperature, density, beta, tau = next(row for row in fit.table_rows() if row[0] == 125)
    times = fit.curve_times()
    result = fit.fit_series(times, fit.stretched(times, density, tau, beta), relative=True)
    assert (beta, tau) == (0.3, 126000)
    assert fit.within(result.beta, beta, fit.BETA_LIMIT)
    assert fit.within(result.tau, tau, fit.TAU_LIMIT)
    assert result.amplitude == pytest.approx(7e11, rel=1e-3)
    assert result.trusted


def test_study_rows_all_recovered():
    _, entries = fit.study(fit.table_rows())
    assert [entry["temperature"] for entry in entries] == [50, 75, 100, 125, 150, 175, 200]
    assert fit.misses(entries) == []


def test_file_fit():
    result = fit.fit_file(CASES / "fit_good.csv")
    assert result.beta == pytest.approx(0.3, rel=1e-3)
    assert result.tau == pytest.approx(2e5, rel=1e-3)
    assert result.amplitude == pytest.approx(50, rel=1e-3)
    assert result.beta_error is not None


# TAU BEYOND THE DATA
def test_tau_beyond_last_time_is_flagged():
    times = fit.curve_times()
    result = fit.fit_series(times, fit.stretched(times, 7e11, 1e11, 0.3))
    assert result.tau_beyond
    assert not result.trusted
    assert any("outside the times" in line for line in fit.summary_lines(result))


def test_tau_beyond_with_noise_is_wide():
    times = fit.curve_times()
    values = fit.stretched(times, 7e11, 1e11, 0.3) * (1 + 0.02 * np.random.default_rng(2005).standard_normal(60))
    result = fit.fit_series(times, values)
    assert result.wide and result.tau_beyond


def test_wide_limit():
    assert fit.is_wide(1.0, 0.5 * (1 + 1e-9))
    assert not fit.is_wide(1.0, 0.5 * (1 - 1e-9))
    assert fit.is_wide(1.0, None)
    assert fit.is_wide(1.0, math.inf)
    assert fit.is_wide(1.0, math.nan)


def test_beyond_limit():
    def result(tau):
        return fit.Result(1.0, 0.0, tau, 0.0, 0.3, 0.0, 1.0, 1e9, 60)

    assert result(1e9 * (1 + 1e-9)).tau_beyond
    assert not result(1e9 * (1 - 1e-9)).tau_beyond
    assert result(1 - 1e-9).tau_beyond
    assert not result(1 + 1e-9).tau_beyond


def test_unknown_error_prints_as_none():
    result = fit.Result(1.0, None, 10.0, math.inf, 0.3, None, 1.0, 100.0, 5)
    lines = fit.summary_lines(result)
    assert "+- none" in lines[0] and "+- inf" in lines[1] and "+- none" in lines[2]


# BAD SERIES
@pytest.mark.parametrize("name, message", [
    ("fit_empty.csv", "no points"),
    ("fit_few.csv", "fewer than the 3"),
    ("fit_negative.csv", "negative time"),
    ("fit_unsorted.csv", "do not rise"),
    ("fit_nan.csv", "NaN"),
    ("fit_blank.csv", "NaN"),
    ("fit_garbled.csv", "non-numeric"),
    ("fit_no_header.csv", "header"),
    ("fit_three_columns.csv", "3 columns"),
    ("fit_missing.csv", "no series file"),
])
def test_bad_series_fails(name, message):
    with pytest.raises(FitError, match=message):
        fit.fit_file(CASES / name)


def test_relative_fit_needs_positive_values():
    with pytest.raises(FitError, match="positive"):
        fit.fit_series([1, 10, 100, 1000], [0.0, 1.0, 2.0, 3.0], relative=True)


# BOUNDS
@pytest.mark.parametrize("limit", [fit.BETA_LIMIT, fit.TAU_LIMIT])
def test_bound_just_past_limit(limit):
    for sign in (1, -1):
        assert fit.within(100 * (1 + sign * limit * 0.999), 100, limit)
        assert not fit.within(100 * (1 + sign * limit * 1.001), 100, limit)
    assert not fit.within(math.nan, 100, limit)


def test_bound_needs_a_reference():
    with pytest.raises(FitError):
        fit.within(1.0, 0.0, 0.01)


def test_misses_names_each_row():
    entries = []
    for temperature, beta_factor, tau_factor in [(50, 1.0101, 1.0), (75, 1.0, 0.9799), (100, 1.0099, 1.0199)]:
        result = fit.Result(7e11, None, 1e5 * tau_factor, None, 0.3 * beta_factor, None, 1.0, 1e9, 60)
        entries.append({"temperature": temperature, "beta": 0.3, "tau": 1e5, "clean": result})
    missed = fit.misses(entries)
    assert len(missed) == 2
    assert missed[0].startswith("50 C") and missed[1].startswith("75 C")


def test_worst_in_both_orders():
    assert fit.worst([("a", 0.01), ("b", -0.03)]) == ("b", -0.03)
    assert fit.worst([("b", -0.03), ("a", 0.01)]) == ("b", -0.03)
    assert fit.worst([("a", 0.02), ("b", math.nan)])[0] == "b"
    with pytest.raises(FitError):
        fit.worst([])


# EXPONENTS
def test_exponents():
    rows = fit.exponent_rows()
    assert [row[4] for row in rows] == [3.9, 4.0, 1.3, 3.3]
    assert [row[6] for row in rows] == [3.8, 4.9, 1.2, 3.8]
    fit.check_exponents(rows)


def test_rounding_just_past_half():
    assert fit.round_tenth(3.85 + 1e-6) == 3.9
    assert fit.round_tenth(3.85 - 1e-6) == 3.8


def test_exponent_check_fails_on_a_miss():
    rows = fit.exponent_rows()
    device, figure, beta, inverse, rounded, expected, fitted = rows[0]
    rows[0] = (device, figure, 0.26, 1 / 0.26, fit.round_tenth(1 / 0.26), expected, fitted)
    with pytest.raises(FitError, match="1/0.26"):
        fit.check_exponents(rows)


# SLOPE THROUGH THE MODEL
def test_slope_equals_minus_inverse_beta():
    rows = fit.slope_rows()
    assert [row[0] for row in rows] == [50, 90]
    assert rows[0][1] == 0.247  # a row of Table III
    assert 0.285 < rows[1][1] < 0.295  # between the 75 and 100 C rows
    for _, beta, slope, expected in rows:
        assert expected == -1 / beta
        assert slope == pytest.approx(expected, rel=1e-9)
    fit.check_slopes(rows)


def test_slope_check_fails_on_a_wrong_exponent():
    # a test copy of Eq. 9 scaled with -beta, the error of the tau_exponent fault
    def wrong(parameters, field, temperature):
        beta, tau_table, _ = nbti.table_row(parameters, temperature)
        reference = nbti.oxide_field(parameters, parameters.reference_voltage, parameters.reference_oxide,
                                     temperature)
        return tau_table * (field / reference) ** (-beta)

    with pytest.raises(FitError, match="50 C.*90 C"):
        fit.check_slopes(fit.slope_rows(time_constant=wrong))


@pytest.mark.parametrize("sign", [1, -1])
def test_slope_just_past_the_limit(sign):
    expected = -1 / 0.3
    fit.check_slopes([(125, 0.3, expected * (1 + sign * fit.SLOPE_LIMIT * 0.999), expected)])
    with pytest.raises(FitError, match="125 C"):
        fit.check_slopes([(125, 0.3, expected * (1 + sign * fit.SLOPE_LIMIT * 1.001), expected)])


@pytest.mark.parametrize("value", [0.0, math.nan, -1.0])
def test_slope_of_a_garbled_tau_fails(value):
    with pytest.raises(FitError, match="not a positive number"):
        fit.slope_rows(time_constant=lambda parameters, field, temperature: value)
    with pytest.raises(FitError, match="no temperature"):
        fit.check_slopes([])


# STUDY
def test_study_writes_report_and_plot(tmp_path):
    report, _ = fit.run_study(tmp_path, "20000101T000000Z")
    text = report.read_text()
    assert "Run 20000101T000000Z" in text and f"seed {fit.NOISE_SEED}" in text
    assert "above 125 C (150, 175 and 200 C)" in text
    assert text.count("| pass |") == 7 + len(fit.SLOPE_TEMPERATURES)
    assert (tmp_path / "fit.png").stat().st_size > 0


def test_study_reports_a_miss_then_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(fit, "BETA_LIMIT", -1.0)
    with pytest.raises(FitError, match="50 C.*200 C"):
        fit.run_study(tmp_path, "20000101T000000Z")
    assert "MISS" in (tmp_path / "fit.md").read_text()


def test_study_reports_a_slope_miss_then_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(nbti, "time_constant", lambda parameters, field, temperature: field ** -3.0)
    with pytest.raises(FitError, match="slope"):
        fit.run_study(tmp_path, "20000101T000000Z")
    assert (tmp_path / "fit.md").read_text().count("| MISS |") == 2


def test_study_without_density_fails(tmp_path):
    parameters = fit.Parameters()
    del parameters.table["time"]["initial_density_cm2"]
    with pytest.raises(FitError, match="initial_density_cm2"):
        fit.run_study(tmp_path, "20000101T000000Z", parameters)
