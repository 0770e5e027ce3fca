import re
import sys

import pytest

from imad import nbti
from imad.cli import main
from imad.nbti import NbtiError, Parameters, Stress
from imad.profile import read_profile, search_temperatures, stress_temperature, worst_temperature

LARGEST = sys.float_info.max
STRESS = {"voltage": "1.2", "years": "10", "duty": "0.5", "temperature_C": "85"}


def write(folder, duty_lines=(), **changes):
    """p.toml with the plain stress, each change replacing one entry and None leaving it out."""
    entries = dict(STRESS, **changes)
    lines = ["[stress]"] + [f"{key} = {value}" for key, value in entries.items() if value is not None]
    lines += ["[duty]", *duty_lines]
    (folder / "p.toml").write_text("\n".join(lines) + "\n")
    return folder / "p.toml"


# READING
def test_profile_duties(tmp_path):
    write(tmp_path, ["sg13g2_nand3_1.XP0 = 0.9", '"sg13g2_inv_1.XP0" = 0.1'])
    read = read_profile("p", tmp_path)
    assert read.duty_of("sg13g2_nand3_1", "XP0") == 0.9
    assert read.duty_of("sg13g2_inv_1", "XP0") == 0.1
    assert read.duty_of("sg13g2_nand3_1", "XP1") == 0.5


def test_garbled_profile_fails(tmp_path):
    write(tmp_path, temperature_C=None)
    with pytest.raises(NbtiError, match="temperature_C or search_C"):
        read_profile("p", tmp_path)
    with pytest.raises(NbtiError, match="no profile"):
        read_profile("absent", tmp_path)
    write(tmp_path, voltage=None)
    with pytest.raises(NbtiError, match="unreadable profile \\('voltage'\\)"):
        read_profile("p", tmp_path)
    write(tmp_path, voltage='"high"')
    with pytest.raises(NbtiError, match="unreadable profile"):
        read_profile("p", tmp_path)
    write(tmp_path, ["sg13g2_inv_1.XP0 = \"low\""])
    with pytest.raises(NbtiError, match="unreadable profile"):
        read_profile("p", tmp_path)


# FINITE NUMBERS
@pytest.mark.parametrize("value", ["nan", "inf", "-inf", '"nan"'])
@pytest.mark.parametrize("key", ["voltage", "years", "duty", "temperature_C"])
def test_a_stress_number_that_is_not_finite_is_refused(tmp_path, key, value):
    path = write(tmp_path, **{key: value})
    shown = value.strip('"')
    with pytest.raises(NbtiError, match=re.escape(f"{path}: {key} {shown} is not a finite number")):
        read_profile("p", tmp_path)


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_a_search_bound_that_is_not_finite_is_refused(tmp_path, value):
    write(tmp_path, temperature_C=None, search_C=f"[25, {value}, 5]")
    with pytest.raises(NbtiError, match=re.escape(f"search_C {value} is not a finite number")):
        read_profile("p", tmp_path)


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
@pytest.mark.parametrize("form", ["sg13g2_nand3_1.XP1 = {}", "[duty.sg13g2_nand3_1]\nXP1 = {}"])
def test_an_instance_duty_that_is_not_finite_is_refused(tmp_path, form, value):
    write(tmp_path, [form.format(value)])
    with pytest.raises(NbtiError, match=re.escape(f"duty of sg13g2_nand3_1.XP1 {value} is not a finite number")):
        read_profile("p", tmp_path)


def test_the_largest_finite_numbers_are_read_and_left_to_the_model(tmp_path):
    write(tmp_path, ["sg13g2_nand3_1.XP1 = -1.7976931348623157e308"], voltage="1.7976931348623157e308",
          years="1.7976931348623157e308", duty="-1.7976931348623157e308",
          temperature_C="-1.7976931348623157e308")
    read = read_profile("p", tmp_path)
    assert (read.voltage, read.years, read.duty, read.temperature) == (LARGEST, LARGEST, -LARGEST, -LARGEST)
    assert read.duty_of("sg13g2_nand3_1", "XP1") == -LARGEST
    with pytest.raises(NbtiError, match="lies outside"):
        nbti.check_stress(Parameters(), Stress(read.voltage, 85, read.years, 0.5))


# SEARCH RANGE
@pytest.mark.parametrize("search, message", [
    ("[25, 125]", "holds 2 numbers, not from, to and step"),
    ("[25, 125, 5, 1]", "holds 4 numbers"),
    ("[25, 125, 0]", "does not step upwards"),
    ("[25, 125, -5]", "does not step upwards"),
    ("[125, 124.999, 5]", "does not step upwards"),
    ("25", "unreadable profile"),
    ('["25", "hot", "5"]', "unreadable profile"),
])
def test_a_garbled_search_range_is_refused(tmp_path, search, message):
    write(tmp_path, temperature_C=None, search_C=search)
    with pytest.raises(NbtiError, match=message):
        read_profile("p", tmp_path)


def test_a_search_range_of_one_temperature_is_read(tmp_path):
    write(tmp_path, temperature_C=None, search_C="[85, 85, 5]")
    assert search_temperatures(read_profile("p", tmp_path)) == [85.0]


def test_worst_temperature_in_both_orders():
    shifts = {40: 0.10, 90: 0.20, 125: 0.15}
    assert worst_temperature(shifts.get, [40, 90, 125]) == 90
    assert worst_temperature(shifts.get, [125, 90, 40]) == 90
    assert worst_temperature({40: 0.2, 90: 0.1}.get, [40, 90]) == 40
    with pytest.raises(NbtiError):
        worst_temperature(shifts.get, [])


def test_worst10y_searches_for_the_largest_shift(kit):
    parameters = Parameters()
    worst = read_profile("worst10y")
    oxide = kit.pmos_oxide("ss")
    chosen = stress_temperature(parameters, worst, oxide)
    shifts = {value: nbti.threshold_shift(parameters, Stress(1.32, value, 10, 0.5), oxide)
              for value in search_temperatures(worst)}
    assert shifts[chosen] == max(shifts.values())
    # The interface-trap occupancy of Eq. 11 falls with temperature, so the hottest stress is not the worst. That
    # fall comes from using the 125 C fit of Table II (epsilon_int, H(0)) at every temperature, an extrapolation.
    assert 25 < chosen < 125
