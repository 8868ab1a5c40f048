# ---------------------------------------------------------------------------
# reading.py   code to temperature, and the one-point trim
# ---------------------------------------------------------------------------

import dataclasses
import math

WINDOW = 4096
TRIM_MIN, TRIM_MAX = -128, 127
TRIM_AT_C = 27.0


class ReadingError(ValueError):
    """Readings that cannot be formed from the values given."""


@dataclasses.dataclass(frozen=True)
class Curve:
    """T = 27 + (code - c0)/slope + curvature*(code - c0)**2, code in LSB of the 4096 window."""

    c0: float
    slope: float
    curvature: float

    def temperature(self, code):
        offset = code - self.c0
        return TRIM_AT_C + offset / self.slope + self.curvature * offset * offset


def fixed_curve():
    from picket import reading_constants
    return Curve(reading_constants.C0, reading_constants.SLOPE, reading_constants.CURVATURE)


def code_from_mu(mu):
    if not 0.0 < mu < 1.0:
        raise ReadingError(f"mu = {mu} lies outside 0 to 1")
    return WINDOW * mu


def one_point_trim(curve, code_at_trim):
    """round(c0 - code at 27 C), held to the signed 8-bit range of the trim pins."""
    return min(TRIM_MAX, max(TRIM_MIN, round(curve.c0 - code_at_trim)))


def errors(curve, temperatures, mus, trimmed):
    """Reading minus true temperature at each point, in C.

    The trimmed case takes its trim from the point at 27 C, which must be
    among the temperatures.
    """
    temperatures = [float(value) for value in temperatures]
    mus = [float(value) for value in mus]
    if len(temperatures) != len(mus) or not temperatures:
        raise ReadingError(f"{len(temperatures)} temperatures against {len(mus)} values of mu")
    if any(math.isnan(value) for value in (*temperatures, *mus)):
        raise ReadingError("a temperature or mu is NaN")
    codes = [code_from_mu(mu) for mu in mus]
    trim = 0
    if trimmed:
        at_trim = [code for temperature, code in zip(temperatures, codes) if abs(temperature - TRIM_AT_C) < 1e-6]
        if len(at_trim) != 1:
            raise ReadingError(f"the trim needs exactly one point at {TRIM_AT_C:g} C, not {len(at_trim)}")
        trim = one_point_trim(curve, at_trim[0])
    return [curve.temperature(code + trim) - temperature for temperature, code in zip(temperatures, codes)]
