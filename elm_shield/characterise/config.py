import os
import tomllib
from dataclasses import dataclass

from elm_shield import liberty

LIMITS = "signoff/elm_shield.limits.toml"
SETTINGS = "signoff/elm_shield.toml"
KIT_LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{corner}.lib"
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
SPICEINIT = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"


class ConfigError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Thresholds:
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    lower_rise: float
    lower_fall: float
    upper_rise: float
    upper_fall: float
    derate: float


def pdk_root():
    return os.environ.get("PDK_ROOT", "/opt/pdk")


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise ConfigError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: {error}") from None


def corners(path=LIMITS):
    found = []
    for entry in read_toml(path).get("corner", []):
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
        except (KeyError, TypeError, ValueError) as error:
            raise ConfigError(f"{path}: a corner lacks a name, process, vdd or temp ({error})") from None
    if not found:
        raise ConfigError(f"{path}: no corners")
    return found


def included(path):
    """The configuration at path and every file it includes, in order."""
    found = [read_toml(path)]
    names = found[0].get("include", [])
    for name in [names] if isinstance(names, str) else names:
        found += included(name)
    return found


def waveform(path=SETTINGS):
    """The driver edge of [models] waveform, as rising (time, share of swing) points."""
    points = next((table["models"]["waveform"] for table in included(path) if "waveform" in table.get("models", {})), None)
    if not points:
        raise ConfigError(f"{path}: no [models] waveform")
    try:
        points = [(float(time), float(share)) for time, share in points]
    except (TypeError, ValueError):
        raise ConfigError(f"{path}: waveform is not a list of [time, share] pairs") from None
    if points[0][1] != 0 or points[-1][1] != 1:
        raise ConfigError(f"{path}: the waveform must run from share 0 to share 1")
    if any(later[0] <= earlier[0] or later[1] < earlier[1] for earlier, later in zip(points, points[1:])):
        raise ConfigError(f"{path}: the waveform's times must rise and its shares must not fall")
    return points


def kit_library(corner):
    return liberty.read(os.path.join(pdk_root(), KIT_LIBERTY.format(corner=corner.name)))


def thresholds(library):
    def share(key):
        return library.number(key) / 100

    return Thresholds(share("input_threshold_pct_rise"), share("input_threshold_pct_fall"),
                      share("output_threshold_pct_rise"), share("output_threshold_pct_fall"),
                      share("slew_lower_threshold_pct_rise"), share("slew_lower_threshold_pct_fall"),
                      share("slew_upper_threshold_pct_rise"), share("slew_upper_threshold_pct_fall"),
                      float(library.get("slew_derate_from_library", 1)))
