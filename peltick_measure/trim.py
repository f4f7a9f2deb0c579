"""One-point gain trim against the typical curve."""

import dataclasses
import math

import numpy as np

from .errors import MeasureError


@dataclasses.dataclass
class Trim:
    gain: float
    temps: list
    trimmed: list
    untrimmed: list

    @property
    def trimmed_errors(self):
        return [estimate - temp for estimate, temp in zip(self.trimmed, self.temps)]

    @property
    def untrimmed_errors(self):
        return [estimate - temp for estimate, temp in zip(self.untrimmed, self.temps)]

    @property
    def trim_error_c(self):
        return worst(self.trimmed_errors)

    @property
    def untrimmed_error_c(self):
        return worst(self.untrimmed_errors)


def worst(errors):
    """Largest absolute value."""
    errors = np.asarray(errors, dtype=float)
    if not errors.size or not np.all(np.isfinite(errors)):
        raise MeasureError("no finite errors to take the worst of")
    return float(np.max(np.abs(errors)))


def trim(curve, temps, freqs, trim_hz, margin=20.0):
    """Trim on trim_hz, the frequency at 27 C and 1.8 V, and read every point back through the curve.

    Trimmed readings more than margin beyond the curve's range raise. Untrimmed ones may lie
    anywhere, since they are only reported.
    """
    if len(temps) != len(freqs) or not len(temps):
        raise MeasureError("trim needs one frequency for each temperature")
    if not (math.isfinite(trim_hz) and trim_hz > 0):
        raise MeasureError(f"the trim frequency {trim_hz} is not a positive number")
    gain = trim_hz / curve.reference_hz
    trimmed = [curve.temperature_of(freq, gain, margin) for freq in freqs]
    untrimmed = [curve.temperature_of(freq, 1.0, math.inf) for freq in freqs]
    return Trim(gain, list(map(float, temps)), trimmed, untrimmed)

