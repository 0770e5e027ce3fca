import copy
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from imad import spice
from imad.kit import KitError, corner_parameter, model_card
from imad.paths import DATA
from imad.spice import number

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
            self.substrate_doping = float(field["substrate"]["doping_cm3"]) * 1e6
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
def oxide_field(parameters, voltage, oxide, temperature, flat_band=None):
    """Eox in V/m from |Vg| = Vox + psi_si + psi_poly + Vfb, solved in magnitudes for a negative stress."""
    # scipy.optimize is slow to import, and many commands never solve Eq. 12
    from scipy.optimize import brentq

    if flat_band is None:
        flat_band = parameters.gate_fermi - bulk_levels(parameters, temperature)[0]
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
    return shift_at_field(parameters, stress, oxide, field)


def shift_at_field(parameters, stress, oxide, field, device=None):
    """Delta Vt in V at a given Eox. device, where given, replaces the paper's levels in Eq. 11 only, so the
    reference field of Table III stays the paper's."""
    check_stress(parameters, stress)
    if stress.duty == 0 or stress.years == 0:
        return 0.0
    beta, _, _ = table_row(parameters, stress.temperature)
    tau = time_constant(parameters, field, stress.temperature)
    seconds = stress.duty * stress.years * SECONDS_PER_YEAR
    saturated = saturated_shift(device or parameters, field, oxide, stress.temperature)
    return saturated * (1 - math.exp(-(seconds / tau) ** beta))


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
    from imad.profile import stress_temperature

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
    from imad.profile import read_profile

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


# KIT CARD
CARD = "sg13g2_lv_pmos_psp"
NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


@dataclass(frozen=True)
class Card:
    polarity: int  # type of the card
    vfbo: float  # V, times the corner's factor
    poly_doping: float  # npo, m^-3
    well_doping: float  # nsubo, m^-3
    permittivity: float  # epsroxo

    @property
    def flat_band(self):
        """Gate-to-bulk flat band in V. PSP negates every terminal voltage of a type -1 device."""
        return self.polarity * self.vfbo


def _card_value(text, pattern, name, path):
    match = re.search(pattern, text)
    if not match:
        raise NbtiError(f"{path}: {CARD} has no readable {name}")
    return float(match.group(1))


def pmos_card(kit, process):
    """Gate and well values of the kit's pMOS card at one process corner; a missing or garbled value fails."""
    try:
        section = kit.process_section(process)
        path = kit.require(kit.parameter_lib)
        text = model_card(path, CARD)
        factor = corner_parameter(kit.corner_lib, section, "sg13g2_lv_pmos_vfbo")
    except KitError as error:
        raise NbtiError(str(error)) from None
    plain = {name: _card_value(text, rf"(?<![\w.]){name}\s*=\s*{NUMBER}(?![\w.*'])", name, path)
             for name in ("type", "npo", "nsubo", "epsroxo")}
    vfbo = _card_value(text, rf"(?<![\w.])vfbo\s*=\s*'\s*{NUMBER}\s*\*\s*sg13g2_lv_pmos_vfbo\s*'", "vfbo", path)
    if plain["type"] != -1.0:
        raise NbtiError(f"{path}: {CARD} has type {plain['type']:g}, and a pMOS card has type -1")
    return Card(int(plain["type"]), vfbo * factor, plain["npo"], plain["nsubo"], plain["epsroxo"])


def card_device(parameters, card, poly=True, well=True):
    """The paper's parameters with the card's gate doping and well doping in place of Sec. III's. The well
    doping moves delta_bulk by kT ln(nsubo/N), which holds for a non-degenerate n-well."""
    device = copy.copy(parameters)
    if poly:
        device.poly_doping = card.poly_doping
    if well:
        ratio = card.well_doping / parameters.substrate_doping
        device.delta_bulk = [delta + parameters.k * (temperature + ZERO_C) * math.log(ratio)
                             for delta, temperature in zip(parameters.delta_bulk, parameters.bulk_temperatures)]
    return device


def card_effects(parameters, stress, oxide, card):
    """(label, Eox, Delta Vt) with each of the card's values in place of the paper's, then all of them."""
    flat_band = -card.flat_band  # Eq. 12 is written in magnitudes for a negative stress
    cases = [
        ("paper (Sec. III)", parameters, None),
        ("npo of the card", card_device(parameters, card, well=False), None),
        ("flat band of the card", parameters, flat_band),
        ("nsubo of the card", card_device(parameters, card, poly=False), None),
        ("all three card values", card_device(parameters, card), flat_band),
    ]
    rows = []
    for label, device, band in cases:
        field = oxide_field(device, stress.voltage, oxide, stress.temperature, band)
        rows.append((label, field, shift_at_field(parameters, stress, oxide, field, device)))
    return rows


# GATE CHARGE
GATE_WIDTH = 10e-6
GATE_LENGTH = 10e-6
RAMP = 100e-6  # s, the slow ramp; the fast ramp takes half as long
RAMP_STEPS = 2000
SWEEP_STEP = 1e-3  # V
START_OFFSETS = (("flat", 0.0), ("low", -0.2), ("high", 0.2))
LEAK_AGREEMENT = 1e-3  # of the gate charge


@dataclass(frozen=True)
class GateCharge:
    start: float  # V, gate to source, drain and bulk
    stop: float
    charge: float  # C on the gate, leakage removed
    leak_share: float  # leakage charge of the slow ramp over its whole integral
    leak_mismatch: float  # ramps against the DC sweep, over the gate charge
    field: float  # V/m


def pmos_lines():
    return [f"XDUT body gate body body sg13_lv_pmos w={number(GATE_WIDTH)} l={number(GATE_LENGTH)} ng=1 m=1"]


def gate_charge_deck(name, label, section, temperature, flat_band, stop, device):
    """Two ramps and a DC sweep for each ramp start, from the flat band and 0.2 V either side to stop."""
    starts = []
    for key, offset in START_OFFSETS:
        start = flat_band + offset
        low, high = sorted((start, stop))
        # The sweep overshoots both ends by a step, because ngspice can drop a sweep's last point to rounding,
        # and the integral is taken from the ramp's ends inside it.
        starts.append({"id": key, "volts": number(start), "low": number(low), "high": number(high),
                       "sweep_low": number(low - SWEEP_STEP), "sweep_high": number(high + SWEEP_STEP)})
    ramps = [{"id": "slow", "time": number(RAMP), "step": number(RAMP / RAMP_STEPS)},
             {"id": "fast", "time": number(RAMP / 2), "step": number(RAMP / 2 / RAMP_STEPS)}]
    text = spice.render("gatecharge.sp.j2", label=label, section=section, temp=number(temperature),
                        starts=starts, ramps=ramps, stop=number(stop), sweep_step=number(SWEEP_STEP),
                        device=device)
    points = [f"{key}_{ramp}" for key, _ in START_OFFSETS for ramp in ("slow", "fast", "dc")]
    return spice.Deck(name, text, points, 2 * len(START_OFFSETS))


def gate_charges(records, flat_band, stop, area, permittivity):
    """{start key: GateCharge} from the deck's records. Leakage grows with the ramp time while the gate charge
    does not, so two ramps separate them, and the DC sweep must give the same leakage."""
    results = {}
    for key, offset in START_OFFSETS:
        start = flat_band + offset
        try:
            slow = records[f"{key}_slow"]["charge"]
            fast = records[f"{key}_fast"]["charge"]
            sweep = records[f"{key}_dc"]
            swept, ends = sweep["leak"], (sweep["first"], sweep["last"])
        except KeyError as error:
            raise NbtiError(f"gate-charge deck: no measurement {error} for the ramp start {key}") from None
        low, high = sorted((start, stop))
        if not (ends[0] <= low and ends[1] >= high):
            raise NbtiError(f"gate-charge deck: the DC sweep of the ramp start {key} ran from {ends[0]:.6g} to "
                            f"{ends[1]:.6g} V, not over the ramp from {start:.6g} to {stop:.6g} V")
        leak = (slow - fast) / (RAMP / 2)
        through = slow - leak * RAMP
        charge = -through  # i(VG) flows into the source's positive node, so out of the gate
        if not charge < 0:
            raise NbtiError(f"gate charge {charge:.4g} C from {start:.4g} V to {stop:.4g} V is not negative, "
                            "so the ramp did not invert the channel or the integral has the wrong sign")
        mismatch = abs(leak - swept / abs(stop - start)) * RAMP / abs(charge)
        if not mismatch <= LEAK_AGREEMENT:
            raise NbtiError(f"gate leakage from the two ramps and from the DC sweep differ by {mismatch:.2%} of "
                            f"the gate charge at the ramp start {start:.4g} V (bound {LEAK_AGREEMENT:.1%})")
        results[key] = GateCharge(start, stop, charge, leak * RAMP / slow, mismatch,
                                  -charge / (permittivity * area))
    return results


def psp_field(kit, parameters, process, voltage, temperature, folder, run=None):
    """Eox of the kit's PSP model from a quasi-static gate-charge ramp of a 10 x 10 um sg13_lv_pmos."""
    card = pmos_card(kit, process)
    deck = gate_charge_deck(f"gatecharge_{process}", f"sg13_lv_pmos 10u x 10u at mos_{process}, "
                            f"{temperature:g} C, {-voltage:g} V", kit.process_section(process), temperature,
                            card.flat_band, -voltage, pmos_lines())
    try:
        result = spice.run(deck, folder, kit)
    except spice.SpiceError as error:
        raise NbtiError(f"gate-charge deck: {error}") from None
    if run is not None:
        run.account("gate charge", [result])
    return gate_charges(result.records, card.flat_band, -voltage, GATE_WIDTH * GATE_LENGTH, parameters.kappa_ox)


# REPORT
def listing(values):
    """Numbers as a list in words, such as 150, 175 and 200."""
    words = [f"{value:g}" for value in values]
    return ", ".join(words[:-1]) + " and " + words[-1] if len(words) > 1 else "".join(words)


def statements(parameters, hottest):
    above = [value for value in parameters.table_temperatures if value > hottest]
    lines = [
        "The stress time of each pMOS is its duty times the lifetime. This scaling is our assumption, because the "
        "reference paper treats DC stress only and gives no rule for AC or duty-cycled stress.",
        "Every pMOS is taken to see the full stress voltage across its oxide while its gate is low, stacked "
        "devices included.",
        "Eq. 12 gives a higher oxide field than the kit's PSP model. Each corner below also gives the field of a "
        "quasi-static gate-charge ramp of a 10 um x 10 um sg13_lv_pmos in ngspice, and the shift that field "
        "would give. Eq. 12 stays the model, so the shifts written are upper estimates.",
        "epsilon_int and H(0) come from the 125 C fit of Table II (SiON (16 A)/poly) and are used from 25 to "
        "200 C. The one stack that the paper fits at two temperatures, SiON (17 A)/W, has epsilon_int of 0.22 eV "
        "at 25 C and 0.17 eV at 125 C. The fall of Delta Vmax with temperature, and so a worst10y stress "
        "temperature near 90 C rather than at the hottest stress, follows from this extrapolation.",
        "The kit's sg13g2_lv_pmos_psp card states the pMOS gate and well (npo, vfbo with type, nsubo). The "
        "paper's Sec. III values are kept, because Eq. 12 and the Table II levels fitted with them are the "
        "paper's. Each corner below gives the card values and their effect on the shift.",
        "kappa_ox = 3.9 and kappa_poly = 11.7 are the standard values for SiO2 and silicon. Sec. III names both "
        "permittivities but prints no value.",
        "beta and ln tau of Table III are interpolated linearly in 1/T between its rows. Below 50 C they are "
        "extrapolated on the line through the 50 and 75 C rows, and every such temperature is marked "
        "extrapolated.",
        "delta_bulk and the band gap are linear in temperature between the 25, 125 and 175 C values of Sec. III.",
    ]
    if above:
        lines.append(f"The rows of Table III above {hottest:g} C ({listing(above)} C) lie above the kit's hottest "
                     f"corner ({hottest:g} C), so figures that lean on them extrapolate the device models. Every "
                     f"stress above {hottest:g} C is marked below.")
    return lines


def device_models(temperature, hottest):
    return f"above {hottest:g} C, extrapolated" if temperature > hottest else "within the corners"


def corner_report(kit, parameters, corner, profile, temperature, rows, s_max_volts, charges, hottest):
    from imad.profile import search_temperatures

    oxide = kit.pmos_oxide(corner.process)
    card = pmos_card(kit, corner.process)
    stress = Stress(profile.voltage, temperature, profile.years, profile.duty)
    figures = model_figures(parameters, stress, oxide)
    searched = " (searched)" if profile.temperature is None else ""
    hot = f", above {hottest:g} C, so the device models are extrapolated" if temperature > hottest else ""
    flat = charges["flat"]
    psp_shift = shift_at_field(parameters, stress, oxide, flat.field)
    paper_band = bulk_levels(parameters, temperature)[0] - parameters.gate_fermi
    lines = [
        f"## {corner.name}",
        "",
        f"Profile {profile.name}: {profile.voltage:g} V for {profile.years:g} years, duty {profile.duty:g} unless "
        f"listed, at {temperature:g} C{searched}{hot}. Oxide {oxide * 1e9:.4f} nm (toxo of sg13g2_lv_pmos_psp "
        f"times the {corner.process} factor of cornerMOSlv.lib).",
        "",
        "| figure | value | source |",
        "|---|---|---|",
        f"| Eox | {figures['field_MV_cm']:.4f} MV/cm | Eq. 12, Sec. III |",
        f"| Eox of the PSP model | {flat.field / 1e8:.4f} MV/cm | gate charge of sg13_lv_pmos in ngspice, below |",
        f"| Eox of Table III's stress | {figures['reference_field_MV_cm']:.4f} MV/cm | Eq. 12 at "
        f"{parameters.reference_voltage:g} V on {parameters.reference_oxide * 1e9:g} nm, Fig. 7 caption |",
        f"| beta | {figures['beta']:.4f} | Table III, 1/T interpolation"
        f"{', extrapolated' if figures['extrapolated'] else ''} |",
        f"| tau of Table III | {figures['tau_table_s']:.4g} s | Table III, 1/T interpolation"
        f"{', extrapolated' if figures['extrapolated'] else ''} |",
        f"| tau | {figures['tau_s']:.4g} s | Eq. 9 field scaling |",
        f"| Delta Vmax | {figures['saturated_mV']:.2f} mV | Eq. 11, Table II SiON (16 A)/poly, fitted at 125 C |",
        f"| Delta Vt at duty {profile.duty:g} | {figures['shift_mV']:.2f} mV | Eq. 10, written |",
        f"| Delta Vt at duty {profile.duty:g} with the PSP field | {psp_shift * 1e3:.2f} mV | Eq. 10 at the "
        "gate-charge Eox, not written |",
        f"| s_max | {s_max_volts * 1e3:.0f} mV | profiles and validation box plus 10 %, up to 10 mV |",
        "",
        "| cell | pMOS | duty | Delta Vt (mV) |",
        "|---|---|---|---|",
    ]
    lines += [f"| {cell} | {instance} | {duty:g} | {shift * 1e3:.2f} |" for cell, instance, duty, shift in rows]

    section = kit.process_section(corner.process)
    lines += [
        "",
        "### Oxide field of the PSP model",
        "",
        f"The gate of a {GATE_WIDTH * 1e6:g} um x {GATE_LENGTH * 1e6:g} um sg13_lv_pmos is ramped from the card's "
        f"flat band to {flat.stop:+.4g} V, with source, drain and bulk at 0 V, at {section} and {temperature:g} C. "
        f"The flat band is {card.flat_band:+.5g} V (vfbo = {card.vfbo:.5g} V after the {corner.process} factor, "
        f"type {card.polarity:d}). Each ramp runs once in {RAMP * 1e6:g} us and once in {RAMP / 2 * 1e6:g} us. "
        "The gate leakage grows with the ramp time while the gate charge does not, so the two integrals of the "
        "gate current separate them. A DC sweep over the same range gives the leakage again, and the two must "
        f"agree within {LEAK_AGREEMENT:.1%} of the charge. Eox is the charge over kappa_ox e0 W L, with the drawn "
        f"area and kappa_ox = {parameters.kappa_ox / parameters.epsilon0:g} (epsroxo of the card is "
        f"{card.permittivity:g}). The ramp start is also moved by 0.2 V either way, to show how much the field "
        "depends on it.",
        "",
        "| ramp start (V) | gate charge (pC) | Eox (MV/cm) | Delta Vt (mV) | leakage share | leakage mismatch |",
        "|---|---|---|---|---|---|",
    ]
    for key, _ in START_OFFSETS:
        charge = charges[key]
        label = " (flat band)" if key == "flat" else ""
        shift = shift_at_field(parameters, stress, oxide, charge.field)
        lines.append(f"| {charge.start:+.4f}{label} | {charge.charge * 1e12:.4f} | {charge.field / 1e8:.4f} | "
                     f"{shift * 1e3:.2f} | {charge.leak_share:.1%} | {charge.leak_mismatch:.4%} |")
    lines += ["", "The leakage share is that of the slower ramp's integral, and the mismatch compares the two "
              "leakage estimates."]
    if psp_shift > 0:
        lines[-1] += (f" The Eq. 12 shift of {figures['shift_mV']:.2f} mV is "
                      f"{figures['shift_mV'] / (psp_shift * 1e3) - 1:.1%} above the {psp_shift * 1e3:.2f} mV of "
                      "the PSP field, so the written shifts are upper estimates.")

    lines += [
        "",
        "### Gate and well of the kit's card",
        "",
        f"sg13g2_lv_pmos_psp gives npo = {card.poly_doping:.5g} m^-3 ({card.poly_doping / 1e6:.3g} cm^-3 against "
        f"N_poly = {parameters.poly_doping / 1e6:.3g} cm^-3) and a flat band of {card.flat_band:+.4g} V against "
        f"the paper's delta_bulk - epsilon_F,gate = {paper_band:+.4g} V at {temperature:g} C. Its nsubo is "
        f"{card.well_doping:.5g} m^-3 ({card.well_doping / 1e6:.3g} cm^-3 against the assumed "
        f"{parameters.substrate_doping / 1e6:.3g} cm^-3). A higher well doping raises delta_bulk by kT ln(nsubo/N), "
        "in Eq. 12 and in the interface-trap occupancy of Eq. 11. The paper's values are kept, because Eq. 12 is "
        "the paper's and Table II fitted epsilon_int with its delta_bulk. Each card value in place of the "
        "paper's gives:",
        "",
        "| case | Eox (MV/cm) | Delta Vt (mV) | change (mV) |",
        "|---|---|---|---|",
    ]
    effects = card_effects(parameters, stress, oxide, card)
    base = effects[0][2]
    lines += [f"| {label} | {field / 1e8:.4f} | {shift * 1e3:.2f} | {(shift - base) * 1e3:+.2f} |"
              for label, field, shift in effects]

    if profile.temperature is None:
        lines += ["", f"### Stress temperature search at duty {profile.duty:g}", "",
                  "| temperature (C) | Delta Vt (mV) | Table III | device models |", "|---|---|---|---|"]
        for value in search_temperatures(profile):
            shift = threshold_shift(parameters, Stress(profile.voltage, value, profile.years, profile.duty), oxide)
            extrapolated = table_row(parameters, value)[2]
            mark = " (chosen)" if value == temperature else ""
            lines.append(f"| {value:g}{mark} | {shift * 1e3:.2f} | "
                         f"{'extrapolated' if extrapolated else 'interpolated'} | {device_models(value, hottest)} |")
        lines += ["", "Delta Vmax falls as the stress temperature rises because epsilon_int and H(0) of the 125 C "
                  "fit of Table II are used at every temperature, and this fall sets the chosen temperature."]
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
