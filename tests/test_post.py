# ---------------------------------------------------------------------------
# test_post.py   tests of the bench figures from waveform files
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from picket import post, reading
from picket.reading import Curve
from test_convert import save_conversion

CURVE = Curve(c0=2050.0, slope=6.8, curvature=1e-5)


@pytest.fixture(autouse=True)
def fixed_curve(monkeypatch):
    monkeypatch.setattr(reading, "fixed_curve", lambda: CURVE)


def wave(period, stop=12e-6, points=24001):
    time = np.linspace(0, stop, points)
    return time, 0.9 + 0.9 * np.sin(2 * math.pi * time / period + 0.3)


def write_pair(path, mu, reference_period=250e-9):
    """Ring outputs for mu; the reference ring runs on half of I_R, so at half the rate of 2 mu."""
    time, reference = wave(reference_period)
    _, signal = wave(reference_period / (2 * mu))
    np.savetxt(path, np.column_stack([time, signal, time, reference]))


def mu_reading(temperature):
    """mu whose code reads exactly temperature on CURVE."""
    low, high = 0.0, 4096.0
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if CURVE.temperature(middle) < temperature else (low, middle)
    return low / 4096


def figures(capsys):
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition(" = ")
        found[name] = float(value)
    return found


def test_mu_of_known_waves(tmp_path):
    write_pair(tmp_path / "mu.txt", 0.53)
    assert post.mu_from_file(tmp_path / "mu.txt") == pytest.approx(0.53, rel=1e-4)


def test_trim_of_exact_sensor_is_zero(tmp_path, capsys):
    for temperature in post.TRIM_TEMPERATURES:
        write_pair(tmp_path / f"mu_{temperature:g}.txt", mu_reading(temperature))
    assert post.main(["trim", "--dir", str(tmp_path)]) == 0
    assert figures(capsys)["error_c"] < 0.05


def test_trim_sees_a_slope_error(tmp_path, capsys):
    for temperature in post.TRIM_TEMPERATURES:
        write_pair(tmp_path / f"mu_{temperature:g}.txt", mu_reading(27 + 1.1 * (temperature - 27)))
    assert post.main(["trim", "--dir", str(tmp_path)]) == 0
    assert figures(capsys)["error_c"] == pytest.approx(0.1 * 58, abs=0.1)


def test_untrimmed_offset_and_its_trim(tmp_path, capsys):
    for temperature in post.UNTRIMMED_TEMPERATURES:
        write_pair(tmp_path / f"mu_{temperature:g}.txt", mu_reading(temperature) + 54 / 4096)
    assert post.main(["untrimmed", "--dir", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["error_c"] == pytest.approx(54 / 6.8, rel=0.1)
    assert found["trimmed_error_c"] < 0.05


def test_supply_shift_in_both_orders(tmp_path, capsys):
    write_pair(tmp_path / "mu_1.62.txt", mu_reading(27.0))
    write_pair(tmp_path / "mu_1.98.txt", mu_reading(28.0))
    assert post.main(["supply", "--dir", str(tmp_path)]) == 0
    assert figures(capsys)["shift_c"] == pytest.approx(1.0, abs=0.02)
    write_pair(tmp_path / "mu_1.62.txt", mu_reading(28.0))
    write_pair(tmp_path / "mu_1.98.txt", mu_reading(27.0))
    assert post.main(["supply", "--dir", str(tmp_path)]) == 0
    assert figures(capsys)["shift_c"] == pytest.approx(1.0, abs=0.02)


def test_supply_reference_rates_in_both_orders(tmp_path, capsys):
    write_pair(tmp_path / "mu_1.62.txt", 0.5, reference_period=250e-9)
    write_pair(tmp_path / "mu_1.98.txt", 0.5, reference_period=400e-9)
    assert post.main(["supply", "--dir", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["f_r_mhz_1v62"] == pytest.approx(4.0, rel=1e-3)
    assert (found["f_r_low_mhz"], found["f_r_high_mhz"]) == pytest.approx((2.5, 4.0), rel=1e-3)
    write_pair(tmp_path / "mu_1.62.txt", 0.5, reference_period=400e-9)
    write_pair(tmp_path / "mu_1.98.txt", 0.5, reference_period=250e-9)
    assert post.main(["supply", "--dir", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["f_r_mhz_1v98"] == pytest.approx(4.0, rel=1e-3)
    assert (found["f_r_low_mhz"], found["f_r_high_mhz"]) == pytest.approx((2.5, 4.0), rel=1e-3)


def test_missing_temperature_fails(tmp_path, capsys):
    for temperature in post.UNTRIMMED_TEMPERATURES[:-1]:
        write_pair(tmp_path / f"mu_{temperature:g}.txt", 0.5)
    assert post.main(["untrimmed", "--dir", str(tmp_path)]) == 1
    output = capsys.readouterr().out
    assert "Error" in output and "error_c =" not in output


def test_short_record_fails(tmp_path, capsys):
    time = np.linspace(0, post.SKIP_S + 14 * 250e-9, 5001)
    values = 0.9 + 0.9 * np.sin(2 * math.pi * time / 250e-9)
    np.savetxt(tmp_path / "mu_1.62.txt", np.column_stack([time, values, time, values]))
    write_pair(tmp_path / "mu_1.98.txt", 0.5)
    assert post.main(["supply", "--dir", str(tmp_path)]) == 1
    assert "fewer than" in capsys.readouterr().out


def test_garbled_file_fails(tmp_path, capsys):
    (tmp_path / "mu_1.62.txt").write_text("0 0.1 0 0.2\nnan 1 2 3\n")
    write_pair(tmp_path / "mu_1.98.txt", 0.5)
    assert post.main(["supply", "--dir", str(tmp_path)]) == 1
    assert "Error" in capsys.readouterr().out


def write_short_pair(path, mu, periods, reference_period=250e-9):
    """Ring outputs that stop a little after the given number of reference periods past the skip."""
    stop = post.SKIP_S + (periods + 0.99) * reference_period
    time, reference = wave(reference_period, stop=stop, points=8001)
    _, signal = wave(reference_period / (2 * mu), stop=stop, points=8001)
    np.savetxt(path, np.column_stack([time, signal, time, reference]))


@pytest.mark.parametrize("periods, passes", [(post.UNTRIMMED_PERIODS, True), (post.UNTRIMMED_PERIODS - 1, False)])
def test_untrimmed_span_count(tmp_path, capsys, periods, passes):
    for temperature in post.UNTRIMMED_TEMPERATURES:
        write_short_pair(tmp_path / f"mu_{temperature:g}.txt", mu_reading(temperature), periods)
    assert post.main(["untrimmed", "--dir", str(tmp_path)]) == (0 if passes else 1)
    output = capsys.readouterr().out
    if passes:
        assert "trimmed_error_c = " in output
    else:
        assert "fewer than" in output


def test_trim_needs_sixteen_periods(tmp_path, capsys):
    for temperature in post.TRIM_TEMPERATURES:
        write_short_pair(tmp_path / f"mu_{temperature:g}.txt", mu_reading(temperature), post.PERIODS - 1)
    assert post.main(["trim", "--dir", str(tmp_path)]) == 1
    assert "fewer than" in capsys.readouterr().out


@pytest.mark.parametrize("ratio", [0.8, 1.25])
def test_core_rate_of_known_waves(tmp_path, capsys, ratio):
    time, reference = wave(250e-9)
    _, signal = wave(250e-9 / ratio)
    np.savetxt(tmp_path / "rate.txt", np.column_stack([time, signal, time, reference]))
    assert post.main(["core_rate", "--dir", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["f_r_mhz"] == pytest.approx(4.0, rel=1e-4)
    assert found["f_t_mhz"] == pytest.approx(4.0 * ratio, rel=1e-4)


def test_core_rate_of_dead_ring_fails(tmp_path, capsys):
    time, reference = wave(250e-9)
    np.savetxt(tmp_path / "rate.txt", np.column_stack([time, np.full_like(time, 0.9), time, reference]))
    assert post.main(["core_rate", "--dir", str(tmp_path)]) == 1
    assert "Error" in capsys.readouterr().out


# ---------------------------------------------------------------------------
# Whole-circuit conversion
# ---------------------------------------------------------------------------

def write_conversion(path, mu, code, done=True, window=(60e-6, 92e-6), current_ua=50.0, low=0.0):
    """A conversion record; the rings swing from low to 1.8 V through the whole run."""
    time = np.linspace(0, 100e-6, 40001)
    middle, half = (low + 1.8) / 2, (1.8 - low) / 2
    ring_r = middle + half * np.sin(2 * math.pi * time / 250e-9)
    ring_t = middle + half * np.sin(2 * math.pi * time * 2 * mu / 250e-9)
    gate = np.where((time > window[0]) & (time < window[1]), 1.8, 0.0) if window else np.zeros_like(time)
    finished = np.where(time > 95e-6, 1.8, 0.0) if done else np.zeros_like(time)
    save_conversion(path, time, ring_t, ring_r, gate, finished, code, current_ua)


def test_conversion_error_both_ways(tmp_path, capsys):
    write_conversion(tmp_path / "convert.txt", 0.52, 67)
    assert post.main(["convert", "--dir", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["code"] == 67
    assert found["code_error_lsb"] == pytest.approx(67 - 128 * 0.52, abs=0.01)
    assert found["power_uw"] == pytest.approx(90.0, rel=1e-3)
    write_conversion(tmp_path / "convert.txt", 0.52, 66)
    assert post.main(["convert", "--dir", str(tmp_path)]) == 0
    assert figures(capsys)["code_error_lsb"] == pytest.approx(128 * 0.52 - 66, abs=0.01)


def test_conversion_with_raised_low_level(tmp_path, capsys):
    write_conversion(tmp_path / "convert.txt", 0.52, 67, low=0.95)
    assert post.main(["convert", "--dir", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["mu"] == pytest.approx(0.52, rel=1e-3)
    assert found["mu_window"] == pytest.approx(0.52, rel=1e-3)


def test_conversion_code_bits_are_not_reversed(tmp_path, capsys):
    write_conversion(tmp_path / "convert.txt", 0.5, 0b000001000001 + 2)
    assert post.main(["convert", "--dir", str(tmp_path)]) == 0
    assert figures(capsys)["code"] == 67


def test_conversion_without_done_fails(tmp_path, capsys):
    write_conversion(tmp_path / "convert.txt", 0.52, 67, done=False)
    assert post.main(["convert", "--dir", str(tmp_path)]) == 1
    assert "never finished" in capsys.readouterr().out


def test_conversion_without_window_fails(tmp_path, capsys):
    write_conversion(tmp_path / "convert.txt", 0.52, 67, window=None)
    assert post.main(["convert", "--dir", str(tmp_path)]) == 1
    assert "window opened 0" in capsys.readouterr().out


# ---------------------------------------------------------------------------
# Core loop and pulling
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("margins", [{"ptat": 61.0, "ctat": 72.0}, {"ptat": 72.0, "ctat": 61.0}])
def test_core_loop_takes_the_smaller_margin(tmp_path, capsys, monkeypatch, margins):
    monkeypatch.setattr(post, "loop_margins", lambda folder: margins)
    post.core_loop(tmp_path)
    assert figures(capsys)["pm_deg"] == 61.0


def test_pulling_ratio_and_slips(tmp_path, capsys):
    time = np.linspace(0, 130e-6, 400001)
    reference = 0.9 + 0.9 * np.sin(2 * math.pi * time / 250e-9)
    signal = 0.9 + 0.9 * np.sin(2 * math.pi * time * 1.01 / 250e-9)
    np.savetxt(tmp_path / "pulling.txt", np.column_stack([time, signal, time, reference]))
    assert post.main(["pulling", "--dir", str(tmp_path)]) == 0
    found = figures(capsys)
    assert found["ratio"] == pytest.approx(1.01, rel=1e-5)
    assert found["ratio_3"] == pytest.approx(1.01, rel=1e-5)
    assert found["slips"] == pytest.approx(0.01 * (130e-6 - post.SKIP_S) / 250e-9, abs=1)


def test_pulling_without_record_fails(tmp_path, capsys):
    assert post.main(["pulling", "--dir", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().out
