#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# noise_estimate.py   reading noise from the front end's .noise
# ---------------------------------------------------------------------------

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from picket import measure, reading, reading_constants  # noqa: E402

DECK = ROOT / "benches/noise.sp"
FOLDER = ROOT / "build/noise"

WINDOW_SECONDS = 1.11e-3
LOWEST_HZ = 0.1
SPECTRA = {
    "mu": "noise_mu.txt",
    "i_t": "noise_it.txt",
    "i_r": "noise_ir.txt",
    "meter_t": "noise_meter_it.txt",
    "meter_r": "noise_meter_ir.txt",
}
RESULTS = ("it0", "ir0", "mu_cold", "mu_hot", "zt", "zr")

CAVEAT = """\
This is an estimate from ngspice .noise, which has no periodic noise
analysis. It holds the noise of the front end and of the rings' input
diodes, linearised at the operating point, with the rings parked at their
metastable point. Ring jitter from the stages' own device noise is not
included. Each ring is taken to change its rate by the relative change of
its input current; a bend of f(I) scales the noise and the slope alike."""


class NoiseError(RuntimeError):
    """Noise outputs that are missing, garbled or not to be trusted."""


# ---------------------------------------------------------------------------
# Window integration
# ---------------------------------------------------------------------------

def window_variance(frequency, power_density, window, lowest=LOWEST_HZ):
    """Variance of a window average of noise with one-sided power density.

    The average over a window of length T passes |sinc(pi f T)|^2. The
    density is interpolated log-log from lowest up to the last frequency
    given. Below 100/T the sinc is sampled 32 times per lobe; above it the
    lobe mean 1/(2 (pi f T)^2) stands in for it.
    """
    frequency = np.asarray(frequency, dtype=float)
    power_density = np.asarray(power_density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != power_density.shape or frequency.size < 2:
        raise NoiseError("frequency and density must be equal one-dimensional arrays of two or more points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(power_density))):
        raise NoiseError("frequency or density holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError("frequencies must be positive and rising")
    if np.any(power_density <= 0):
        raise NoiseError("density must be positive at every frequency")
    if window <= 0:
        raise NoiseError(f"window of {window} s")
    highest = frequency[-1]
    if not frequency[0] * (1 - 1e-9) <= lowest < highest:
        raise NoiseError(f"lower bound {lowest:g} Hz lies outside the data, {frequency[0]:g} to {highest:g} Hz")

    def density(points):
        return np.exp(np.interp(np.log(points), np.log(frequency), np.log(power_density)))

    # lobes sampled
    corner = min(highest, 100 / window)
    grid = np.union1d(np.geomspace(lowest, corner, 2000), np.arange(lowest, corner, 1 / (32 * window)))
    grid = np.union1d(grid, [corner])
    variance = np.trapezoid(density(grid) * np.sinc(grid * window) ** 2, grid)

    # lobe mean
    if highest > corner:
        decades = math.log10(highest / corner)
        grid = np.geomspace(corner, highest, max(2, int(200 * decades) + 1))
        variance += np.trapezoid(density(grid) / (2 * (math.pi * grid * window) ** 2), grid)
    return float(variance)


# ---------------------------------------------------------------------------
# Readers
# ---------------------------------------------------------------------------

def read_spectrum(path):
    """Frequency and amplitude density from a two-column wrdata file."""
    try:
        [(frequency, amplitude)] = measure.read_wrdata(path, 1)
    except measure.MeasureError as error:
        raise NoiseError(f"no noise sweep: {error}") from error
    if not np.all(amplitude > 0):
        raise NoiseError(f"{path} holds a density that is not positive")
    return frequency, amplitude


def read_results(log_text):
    """The deck's operating-point figures from its log."""
    found = dict(re.findall(r"(?m)^noise_result (\w+) (\S+)\s*$", log_text))
    missing = [name for name in RESULTS if name not in found]
    if missing:
        raise NoiseError("the deck's log lacks " + ", ".join(missing))
    try:
        return {name: float(found[name]) for name in RESULTS}
    except ValueError as error:
        raise NoiseError(f"the deck's log holds a figure that is not a number: {error}") from error


def read_raw(path):
    """Vector names and values of an ngspice binary raw file of real vectors."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"no noise output {path}")
    content = path.read_bytes()
    marker = content.find(b"Binary:\n")
    if marker < 0:
        raise NoiseError(f"{path} is not a binary raw file")
    header = content[:marker].decode(errors="replace")
    points = re.search(r"(?m)^No\. Points:\s*(\d+)", header)
    if "Flags: real" not in header or not points:
        raise NoiseError(f"{path} has no real vectors or no point count")
    names = [line.split("\t")[2] for line in header.split("Variables:", 1)[1].splitlines() if line.startswith("\t")]
    values = np.frombuffer(content[marker + len(b"Binary:\n"):], dtype="<f8")
    if values.size != len(names) * int(points.group(1)):
        raise NoiseError(f"{path} holds {values.size} values for {len(names)} vectors of {points.group(1)} points")
    return names, values.reshape(int(points.group(1)), len(names))


# ---------------------------------------------------------------------------
# Contributors
# ---------------------------------------------------------------------------

def contributors(names, values):
    """Each device's amplitude density, and the parts of every resistor.

    ngspice names a device's total after the instance and each mechanism
    with a further suffix, so a vector whose name less its last suffix is
    another vector is a mechanism.
    """
    known = set(names)
    devices, resistor_parts = {}, []
    for index, name in enumerate(names):
        if not name.startswith(("onoise.", "onoise_")) or name == "onoise_spectrum":
            continue
        if {name.rsplit(".", 1)[0], name.rsplit("_", 1)[0]} & known - {name}:
            if name.startswith("onoise_r."):
                resistor_parts.append(index)
            continue
        devices[name[len("onoise."):]] = values[:, index]
    return devices, resistor_parts


def check_contributors(names, values, devices, resistor_parts):
    total = values[:, names.index("onoise_spectrum")]
    bad = [name for index, name in enumerate(names) if np.any(~np.isfinite(values[:, index]) | (values[:, index] < 0))]
    if bad:
        raise NoiseError("negative or undefined noise density from " + ", ".join(bad[:8]))
    summed = np.sqrt(sum(density ** 2 for density in devices.values()))
    if not np.allclose(summed, total, rtol=0.01):
        raise NoiseError("the devices' densities do not add up to the total")
    if not resistor_parts or not np.any(values[:, resistor_parts] > 0):
        raise NoiseError("the poly resistors make no noise")


def block_shares(frequency, devices, window, lowest):
    variances = {}
    for name, density in devices.items():
        if not np.any(density > 0):
            continue
        parts = name.split(".")
        block = parts[1] if len(parts) > 1 else parts[0]
        variances[block] = variances.get(block, 0.0) + window_variance(frequency, np.maximum(density ** 2, 1e-300), window, lowest)
    total = sum(variances.values())
    return sorted(((variance / total, block) for block, variance in variances.items()), reverse=True)


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

def simulate(folder):
    folder.mkdir(parents=True, exist_ok=True)
    for name in [*SPECTRA.values(), "noise_mu.raw"]:
        (folder / name).unlink(missing_ok=True)

    # The kit's ngspice start-up file sets the HSPICE compatibility that the
    # models need. ngspice reads it from the run folder as .spiceinit.
    if "PDK_ROOT" not in os.environ:
        raise NoiseError("PDK_ROOT is not set")
    shutil.copyfile(Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/ngspice/spinit", folder / ".spiceinit")

    done = subprocess.run(["ngspice", "-b", str(DECK)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "noise.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|Fatal)", log) or "aborted" in log:
        raise NoiseError(f"ngspice failed, see {folder / 'noise.log'}")
    if "KLU" in log or "SPARSE" not in log:
        raise NoiseError(f"ngspice did not run on Sparse 1.3, see {folder / 'noise.log'}")
    return log


def row(label, value):
    print(f"  {label:<36}{value}")


def hertz(value):
    for scale, unit in ((1e6, "MHz"), (1e3, "kHz"), (1.0, "Hz")):
        if value >= scale or unit == "Hz":
            return f"{value / scale:g} {unit}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Estimate the reading noise from the .noise runs of benches/noise.sp.")
    parser.add_argument("--window", type=float, default=WINDOW_SECONDS, help="counting window in s")
    parser.add_argument("--lowest", type=float, default=LOWEST_HZ, help="lower integration bound in Hz")
    parser.add_argument("--reuse", action="store_true", help="read the outputs of the last run in build/noise")
    args = parser.parse_args(argv)

    if args.reuse:
        log = (FOLDER / "noise.log").read_text() if (FOLDER / "noise.log").is_file() else ""
    else:
        log = simulate(FOLDER)
    figures = read_results(log)
    spectra = {key: read_spectrum(FOLDER / name) for key, name in SPECTRA.items()}

    # operating point and slope
    mu = figures["it0"] / figures["ir0"]
    slope = (figures["mu_hot"] - figures["mu_cold"]) / 2
    if slope <= 0:
        raise NoiseError(f"mu falls with temperature ({figures['mu_cold']} at 26 C, {figures['mu_hot']} at 28 C)")

    # window integration
    def sigma(key, lowest=args.lowest):
        frequency, amplitude = spectra[key]
        return math.sqrt(window_variance(frequency, amplitude ** 2, args.window, lowest))

    relative = sigma("mu")
    sigma_mu = relative * mu
    sigma_temperature = sigma_mu / slope
    lsb = 1 / reading_constants.SLOPE
    uncorrelated = math.hypot(sigma("i_t") / figures["it0"], sigma("i_r") / figures["ir0"])

    # contributors
    names, table = read_raw(FOLDER / "noise_mu.raw")
    devices, resistor_parts = contributors(names, table)
    check_contributors(names, table, devices, resistor_parts)
    shares = block_shares(table[:, names.index("frequency")], devices, args.window, args.lowest)

    # printout
    frequency = spectra["mu"][0]
    print("picket-therm reading noise at tt, 27 C, 1.8 V, schematic cells")
    print()
    print(CAVEAT)
    print()
    print("Operating point and window")
    row("I_T, I_R", f"{figures['it0'] * 1e6:.4f} uA, {figures['ir0'] * 1e6:.4f} uA")
    row("ictl resistance, T and R ring", f"{figures['zt'] / 1e3:.1f} kOhm, {figures['zr'] / 1e3:.1f} kOhm")
    row("mu at 27 C", f"{mu:.5f}")
    row("dmu/dT, 26 to 28 C", f"{slope:.4e} /C (1/{1 / slope:.1f})")
    row("window T_w", f"{args.window * 1e3:.3f} ms")
    row("integration band", f"{hertz(args.lowest)} to {hertz(frequency[-1])}")
    print()
    print("Densities")
    print(f"  {'frequency':<12}{'I_T A/rtHz':>14}{'I_R A/rtHz':>14}{'mu/mu 1/rtHz':>14}")
    for point in (0.1, 1, 10, 100, 1e3, 1e4, 1e5, 1e6):
        if frequency[0] <= point <= frequency[-1]:
            densities = [np.interp(point, spectra[key][0], spectra[key][1]) for key in ("i_t", "i_r", "mu")]
            print(f"  {hertz(point):<12}" + "".join(f"{density:>14.3e}" for density in densities))
    print()
    print("Reading over one window")
    row("sigma(I_T)/I_T", f"{sigma('i_t') / figures['it0']:.3e}")
    row("sigma(I_R)/I_R", f"{sigma('i_r') / figures['ir0']:.3e}")
    row("the same at the meters, front end", f"{sigma('meter_t') / figures['it0']:.3e}, {sigma('meter_r') / figures['ir0']:.3e}")
    row("sigma(mu)/mu", f"{relative:.3e}")
    row("sigma(mu)/mu, correlation ignored", f"{uncorrelated:.3e}")
    row("sigma(mu)", f"{sigma_mu:.3e}")
    row("sigma of the reading", f"{sigma_temperature:.4f} C ({sigma_mu * reading.WINDOW:.3f} codes)")
    row("one code, 1/S", f"{lsb:.3f} C (rms {lsb / math.sqrt(12):.3f} C)")
    print()
    print("Lower bound, flicker noise makes the figure depend on it")
    for lowest in sorted({0.1, 1.0, 10.0, args.lowest}):
        if frequency[0] * (1 - 1e-9) <= lowest < frequency[-1]:
            row(f"from {hertz(lowest)}", f"{sigma('mu', lowest) * mu / slope:.4f} C")
    print()
    print("Share of the variance of mu by block")
    for share, block in shares:
        if share >= 0.001:
            row(block, f"{100 * share:5.1f} %")
    print()
    print(f"Outputs in {FOLDER.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except NoiseError as error:
        sys.exit(f"noise_estimate: {error}")
