# ---------------------------------------------------------------------------
# measure.py   edge, frequency, ratio and settling measurements
# ---------------------------------------------------------------------------

import io
import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A record that cannot give the figure asked of it."""


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

def check_record(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError(f"time and value differ in shape: {time.shape} and {value.shape}")
    if time.size < 2:
        raise MeasureError(f"a record of {time.size} points has no edges")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("the record holds NaN or infinite samples")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase through the record")
    return time, value


def read_wrdata(path, columns):
    """The vectors of an ngspice wrdata file, each as (time, value).

    wrdata writes a time column before every vector, so a file of n vectors
    has 2n columns.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")

    # wrdata ends every line with a newline. A run stopped while writing can
    # leave a last number cut short that still parses, so reject the file.
    text = path.read_text(errors="replace")
    if text and not text.endswith("\n"):
        raise MeasureError(f"{path} is not a numeric table: its last line is cut off")
    try:
        table = np.loadtxt(io.StringIO(text), ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path} is not a numeric table: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != 2 * columns:
        raise MeasureError(f"{path} holds {table.shape[1]} columns in {table.shape[0]} rows, not {2 * columns} columns")
    return [check_record(table[:, 2 * index], table[:, 2 * index + 1]) for index in range(columns)]


# ---------------------------------------------------------------------------
# Edges and frequency
# ---------------------------------------------------------------------------

def edges(time, value, threshold, rising=True):
    """Times at which the record crosses threshold, by linear interpolation."""
    time, value = check_record(time, value)
    above = value >= threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    first, second = value[index], value[index + 1]
    share = (threshold - first) / (second - first)
    return time[index] + share * (time[index + 1] - time[index])


def frequency(time, value, threshold, start=None, stop=None, min_periods=16):
    """Mean frequency from the first to the last rising edge inside [start, stop]."""
    crossings = edges(time, value, threshold)
    low = time[0] if start is None else start
    high = time[-1] if stop is None else stop
    if high <= low:
        raise MeasureError(f"the span {low:g} to {high:g} s is empty")
    inside = crossings[(crossings >= low) & (crossings <= high)]
    periods = inside.size - 1
    if periods < min_periods:
        raise MeasureError(f"{periods} whole periods between {low:g} and {high:g} s, fewer than {min_periods}")
    return periods / (inside[-1] - inside[0])


def ratio(signal, reference, threshold, start=None, stop=None, min_periods=16):
    """f(signal)/f(reference) over one span; each argument is (time, value).

    The reference must show min_periods whole periods in the span, and the
    signal at least a quarter of that, so a dead or slow record fails.
    """
    f_reference = frequency(*reference, threshold, start, stop, min_periods)
    f_signal = frequency(*signal, threshold, start, stop, max(2, min_periods // 4))
    return f_signal / f_reference


def periods(time, value, threshold):
    """(end time, length) of every whole period, rising edge to rising edge."""
    crossings = edges(time, value, threshold)
    if crossings.size < 2:
        raise MeasureError(f"{crossings.size} rising edges give no period")
    return crossings[1:], np.diff(crossings)


def settle_time(time, value, threshold, tolerance, origin, tail=8):
    """Time from origin until every later period stays within tolerance of the final one.

    The final period is the median of the last tail periods. A record that
    never oscillates, or whose last periods differ from the tail before them
    by more than half the tolerance, has no settling time.
    """
    ends, lengths = periods(time, value, threshold)
    if lengths.size < 3 * tail:
        raise MeasureError(f"{lengths.size} periods are too few to judge settling")
    final = float(np.median(lengths[-tail:]))
    before = float(np.median(lengths[-2 * tail:-tail]))
    outside = np.abs(lengths / final - 1) > tolerance
    if abs(before / final - 1) > tolerance / 2 or np.any(outside[-tail:]):
        raise MeasureError("the last periods still move by more than the tolerance")
    last_out = np.nonzero(outside)[0]
    if last_out.size == 0:
        settled_at = ends[0] - lengths[0]
    else:
        settled_at = ends[last_out[-1]]
    return max(0.0, settled_at - origin)


# ---------------------------------------------------------------------------
# Worst values
# ---------------------------------------------------------------------------

def worst(values):
    """The value of largest magnitude, keeping its sign."""
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no values to pick a worst from")
    if any(math.isnan(value) for value in values):
        raise MeasureError("a value is NaN")
    return max(values, key=abs)


# ---------------------------------------------------------------------------
# Loop gain
# ---------------------------------------------------------------------------

def tian_loop_gain(voltage_run, current_run):
    """Loop gain from the two AC runs of Tian's probe.

    The probe is a 0 V source from the driver node (the amplifier output) to
    the driven node (the load it feeds), and a current source into the driver
    node. Each run is a tuple (v_driver, v_driven, i_probe) of complex arrays,
    i_probe being the current through the 0 V source from driver to driven.
    The voltage run puts 1 V AC in the source, the current run 1 A AC into
    the driver node.
    """
    parts = [np.asarray(part, dtype=complex) for part in (*voltage_run, *current_run)]
    if len({part.shape for part in parts}) != 1 or parts[0].ndim != 1:
        raise MeasureError("the two probe runs differ in length")
    if parts[0].size < 2 or not all(np.all(np.isfinite(part)) for part in parts):
        raise MeasureError("the probe runs are empty or hold NaN")
    v_driver, v_driven, _ = parts[:3]
    i_probe = parts[5]

    # Middlebrook's double injection
    t_voltage = -v_driver / v_driven
    t_current = (1 - i_probe) / i_probe
    return (t_voltage * t_current - 1) / (t_voltage + t_current + 2)


def phase_margin(frequency_hz, gain):
    """Phase margin in degrees at the first unity crossing of the loop gain."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency_hz.shape != gain.shape or frequency_hz.size < 2:
        raise MeasureError("frequency and loop gain differ in length, or are empty")
    if not (np.all(np.isfinite(frequency_hz)) and np.all(np.isfinite(gain))):
        raise MeasureError("the loop gain holds NaN")
    if np.any(np.diff(frequency_hz) <= 0):
        raise MeasureError("frequency does not increase")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"the loop gain is {magnitude[0]:.3g} at the lowest frequency, so there is no crossover")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise MeasureError("the loop gain never falls to unity in the swept range")
    index = below[0]
    phase = np.unwrap(np.angle(gain))
    if abs(phase[0]) > math.pi / 2:
        raise MeasureError(f"the loop gain has {math.degrees(phase[0]):.0f} deg at the lowest frequency, so the loop is not negative feedback there")
    share = math.log(magnitude[index - 1]) / (math.log(magnitude[index - 1]) - math.log(magnitude[index]))
    crossing_phase = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return 180.0 + math.degrees(crossing_phase)
