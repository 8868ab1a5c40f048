# ---------------------------------------------------------------------------
# test_noise_estimate.py   window integration and readers of the noise script
# ---------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/noise"

specification = importlib.util.spec_from_file_location("noise_estimate", ROOT / "scripts/noise_estimate.py")
noise_estimate = importlib.util.module_from_spec(specification)
specification.loader.exec_module(noise_estimate)

NoiseError = noise_estimate.NoiseError


# ---------------------------------------------------------------------------
# Window integration
# ---------------------------------------------------------------------------

# A white density S through |sinc(pi f T)|^2 gives S/(2 T). The part below
# 0.1 Hz and above 10 MHz that the band leaves out is under 0.03 %.
@pytest.mark.parametrize("window", [0.96e-3, 0.25e-3])
@pytest.mark.parametrize("points", [161, 9])
def test_white_noise_through_window(window, points):
    density = 3e-9
    frequency = np.geomspace(0.1, 1e7, points)
    variance = noise_estimate.window_variance(frequency, np.full(points, density), window, lowest=0.1)
    assert variance == pytest.approx(density / (2 * window), rel=1e-3)


def test_white_noise_far_above_the_main_lobe():
    window, lowest, highest = 1e-3, 1e5, 1e7
    frequency = np.geomspace(lowest, highest, 41)
    variance = noise_estimate.window_variance(frequency, np.ones(41), window, lowest=lowest)
    expected = (1 / lowest - 1 / highest) / (2 * (np.pi * window) ** 2)
    assert variance == pytest.approx(expected, rel=1e-3)


def test_one_over_f_grows_with_each_decade_below():
    frequency = np.geomspace(0.01, 1e7, 181)
    power = 1e-9 / frequency
    low = noise_estimate.window_variance(frequency, power, 1e-3, lowest=0.01)
    high = noise_estimate.window_variance(frequency, power, 1e-3, lowest=0.1)
    assert low - high == pytest.approx(1e-9 * np.log(10), rel=1e-3)


def test_bound_below_the_data_raises():
    frequency = np.geomspace(1, 1e7, 141)
    with pytest.raises(NoiseError):
        noise_estimate.window_variance(frequency, np.ones(141), 1e-3, lowest=0.1)


def test_negative_density_raises():
    frequency = np.geomspace(0.1, 1e7, 161)
    power = np.ones(161)
    power[80] = -1
    with pytest.raises(NoiseError):
        noise_estimate.window_variance(frequency, power, 1e-3)


# ---------------------------------------------------------------------------
# Readers
# ---------------------------------------------------------------------------

def test_missing_spectrum_raises(tmp_path):
    with pytest.raises(NoiseError):
        noise_estimate.read_spectrum(tmp_path / "noise_mu.txt")


@pytest.mark.parametrize("name", ["error.txt", "short_row.txt", "not_a_number.txt"])
def test_garbled_spectrum_raises(name):
    with pytest.raises(NoiseError):
        noise_estimate.read_spectrum(CASES / name)


def test_spectrum_read_back(tmp_path):
    path = tmp_path / "noise_mu.txt"
    np.savetxt(path, np.column_stack([[0.1, 1.0, 10.0], [3e-5, 1e-5, 3e-6]]))
    frequency, amplitude = noise_estimate.read_spectrum(path)
    assert list(frequency) == [0.1, 1.0, 10.0]
    assert list(amplitude) == [3e-5, 1e-5, 3e-6]


def write_raw(path, names, values, cut=0):
    header = "".join([
        "Title: noise\n", "Plotname: Noise Spectral Density Curves\n", "Flags: real\n",
        f"No. Variables: {len(names)}\n", f"No. Points: {values.shape[0]}\n", "Variables:\n",
        *(f"\t{index}\t{name}\tvoltage-density\n" for index, name in enumerate(names)), "Binary:\n",
    ])
    body = values.astype("<f8").tobytes()
    path.write_bytes(header.encode() + body[:len(body) - cut])


def test_raw_read_back(tmp_path):
    names = ["frequency", "onoise_spectrum"]
    values = np.array([[0.1, 2e-5], [1.0, 1e-5]])
    write_raw(tmp_path / "noise_mu.raw", names, values)
    assert noise_estimate.read_raw(tmp_path / "noise_mu.raw")[0] == names


def test_truncated_raw_raises(tmp_path):
    values = np.array([[0.1, 2e-5], [1.0, 1e-5]])
    write_raw(tmp_path / "noise_mu.raw", ["frequency", "onoise_spectrum"], values, cut=8)
    with pytest.raises(NoiseError):
        noise_estimate.read_raw(tmp_path / "noise_mu.raw")


def test_missing_raw_raises(tmp_path):
    with pytest.raises(NoiseError):
        noise_estimate.read_raw(tmp_path / "noise_mu.raw")


def test_log_without_results_raises():
    log = "noise_result it0 1.02E-06\nnoise_result ir0 2.03E-06\n"
    with pytest.raises(NoiseError):
        noise_estimate.read_results(log)
