import math
import shutil

import pytest

from imad import nbti
from imad.kit import Kit, KitError
from imad.nbti import NbtiError, Parameters, Stress

# HAND CALCULATION
# The paper's numbers, typed again here, and a plain bisection in place of the product's solver.
Q, K, HBAR, M0, E0 = 1.602176634e-19, 8.617333262e-5, 1.054571817e-34, 9.1093837015e-31, 8.8541878128e-12
TOX = 1.9704e-9


def hand_field(voltage, oxide, delta_bulk):
    gamma = 1.61 * (Q * HBAR / math.sqrt(0.29 * M0)) ** (2 / 3) / Q
    poly = (3.9 * E0) ** 2 / (2 * Q * 11.7 * E0 * 1e26)
    low, high = 0.0, 1e10
    for _ in range(200):
        middle = (low + high) / 2
        if middle * oxide + gamma * middle ** (2 / 3) + poly * middle ** 2 - delta_bulk > voltage:
            high = middle
        else:
            low = middle
    return (low + high) / 2, gamma


def hand_figures(voltage, temperature, delta_bulk, band_gap, beta, tau_table, duty, years):
    field, gamma = hand_field(voltage, TOX, delta_bulk)
    reference, _ = hand_field(2.5, 2.0e-9, delta_bulk)
    tau = tau_table * (field / reference) ** (-1 / beta)
    kt = K * (temperature + 273.15)
    interface = 1 / (1 + 2 * math.exp(-(0.29 - band_gap + delta_bulk) / kt))
    oxide_traps = 1 / (1 + 2 * math.exp(-(-0.19 - delta_bulk + gamma * field ** (2 / 3)) / kt))
    saturated = Q * 2.6e16 * (interface + oxide_traps) * TOX / (3.9 * E0)
    seconds = duty * years * 365.25 * 24 * 3600
    return field, tau, saturated, saturated * (1 - math.exp(-(seconds / tau) ** beta))


@pytest.fixture(scope="module")
def parameters():
    return Parameters()


def product_figures(parameters, stress):
    field = nbti.oxide_field(parameters, stress.voltage, TOX, stress.temperature)
    return (field, nbti.time_constant(parameters, field, stress.temperature),
            nbti.saturated_shift(parameters, field, TOX, stress.temperature),
            nbti.threshold_shift(parameters, stress, TOX))


def test_model_on_a_table_row(parameters):
    # 100 C is a row of Table III (beta 0.295, tau 850000 s); delta_bulk and Eg lie 3/4 of the way to 125 C
    expected = hand_figures(1.2, 100, 0.98 - 0.75 * 0.12, 1.124 - 0.75 * 0.026, 0.295, 850000, 0.5, 10)
    for name, got, want in zip(("Eox", "tau", "Delta Vmax", "Delta Vt"),
                               product_figures(parameters, Stress(1.2, 100, 10, 0.5)), expected):
        assert got == pytest.approx(want, rel=1e-6), name


def test_model_between_table_rows(parameters):
    # 90 C: beta and ln tau on the line in 1/T between the 75 and 100 C rows
    share = (1 / 363.15 - 1 / 373.15) / (1 / 348.15 - 1 / 373.15)
    beta = 0.295 + share * (0.285 - 0.295)
    tau = math.exp(math.log(850000) + share * (math.log(4.3e6) - math.log(850000)))
    expected = hand_figures(1.32, 90, 0.98 - 0.65 * 0.12, 1.124 - 0.65 * 0.026, beta, tau, 1.0, 3)
    for name, got, want in zip(("Eox", "tau", "Delta Vmax", "Delta Vt"),
                               product_figures(parameters, Stress(1.32, 90, 3, 1.0)), expected):
        assert got == pytest.approx(want, rel=1e-6), name


@pytest.mark.parametrize("temperature", [25, 125])
def test_field_at_1v2_on_the_kit_oxide(parameters, temperature):
    field = nbti.oxide_field(parameters, 1.2, TOX, temperature) / 1e8
    assert 5 < field < 8  # a reversed flat-band sign lands under 2 MV/cm


def test_no_root_is_an_error(parameters, tmp_path):
    text = parameters.path.read_text().replace("fermi_level_eV = 0.0", "fermi_level_eV = 3.0")
    (tmp_path / "reference_paper.toml").write_text(text)
    with pytest.raises(NbtiError, match="no root"):
        nbti.oxide_field(Parameters(tmp_path / "reference_paper.toml"), 1.2, TOX, 25)


# RANGES
@pytest.mark.parametrize("voltage, temperature, duty", [
    (0.899, 85, 0.5), (1.651, 85, 0.5), (1.2, 24.9, 0.5), (1.2, 200.1, 0.5), (1.2, 85, -0.001), (1.2, 85, 1.001)])
def test_just_past_each_end_is_refused(parameters, voltage, temperature, duty):
    with pytest.raises(NbtiError, match="outside"):
        nbti.threshold_shift(parameters, Stress(voltage, temperature, 10, duty), TOX)


@pytest.mark.parametrize("voltage, temperature, duty", [(0.9, 25, 1.0), (1.65, 200, 0.05)])
def test_each_end_is_accepted(parameters, voltage, temperature, duty):
    assert nbti.threshold_shift(parameters, Stress(voltage, temperature, 10, duty), TOX) > 0


def test_duty_zero_gives_no_shift(parameters):
    assert nbti.threshold_shift(parameters, Stress(1.32, 90, 10, 0.0), TOX) == 0.0


def test_extrapolation_is_flagged(parameters):
    assert nbti.table_row(parameters, 45)[2] and not nbti.table_row(parameters, 50)[2]


# DATA FILES
def test_missing_parameter_fails(parameters, tmp_path):
    text = parameters.path.read_text().replace("interface_level_eV = 0.29", "")
    (tmp_path / "reference_paper.toml").write_text(text)
    with pytest.raises(NbtiError, match="interface_level_eV"):
        Parameters(tmp_path / "reference_paper.toml")


def test_garbled_model_card_fails(kit, tmp_path):
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    shutil.copy(kit.corner_lib, models)
    text = kit.parameter_lib.read_text().replace("'1.9704e-09*sg13g2_lv_pmos_toxo'", "'1.97O4e-09*sg13g2_lv_pmos_toxo'")
    (models / "sg13g2_moslv_parm.lib").write_text(text)
    with pytest.raises(KitError, match="toxo"):
        Kit("ihp-sg13g2", tmp_path / "ihp-sg13g2").pmos_oxide("tt")


def test_kit_oxide_by_corner(kit):
    assert kit.pmos_oxide("tt") == pytest.approx(1.9704e-9)
    assert kit.pmos_oxide("ss") == pytest.approx(1.9704e-9 * 1.04)
    assert kit.pmos_oxide("ff") == pytest.approx(1.9704e-9 * 0.96)


# PROFILES
def test_worst_temperature_in_both_orders():
    shifts = {40: 0.10, 90: 0.20, 125: 0.15}
    assert nbti.worst_temperature(shifts.get, [40, 90, 125]) == 90
    assert nbti.worst_temperature(shifts.get, [125, 90, 40]) == 90
    assert nbti.worst_temperature({40: 0.2, 90: 0.1}.get, [40, 90]) == 40
    with pytest.raises(NbtiError):
        nbti.worst_temperature(shifts.get, [])


def test_profile_duties(tmp_path):
    (tmp_path / "p.toml").write_text(
        '[stress]\nvoltage = 1.2\nyears = 10\nduty = 0.5\ntemperature_C = 85\n'
        '[duty]\nsg13g2_nand3_1.XP0 = 0.9\n"sg13g2_inv_1.XP0" = 0.1\n')
    profile = nbti.read_profile("p", tmp_path)
    assert profile.duty_of("sg13g2_nand3_1", "XP0") == 0.9
    assert profile.duty_of("sg13g2_inv_1", "XP0") == 0.1
    assert profile.duty_of("sg13g2_nand3_1", "XP1") == 0.5


def test_profile_naming_an_unknown_device_fails(kit, parameters, tmp_path):
    (tmp_path / "p.toml").write_text('[stress]\nvoltage = 1.2\nyears = 10\nduty = 0.5\ntemperature_C = 85\n'
                                     '[duty]\nsg13g2_nand3_1.XN0 = 0.9\n')
    with pytest.raises(NbtiError, match="not a pMOS"):
        nbti.corner_shifts(kit, parameters, "tt", nbti.read_profile("p", tmp_path), ["sg13g2_nand3_1"])


def test_garbled_profile_fails(tmp_path):
    (tmp_path / "p.toml").write_text('[stress]\nvoltage = 1.2\nyears = 10\nduty = 0.5\n')
    with pytest.raises(NbtiError, match="temperature_C or search_C"):
        nbti.read_profile("p", tmp_path)
    with pytest.raises(NbtiError, match="no profile"):
        nbti.read_profile("absent", tmp_path)


def test_round_up_to_10_mV():
    assert nbti.round_up(0.2101) == pytest.approx(0.22)
    assert nbti.round_up(0.2200) == pytest.approx(0.22)
    assert nbti.round_up(0.2199) == pytest.approx(0.22)


def test_worst10y_searches_for_the_largest_shift(kit, parameters):
    profile = nbti.read_profile("worst10y")
    oxide = kit.pmos_oxide("ss")
    chosen = nbti.stress_temperature(parameters, profile, oxide)
    shifts = {value: nbti.threshold_shift(parameters, Stress(1.32, value, 10, 0.5), oxide)
              for value in nbti.search_temperatures(profile)}
    assert shifts[chosen] == max(shifts.values())
    assert 25 < chosen < 125  # Eq. 11 occupancy falls with temperature, so the hottest stress is not the worst
