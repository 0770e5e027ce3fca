import math

import pytest

from imad import nbti, spice
from imad.kit import Kit
from imad.nbti import NbtiError, Parameters, Stress

AREA = 10e-6 * 10e-6
KAPPA = 3.9 * 8.8541878128e-12
CAPACITANCE = 1.7e-12
RESISTANCE = 20e6  # leaks about a quarter of the slow ramp's integral


@pytest.fixture(scope="module")
def parameters():
    return Parameters()


def capacitor_deck(flat_band, stop, device=None):
    device = device or [f"C1 gate body {CAPACITANCE}", f"R1 gate body {RESISTANCE}"]
    return nbti.gate_charge_deck("capacitor", "ideal capacitor", None, 27, flat_band, stop, device)


def records_of(slow, fast, current, first=-2.0, last=2.0):
    """Records of a ramp from 0.887 V (and 0.2 V either side) to -1.32 V with a DC sweep at a mean current."""
    records = {}
    for key, offset in nbti.START_OFFSETS:
        records[f"{key}_slow"] = {"charge": slow}
        records[f"{key}_fast"] = {"charge": fast}
        records[f"{key}_dc"] = {"leak": current * (0.887 + offset + 1.32), "first": first, "last": last}
    return records


# IDEAL CAPACITOR
@pytest.mark.spice
def test_capacitor_charge_against_hand_calculation(kit, ngspice, tmp_path):
    # Second calculation: Q = C (Vstop - Vstart) on a 1.7 pF capacitor, and the 20 MOhm resistor beside it adds
    # -T (Vstart + Vstop) / (2 R) to the integral of i(VG). A factor of 2 or a sign error misses by far.
    result = spice.run(capacitor_deck(0.887, -1.32), tmp_path, kit)
    charges = nbti.gate_charges(result.records, 0.887, -1.32, AREA, KAPPA)
    for key, offset in nbti.START_OFFSETS:
        start = 0.887 + offset
        charge = charges[key]
        through = CAPACITANCE * (start + 1.32)
        leak = -nbti.RAMP * (start - 1.32) / (2 * RESISTANCE)
        assert charge.start == pytest.approx(start)
        assert charge.charge == pytest.approx(-through, rel=1e-4)
        assert charge.field == pytest.approx(through / (KAPPA * AREA), rel=1e-4)
        assert charge.leak_share == pytest.approx(leak / (through + leak), rel=1e-3)
        assert charge.leak_mismatch < 1e-4
    assert 0.2 < charges["flat"].leak_share < 0.3


@pytest.mark.spice
def test_upward_ramp_fails(kit, ngspice, tmp_path):
    result = spice.run(capacitor_deck(-1.0, 1.0), tmp_path, kit)
    with pytest.raises(NbtiError, match="not negative"):
        nbti.gate_charges(result.records, -1.0, 1.0, AREA, KAPPA)


@pytest.mark.spice
def test_failed_deck_raises(kit, ngspice, tmp_path):
    deck = capacitor_deck(0.887, -1.32, ["XDUT body gate body body nokit_pmos w=10u l=10u"])
    with pytest.raises(spice.SpiceError, match="deck capacitor: ngspice"):
        spice.run(deck, tmp_path, kit)


def test_deck_holds_one_thread_and_every_point():
    deck = capacitor_deck(0.887, -1.32)
    assert "set num_threads=1" in deck.text
    assert deck.points == [f"{key}_{ramp}" for key in ("flat", "low", "high") for ramp in ("slow", "fast", "dc")]
    assert deck.text.splitlines()[0].startswith("* imad gate charge")
    assert ".lib" not in deck.text


# LEAKAGE AGREEMENT
@pytest.mark.parametrize("sign", [1, -1])
def test_leakage_mismatch_just_past_the_limit(sign):
    # displacement integral 1 pC and 1 nA of leakage in the ramps, the DC sweep off by a share of the charge
    slow, fast = 1e-12 + 1e-9 * nbti.RAMP, 1e-12 + 1e-9 * nbti.RAMP / 2
    for factor in (0.999, 1.001):
        current = 1e-9 + sign * factor * nbti.LEAK_AGREEMENT * 1e-12 / nbti.RAMP
        records = records_of(slow, fast, current)
        if factor > 1:
            with pytest.raises(NbtiError, match="differ by"):
                nbti.gate_charges(records, 0.887, -1.32, AREA, KAPPA)
        else:
            charges = nbti.gate_charges(records, 0.887, -1.32, AREA, KAPPA)
            assert charges["flat"].charge == pytest.approx(-1e-12, rel=1e-9)
            assert charges["flat"].leak_mismatch == pytest.approx(factor * nbti.LEAK_AGREEMENT, rel=1e-6)


@pytest.mark.parametrize("through, fails", [(1e-18, False), (-1e-18, True)])
def test_charge_just_past_zero(through, fails):
    records = records_of(through, through, 0.0)
    if fails:
        with pytest.raises(NbtiError, match="not negative"):
            nbti.gate_charges(records, 0.887, -1.32, AREA, KAPPA)
    else:
        assert nbti.gate_charges(records, 0.887, -1.32, AREA, KAPPA)["flat"].charge == -through


def test_missing_measurement_fails():
    records = records_of(1e-12 + 1e-9 * nbti.RAMP, 1e-12 + 1e-9 * nbti.RAMP / 2, 1e-9)
    nbti.gate_charges(records, 0.887, -1.32, AREA, KAPPA)
    del records["low_dc"]["leak"]
    with pytest.raises(NbtiError, match="no measurement 'leak' for the ramp start low"):
        nbti.gate_charges(records, 0.887, -1.32, AREA, KAPPA)
    records = records_of(1e-12 + 1e-9 * nbti.RAMP, 1e-12 + 1e-9 * nbti.RAMP / 2, 1e-9)
    del records["high_fast"]
    with pytest.raises(NbtiError, match="high_fast"):
        nbti.gate_charges(records, 0.887, -1.32, AREA, KAPPA)


@pytest.mark.parametrize("first, last", [(-1.3199, 2.0), (-2.0, 1.0869)])
def test_sweep_short_of_the_ramp_fails(first, last):
    records = records_of(1e-12 + 1e-9 * nbti.RAMP, 1e-12 + 1e-9 * nbti.RAMP / 2, 1e-9, first, last)
    with pytest.raises(NbtiError, match="DC sweep"):
        nbti.gate_charges(records, 0.887, -1.32, AREA, KAPPA)


# KIT CARD
def test_card_of_the_kit(kit):
    card = nbti.pmos_card(kit, "ss")
    assert card == nbti.Card(-1, -0.88703, 1.2699e26, 4.6011e23, 3.9)
    assert card.flat_band == pytest.approx(0.88703)


def kit_copy(kit, tmp_path, parameter_text, corner_text=None):
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    if parameter_text is not None:
        (models / "sg13g2_moslv_parm.lib").write_text(parameter_text)
    (models / "cornerMOSlv.lib").write_text(corner_text or kit.corner_lib.read_text())
    return Kit("ihp-sg13g2", tmp_path / "ihp-sg13g2")


@pytest.mark.parametrize("old, new, message", [
    ("'-0.88703*sg13g2_lv_pmos_vfbo'", "'-0.887O3*sg13g2_lv_pmos_vfbo'", "vfbo"),
    ("'-0.88703*sg13g2_lv_pmos_vfbo'", "-0.88703", "vfbo"),
    ("npo           =  1.2699e+26", "npo           =  1.2699e+2G", "npo"),
    ("nsubo         =  4.6011e+23", "nsubx         =  4.6011e+23", "nsubo"),
    ("sg13g2_lv_pmos_psp psp103va             type          =  -1",
     "sg13g2_lv_pmos_psp psp103va             type          =  1", "type 1"),
])
def test_garbled_card_fails(kit, tmp_path, old, new, message):
    text = kit.parameter_lib.read_text()
    start = text.index(".model sg13g2_lv_pmos_psp ")
    end = text.index(".model", start + 1)
    card = text[start:end]
    assert card.count(old) == 1
    with pytest.raises(NbtiError, match=message):
        nbti.pmos_card(kit_copy(kit, tmp_path, text[:start] + card.replace(old, new) + text[end:]), "ss")


@pytest.mark.parametrize("new", ["", ".param sg13g2_lv_pmos_vfbo   = 1.O"])
def test_missing_or_garbled_corner_factor_fails(kit, tmp_path, new):
    text = kit.corner_lib.read_text()
    start, end = text.index(".LIB mos_ss\n"), text.index(".ENDL mos_ss")
    section = text[start:end].replace(".param sg13g2_lv_pmos_vfbo   = 1.0", new)
    assert section != text[start:end]
    copy = kit_copy(kit, tmp_path, kit.parameter_lib.read_text(), text[:start] + section + text[end:])
    with pytest.raises(NbtiError, match="sg13g2_lv_pmos_vfbo"):
        nbti.pmos_card(copy, "ss")
    assert nbti.pmos_card(copy, "tt").vfbo == pytest.approx(-0.88703)


def test_missing_card_file_fails(kit, tmp_path):
    with pytest.raises(NbtiError, match="missing file"):
        nbti.pmos_card(kit_copy(kit, tmp_path, None), "ss")


# KIT DEVICE
@pytest.mark.spice
@pytest.mark.parametrize("process, volts, temperature, field, psp_shift, model_shift", [
    ("ss", 1.32, 90, 4.45, 178, 199.10),
    ("tt", 1.20, 85, None, 164, 188.59),
])
def test_field_of_the_psp_model(kit, ngspice, parameters, tmp_path, process, volts, temperature, field,
                                psp_shift, model_shift):
    charges = nbti.psp_field(kit, parameters, process, volts, temperature, tmp_path)
    oxide = kit.pmos_oxide(process)
    stress = Stress(volts, temperature, 10, 0.5)
    flat = charges["flat"]
    assert charges["low"].field < flat.field < charges["high"].field
    assert flat.field < nbti.oxide_field(parameters, volts, oxide, temperature)
    if field is not None:
        assert flat.field / 1e8 == pytest.approx(field, rel=0.01)
        assert charges["low"].field / 1e8 == pytest.approx(4.06, rel=0.01)
        assert charges["high"].field / 1e8 == pytest.approx(5.00, rel=0.01)
    assert nbti.shift_at_field(parameters, stress, oxide, flat.field) * 1e3 == pytest.approx(psp_shift, abs=1.0)
    assert nbti.threshold_shift(parameters, stress, oxide) * 1e3 == pytest.approx(model_shift, abs=0.01)
    assert all(math.isfinite(charge.leak_share) and charge.leak_share < 0.1 for charge in charges.values())
