# ---------------------------------------------------------------------------
# test_reading.py   tests of the reading and the one-point trim
# ---------------------------------------------------------------------------

import math

import pytest

from picket import reading
from picket.reading import Curve, ReadingError

CURVE = Curve(c0=2048.0, slope=4096 / 600, curvature=2e-5)
TEMPERATURES = [-20, -5, 10, 25, 27, 40, 55, 70, 85]


def mu_at(temperature, curve=CURVE, shift_lsb=0.0):
    """Invert the curve by bisection, then move the code by shift_lsb."""
    low, high = 0.0, 4096.0
    for _ in range(200):
        middle = (low + high) / 2
        if curve.temperature(middle) < temperature:
            low = middle
        else:
            high = middle
    return (low + shift_lsb) / 4096


def test_exact_curve_reads_true():
    mus = [mu_at(value) for value in TEMPERATURES]
    assert max(map(abs, reading.errors(CURVE, TEMPERATURES, mus, trimmed=False))) < 1e-6


def test_slope_and_sign_of_reading():
    assert CURVE.temperature(2048 + 4096 / 600) == pytest.approx(28.0 + 2e-5 * (4096 / 600) ** 2)
    assert CURVE.temperature(2048 - 4096 / 600) < 27.0


def test_trim_removes_an_offset():
    mus = [mu_at(value, shift_lsb=40.0) for value in TEMPERATURES]
    untrimmed = reading.errors(CURVE, TEMPERATURES, mus, trimmed=False)
    trimmed = reading.errors(CURVE, TEMPERATURES, mus, trimmed=True)
    assert min(untrimmed) > 5.0
    assert max(map(abs, trimmed)) < 0.1


def test_trim_rounds_to_whole_steps():
    mus = [mu_at(value, shift_lsb=-10.4) for value in TEMPERATURES]
    trimmed = reading.errors(CURVE, TEMPERATURES, mus, trimmed=True)
    assert trimmed[TEMPERATURES.index(27)] == pytest.approx(-0.4 * 600 / 4096, abs=0.01)


def test_trim_is_held_to_eight_bits():
    assert reading.one_point_trim(CURVE, 2048 - 500) == 127
    assert reading.one_point_trim(CURVE, 2048 + 500) == -128
    assert reading.one_point_trim(CURVE, 2048.6) == -1


def test_order_of_points_does_not_matter():
    mus = [mu_at(value, shift_lsb=value / 10) for value in TEMPERATURES]
    forward = reading.errors(CURVE, TEMPERATURES, mus, trimmed=True)
    backward = reading.errors(CURVE, TEMPERATURES[::-1], mus[::-1], trimmed=True)
    assert forward == pytest.approx(backward[::-1])


def test_trim_needs_the_27_point():
    with pytest.raises(ReadingError, match="exactly one point"):
        reading.errors(CURVE, [-20, 85], [0.45, 0.6], trimmed=True)


def test_bad_inputs_fail():
    with pytest.raises(ReadingError):
        reading.errors(CURVE, [27, 85], [0.5], trimmed=False)
    with pytest.raises(ReadingError):
        reading.errors(CURVE, [27], [math.nan], trimmed=False)
    with pytest.raises(ReadingError):
        reading.errors(CURVE, [27], [1.2], trimmed=False)
    with pytest.raises(ReadingError):
        reading.errors(CURVE, [], [], trimmed=False)
