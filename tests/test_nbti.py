import math
import shutil

import pytest

from imad import corners, nbti
from imad.kit import Kit, KitError
from imad.nbti import NbtiError, Parameters, Stress
from imad.profile import read_profile

# HAND CALCULATION
# The paper's numbers, typed again here, and a plain bisection in place of the product's solver.
Q, K, HBAR, M0, E0 = 1.602176634e-19, 8.617333262e-5, 1.054571817e-34, 9.1093837015e-31, 8.8541878128e-12
TOX = 1.9704e-9


def hand_field(voltage, oxide, delta_bulk, poly_doping=1e20, flat_band=None):
    gamma = 1.61 * (Q * HBAR / math.sqrt(0.29 * M0)) ** (2 / 3) / Q
    poly = (3.9 * E0) ** 2 / (2 * Q * 11.7 * E0 * poly_doping * 1e6)
    flat_band = -delta_bulk if flat_band is None else flat_band
    low, high = 0.0, 1e10
    for _ in range(200):
        middle = (low + high) / 2
        if middle * oxide + gamma * middle ** (2 / 3) + poly * middle ** 2 + flat_band > voltage:
            high = middle
        else:
            low = middle
    return (low + high) / 2, gamma


def hand_figures(voltage, temperature, delta_bulk, band_gap, beta, tau_table, duty, years, field=None,
                 device_delta=None):
    """device_delta is the kit device's delta_bulk where it differs from the one of Table III's device."""
    device_delta = delta_bulk if device_delta is None else device_delta
    _, gamma = hand_field(voltage, TOX, device_delta)
    if field is None:
        field, _ = hand_field(voltage, TOX, device_delta)
    reference, _ = hand_field(2.5, 2.0e-9, delta_bulk)
    tau = tau_table * (field / reference) ** (-1 / beta)
    kt = K * (temperature + 273.15)
    interface = 1 / (1 + 2 * math.exp(-(0.29 - band_gap + device_delta) / kt))
    oxide_traps = 1 / (1 + 2 * math.exp(-(-0.19 - device_delta + gamma * field ** (2 / 3)) / kt))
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


def test_shift_at_a_given_field(parameters):
    # the field of the kit's PSP model is reported through Eq. 10 at 125 C, a row of Table III and of delta_bulk
    expected = hand_figures(1.32, 125, 0.86, 1.098, 0.300, 126000, 0.5, 10, field=4.4e8)
    got = nbti.shift_at_field(parameters, Stress(1.32, 125, 10, 0.5), TOX, 4.4e8)
    assert got == pytest.approx(expected[3], rel=1e-6)
    at_model_field = nbti.oxide_field(parameters, 1.32, TOX, 125)
    assert nbti.shift_at_field(parameters, Stress(1.32, 125, 10, 0.5), TOX, at_model_field) == \
        nbti.threshold_shift(parameters, Stress(1.32, 125, 10, 0.5), TOX)


def test_card_values_against_hand_calculation(parameters):
    card = nbti.Card(-1, -0.88703, 1.2699e26, 4.6011e23, 3.9)
    stress = Stress(1.32, 125, 10, 0.5)
    row = (1.32, 125, 0.86, 1.098, 0.300, 126000, 0.5, 10)
    well = 0.86 + K * 398.15 * math.log(4.6011e17 / 2e17)
    expected = {
        "paper (Sec. III)": hand_figures(*row),
        "npo of the card": hand_figures(*row, field=hand_field(1.32, TOX, 0.86, poly_doping=1.2699e20)[0]),
        "flat band of the card": hand_figures(*row, field=hand_field(1.32, TOX, 0.86, flat_band=-0.88703)[0]),
        "nsubo of the card": hand_figures(*row, device_delta=well),
        "all three card values": hand_figures(
            *row, device_delta=well, field=hand_field(1.32, TOX, well, 1.2699e20, flat_band=-0.88703)[0]),
    }
    effects = nbti.card_effects(parameters, stress, TOX, card)
    assert [label for label, _, _ in effects] == list(expected)
    for label, field, shift in effects:
        assert field == pytest.approx(expected[label][0], rel=1e-6), label
        assert shift == pytest.approx(expected[label][3], rel=1e-6), label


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


# SHIFTS OF A CORNER
def test_profile_naming_an_unknown_device_fails(kit, parameters, tmp_path):
    (tmp_path / "p.toml").write_text('[stress]\nvoltage = 1.2\nyears = 10\nduty = 0.5\ntemperature_C = 85\n'
                                     '[duty]\nsg13g2_nand3_1.XN0 = 0.9\n')
    with pytest.raises(NbtiError, match="not a pMOS"):
        nbti.corner_shifts(kit, parameters, "tt", read_profile("p", tmp_path), ["sg13g2_nand3_1"])


def test_round_up_to_10_mV():
    assert nbti.round_up(0.2101) == pytest.approx(0.22)
    assert nbti.round_up(0.2200) == pytest.approx(0.22)
    assert nbti.round_up(0.2199) == pytest.approx(0.22)


# REPORT
def fake_charges(field):
    return {key: nbti.GateCharge(0.887 + offset, -1.32, -1e-12, 0.05, 1e-5, field + offset * 1e8)
            for key, offset in nbti.START_OFFSETS}


@pytest.mark.parametrize("hottest, listed", [(125, "(150, 175 and 200 C)"), (150, "(175 and 200 C)")])
def test_statements_name_the_rows_above_the_hottest_corner(parameters, hottest, listed):
    text = " ".join(nbti.statements(parameters, hottest))
    assert f"above {hottest} C {listed}" in text
    assert "upper estimates" in text and "125 C fit of Table II" in text and "standard values" in text
    assert not any("rows of Table III above" in line for line in nbti.statements(parameters, 200))


def test_report_marks_every_stress_above_the_hottest_corner(kit, parameters, tmp_path):
    (tmp_path / "hot.toml").write_text('[stress]\nvoltage = 1.32\nyears = 10\nduty = 0.5\n'
                                       'search_C = [120, 130, 5]\n')
    profile = read_profile("hot", tmp_path)
    corner = corners.corner("slow_1p08V_125C_worst10y")
    for temperature in (125, 130):
        text = "\n".join(nbti.corner_report(kit, parameters, corner, profile, temperature, [], 0.23,
                                            fake_charges(4.4e8), 125))
        assert (f"at {temperature} C (searched), above 125 C" in text) == (temperature == 130)
    rows = [line for line in text.splitlines() if line.startswith(("| 120", "| 125", "| 130"))]
    assert [row.endswith("| above 125 C, extrapolated |") for row in rows] == [False, False, True]
    assert "Eox of the PSP model | 4.4000 MV/cm" in text
