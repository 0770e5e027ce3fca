import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from imad.paths import DATA, ROOT

ZERO_C = 273.15
SECONDS_PER_YEAR = 365.25 * 24 * 3600


class NbtiError(Exception):
    pass


@dataclass(frozen=True)
class Stress:
    voltage: float  # magnitude of the gate stress, V
    temperature: float  # C
    years: float
    duty: float


class Parameters:
    """The reference paper's parameters, read from data/reference_paper.toml."""

    def __init__(self, path=None):
        self.path = Path(path) if path else DATA / "reference_paper.toml"
        try:
            table = tomllib.loads(self.path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise NbtiError(f"cannot read {self.path}: {error}") from None
        self.table = table
        try:
            constants = table["constants"]
            self.q = float(constants["q"])
            self.k = float(constants["k"])
            self.hbar = float(constants["hbar"])
            self.m0 = float(constants["electron_mass"])
            self.epsilon0 = float(constants["vacuum_permittivity"])
            field = table["field"]
            self.gamma_prefactor = float(field["gamma_prefactor"])
            self.kappa_ox = float(field["oxide_relative_permittivity"]) * self.epsilon0
            self.kappa_poly = float(field["poly_relative_permittivity"]) * self.epsilon0
            self.mass = float(field["effective_mass"]["value"]) * self.m0
            self.gate_fermi = float(field["gate"]["fermi_level_eV"])
            self.poly_doping = float(field["gate"]["poly_doping_cm3"]) * 1e6
            bulk = sorted(field["bulk"], key=lambda row: row["temperature_C"])
            self.bulk_temperatures = [float(row["temperature_C"]) for row in bulk]
            self.delta_bulk = [float(row["delta_bulk_eV"]) for row in bulk]
            self.band_gap = [float(row["band_gap_eV"]) for row in bulk]
            saturation = table["saturation"]
            self.initial_density = float(saturation["initial_density_cm2"]) * 1e4
            self.interface_level = float(saturation["interface_level_eV"])
            self.oxide_level = float(saturation["oxide_level_eV"])
            time = table["time"]
            self.reference_voltage = float(time["reference_voltage"])
            self.reference_oxide = float(time["reference_oxide_nm"]) * 1e-9
            rows = sorted(time["row"], key=lambda row: row["temperature_C"])
            self.table_temperatures = [float(row["temperature_C"]) for row in rows]
            self.table_beta = [float(row["beta"]) for row in rows]
            self.table_tau = [float(row["tau_s"]) for row in rows]
            limits = table["range"]
            self.temperature_range = tuple(float(value) for value in limits["temperature_C"])
            self.voltage_range = tuple(float(value) for value in limits["voltage"])
            self.duty_range = tuple(float(value) for value in limits["duty"])
        except (KeyError, TypeError, ValueError) as error:
            raise NbtiError(f"{self.path}: missing or unreadable parameter {error}") from None
        if len(self.table_temperatures) < 2 or len(self.bulk_temperatures) < 2:
            raise NbtiError(f"{self.path}: at least two rows of Table III and of delta_bulk are needed")

    @property
    def gamma(self):
        """psi_si = gamma Eox^(2/3), with Eox in V/m and psi_si in V."""
        return self.gamma_prefactor * (self.q * self.hbar / math.sqrt(self.mass)) ** (2 / 3) / self.q


def _line(x_values, y_values, x):
    """Piecewise-linear interpolation, extrapolated on the end segments."""
    position = int(np.clip(np.searchsorted(x_values, x) - 1, 0, len(x_values) - 2))
    x0, x1 = x_values[position], x_values[position + 1]
    y0, y1 = y_values[position], y_values[position + 1]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def check_stress(parameters, stress):
    low, high = parameters.temperature_range
    if not low <= stress.temperature <= high:
        raise NbtiError(f"stress temperature {stress.temperature} C lies outside {low:g} to {high:g} C")
    low, high = parameters.voltage_range
    if not low <= stress.voltage <= high:
        raise NbtiError(f"stress voltage {stress.voltage} V lies outside {low:g} to {high:g} V")
    low, high = parameters.duty_range
    if not low <= stress.duty <= high:
        raise NbtiError(f"duty {stress.duty} lies outside {low:g} to {high:g}")
    if not stress.years >= 0:
        raise NbtiError(f"lifetime {stress.years} years is negative")


# BULK SILICON
def bulk_levels(parameters, temperature):
    """delta_bulk and band gap in eV at a temperature, linear between the rows of Sec. III."""
    delta = _line(parameters.bulk_temperatures, parameters.delta_bulk, temperature)
    gap = _line(parameters.bulk_temperatures, parameters.band_gap, temperature)
    return delta, gap


# EQ. 12
def oxide_field(parameters, voltage, oxide, temperature):
    """Eox in V/m from |Vg| = Vox + psi_si + psi_poly + Vfb, solved in magnitudes for a negative stress."""
    delta, _ = bulk_levels(parameters, temperature)
    flat_band = parameters.gate_fermi - delta
    poly = parameters.kappa_ox ** 2 / (2 * parameters.q * parameters.kappa_poly * parameters.poly_doping)

    def balance(field):
        return field * oxide + parameters.gamma * field ** (2 / 3) + poly * field ** 2 + flat_band - voltage

    upper = 1e10  # 100 MV/cm
    if balance(0.0) >= 0 or balance(upper) <= 0:
        raise NbtiError(f"Eq. 12 has no root for {voltage} V on {oxide * 1e9:.3f} nm at {temperature} C")
    return brentq(balance, 0.0, upper, xtol=1e-6, rtol=1e-14, maxiter=200)


# EQ. 9
def table_row(parameters, temperature):
    """beta and tau of Table III, linear in 1/T between rows and extrapolated below 50 C."""
    inverse = [1 / (value + ZERO_C) for value in parameters.table_temperatures]
    order = np.argsort(inverse)
    inverse = [inverse[i] for i in order]
    betas = [parameters.table_beta[i] for i in order]
    logs = [math.log(parameters.table_tau[i]) for i in order]
    x = 1 / (temperature + ZERO_C)
    beta = _line(inverse, betas, x)
    tau = math.exp(_line(inverse, logs, x))
    extrapolated = not (parameters.table_temperatures[0] <= temperature <= parameters.table_temperatures[-1])
    return beta, tau, extrapolated


def time_constant(parameters, field, temperature):
    """tau(T, Eox) = tau_III(T) (Eox / Eox,ref(T))^(-1/beta(T))."""
    beta, tau_table, _ = table_row(parameters, temperature)
    if beta <= 0:
        raise NbtiError(f"beta of {beta:.3f} at {temperature} C")
    reference = oxide_field(parameters, parameters.reference_voltage, parameters.reference_oxide, temperature)
    return tau_table * (field / reference) ** (-1 / beta)


# EQ. 11
def saturated_shift(parameters, field, oxide, temperature):
    """Delta Vmax in V: interface and oxide trap charge at full depassivation."""
    delta, gap = bulk_levels(parameters, temperature)
    thermal = parameters.k * (temperature + ZERO_C)
    interface = 1 / (1 + 2 * math.exp(-(parameters.interface_level - gap + delta) / thermal))
    bending = parameters.gamma * field ** (2 / 3)
    oxide_traps = 1 / (1 + 2 * math.exp(-(parameters.oxide_level - delta + bending) / thermal))
    charge = parameters.q * parameters.initial_density * (interface + oxide_traps)
    return charge * oxide / parameters.kappa_ox


# EQ. 10
def threshold_shift(parameters, stress, oxide):
    """Delta Vt in V after the stress; the stress time is scaled by the duty."""
    check_stress(parameters, stress)
    if stress.duty == 0 or stress.years == 0:
        return 0.0
    field = oxide_field(parameters, stress.voltage, oxide, stress.temperature)
    beta, _, _ = table_row(parameters, stress.temperature)
    tau = time_constant(parameters, field, stress.temperature)
    seconds = stress.duty * stress.years * SECONDS_PER_YEAR
    return saturated_shift(parameters, field, oxide, stress.temperature) * (1 - math.exp(-(seconds / tau) ** beta))


def model_figures(parameters, stress, oxide):
    """Every intermediate figure at one stress, for the report."""
    field = oxide_field(parameters, stress.voltage, oxide, stress.temperature)
    beta, tau_table, extrapolated = table_row(parameters, stress.temperature)
    return {
        "field_MV_cm": field / 1e8,
        "reference_field_MV_cm": oxide_field(parameters, parameters.reference_voltage, parameters.reference_oxide,
                                             stress.temperature) / 1e8,
        "beta": beta,
        "tau_table_s": tau_table,
        "tau_s": time_constant(parameters, field, stress.temperature),
        "saturated_mV": saturated_shift(parameters, field, oxide, stress.temperature) * 1e3,
        "shift_mV": threshold_shift(parameters, stress, oxide) * 1e3,
        "extrapolated": extrapolated,
    }


# PROFILES
@dataclass(frozen=True)
class Profile:
    name: str
    voltage: float
    years: float
    duty: float
    temperature: float = None  # None: the temperature of largest shift in the search range
    search: tuple = ()
    duties: tuple = ()  # ((cell, instance, duty), ...)

    def duty_of(self, cell, instance):
        for name, device, duty in self.duties:
            if name == cell and device == instance:
                return duty
        return self.duty


def read_profile(name, folder=None):
    path = Path(folder or ROOT / "profiles") / f"{name}.toml"
    if not path.is_file():
        raise NbtiError(f"no profile {path}")
    try:
        table = tomllib.loads(path.read_text())
        stress = table["stress"]
        duties = []
        for key, value in table.get("duty", {}).items():
            entries = value.items() if isinstance(value, dict) else [(None, value)]
            for instance, duty in entries:
                cell = key
                if instance is None:
                    cell, _, instance = key.partition(".")
                if not instance or isinstance(duty, dict):
                    raise NbtiError(f"{path}: duty key {key!r} is not CELL.INSTANCE")
                duties.append((cell, instance, float(duty)))
        search = tuple(float(value) for value in stress.get("search_C", ()))
        temperature = stress.get("temperature_C")
        if (temperature is None) == (not search):
            raise NbtiError(f"{path}: give either temperature_C or search_C")
        return Profile(name, float(stress["voltage"]), float(stress["years"]), float(stress["duty"]),
                       None if temperature is None else float(temperature), search, tuple(duties))
    except (KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise NbtiError(f"{path}: unreadable profile ({error})") from None


def search_temperatures(profile):
    low, high, step = profile.search
    count = int(round((high - low) / step)) + 1
    return [low + step * index for index in range(count)]


def worst_temperature(shift_at, temperatures):
    """The temperature of largest shift; the first listed wins a tie."""
    if not temperatures:
        raise NbtiError("no temperature to search")
    best = None
    for temperature in temperatures:
        shift = shift_at(temperature)
        if best is None or shift > best[1]:
            best = (temperature, shift)
    return best[0]


def stress_temperature(parameters, profile, oxide):
    if profile.temperature is not None:
        return profile.temperature

    def shift_at(temperature):
        return threshold_shift(parameters, Stress(profile.voltage, temperature, profile.years, profile.duty), oxide)

    return worst_temperature(shift_at, search_temperatures(profile))


# SHIFTS OF A CORNER
def pmos_instances(kit, cell):
    text, _ = kit.subcircuit(cell)
    names = [line.split()[0] for line in text.splitlines()[1:-1]
             if len(line.split()) > 5 and line.split()[5] == "sg13_lv_pmos"]
    if not names:
        raise NbtiError(f"{cell} has no sg13_lv_pmos instance")
    return names


def corner_shifts(kit, parameters, process, profile, cells):
    """(temperature, rows) with a row (cell, instance, duty, shift in V) for every pMOS of the cells."""
    oxide = kit.pmos_oxide(process)
    temperature = stress_temperature(parameters, profile, oxide)
    known = {cell: pmos_instances(kit, cell) for cell in cells}
    for cell, instance, _ in profile.duties:
        if instance not in known.get(cell, []):
            raise NbtiError(f"profile {profile.name}: {cell}.{instance} is not a pMOS of the library's cells")
    rows = []
    for cell, instances in known.items():
        for instance in instances:
            duty = profile.duty_of(cell, instance)
            shift = threshold_shift(parameters, Stress(profile.voltage, temperature, profile.years, duty), oxide)
            rows.append((cell, instance, duty, shift))
    return temperature, rows


def box_maximum(parameters, oxide, box):
    """Largest shift inside the validation box: full duty, highest voltage, longest life, worst temperature."""
    low, high = (float(value) for value in box["temperature_C"])
    temperatures = [low + step for step in range(int(high - low) + 1)]
    voltage, years, duty = float(box["voltage"][1]), float(box["years"][1]), float(box["duty"][1])
    return max(threshold_shift(parameters, Stress(voltage, temperature, years, duty), oxide)
               for temperature in temperatures)


def round_up(value, step=0.01):
    return math.ceil(round(value / step, 9)) * step


def s_max(corner_name, kit=None, parameters=None, cells=None):
    """Largest shift of the corner's profiles and of the validation box, plus 10 %, rounded up to 10 mV."""
    from imad import corners
    from imad.kit import open_kit

    kit = kit or open_kit()
    parameters = parameters or Parameters()
    corner = corners.corner(corner_name)
    process = corner.process
    cells = cells or corners.cells("all")
    oxide = kit.pmos_oxide(process)
    box = tomllib.loads((DATA / "validation.toml").read_text())["box"]
    largest = box_maximum(parameters, oxide, box)
    profiles = {entry.profile for entry in corners.corners().values()
                if entry.profile and corners.corner(entry.fresh).process == process}
    for name in sorted(profiles):
        _, rows = corner_shifts(kit, parameters, process, read_profile(name), cells)
        largest = max([largest] + [row[3] for row in rows])
    return round_up(1.1 * largest)


# REPORT
STATEMENTS = [
    "The stress time of each pMOS is its duty times the lifetime. This scaling is our assumption, because the "
    "reference paper treats DC stress only and gives no rule for AC or duty-cycled stress.",
    "Every pMOS is taken to see the full stress voltage across its oxide while its gate is low, stacked devices "
    "included.",
    "beta and ln tau of Table III are interpolated linearly in 1/T between its rows. Below 50 C they are "
    "extrapolated on the line through the 50 and 75 C rows, and every such temperature is marked extrapolated.",
    "The 175 and 200 C rows of Table III lie beyond the temperatures at which the kit's device models are used "
    "(its hottest corner is 125 C), so figures that lean on those rows extrapolate the device models.",
    "delta_bulk and the band gap are linear in temperature between the 25, 125 and 175 C values of Sec. III.",
]


def corner_report(kit, parameters, corner, profile, temperature, rows, s_max_volts):
    oxide = kit.pmos_oxide(corner.process)
    stress = Stress(profile.voltage, temperature, profile.years, profile.duty)
    figures = model_figures(parameters, stress, oxide)
    lines = [
        f"## {corner.name}",
        "",
        f"Profile {profile.name}: {profile.voltage:g} V for {profile.years:g} years, duty {profile.duty:g} unless "
        f"listed, at {temperature:g} C{' (searched)' if profile.temperature is None else ''}. "
        f"Oxide {oxide * 1e9:.4f} nm (toxo of sg13g2_lv_pmos_psp times the {corner.process} factor of "
        f"cornerMOSlv.lib).",
        "",
        "| figure | value | source |",
        "|---|---|---|",
        f"| Eox | {figures['field_MV_cm']:.4f} MV/cm | Eq. 12, Sec. III |",
        f"| Eox of Table III's stress | {figures['reference_field_MV_cm']:.4f} MV/cm | Eq. 12 at "
        f"{parameters.reference_voltage:g} V on {parameters.reference_oxide * 1e9:g} nm, Fig. 7 caption |",
        f"| beta | {figures['beta']:.4f} | Table III, 1/T interpolation"
        f"{', extrapolated' if figures['extrapolated'] else ''} |",
        f"| tau of Table III | {figures['tau_table_s']:.4g} s | Table III, 1/T interpolation"
        f"{', extrapolated' if figures['extrapolated'] else ''} |",
        f"| tau | {figures['tau_s']:.4g} s | Eq. 9 field scaling |",
        f"| Delta Vmax | {figures['saturated_mV']:.2f} mV | Eq. 11, Table II SiON (16 A)/poly |",
        f"| Delta Vt at duty {profile.duty:g} | {figures['shift_mV']:.2f} mV | Eq. 10 |",
        f"| s_max | {s_max_volts * 1e3:.0f} mV | profiles and validation box plus 10 %, up to 10 mV |",
        "",
        "| cell | pMOS | duty | Delta Vt (mV) |",
        "|---|---|---|---|",
    ]
    lines += [f"| {cell} | {instance} | {duty:g} | {shift * 1e3:.2f} |" for cell, instance, duty, shift in rows]
    if profile.temperature is None:
        lines += ["", f"Stress temperature search at duty {profile.duty:g}:", "",
                  "| temperature (C) | Delta Vt (mV) | Table III |", "|---|---|---|"]
        for value in search_temperatures(profile):
            shift = threshold_shift(parameters, Stress(profile.voltage, value, profile.years, profile.duty), oxide)
            extrapolated = table_row(parameters, value)[2]
            mark = " (chosen)" if value == temperature else ""
            lines.append(f"| {value:g}{mark} | {shift * 1e3:.2f} | {'extrapolated' if extrapolated else 'interpolated'} |")
    return lines + [""]


def write_shifts(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    text = "cell,instance,duty,shift_mV\n" + "".join(
        f"{cell},{instance},{duty:g},{shift * 1e3:.6f}\n" for cell, instance, duty, shift in rows)
    path.write_text(text)


def read_shifts(path):
    path = Path(path)
    if not path.is_file():
        raise NbtiError(f"no shifts file {path}; run `imad nbti` first")
    rows = []
    lines = path.read_text().splitlines()
    if not lines or lines[0] != "cell,instance,duty,shift_mV":
        raise NbtiError(f"{path}: unexpected header")
    for line in lines[1:]:
        fields = line.split(",")
        try:
            rows.append((fields[0], fields[1], float(fields[2]), float(fields[3]) / 1e3))
        except (IndexError, ValueError):
            raise NbtiError(f"{path}: unreadable row {line!r}") from None
    return rows
