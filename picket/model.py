# ---------------------------------------------------------------------------
# model.py   VCO model: parameters, conversions and its bench
# ---------------------------------------------------------------------------

import argparse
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

TEMPERATURES = (-20.0, 27.0, 85.0)
SHARES = (0.5, 1.0, 1.5)
SKIP_S = 1e-6
CORE_STOP_S = 6.5e-6
PERIODS = 17
STEP_S = 2e-9
MIN_PERIODS = 16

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
        rows.append(Parameters(*values))
    if not rows:
        raise ModelError(f"{path} holds no parameters")
    return sorted(rows, key=lambda row: row.temperature)


def interpolate(rows, temperature):
    """Parameters at any temperature, each field on a parabola through the rows given.

    Three rows at -20, 27 and 85 C are characterised; nothing outside their
    span is extrapolated.
    """
    temperatures = np.array([row.temperature for row in rows])
    if np.unique(temperatures).size != len(rows) or len(rows) < 2:
        raise ModelError("the parameter rows need two or more different temperatures")
    if not temperatures.min() <= temperature <= temperatures.max():
        raise ModelError(f"{temperature} C lies outside {temperatures.min()} to {temperatures.max()} C")
    degree = min(2, len(rows) - 1)
    values = [temperature]
    for name in FIELDS[1:]:
        column = np.array([getattr(row, name) for row in rows])
        values.append(float(np.polyval(np.polyfit(temperatures, column, degree), temperature)))
    return Parameters(*values)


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


def core_runs(folder, fields):
    """Front-end currents and ring rates of the whole core at each temperature."""
    text = fill("core.sp", {**fields, "TEMPERATURES": " ".join(f"{value:g}" for value in TEMPERATURES),
                            "START": f"{SKIP_S:g}", "STOP": f"{CORE_STOP_S:g}"})
    output = run_deck(folder, "core", text)
    runs = {}
    for temperature in TEMPERATURES:
        key = f"current_{temperature:g} = "
        lines = [line for line in output.splitlines() if line.startswith(key)]
        if len(lines) != 1:
            raise ModelError(f"core.log holds no currents at {temperature:g} C")
        try:
            i_t, i_r = (float(word) for word in lines[0][len(key):].split())
        except ValueError:
            raise ModelError(f"core.log: unreadable currents at {temperature:g} C") from None
        if not (i_t > 0 and i_r > 0):
            raise ModelError(f"the front end sinks {i_t:g} and {i_r:g} A at {temperature:g} C")
        # mu as the trim bench takes it, whose temperature ring may show
        # fewer than 16 periods at -20 C
        ring_t, ring_r = measure.read_wrdata(folder / f"rings_{temperature:g}.txt", 2)
        mu = post.mu_from_rings(ring_t, ring_r, SKIP_S)
        f_r = measure.frequency(*ring_r, post.span_threshold(ring_r, SKIP_S, ring_r[0][-1]),
                                start=SKIP_S, min_periods=MIN_PERIODS)
        runs[temperature] = (i_t, i_r, mu, f_r)
    return runs


def ring_runs(folder, fields, temperature, i_t27, i_r27, f27):
    """Rates of both rings at each share of their 27 C currents."""
    # Each span holds 17 periods of the slower ring at 0.9 of its 27 C rate
    # scaled by the share, so the 16 that a frequency needs survive the
    # ring's drift with temperature.
    lines = []
    for index, share in enumerate(SHARES):
        stop = SKIP_S + PERIODS / (0.9 * f27 * share)
        lines += [f"alter iring_t dc = {share * i_t27:.6e}",
                  f"alter iring_r dc = {share * i_r27:.6e}",
                  f"tran {STEP_S:g} {stop:.4e}",
                  f"wrdata share_{index}.txt ring_t ring_r"]
    name = f"rings_{post.temperature_name(temperature)}"
    work = folder / name
    work.mkdir(exist_ok=True)
    run_deck(work, name, fill("rings.sp", {**fields, "TEMPERATURE": f"{temperature:g}",
                                           "RUNS": "\n".join(lines)}))
    rates = [frequencies(work / f"share_{index}.txt", SKIP_S) for index in range(len(SHARES))]
    return [share * i_t27 for share in SHARES], [share * i_r27 for share in SHARES], rates


def bench():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    fields = {"HEADER": os.environ["SIGNOFF_HEADER"], "NETLIST": os.environ["SIGNOFF_NETLIST"],
              "STDCELLS": Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"}

    # whole core: currents and the transistors' own mu
    core = core_runs(folder, fields)
    i_t27, i_r27, _, f_r27 = core[27.0]

    # rings on bench currents, a line for each
    rows = []
    for temperature in TEMPERATURES:
        currents_t, currents_r, rates = ring_runs(folder, fields, temperature, i_t27, i_r27, f_r27)
        f0_t, k_t = fit_line(currents_t, [rate[0] for rate in rates])
        f0_r, k_r = fit_line([current / 2 for current in currents_r], [rate[1] for rate in rates])
        i_t, i_r = core[temperature][:2]
        rows.append(Parameters(temperature, f0_t, k_t, i_t, f0_r, k_r, i_r))
        name = post.temperature_name(temperature)
        post.print_figure(f"f0_ratio_t_{name}", abs(f0_t) / (f0_t + k_t * i_t27))
        post.print_figure(f"f0_ratio_r_{name}", abs(f0_r) / (f0_r + k_r * i_r27 / 2))
    write_parameters(folder / "parameters.txt", rows,
                     [f"VCO model parameters at {corner}, extracted core",
                      "Generated by the model bench (python3 -m picket.model bench), copied by",
                      "make model-parameters. Do not edit by hand; run the target again."])

    # model against transistors
    image = compile_model(folder)
    curve = reading.fixed_curve()
    codes, model_readings, transistor_readings = [], [], []
    for row in rows:
        i_t, i_r, mu, _ = core[row.temperature]
        code = convert(image, row)
        codes.append(code)
        model_readings.append(curve.temperature(code))
        transistor_readings.append(curve.temperature(reading.code_from_mu(mu)))
        name = post.temperature_name(row.temperature)
        post.print_figure(f"i_t_ua_{name}", i_t * 1e6)
        post.print_figure(f"i_r_ua_{name}", i_r * 1e6)
        post.print_figure(f"mu_{name}", mu)
        post.print_figure(f"mu_model_{name}", row.mu())
        post.print_figure(f"code_model_{name}", code)
        post.print_figure(f"difference_c_{name}", model_readings[-1] - transistor_readings[-1])
    post.print_figure("agreement_c", agreement(model_readings, transistor_readings))
    post.print_figure("step_c", step(TEMPERATURES, codes))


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
    import concurrent.futures
    with tempfile.TemporaryDirectory() as folder:
        image = compile_model(folder)
        with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
            return list(pool.map(lambda job: convert(image, *job), jobs))


def sweep_command(args):
    curve = reading.fixed_curve()
    temperatures = np.arange(TEMPERATURES[0], TEMPERATURES[-1] + 0.5, 1.0)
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
