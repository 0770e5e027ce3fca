import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from imad import nbti
from imad.nbti import NbtiError, Parameters
from imad.paths import BUILD

NOISE_SEED = 2005
NOISE = 0.02  # relative sigma of the multiplicative noise
CURVE_POINTS = 60
CURVE_SPAN = (1.0, 1e9)  # s
BETA_LIMIT = 0.01
TAU_LIMIT = 0.02
WIDE_LIMIT = 0.5  # relative standard error of tau
SLOPE_TEMPERATURES = (50.0, 90.0)  # a row of Table III and a temperature between rows, C
SLOPE_FIELDS = (3e8, 9e8)  # V/m
SLOPE_POINTS = 7
SLOPE_LIMIT = 1e-6  # relative

# Sec. IV A and Fig. 6: (device, figure, beta, fitted exponent, 1/beta after rounding)
EXPONENTS = [
    ("SiON 16 A, poly gate", "3(b)", 0.255, 3.8, 3.9),
    ("SiON 17 A, W gate", "4(b)", 0.25, 4.9, 4.0),
    ("SiO2 33 A, poly gate", "5(b)", 0.78, 1.2, 1.3),
    ("SiON/HfO2, W gate", "9(b)", 0.3, 3.8, 3.3),
]


class FitError(Exception):
    pass


# EQ. 10
def stretched(time, amplitude, tau, beta):
    return amplitude * (1 - np.exp(-(np.asarray(time, dtype=float) / tau) ** beta))


def _log_form(time, amplitude, log_tau, beta):
    return amplitude * (1 - np.exp(-(time / 10.0 ** log_tau) ** beta))


# SERIES
def check_series(times, values, name="series"):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.size == 0:
        raise FitError(f"{name}: no points")
    if times.shape != values.shape or times.ndim != 1:
        raise FitError(f"{name}: times and values differ in shape")
    if times.size < 3:
        raise FitError(f"{name}: {times.size} points, fewer than the 3 parameters of Eq. 10")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise FitError(f"{name}: a time or value is NaN or infinite")
    if np.any(times < 0):
        raise FitError(f"{name}: negative time {times.min():g}")
    if np.any(np.diff(times) <= 0):
        index = int(np.argmax(np.diff(times) <= 0))
        raise FitError(f"{name}: times do not rise strictly ({times[index]:g} then {times[index + 1]:g})")
    if times[-1] <= 0:
        raise FitError(f"{name}: no positive time")
    if values.max() <= 0:
        raise FitError(f"{name}: no positive value")
    return times, values


def read_series(path):
    import pandas as pd

    path = Path(path)
    if not path.is_file():
        raise FitError(f"no series file {path}")
    try:
        table = pd.read_csv(path)
    except (pd.errors.ParserError, pd.errors.EmptyDataError, UnicodeDecodeError) as error:
        raise FitError(f"{path}: unreadable CSV ({error})") from None
    if table.shape[1] != 2:
        raise FitError(f"{path}: {table.shape[1]} columns, expected time and value")
    for label in table.columns:
        try:
            float(label)
        except ValueError:
            continue
        raise FitError(f"{path}: header {list(table.columns)} is numeric; the first line must name the columns")
    try:
        times = pd.to_numeric(table.iloc[:, 0]).to_numpy(dtype=float)
        values = pd.to_numeric(table.iloc[:, 1]).to_numpy(dtype=float)
    except (ValueError, TypeError) as error:
        raise FitError(f"{path}: non-numeric entry ({error})") from None
    return check_series(times, values, str(path))


# FIT
@dataclass(frozen=True)
class Result:
    amplitude: float
    amplitude_error: float  # None where lmfit gives none
    tau: float
    tau_error: float
    beta: float
    beta_error: float
    first_time: float
    last_time: float
    points: int

    @property
    def tau_beyond(self):
        return not self.first_time <= self.tau <= self.last_time

    @property
    def wide(self):
        return is_wide(self.tau, self.tau_error)

    @property
    def trusted(self):
        return not (self.tau_beyond or self.wide)


def is_wide(value, error, limit=WIDE_LIMIT):
    """An error lmfit could not estimate counts as wide."""
    if error is None or not math.isfinite(error) or value == 0:
        return True
    return abs(error) > limit * abs(value)


def _error(parameter, scale=1.0):
    if parameter.stderr is None:
        return None
    return float(parameter.stderr) * scale


def fit_series(times, values, name="series", relative=False):
    """relative weighs each residual by 1/value, the right choice for multiplicative noise."""
    import lmfit

    times, values = check_series(times, values, name)
    if relative and values.min() <= 0:
        raise FitError(f"{name}: a relative fit needs every value positive, and {values.min():g} is not")
    positive = times[times > 0]
    first, last = float(positive[0]), float(times[-1])

    # Values are scaled to a largest value of 1, so the amplitude of 7e11 cm^-2 and of 50 mV fit alike.
    scale = float(values.max())
    model = lmfit.Model(_log_form)
    parameters = model.make_params()
    parameters["amplitude"].set(value=1.0, min=1e-6, max=1e3)
    decades = (math.log10(first), math.log10(last))
    parameters["log_tau"].set(value=sum(decades) / 2, min=decades[0] - 4, max=decades[1] + 4)
    parameters["beta"].set(value=0.5, min=1e-3, max=1.0)
    try:
        outcome = model.fit(values / scale, parameters, time=times, weights=scale / values if relative else None,
                            max_nfev=20000)
    except (ValueError, TypeError) as error:
        raise FitError(f"{name}: lmfit failed ({error})") from None
    if not outcome.success:
        raise FitError(f"{name}: lmfit did not converge ({outcome.message})")

    best = outcome.params
    tau = 10.0 ** best["log_tau"].value
    log_error = _error(best["log_tau"])
    return Result(
        amplitude=best["amplitude"].value * scale,
        amplitude_error=_error(best["amplitude"], scale),
        tau=tau,
        tau_error=None if log_error is None else tau * math.log(10) * log_error,
        beta=best["beta"].value,
        beta_error=_error(best["beta"]),
        first_time=first,
        last_time=last,
        points=int(times.size),
    )


def fit_file(path, relative=False):
    times, values = read_series(path)
    return fit_series(times, values, str(path), relative)


# BOUNDS
def relative_error(got, want):
    if not (math.isfinite(want) and want != 0):
        raise FitError(f"reference value {want} cannot bound a relative error")
    return (got - want) / want


def within(got, want, limit):
    """False for a NaN result, so a failed fit never passes."""
    return abs(relative_error(got, want)) <= limit


def worst(errors):
    """(label, error) of largest magnitude; the first listed wins a tie."""
    if not errors:
        raise FitError("no errors to rank")
    best = None
    for label, error in errors:
        if not math.isfinite(error):
            return label, error
        if best is None or abs(error) > abs(best[1]):
            best = (label, error)
    return best


def round_tenth(value):
    """Half away from zero, so 3.85 gives 3.9 whatever the binary value."""
    return math.floor(value * 10 + 0.5 + 1e-9) / 10


def exponent_rows():
    rows = []
    for device, figure, beta, fitted, expected in EXPONENTS:
        inverse = 1 / beta
        rows.append((device, figure, beta, inverse, round_tenth(inverse), expected, fitted))
    return rows


def check_exponents(rows):
    misses = [f"1/{beta:g} = {inverse:.4f} rounds to {rounded:g}, not {expected:g}"
              for _, _, beta, inverse, rounded, expected, _ in rows if abs(rounded - expected) > 1e-9]
    if misses:
        raise FitError("exponent check: " + "; ".join(misses))


# SLOPE THROUGH THE MODEL
def slope_rows(parameters=None, time_constant=None, temperatures=SLOPE_TEMPERATURES):
    """(T, beta, fitted d ln tau / d ln Eox, -1/beta) from the model's own tau at log-spaced fields."""
    try:
        parameters = parameters or Parameters()
        time_constant = time_constant or nbti.time_constant
        fields = np.geomspace(*SLOPE_FIELDS, SLOPE_POINTS)
        rows = []
        for temperature in temperatures:
            beta = nbti.table_row(parameters, temperature)[0]
            taus = np.array([time_constant(parameters, field, temperature) for field in fields])
            if not (np.all(np.isfinite(taus)) and np.all(taus > 0)):
                raise FitError(f"slope check: tau at {temperature:g} C is not a positive number")
            slope = float(np.polyfit(np.log(fields), np.log(taus), 1)[0])
            rows.append((temperature, beta, slope, -1 / beta))
    except NbtiError as error:
        raise FitError(f"slope check: {error}") from None
    return rows


def check_slopes(rows):
    if not rows:
        raise FitError("slope check: no temperature")
    misses = [f"{temperature:g} C (slope {slope:.6f} for -1/beta {expected:.6f})"
              for temperature, _, slope, expected in rows
              if not abs(slope - expected) <= SLOPE_LIMIT * abs(expected)]
    if misses:
        raise FitError("slope of ln tau against ln Eox misses -1/beta at " + ", ".join(misses))


# TABLE III STUDY
def table_rows(parameters=None):
    try:
        parameters = parameters or Parameters()
        density = float(parameters.table["time"]["initial_density_cm2"])
    except NbtiError as error:
        raise FitError(str(error)) from None
    except (KeyError, TypeError, ValueError):
        raise FitError("data/reference_paper.toml: [time] has no initial_density_cm2") from None
    return [(temperature, density, beta, tau) for temperature, beta, tau
            in zip(parameters.table_temperatures, parameters.table_beta, parameters.table_tau)]


def curve_times():
    return np.logspace(math.log10(CURVE_SPAN[0]), math.log10(CURVE_SPAN[1]), CURVE_POINTS)


def study(rows, seed=NOISE_SEED):
    times = curve_times()
    generator = np.random.default_rng(seed)
    entries = []
    for temperature, density, beta, tau in rows:
        clean = stretched(times, density, tau, beta)
        noisy = clean * (1 + NOISE * generator.standard_normal(times.size))
        label = f"{temperature:g} C"
        entries.append({
            "temperature": temperature, "density": density, "beta": beta, "tau": tau,
            "clean": fit_series(times, clean, f"Table III {label}", relative=True),
            "noisy": fit_series(times, noisy, f"Table III {label}, noisy", relative=True),
            "noisy_values": noisy, "clean_values": clean,
        })
    return times, entries


def misses(entries):
    missed = []
    for entry in entries:
        result = entry["clean"]
        if not (within(result.beta, entry["beta"], BETA_LIMIT) and within(result.tau, entry["tau"], TAU_LIMIT)):
            missed.append(f"{entry['temperature']:g} C (beta {result.beta:.4f} for {entry['beta']:g}, "
                          f"tau {result.tau:.4g} s for {entry['tau']:g} s)")
    return missed


def _text(value, digits=4):
    return "none" if value is None else f"{value:.{digits}g}"


def summary_lines(result):
    """Errors lmfit could not estimate print as none, never as zero."""
    lines = [f"A    = {result.amplitude:.6g} +- {_text(result.amplitude_error)}",
             f"tau  = {result.tau:.6g} s +- {_text(result.tau_error)} s",
             f"beta = {result.beta:.6g} +- {_text(result.beta_error)}",
             f"{result.points} points from {result.first_time:g} s to {result.last_time:g} s"]
    if result.tau_beyond:
        lines.append("warning: tau lies outside the times of the series, so A and tau are poorly separated")
    if result.wide:
        lines.append(f"warning: the standard error of tau is unknown or above {WIDE_LIMIT:.0%} of tau")
    return lines


def extrapolation(entries, hottest):
    above = [entry["temperature"] for entry in entries if entry["temperature"] > hottest]
    if not above:
        return f"Every row of Table III lies at or below the kit's hottest corner ({hottest:g} C)."
    return (f"The rows of Table III above {hottest:g} C ({nbti.listing(above)} C) lie above the kit's hottest "
            f"corner ({hottest:g} C), so those rows extrapolate the device models.")


def report_lines(run_id, entries, exponents, hottest, slopes=()):
    lines = [
        "# Eq. 10 fit of Table III", "",
        f"Run {run_id}. Noise seed {NOISE_SEED} (numpy default_rng, drawn row by row from 50 C upwards).", "",
        "Each row of Table III of the reference paper, Statistical mechanics based model for negative bias "
        "temperature instability induced degradation, gives a curve of Eq. 10 with H(0) as amplitude on "
        f"{CURVE_POINTS} log-spaced times from 1 s to 1e9 s. The curve is fitted again with amplitude, tau and beta "
        f"free. The noise-free fit must recover beta within {BETA_LIMIT:.0%} and tau within {TAU_LIMIT:.0%}. "
        f"The same curves with {NOISE:.0%} multiplicative Gaussian noise are fitted as a score, not a gate.", "",
        extrapolation(entries, hottest), "",
        "| T (C) | beta | fitted beta | error | tau (s) | fitted tau (s) | error | result | noisy beta error "
        "| noisy tau error | noisy tau standard error |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for entry in entries:
        clean, noisy = entry["clean"], entry["noisy"]
        beta_error = relative_error(clean.beta, entry["beta"])
        tau_error = relative_error(clean.tau, entry["tau"])
        passed = within(clean.beta, entry["beta"], BETA_LIMIT) and within(clean.tau, entry["tau"], TAU_LIMIT)
        spread = "none" if noisy.tau_error is None else f"{noisy.tau_error / noisy.tau:.1%}"
        lines.append(
            f"| {entry['temperature']:g} | {entry['beta']:g} | {clean.beta:.5f} | {beta_error:+.2e} | "
            f"{entry['tau']:g} | {clean.tau:.6g} | {tau_error:+.2e} | {'pass' if passed else 'MISS'} | "
            f"{relative_error(noisy.beta, entry['beta']):+.2%} | {relative_error(noisy.tau, entry['tau']):+.2%} | "
            f"{spread} |")
    label, error = worst([(f"beta at {entry['temperature']:g} C", relative_error(entry["noisy"].beta, entry["beta"]))
                          for entry in entries] +
                         [(f"tau at {entry['temperature']:g} C", relative_error(entry["noisy"].tau, entry["tau"]))
                          for entry in entries])
    lines += ["", f"Score of the noisy fits: the largest error is {error:+.2%} ({label}).", "",
              "## Exponent of tau against Eox", "",
              "Eq. 9 gives tau proportional to Eox^(-1/beta). We recompute 1/beta for the four devices of Fig. 6 "
              "from the beta values typed from the paper, so this table is arithmetic and checks no code. The "
              "rounded value must match the paper's 1/beta, while the paper's fitted exponents are reported "
              "beside it and are not pass marks.", "",
              "| device | figure | beta | 1/beta | rounded | paper's 1/beta | paper's fitted exponent | "
              "fitted / predicted |",
              "|---|---|---|---|---|---|---|---|"]
    for device, figure, beta, inverse, rounded, expected, fitted in exponents:
        lines.append(f"| {device} | {figure} | {beta:g} | {inverse:.4f} | {rounded:.1f} | {expected:.1f} | "
                     f"{fitted:g} | {fitted / inverse:.3f} |")
    if slopes:
        fields = f"{SLOPE_FIELDS[0] / 1e8:g} to {SLOPE_FIELDS[1] / 1e8:g} MV/cm"
        lines += ["", "The product's own tau of Eq. 9 (nbti.time_constant) is checked the same way. At each "
                  f"temperature below, ln tau is fitted as a line in ln Eox over {SLOPE_POINTS} log-spaced fields "
                  f"from {fields}, and the slope must equal -1/beta of Table III at that temperature (interpolated "
                  f"in 1/T between rows) within {SLOPE_LIMIT:g} relative.", "",
                  "| T (C) | beta | fitted slope | -1/beta | error | result |", "|---|---|---|---|---|---|"]
        for temperature, beta, slope, expected in slopes:
            error = (slope - expected) / expected
            passed = abs(slope - expected) <= SLOPE_LIMIT * abs(expected)
            lines.append(f"| {temperature:g} | {beta:.5f} | {slope:.6f} | {expected:.6f} | {error:+.1e} | "
                         f"{'pass' if passed else 'MISS'} |")
    return lines + [""]


def plot(path, run_id, times, entries):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(7, 5))
    for entry in entries:
        result = entry["clean"]
        line, = axes.plot(times, entry["noisy_values"], ".", markersize=3, alpha=0.6)
        axes.plot(times, stretched(times, result.amplitude, result.tau, result.beta), "-", color=line.get_color(),
                  label=f"{entry['temperature']:g} C")
    axes.set_xscale("log")
    axes.set_xlabel("stress time (s)")
    axes.set_ylabel("Delta Nit (cm$^{-2}$)")
    axes.set_title(f"Table III curves with {NOISE:.0%} noise (dots), Eq. 10 fits of the noise-free curves "
                   f"(lines)\nrun {run_id}, seed {NOISE_SEED}", fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    pyplot.close(figure)


def run_study(out_folder=None, run_id="none", parameters=None):
    """Writes fit.md and fit.png, then raises FitError for any missed check."""
    from imad import corners

    folder = Path(out_folder) if out_folder else BUILD / "reports"
    folder.mkdir(parents=True, exist_ok=True)
    rows = table_rows(parameters)
    try:
        hottest = max(corner.temp for corner in corners.corners().values())
    except (corners.CornerError, ValueError) as error:
        raise FitError(f"no corner temperature ({error})") from None
    times, entries = study(rows)
    exponents = exponent_rows()
    slopes = slope_rows(parameters)
    report = folder / "fit.md"
    report.write_text("\n".join(report_lines(run_id, entries, exponents, hottest, slopes)))
    plot(folder / "fit.png", run_id, times, entries)

    missed = misses(entries)
    if missed:
        raise FitError(f"Table III recovery misses its bound at {', '.join(missed)}; see {report}")
    check_exponents(exponents)
    check_slopes(slopes)
    return report, entries
