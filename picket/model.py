# ---------------------------------------------------------------------------
# model.py   VCO model: parameters, conversions and its bench
# ---------------------------------------------------------------------------

import argparse
import concurrent.futures
import dataclasses
import math
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from picket import measure, post, reading

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "picket_counter.sv", ROOT / "model" / "picket_vco.sv",
           ROOT / "model" / "picket_convert.sv"]
DECKS = ROOT / "benches" / "model"
PARAMETERS = ROOT / "model" / "parameters"
CORNERS = ("tt", "ss_cold", "ff_hot")

# Temperatures. The ring lines are fitted at CHARACTERISED, and the core
# alone also runs at UNFITTED, so that the agreement covers temperatures
# which no fit uses. A parabola through -20, 27 and 85 C missed the
# extracted core by 0.68 C at 70 C at ff_hot, where the rings' rate at a
# fixed current bends upward above 50 C, so 55 C is characterised as well.
CHARACTERISED = (-20.0, 27.0, 55.0, 85.0)
UNFITTED      = (5.0, 70.0)
COMPARED      = tuple(sorted(CHARACTERISED + UNFITTED))
REFERENCE_C   = 27.0

# Spans. SLOWEST_HZ is the slower ring at ss and 1.98 V, the slowest
# condition that the sensor allows, and bounds every run. The closed-loop
# core needs 1 us to settle. A ring on a fixed source runs within 0.4 % of
# its final rate 0.5 us after its operating point (ff, 27 C), and both rings
# drift alike after that, so their ratio moves by less than 1e-4. K comes
# from two runs about 10 % apart in current, so spans stay at 16 periods
# (design note 4.24).
CORE_SKIP_S  = 1e-6
RING_SKIP_S  = 0.5e-6
STEP_S       = 2e-9
MIN_PERIODS  = 16
SPAN_PERIODS = 17.5
PILOT_EDGES  = 5
RATE_MARGIN  = 0.95
SLOWEST_HZ   = 2.5e6

# ngspice runs at once, one thread each. Under signoff the three corners
# run side by side, so three apiece crowded the conversion runs.
WORKERS = 2

# parameter rows
MIN_ROWS      = 3
MAX_ROWS      = 5
MIN_CURRENT_A = 1e-9
MAX_CURRENT_A = 1e-3
MAX_RATE_HZ   = 1e9

FIELDS = ("temperature", "f0_t", "k_t", "i_t", "f0_r", "k_r", "i_r")
HEADER = "# temp_c    f0_t_hz        k_t_hz_per_a   i_t_a          f0_r_hz        k_r_hz_per_a   i_r_a"


class ModelError(ValueError):
    """A model run or a parameter set that cannot give the figure asked of it."""


# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Parameters:
    """f = f0 + K I for each ring at one temperature; the reference ring runs on i_r/2."""

    temperature: float
    f0_t: float
    k_t: float
    i_t: float
    f0_r: float
    k_r: float
    i_r: float

    def f_t(self):
        return self.f0_t + self.k_t * self.i_t

    def f_r(self):
        return self.f0_r + self.k_r * self.i_r / 2

    def mu(self):
        return self.f_t() / (2 * self.f_r())

    def check(self):
        """Reject a row that no ring of this sensor can have, such as one with swapped fields."""
        for ring, f0, k, current, own in (("T", self.f0_t, self.k_t, self.i_t, self.i_t),
                                          ("R", self.f0_r, self.k_r, self.i_r, self.i_r / 2)):
            rate = f0 + k * own
            if not MIN_CURRENT_A < current < MAX_CURRENT_A:
                raise ModelError(f"{ring} ring at {self.temperature:g} C: {current:g} A is no ring current")
            if not (k > 0 and 0 < rate < MAX_RATE_HZ and abs(f0) < rate):
                raise ModelError(f"{ring} ring at {self.temperature:g} C: f0 = {f0:g} Hz and "
                                 f"K = {k:g} Hz/A give no ring rate")


def fit_line(currents, frequencies):
    """(f0, K) of the least-squares line f = f0 + K I."""
    currents = np.asarray(currents, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if currents.shape != frequencies.shape or currents.ndim != 1:
        raise ModelError(f"{currents.size} currents against {frequencies.size} frequencies")
    if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(frequencies))):
        raise ModelError("a current or frequency is not a number")
    if np.unique(currents).size < 2:
        raise ModelError("a line needs two different currents")
    slope, intercept = np.polyfit(currents, frequencies, 1)
    return float(intercept), float(slope)


def characterise(temperature, currents, points):
    """Parameters at one temperature from the core's currents and the ring runs.

    currents is (i_t, i_r) of the whole core. Each point is (i_t, i_r, f_t,
    f_r) of one ring run, with i_r the current into ictl_r, so the reference
    ring's line is taken against half of it. Each ring's operating current
    must lie within the currents of its fit.
    """
    if len(points) < 2:
        raise ModelError(f"{len(points)} ring runs at {temperature:g} C, a line needs two")
    try:
        i_t, i_r = (float(value) for value in currents)
        runs = np.array(points, dtype=float).reshape(len(points), 4)
    except (TypeError, ValueError):
        raise ModelError(f"unreadable currents or ring runs at {temperature:g} C") from None
    f0_t, k_t = fit_line(runs[:, 0], runs[:, 2])
    f0_r, k_r = fit_line(runs[:, 1] / 2, runs[:, 3])
    for ring, current, fitted in (("T", i_t, runs[:, 0]), ("R", i_r / 2, runs[:, 1] / 2)):
        low, high = fitted.min(), fitted.max()
        if not low * (1 - 1e-9) <= current <= high * (1 + 1e-9):
            raise ModelError(f"{ring} ring at {temperature:g} C runs on {current:g} A, outside its "
                             f"fit from {low:g} to {high:g} A")
    row = Parameters(float(temperature), f0_t, k_t, i_t, f0_r, k_r, i_r)
    row.check()
    return row


def write_parameters(path, rows, comments):
    lines = [f"# {line}" for line in comments] + [HEADER]
    for row in rows:
        lines.append((f"{row.temperature:<10.1f}  " + "  ".join(
            f"{getattr(row, name):<13.6e}" for name in FIELDS[1:])).rstrip())
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ModelError(f"{path}:{number}: not a row of numbers") from None
        if len(values) != len(FIELDS) or not all(math.isfinite(value) for value in values):
            raise ModelError(f"{path}:{number}: {len(values)} values, not {len(FIELDS)} finite ones")
        row = Parameters(*values)
        try:
            row.check()
        except ModelError as error:
            raise ModelError(f"{path}:{number}: {error}") from None
        rows.append(row)
    if not rows:
        raise ModelError(f"{path} holds no parameters")
    return sorted(rows, key=lambda row: row.temperature)


# ---------------------------------------------------------------------------
# Interpolation in temperature
# ---------------------------------------------------------------------------
# Each ring's rate is split into its rate at a fixed current, the current at
# the 27 C row (I_T0 for the temperature ring, I_R0/2 for the reference
# ring), and the line's slope about it:
#
#     f_T(T) = g_T(T) + K_T(T) (I_T(T) - I_T0),   g_T = f0_T + K_T I_T0
#     f_R(T) = g_R(T) + K_R(T) (I_R(T) - I_R0)/2, g_R = f0_R + K_R I_R0/2
#
# and every quantity q = g_T, g_R, K_T, K_R, I_T, I_R follows the Lagrange
# polynomial through the rows at T_j,
#
#     q(T) = sum_j q_j prod_{m != j} (T - T_m) / (T_j - T_m).
#
# The rings' own drift and the currents' drift are smooth apart, while their
# product at the operating point is less so, and f0 alone swings with each
# small change of the slope. In two runs of the model bench at each corner,
# this form on the rows at -20, 27, 55 and 85 C met the extracted core
# within 0.22 C at 5 and 70 C (worst at 70 C, ff_hot), against 0.26 C with
# the rate at the operating point interpolated directly.

def lagrange_weights(temperatures, temperature):
    weights = []
    for j, node in enumerate(temperatures):
        weight = 1.0
        for m, other in enumerate(temperatures):
            if m != j:
                weight *= (temperature - other) / (node - other)
        weights.append(weight)
    return np.array(weights)


def interpolate(rows, temperature):
    """Parameters at any temperature from MIN_ROWS to MAX_ROWS characterised rows.

    One row must be at REFERENCE_C. Nothing outside the rows' span is
    extrapolated.
    """
    temperatures = np.array([row.temperature for row in rows], dtype=float)
    if not MIN_ROWS <= len(rows) <= MAX_ROWS:
        raise ModelError(f"{len(rows)} parameter rows, the interpolation takes {MIN_ROWS} to {MAX_ROWS}")
    if np.unique(temperatures).size != len(rows):
        raise ModelError("two parameter rows share one temperature")
    if not temperatures.min() <= temperature <= temperatures.max():
        raise ModelError(f"{temperature} C lies outside {temperatures.min()} to {temperatures.max()} C")
    references = [row for row in rows if row.temperature == REFERENCE_C]
    if not references:
        raise ModelError(f"the parameter rows hold no row at {REFERENCE_C:g} C")
    i_t0, i_r0 = references[0].i_t, references[0].i_r
    weights = lagrange_weights(temperatures, temperature)

    def value(quantity):
        return float(np.dot(weights, [quantity(row) for row in rows]))

    i_t = value(lambda row: row.i_t)
    i_r = value(lambda row: row.i_r)
    k_t = value(lambda row: row.k_t)
    k_r = value(lambda row: row.k_r)
    g_t = value(lambda row: row.f0_t + row.k_t * i_t0)
    g_r = value(lambda row: row.f0_r + row.k_r * i_r0 / 2)
    return Parameters(float(temperature), g_t - k_t * i_t0, k_t, i_t, g_r - k_r * i_r0 / 2, k_r, i_r)


# ---------------------------------------------------------------------------
# Conversions on the model
# ---------------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise ModelError(f"{name} is not installed")
    return path


def compile_model(folder):
    image = Path(folder) / "picket_convert.vvp"
    command = [tool("iverilog"), "-g2012", "-o", str(image), *map(str, SOURCES)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed: {result.stdout}{result.stderr}")
    return image


def convert(image, parameters, trim=0):
    """Code of one 4096-cycle conversion of the counter on the model."""
    plusargs = [f"+{name}={getattr(parameters, name):.9e}" for name in FIELDS[1:]]
    command = [tool("vvp"), "-n", str(image), *plusargs, f"+trim={int(trim)}"]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"vvp failed: {result.stdout}{result.stderr}")
    codes = [line.split("=")[1] for line in result.stdout.splitlines() if line.startswith("code = ")]
    if len(codes) != 1 or not codes[0].strip().isdigit():
        raise ModelError(f"the model printed no code: {result.stdout}")
    return int(codes[0])


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def agreement(model_readings, transistor_readings):
    """Largest difference between the readings of the model and the transistors, in C."""
    model_readings = [float(value) for value in model_readings]
    transistor_readings = [float(value) for value in transistor_readings]
    if len(model_readings) != len(transistor_readings) or not model_readings:
        raise ModelError(f"{len(model_readings)} model readings against {len(transistor_readings)}")
    differences = [model - transistor for model, transistor in zip(model_readings, transistor_readings)]
    return abs(measure.worst(differences))


def step(temperatures, codes):
    """Largest temperature step of one code between neighbouring temperatures."""
    pairs = sorted(zip((float(value) for value in temperatures), codes))
    if len(pairs) < 2:
        raise ModelError("a step needs two temperatures")
    steps = []
    for (low_t, low_code), (high_t, high_code) in zip(pairs, pairs[1:]):
        if high_code == low_code or high_t == low_t:
            raise ModelError(f"the code does not move from {low_t} to {high_t} C")
        steps.append((high_t - low_t) / abs(high_code - low_code))
    return max(steps)


# ---------------------------------------------------------------------------
# Bench
# ---------------------------------------------------------------------------

def fill(template, fields):
    text = (DECKS / template).read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    if "@" in "".join(line for line in text.splitlines() if not line.startswith("*")):
        raise ModelError(f"{template} keeps a field that was not filled")
    return text


def run_deck(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        result = subprocess.run([tool("ngspice"), "-b", deck.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)
    output = (folder / f"{name}.log").read_text()
    if result.returncode != 0 or "Error" in output or "error:" in output:
        raise ModelError(f"ngspice failed on {name}.sp, see {name}.log")
    return output


def frequencies(path, start):
    ring_t, ring_r = measure.read_wrdata(path, 2)
    threshold = post.span_threshold(ring_r, start, ring_r[0][-1])
    f_t = measure.frequency(*ring_t, threshold, start=start, min_periods=MIN_PERIODS)
    f_r = measure.frequency(*ring_r, threshold, start=start, min_periods=MIN_PERIODS)
    return f_t, f_r


def span(start):
    """Control lines of one transient that stops SPAN_PERIODS of its slower ring after start.

    A pilot times both rings over their first PILOT_EDGES rising edges, and
    the same run then resumes to its counted stop. The pilot and the longest
    run are set by the slowest ring that the sensor allows.
    """
    slowest = RATE_MARGIN * SLOWEST_HZ
    lines = ["* pilot to the first rising edges after the skip",
             f"stop when time > {start + (PILOT_EDGES + 1) / slowest:.4e}",
             f"tran {STEP_S:g} {start + SPAN_PERIODS / slowest:.4e}"]
    for ring in ("t", "r"):
        lines += [f"meas tran high_{ring} max ring_{ring} from={start:g}",
                  f"meas tran low_{ring} min ring_{ring} from={start:g}",
                  f"let middle_{ring} = (high_{ring} + low_{ring}) / 2",
                  f"meas tran first_{ring} when ring_{ring}=$&middle_{ring} rise=1 from={start:g}",
                  f"meas tran last_{ring} when ring_{ring}=$&middle_{ring} rise={PILOT_EDGES} from={start:g}",
                  f"let period_{ring} = (last_{ring} - first_{ring}) / {PILOT_EDGES - 1}"]
    lines += ["let period = period_t",
              "if period_r > period",
              "  let period = period_r",
              "end",
              "",
              "* the same run carries on to its counted stop",
              f"let stop_s = {start:g} + {SPAN_PERIODS:g} * period",
              "delete all",
              "stop when time > $&stop_s",
              "resume",
              "delete all"]
    return "\n".join(lines)


@dataclasses.dataclass(frozen=True)
class CoreRun:
    i_t: float
    i_r: float
    f_t: float
    f_r: float
    mu: float


def core_run(folder, fields, temperature):
    """Front-end currents, ring rates and mu of the whole core at one temperature."""
    name = f"core_{post.temperature_name(temperature)}"
    work = folder / name
    work.mkdir(exist_ok=True)
    output = run_deck(work, name, fill("core.sp", {**fields, "TEMPERATURE": f"{temperature:g}",
                                                   "SPAN": span(CORE_SKIP_S), "START": f"{CORE_SKIP_S:g}",
                                                   "RECORD": "rings.txt"}))
    lines = [line for line in output.splitlines() if line.startswith("currents = ")]
    if len(lines) != 1:
        raise ModelError(f"{name}.log holds no currents")
    try:
        i_t, i_r = (float(word) for word in lines[0].split("=")[1].split())
    except ValueError:
        raise ModelError(f"{name}.log: unreadable currents") from None
    if not (i_t > 0 and i_r > 0):
        raise ModelError(f"the front end sinks {i_t:g} and {i_r:g} A at {temperature:g} C")
    f_t, f_r = frequencies(work / "rings.txt", CORE_SKIP_S)
    mu = post.mu_from_rings(*measure.read_wrdata(work / "rings.txt", 2), CORE_SKIP_S, periods=MIN_PERIODS)
    return CoreRun(i_t, i_r, f_t, f_r, mu)


def fit_temperatures(temperature):
    """Temperatures whose core currents the ring runs at temperature take.

    The first is the temperature itself, the second the next characterised
    temperature (the one below for the hottest), so each line spans the
    currents that the rings run at between two characterised temperatures.
    """
    index = CHARACTERISED.index(temperature)
    partner = CHARACTERISED[index + 1] if index + 1 < len(CHARACTERISED) else CHARACTERISED[index - 1]
    return (temperature, partner)


def ring_run(folder, fields, temperature, index, i_t, i_r):
    """Rates (f_t, f_r) of both rings on fixed currents, front end held off."""
    name = f"rings_{post.temperature_name(temperature)}_{index}"
    work = folder / name
    work.mkdir(exist_ok=True)
    run_deck(work, name, fill("rings.sp", {**fields, "TEMPERATURE": f"{temperature:g}",
                                           "I_T": f"{i_t:.6e}", "I_R": f"{i_r:.6e}",
                                           "SPAN": span(RING_SKIP_S), "RECORD": "rings.txt"}))
    return frequencies(work / "rings.txt", RING_SKIP_S)


def simulate(folder, fields):
    """Core runs at every compared temperature and ring runs at every characterised one.

    WORKERS ngspice runs go at once. A ring run starts as soon as the core
    runs that give its currents are done.
    """
    core, points = {}, {temperature: {} for temperature in CHARACTERISED}
    waiting = [(temperature, index, source) for temperature in CHARACTERISED
               for index, source in enumerate(fit_temperatures(temperature))]
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS)
    try:
        jobs = {pool.submit(core_run, folder, fields, temperature): ("core", temperature)
                for temperature in CHARACTERISED + UNFITTED}
        while jobs:
            finished, _ = concurrent.futures.wait(jobs, return_when=concurrent.futures.FIRST_COMPLETED)
            for job in finished:
                kind, key = jobs.pop(job)
                if kind == "core":
                    core[key] = job.result()
                else:
                    temperature, index, source = key
                    points[temperature][index] = (core[source].i_t, core[source].i_r, *job.result())
            for entry in [entry for entry in waiting if entry[0] in core and entry[2] in core]:
                waiting.remove(entry)
                temperature, index, source = entry
                jobs[pool.submit(ring_run, folder, fields, temperature, index,
                                 core[source].i_t, core[source].i_r)] = ("ring", entry)
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    return core, {temperature: [runs[index] for index in sorted(runs)] for temperature, runs in points.items()}


def bench():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    fields = {"HEADER": os.environ["SIGNOFF_HEADER"], "NETLIST": os.environ["SIGNOFF_NETLIST"],
              "STDCELLS": Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"}

    # whole core and rings on bench currents
    core, points = simulate(folder, fields)

    # a line for each ring at each characterised temperature
    rows = [characterise(temperature, (core[temperature].i_t, core[temperature].i_r), points[temperature])
            for temperature in CHARACTERISED]
    for row in rows:
        name = post.temperature_name(row.temperature)
        post.print_figure(f"f0_ratio_t_{name}", abs(row.f0_t) / row.f_t())
        post.print_figure(f"f0_ratio_r_{name}", abs(row.f0_r) / row.f_r())
    write_parameters(folder / "parameters.txt", rows,
                     [f"VCO model parameters at {corner}, extracted core",
                      "Generated by the model bench (python3 -m picket.model bench), copied by",
                      "make model-parameters. Do not edit by hand; run the target again."])

    # model on interpolated parameters against transistors
    image = compile_model(folder)
    curve = reading.fixed_curve()
    codes, model_readings, transistor_readings = [], [], []
    for temperature in COMPARED:
        run = core[temperature]
        parameters = interpolate(rows, temperature)
        code = convert(image, parameters)
        codes.append(code)
        model_readings.append(curve.temperature(code))
        transistor_readings.append(curve.temperature(reading.code_from_mu(run.mu)))
        name = post.temperature_name(temperature)
        post.print_figure(f"i_t_ua_{name}", run.i_t * 1e6)
        post.print_figure(f"i_r_ua_{name}", run.i_r * 1e6)
        post.print_figure(f"mu_{name}", run.mu)
        post.print_figure(f"mu_model_{name}", parameters.mu())
        post.print_figure(f"code_model_{name}", code)
        post.print_figure(f"difference_c_{name}", model_readings[-1] - transistor_readings[-1])
    post.print_figure("agreement_c", agreement(model_readings, transistor_readings))
    post.print_figure("step_c", step(COMPARED, codes))


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def corner_parameters(corner):
    return read_parameters(PARAMETERS / f"{corner}.txt")


def convert_command(args):
    rows = corner_parameters(args.corner)
    curve = reading.fixed_curve()
    with tempfile.TemporaryDirectory() as folder:
        image = compile_model(folder)
        at_27 = convert(image, interpolate(rows, reading.TRIM_AT_C))
        trim = reading.one_point_trim(curve, at_27)
        code = convert(image, interpolate(rows, args.temp), trim=args.trim)
    print(f"corner    {args.corner}, model with the 4096-cycle window")
    print(f"temp_c    {args.temp:g}")
    print(f"code      {code}   (trim {args.trim})")
    print(f"reading_c {curve.temperature(code):.2f}")
    print(f"trim_27c  {trim}   (the trim that a one-point trim at 27 C sets)")


def run_many(jobs, workers):
    """Codes of (parameters, trim) jobs, each conversion one vvp process."""
    with tempfile.TemporaryDirectory() as folder:
        image = compile_model(folder)
        with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
            return list(pool.map(lambda job: convert(image, *job), jobs))


def sweep_command(args):
    curve = reading.fixed_curve()
    temperatures = np.arange(CHARACTERISED[0], CHARACTERISED[-1] + 0.5, 1.0)
    lines = [f"# Generated by {args.written_by} from model/parameters/*.txt, 4096-cycle window,",
             "# one-point trim at 27 C on the same model. Do not edit by hand; run the target again.",
             "corner,temp_c,code,reading_c,error_c"]
    summary = []
    for corner in CORNERS:
        rows = corner_parameters(corner)
        trim = reading.one_point_trim(curve, run_many([(interpolate(rows, reading.TRIM_AT_C), 0)], 1)[0])
        codes = run_many([(interpolate(rows, value), trim) for value in temperatures], args.workers)
        errors = [curve.temperature(code) - value for code, value in zip(codes, temperatures)]
        lines += [f"{corner},{value:g},{code},{curve.temperature(code):.3f},{error:.3f}"
                  for value, code, error in zip(temperatures, codes, errors)]
        worst = measure.worst(errors)
        summary.append(f"{corner:8s} trim {trim:4d}  worst error {worst:+.2f} C at "
                       f"{temperatures[errors.index(worst)]:g} C")
    Path(args.output).write_text("\n".join(lines) + "\n")
    print("\n".join(summary))


def trim_search_command(args):
    curve = reading.fixed_curve()
    trims = list(range(reading.TRIM_MIN, reading.TRIM_MAX + 1))
    lines = [f"# Generated by {args.written_by} from model/parameters/*.txt, 4096-cycle window at 27 C.",
             "# Do not edit by hand; run the target again.",
             "corner,trim,code"]
    for corner in CORNERS:
        at_27 = interpolate(corner_parameters(corner), reading.TRIM_AT_C)
        codes = run_many([(at_27, trim) for trim in trims], args.workers)
        lines += [f"{corner},{trim},{code}" for trim, code in zip(trims, codes)]
        untrimmed = codes[trims.index(0)]
        misses = sum(code != min(4094, max(0, untrimmed + trim)) for trim, code in zip(trims, codes))
        best = min(trims, key=lambda trim: (abs(codes[trims.index(trim)] - curve.c0), abs(trim)))
        print(f"{corner:8s} untrimmed code {untrimmed}, search {best:4d}, one-point formula "
              f"{reading.one_point_trim(curve, untrimmed):4d}, codes off untrimmed + trim: {misses}")
    Path(args.output).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="The VCO model of picket-therm.")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("bench", help="characterise the extracted core and compare (signoff command)")
    one = commands.add_parser("convert", help="one conversion on the model")
    one.add_argument("--temp", type=float, default=27.0, help="die temperature, C")
    one.add_argument("--corner", default="tt", choices=CORNERS)
    one.add_argument("--trim", type=int, default=0, help="trim[7:0] as a signed value")
    for name, text in (("sweep", "1 C steps from -20 to 85 C at each corner, trimmed at 27 C"),
                       ("trim-search", "every trim code at 27 C at each corner")):
        long_run = commands.add_parser(name, help=text)
        long_run.add_argument("--output", required=True, help="CSV file to write")
        long_run.add_argument("--workers", type=int, default=4)
        long_run.add_argument("--written-by", default=f"python3 -m picket.model {name}")
    args = parser.parse_args(argv)
    try:
        if args.command == "bench":
            bench()
        elif args.command == "convert":
            convert_command(args)
        elif args.command == "sweep":
            sweep_command(args)
        else:
            trim_search_command(args)
    except (ModelError, measure.MeasureError, reading.ReadingError, KeyError) as error:
        print(f"Error: model: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
