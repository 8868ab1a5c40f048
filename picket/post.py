# ---------------------------------------------------------------------------
# post.py   figures from the benches' waveform files
# ---------------------------------------------------------------------------

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from picket import measure, reading

# The ratio of the two rings settles within 5e-5 one microsecond after the
# kick (extracted core, tt, -20 to 85 C); the loops start settled from the
# operating point.
SKIP_S = 1e-6
REFERENCE_SPLIT = 2
PERIODS = 16
UNTRIMMED_PERIODS = 8
TRIM_TEMPERATURES = (-20, -5, 10, 25, 27, 40, 55, 70, 85)
UNTRIMMED_TEMPERATURES = (-20, 27, 85)
SUPPLIES = ("1.62", "1.98")
SETTLE_TOLERANCE = 0.01
RAMP_END_S = 20e-6
ENABLE_LOW_S = 1e-6
ENABLE_AT_S = 3e-6
CONVERT_WINDOW = 128
CONVERT_EARLIEST_S = 1e-6
CONVERT_SPAN_PERIODS = 16


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

def threshold(value):
    return 0.5 * (float(np.max(value)) + float(np.min(value)))


def span_threshold(record, start, stop):
    """Mid-swing of a ring node between start and stop, away from any reset to the rails."""
    time, value = record
    inside = value[(time >= start) & (time <= stop)]
    if inside.size < 2:
        raise measure.MeasureError(f"the record holds no samples between {start:g} and {stop:g} s")
    return threshold(inside)


def rate_ratio(ring_t, ring_r, start, stop=None, periods=PERIODS):
    """f_T/f_R over one span, at the mid-swing of the reference ring there."""
    high = ring_r[0][-1] if stop is None else stop
    return measure.ratio(ring_t, ring_r, span_threshold(ring_r, start, high), start=start, stop=stop,
                         min_periods=periods)


def mu_from_rings(ring_t, ring_r, start, stop=None, periods=PERIODS):
    """mu = f_T/(2 f_R), because the reference ring runs on half of I_R."""
    return rate_ratio(ring_t, ring_r, start, stop, periods) / REFERENCE_SPLIT


def mu_from_file(path, periods=PERIODS):
    """mu after the start-up periods, from a wrdata file of the two ring outputs."""
    signal, reference = measure.read_wrdata(path, 2)
    return mu_from_rings(signal, reference, signal[0][0] + SKIP_S, periods=periods)


def temperature_name(temperature):
    return f"m{-temperature:g}" if temperature < 0 else f"{temperature:g}"


def print_figure(name, value):
    if not math.isfinite(value):
        raise measure.MeasureError(f"{name} is not a number")
    print(f"{name} = {value:.6g}")


# ---------------------------------------------------------------------------
# Benches
# ---------------------------------------------------------------------------

def sweep(folder, temperatures, periods=PERIODS):
    mus = []
    for temperature in temperatures:
        mu = mu_from_file(folder / f"mu_{temperature:g}.txt", periods)
        print_figure(f"mu_{temperature_name(temperature)}", mu)
        mus.append(mu)
    return mus


def trim(folder):
    mus = sweep(folder, TRIM_TEMPERATURES)
    errors = reading.errors(reading.fixed_curve(), TRIM_TEMPERATURES, mus, trimmed=True)
    for temperature, error in zip(TRIM_TEMPERATURES, errors):
        print_figure(f"trimmed_{temperature_name(temperature)}", error)
    print_figure("error_c", abs(measure.worst(errors)))


def untrimmed(folder):
    mus = sweep(folder, UNTRIMMED_TEMPERATURES, UNTRIMMED_PERIODS)
    curve = reading.fixed_curve()
    before = reading.errors(curve, UNTRIMMED_TEMPERATURES, mus, trimmed=False)
    after = reading.errors(curve, UNTRIMMED_TEMPERATURES, mus, trimmed=True)
    print_figure("error_c", abs(measure.worst(before)))
    print_figure("trimmed_error_c", abs(measure.worst(after)))


def supply(folder):
    """Reading shift between the supply ends, and the reference rate at each."""
    curve = reading.fixed_curve()
    readings, rates = [], []
    for volts in SUPPLIES:
        ring_t, ring_r = measure.read_wrdata(folder / f"mu_{volts}.txt", 2)
        start = ring_r[0][0] + SKIP_S
        mu = mu_from_rings(ring_t, ring_r, start)
        rates.append(measure.frequency(*ring_r, span_threshold(ring_r, start, ring_r[0][-1]), start=start))
        print_figure(f"mu_{volts.replace('.', 'v')}", mu)
        print_figure(f"f_r_mhz_{volts.replace('.', 'v')}", rates[-1] * 1e-6)
        readings.append(curve.temperature(reading.code_from_mu(mu)))
    print_figure("shift_c", abs(readings[1] - readings[0]))
    print_figure("f_r_low_mhz", min(rates) * 1e-6)
    print_figure("f_r_high_mhz", max(rates) * 1e-6)


def pulling(folder):
    """Rate ratio of the two rings over the whole run and in each third, and the slips between them."""
    ring_t, ring_r = measure.read_wrdata(folder / "pulling.txt", 2)
    start, stop = SKIP_S, ring_r[0][-1]
    print_figure("ratio", rate_ratio(ring_t, ring_r, start))
    third = (stop - start) / 3
    for index in range(3):
        low = start + index * third
        print_figure(f"ratio_{index + 1}", rate_ratio(ring_t, ring_r, low, low + third))
    threshold = span_threshold(ring_r, start, stop)
    edges_t = measure.edges(*ring_t, threshold)
    edges_r = measure.edges(*ring_r, threshold)
    counted_t = np.count_nonzero((edges_t >= start) & (edges_t <= stop))
    counted_r = np.count_nonzero((edges_r >= start) & (edges_r <= stop))
    print_figure("slips", abs(counted_t - counted_r))


def loop_margins(folder):
    """Phase margin of the PTAT and the CTAT loop from the two runs of each probe."""
    margins = {}
    for name in ("ptat", "ctat"):
        runs = []
        for run in ("voltage", "current"):
            records = measure.read_wrdata(folder / f"loop_{name}_{run}.txt", 6)
            frequency_hz = records[0][0]
            if any(not np.array_equal(record[0], frequency_hz) for record in records):
                raise measure.MeasureError(f"loop_{name}_{run}.txt holds vectors on different frequencies")
            parts = [records[2 * index][1] + 1j * records[2 * index + 1][1] for index in range(3)]
            runs.append(parts)
        margins[name] = measure.phase_margin(frequency_hz, measure.tian_loop_gain(*runs))
    return margins


def loop(folder):
    for name, margin in loop_margins(folder).items():
        print_figure(f"pm_{name}_deg", margin)


def core_loop(folder):
    margins = loop_margins(folder)
    for name, margin in margins.items():
        print_figure(f"pm_{name}_deg", margin)
    print_figure("pm_deg", min(margins.values()))


def core_rate(folder):
    """Rates of both rings of the drawn core after the start-up periods."""
    ring_t, ring_r = measure.read_wrdata(folder / "rate.txt", 2)
    start = ring_r[0][0] + SKIP_S
    threshold_r = span_threshold(ring_r, start, ring_r[0][-1])
    threshold_t = span_threshold(ring_t, start, ring_t[0][-1])
    print_figure("f_t_mhz", measure.frequency(*ring_t, threshold_t, start=start, min_periods=6) * 1e-6)
    print_figure("f_r_mhz", measure.frequency(*ring_r, threshold_r, start=start,
                                              min_periods=UNTRIMMED_PERIODS) * 1e-6)


def settle_case(path, origin):
    """Settling time of the slower ring from origin, in a record at least twice that long.

    A record whose span after origin is shorter than twice the settling time
    found fails, so that a slow tail cannot pass unseen.
    """
    times, lengths = [], []
    for time, value in measure.read_wrdata(path, 2):
        inside = time >= origin
        tail = value[inside][-value[inside].size // 4:]
        times.append(measure.settle_time(time[inside], value[inside], threshold(tail), SETTLE_TOLERANCE, origin))
        lengths.append(time[-1] - origin)
    settle, length = max(times), min(lengths)
    if length < 2 * settle:
        raise measure.MeasureError(f"{path.name} is recorded for {length * 1e6:.1f} us after its origin, less "
                                   f"than twice its settling time of {settle * 1e6:.1f} us")
    return settle


def startup(folder):
    """Settling of both rings after en rises again from a short low."""
    print_figure("settle_us", settle_case(folder / "startup.txt", ENABLE_AT_S) * 1e6)


def startup_enable(folder):
    """Settling of both rings after en rises from an operating point with en low."""
    print_figure("settle_us", settle_case(folder / "startup_enable.txt", ENABLE_AT_S) * 1e6)


def startup_ramp(folder):
    """Settling of both rings after the supply ramp, with en following the supply."""
    print_figure("settle_us", settle_case(folder / "startup_ramp.txt", RAMP_END_S) * 1e6)


def convert(folder):
    """Code of one whole-circuit conversion against 128 mu from the rings of the same run.

    mu is taken from the span from done to the end of the run, which the
    window must not hold and which must show 16 whole periods of each ring,
    so a wrong settled state inside the window shows as an error. The file
    holds both ring outputs, the window gate, done, the code from its top bit
    down, the supply voltage and the supply current.
    """
    records = measure.read_wrdata(folder / "convert.txt", 18)
    ring_t, ring_r, window, done = records[:4]
    bits = records[4:16]
    volts = float(np.median(records[16][1]))
    time, current = records[17]

    # window and done
    # The window cannot open within the shortest settle, so edges before
    # CONVERT_EARLIEST_S are the bridges' first step from unknown.
    opened = measure.edges(*window, volts / 2, rising=True)
    closed = measure.edges(*window, volts / 2, rising=False)
    opened = opened[opened > CONVERT_EARLIEST_S]
    closed = closed[closed > CONVERT_EARLIEST_S]
    if opened.size != 1 or closed.size != 1 or closed[0] <= opened[0]:
        raise measure.MeasureError(f"the window opened {opened.size} and closed {closed.size} times after en rose")
    finished = measure.edges(*done, volts / 2, rising=True)
    finished = finished[finished > CONVERT_EARLIEST_S]
    if done[1][-1] < volts / 2 or finished.size == 0:
        raise measure.MeasureError("done is low at the end of the run, so the conversion never finished")
    code = sum(1 << (11 - index) for index, (_, value) in enumerate(bits) if value[-1] > volts / 2)

    # mu after done
    start, stop = finished[-1], ring_r[0][-1]
    if start <= closed[0]:
        raise measure.MeasureError(f"the span for mu from {start * 1e6:.3f} us overlaps the window, "
                                   f"{opened[0] * 1e6:.3f} to {closed[0] * 1e6:.3f} us")
    threshold = span_threshold(ring_r, start, stop)
    f_t = measure.frequency(*ring_t, threshold, start, stop, CONVERT_SPAN_PERIODS)
    f_r = measure.frequency(*ring_r, threshold, start, stop, CONVERT_SPAN_PERIODS)
    mu = f_t / f_r / REFERENCE_SPLIT
    mu_window = mu_from_rings(ring_t, ring_r, opened[0], closed[0])

    inside = (time >= opened[0]) & (time <= closed[0])
    power = -np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0]) * volts

    print_figure("code", code)
    print_figure("mu", mu)
    print_figure("mu_span_start_us", start * 1e6)
    print_figure("mu_span_periods", (stop - start) * f_r)
    print_figure("mu_window", mu_window)
    print_figure("code_error_lsb", abs(code - CONVERT_WINDOW * mu))
    print_figure("code_error_window_lsb", abs(code - CONVERT_WINDOW * mu_window))
    print_figure("power_uw", power * 1e6)
    print_figure("reading_c", reading.fixed_curve().temperature(code * reading.WINDOW / CONVERT_WINDOW))


BENCHES = {"convert": convert, "trim": trim, "untrimmed": untrimmed, "supply": supply, "loop": loop,
           "core_loop": core_loop, "core_rate": core_rate, "startup": startup,
           "startup_enable": startup_enable, "startup_ramp": startup_ramp, "pulling": pulling}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print a bench's figures from its waveform files.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="folder of the run")
    args = parser.parse_args(argv)
    try:
        BENCHES[args.bench](Path(args.dir))
    except (measure.MeasureError, reading.ReadingError) as error:
        print(f"Error: {args.bench}: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
