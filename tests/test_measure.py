# ---------------------------------------------------------------------------
# test_measure.py   tests of the edge and ratio measurements
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from picket import measure
from picket.measure import MeasureError


def square(period, duty=0.5, delay=0.0, stop=10e-6, edge=1e-9, points=20001, swing=1.8):
    """A trapezoidal wave sampled on a grid that shares no step with the period."""
    time = np.linspace(0.0, stop, points) + 0.37 * stop / points
    phase = np.mod(time - delay, period) / period
    high_end = duty
    rise = edge / period
    value = np.clip(phase / rise, 0.0, 1.0)
    value = np.where(phase > high_end, np.clip(1.0 - (phase - high_end) / rise, 0.0, 1.0), value)
    return time, swing * value


# ---------------------------------------------------------------------------
# Edges and frequency
# ---------------------------------------------------------------------------

def test_frequency_of_known_square_wave():
    time, value = square(250e-9)
    assert measure.frequency(time, value, 0.9) == pytest.approx(4e6, rel=1e-6)


def test_frequency_catches_factor_of_two():
    time, value = square(500e-9)
    found = measure.frequency(time, value, 0.9, min_periods=8)
    assert found == pytest.approx(2e6, rel=1e-6)
    assert abs(found - 4e6) > 1e6


def test_rising_and_falling_edges_are_not_swapped():
    time, value = square(400e-9, duty=0.3, delay=50e-9)
    rising = measure.edges(time, value, 0.9, rising=True)
    falling = measure.edges(time, value, 0.9, rising=False)
    assert rising[0] == pytest.approx(50e-9 + 0.5e-9, abs=0.05e-9)
    assert falling[0] == pytest.approx(50e-9 + 120e-9 + 0.5e-9, abs=0.05e-9)


def test_edges_interpolate_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 0.0, 1.0, 1.0])
    assert measure.edges(time, value, 0.25).tolist() == [1.25]


def test_frequency_span_limits_edges():
    time, value = square(250e-9)
    assert measure.frequency(time, value, 0.9, start=1e-6, stop=6e-6) == pytest.approx(4e6, rel=1e-6)


# ---------------------------------------------------------------------------
# Ratio
# ---------------------------------------------------------------------------

def test_ratio_in_both_orders():
    fast = square(250e-9)
    slow = square(520e-9, delay=33e-9)
    assert measure.ratio(slow, fast, 0.9) == pytest.approx(250 / 520, rel=1e-6)
    assert measure.ratio(fast, slow, 0.9, min_periods=16) == pytest.approx(520 / 250, rel=1e-6)


def test_ratio_needs_reference_periods():
    fast = square(250e-9, stop=3e-6)
    slow = square(500e-9, stop=3e-6)
    with pytest.raises(MeasureError, match="fewer than 16"):
        measure.ratio(slow, fast, 0.9)


def test_ratio_fails_on_dead_signal():
    fast = square(250e-9)
    time = fast[0]
    with pytest.raises(MeasureError):
        measure.ratio((time, np.zeros_like(time)), fast, 0.9)


# ---------------------------------------------------------------------------
# Bad records
# ---------------------------------------------------------------------------

def test_truncated_record_fails():
    time, value = square(250e-9, stop=2e-6, points=2001)
    with pytest.raises(MeasureError, match="fewer than 16"):
        measure.frequency(time, value, 0.9)


def test_empty_record_fails():
    with pytest.raises(MeasureError, match="no edges"):
        measure.frequency([], [], 0.9)


def test_time_not_increasing_fails():
    time, value = square(250e-9)
    time = time.copy()
    time[100], time[101] = time[101], time[100]
    with pytest.raises(MeasureError, match="does not increase"):
        measure.frequency(time, value, 0.9)


def test_nan_sample_fails():
    time, value = square(250e-9)
    value = value.copy()
    value[500] = math.nan
    with pytest.raises(MeasureError, match="NaN"):
        measure.frequency(time, value, 0.9)


def test_shape_mismatch_fails():
    with pytest.raises(MeasureError, match="shape"):
        measure.edges([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)


def test_wrdata_reads_pairs(tmp_path):
    path = tmp_path / "run.txt"
    time = np.linspace(0, 1e-6, 11)
    np.savetxt(path, np.column_stack([time, time * 2, time, time * 3]))
    (t_a, v_a), (t_b, v_b) = measure.read_wrdata(path, 2)
    assert v_a[-1] == pytest.approx(2e-6)
    assert v_b[-1] == pytest.approx(3e-6)


def test_wrdata_garbled_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("0 1 0 2\n1e-9 x 1e-9 2\n")
    with pytest.raises(MeasureError, match="not a numeric table"):
        measure.read_wrdata(path, 2)


@pytest.mark.parametrize("keep", ["whole fields", "half a number"])
def test_wrdata_cut_off_last_line_fails(tmp_path, keep):
    path = tmp_path / "run.txt"
    time = np.linspace(0, 1e-6, 11)
    np.savetxt(path, np.column_stack([time, time * 2, time, time * 3]), fmt="% .10e")
    text = path.read_text()
    last = text.splitlines()[-1]
    if keep == "whole fields":
        cut = last[:last.rindex(" ")]
    else:
        cut = last[:len(last) - 8]
        assert cut.split()[-1].count("e") == 0 and len(cut.split()) == 4
    path.write_text(text[:len(text) - len(last) - 1] + cut)
    with pytest.raises(MeasureError, match="cut off"):
        measure.read_wrdata(path, 2)


def test_wrdata_wrong_columns_fails(tmp_path):
    path = tmp_path / "run.txt"
    np.savetxt(path, np.ones((5, 3)))
    with pytest.raises(MeasureError, match="columns"):
        measure.read_wrdata(path, 2)


def test_wrdata_missing_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        measure.read_wrdata(tmp_path / "absent.txt", 1)


# ---------------------------------------------------------------------------
# Settling
# ---------------------------------------------------------------------------

def chirp(final_period, start_error, tau, stop):
    """A wave whose period decays exponentially onto final_period."""
    time = np.linspace(0, stop, 400001)
    period = final_period * (1 + start_error * np.exp(-time / tau))
    phase = np.cumsum(np.gradient(time) / period)
    return time, 0.9 + 0.9 * np.sign(np.sin(2 * math.pi * phase))


def test_settle_time_of_known_decay():
    time, value = chirp(250e-9, 0.5, 5e-6, 60e-6)
    expected = 5e-6 * math.log(0.5 / 0.01)
    found = measure.settle_time(time, value, 0.9, 0.01, 0.0)
    assert found == pytest.approx(expected, abs=0.6e-6)


def test_settle_time_fails_when_still_moving():
    time, value = chirp(250e-9, 0.5, 50e-6, 30e-6)
    with pytest.raises(MeasureError, match="still move"):
        measure.settle_time(time, value, 0.9, 0.01, 0.0)


# ---------------------------------------------------------------------------
# Worst value
# ---------------------------------------------------------------------------

def test_worst_in_both_orders():
    assert measure.worst([1.0, -3.0]) == -3.0
    assert measure.worst([-3.0, 1.0]) == -3.0
    assert measure.worst([2.5, -1.0]) == 2.5
    assert measure.worst([-1.0, 2.5]) == 2.5


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        measure.worst([])
    with pytest.raises(MeasureError):
        measure.worst([1.0, math.nan])


# ---------------------------------------------------------------------------
# Loop gain
# ---------------------------------------------------------------------------

def two_port(frequency_hz, gm, output_r, load_c, plant):
    """Both probe runs of a loop whose amplifier senses the driven node through plant.

    The amplifier is a Norton source -gm*plant*v_driven with output_r to ground
    at the driver node, and the driven node is a capacitor. Returns the runs
    and the true loop gain.
    """
    s = 2j * math.pi * frequency_hz
    z_load = 1 / (s * load_c)
    admittance = 1 / output_r

    # voltage run: v_driven = v_driver + 1
    v_driven = (1 / output_r) / (admittance + 1 / z_load + gm * plant)
    v_driver = v_driven - 1
    voltage = (v_driver, v_driven, v_driven / z_load)

    # current run: 1 A into the driver node, v_driven = v_driver
    v_node = 1 / (admittance + 1 / z_load + gm * plant)
    current = (v_node, v_node, v_node / z_load)
    true = gm * plant * (output_r * z_load / (output_r + z_load))
    return voltage, current, true


def test_tian_recovers_loop_gain():
    frequency_hz = np.logspace(2, 8, 601)
    s = 2j * math.pi * frequency_hz
    plant = 1 / (1 + s / (2 * math.pi * 1e6))
    voltage, current, true = two_port(frequency_hz, 1e-4, 1e6, 10e-12, plant)
    found = measure.tian_loop_gain(voltage, current)
    assert np.allclose(found, true, rtol=1e-9)


def test_phase_margin_of_two_pole_loop():
    frequency_hz = np.logspace(2, 9, 2001)
    s = 2j * math.pi * frequency_hz
    pole_1, pole_2, dc_gain = 2 * math.pi * 1e3, 2 * math.pi * 1e6, 780
    gain = dc_gain / ((1 + s / pole_1) * (1 + s / pole_2))
    crossing = np.interp(0.0, -np.log(np.abs(gain)), frequency_hz)
    expected = 180 - math.degrees(math.atan(crossing / 1e3) + math.atan(crossing / 1e6))
    assert measure.phase_margin(frequency_hz, gain) == pytest.approx(expected, abs=0.2)
    assert 45 < expected < 60


def test_phase_margin_rejects_positive_feedback():
    frequency_hz = np.logspace(2, 8, 101)
    gain = -100 / (1 + 2j * math.pi * frequency_hz / 1e4)
    with pytest.raises(MeasureError, match="not negative feedback"):
        measure.phase_margin(frequency_hz, gain)


def test_phase_margin_needs_a_crossover():
    frequency_hz = np.logspace(2, 4, 11)
    with pytest.raises(MeasureError, match="never falls"):
        measure.phase_margin(frequency_hz, np.full(11, 100 + 0j))
    with pytest.raises(MeasureError, match="no crossover"):
        measure.phase_margin(frequency_hz, np.full(11, 0.5 + 0j))
