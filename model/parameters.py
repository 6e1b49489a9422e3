"""Block-simulation figures of one corner and one mismatch sample, as the model reads them."""

import dataclasses
import json
import math
from pathlib import Path

import numpy as np

POSITIONS = 31
SEGMENTS = 32


class ParameterError(ValueError):
    pass


# name, one value per position, must be positive
FIELDS = (
    ("fclk", False, True),
    ("vrefn", False, True),
    ("vrefp", False, True),
    ("vdd", False, True),
    ("taps", True, True),
    ("tm_offsets", True, False),
    ("veff", True, True),
    ("unit_cap", False, True),
    ("load_cap", False, True),
    ("shifts", True, False),
    ("noise", True, False),
    ("aperture", True, False),
    ("tau_latch", False, True),
    ("resolve_time", False, True),
    ("preamp_gain", False, True),
)


@dataclasses.dataclass(frozen=True, eq=False)
class Parameters:
    """SI units throughout; arrays run from position 1 to 31."""

    fclk: float
    vrefn: float
    vrefp: float
    vdd: float
    taps: np.ndarray
    tm_offsets: np.ndarray
    veff: np.ndarray
    unit_cap: float
    load_cap: float
    shifts: np.ndarray
    noise: np.ndarray
    aperture: np.ndarray
    tau_latch: float
    resolve_time: float
    preamp_gain: float

    def __post_init__(self):
        for name, per_position, positive in FIELDS:
            value = getattr(self, name)
            value = per_position_array(value, name) if per_position else _scalar(value, name)
            if positive and np.any(value <= 0):
                raise ParameterError(f"{name} must be positive")
            object.__setattr__(self, name, value)
        if np.any(self.noise < 0):
            raise ParameterError("noise must not be negative")
        if self.vrefp <= self.vrefn:
            raise ParameterError("vrefp must lie above vrefn")
        if np.any(np.diff(self.taps) <= 0):
            raise ParameterError("taps must rise from position 1 to 31")

    def to_json(self):
        return {name: (getattr(self, name).tolist() if per_position else getattr(self, name))
                for name, per_position, _ in FIELDS}


def ideal_taps(vrefn, vrefp):
    return vrefn + np.arange(1, POSITIONS + 1) * (vrefp - vrefn) / SEGMENTS


def _scalar(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise ParameterError(f"{name} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise ParameterError(f"{name} must be finite, not {value}")
    return float(value)


def per_position_array(values, name):
    try:
        array = np.array(values, dtype=float)
    except (TypeError, ValueError):
        raise ParameterError(f"{name} must be a list of {POSITIONS} numbers") from None
    if array.shape != (POSITIONS,):
        raise ParameterError(f"{name} must have {POSITIONS} values, not shape {array.shape}")
    if not np.all(np.isfinite(array)):
        bad = [int(index) + 1 for index in np.flatnonzero(~np.isfinite(array))]
        raise ParameterError(f"{name} is not finite at positions {bad}")
    array.flags.writeable = False
    return array


def from_json(document):
    if not isinstance(document, dict):
        raise ParameterError("the parameters must be one JSON object")
    names = [name for name, _, _ in FIELDS]
    missing = [name for name in names if name not in document]
    if missing:
        raise ParameterError(f"missing fields: {', '.join(missing)}")
    unknown = sorted(set(document) - set(names))
    if unknown:
        raise ParameterError(f"unknown fields: {', '.join(unknown)}")
    return Parameters(**{name: document[name] for name in names})


def load(path):
    try:
        document = json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path} is not valid JSON: {error}") from None
    return from_json(document)


def save(parameters, path):
    Path(path).write_text(json.dumps(parameters.to_json(), indent=1, allow_nan=False) + "\n")
