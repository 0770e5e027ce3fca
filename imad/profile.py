import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from imad.nbti import NbtiError, Stress, threshold_shift
from imad.paths import ROOT


@dataclass(frozen=True)
class Profile:
    name: str
    voltage: float
    years: float
    duty: float
    temperature: float = None  # None: the temperature of largest shift in the search range
    search: tuple = ()  # (from, to, step) in C
    duties: tuple = ()  # ((cell, instance, duty), ...)

    def duty_of(self, cell, instance):
        for name, device, duty in self.duties:
            if name == cell and device == instance:
                return duty
        return self.duty


def finite(path, label, value):
    number = float(value)
    if not math.isfinite(number):
        raise NbtiError(f"{path}: {label} {value} is not a finite number")
    return number


def read_profile(name, folder=None):
    path = Path(folder or ROOT / "profiles") / f"{name}.toml"
    if not path.is_file():
        raise NbtiError(f"no profile {path}")
    try:
        table = tomllib.loads(path.read_text())
        stress = table["stress"]

        # per-instance duties
        duties = []
        for key, value in table.get("duty", {}).items():
            entries = value.items() if isinstance(value, dict) else [(None, value)]
            for instance, duty in entries:
                cell = key
                if instance is None:
                    cell, _, instance = key.partition(".")
                if not instance or isinstance(duty, dict):
                    raise NbtiError(f"{path}: duty key {key!r} is not CELL.INSTANCE")
                duties.append((cell, instance, finite(path, f"duty of {cell}.{instance}", duty)))

        # stress temperature
        search = tuple(finite(path, "search_C", value) for value in stress.get("search_C", ()))
        temperature = stress.get("temperature_C")
        if (temperature is None) == (not search):
            raise NbtiError(f"{path}: give either temperature_C or search_C")
        if search:
            if len(search) != 3:
                raise NbtiError(f"{path}: search_C holds {len(search)} numbers, not from, to and step")
            if not (search[2] > 0 and search[0] <= search[1]):
                raise NbtiError(f"{path}: search_C {list(search)} does not step upwards from its first "
                                "temperature to its second")
        if temperature is not None:
            temperature = finite(path, "temperature_C", temperature)

        return Profile(name, finite(path, "voltage", stress["voltage"]), finite(path, "years", stress["years"]),
                       finite(path, "duty", stress["duty"]), temperature, search, tuple(duties))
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
