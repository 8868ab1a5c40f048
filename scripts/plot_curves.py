#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_curves.py   datasheet plots from sign-off runs and the model
# ---------------------------------------------------------------------------
# Generates doc/mu_vs_temperature.png, doc/trim_error.png, doc/ring_fi.png
# and doc/model_error.png.

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from picket import measure, model, post, reading  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")


def corner_mus(run, corner):
    folder = Path(run) / "spec" / "trim" / corner
    return [post.mu_from_file(folder / f"mu_{temperature:g}.txt") for temperature in post.TRIM_TEMPERATURES]


def finish(figure, axis, label, title, path):
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel(label)
    axis.set_title(title)
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(path)


def ring_points(run, corner):
    """(temperature, ring, currents, rates, line) of the model bench's ring runs."""
    folder = Path(run) / "spec" / "model" / corner
    rows = {row.temperature: row for row in model.read_parameters(folder / "parameters.txt")}
    points = []
    for temperature, row in rows.items():
        sources = [rows[source] for source in model.fit_temperatures(temperature)]
        rates = [model.frequencies(folder / f"rings_{post.temperature_name(temperature)}_{index}" / "rings.txt",
                                   model.RING_SKIP_S) for index in range(len(sources))]
        points.append((temperature, "T", [source.i_t for source in sources], [rate[0] for rate in rates],
                       (row.f0_t, row.k_t)))
        points.append((temperature, "R", [source.i_r / 2 for source in sources], [rate[1] for rate in rates],
                       (row.f0_r, row.k_r)))
    return points


def plot_rings(run, corner, path):
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for temperature, ring, currents, rates, (f0, k) in ring_points(run, corner):
        style = "o" if ring == "T" else "s"
        line = axis.plot([current * 1e6 for current in currents], [rate / 1e6 for rate in rates],
                         style, label=f"{ring} ring, {temperature:g} C")[0]
        ends = [0.0, max(currents) * 1.05]
        axis.plot([end * 1e6 for end in ends], [(f0 + k * end) / 1e6 for end in ends], "-",
                  color=line.get_color(), linewidth=0.8)
    axis.set_xlabel("ring current (uA)")
    axis.set_ylabel("frequency (MHz)")
    axis.set_title(f"f(I) of the extracted rings and their lines, {corner}")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


def plot_model_sweep(table, path):
    curves = {}
    with open(table) as handle:
        for row in csv.DictReader(line for line in handle if not line.startswith("#")):
            curves.setdefault(row["corner"], []).append((float(row["temp_c"]), float(row["error_c"])))
    if not curves:
        raise measure.MeasureError(f"{table} holds no rows")
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner, points in curves.items():
        axis.plot([point[0] for point in points], [point[1] for point in points], label=corner)
    axis.axhspan(-3.0, 3.0, color="green", alpha=0.08)
    finish(figure, axis, "error after trim (C)", "model, 1 C steps, 4096-cycle codes", path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot mu and the trimmed error against temperature.")
    parser.add_argument("run", help="output folder of a sign-off run, such as build/signoff/picket_therm")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the PNG files")
    parser.add_argument("--source", default="schematic", help="schematic or extracted, for the titles")
    parser.add_argument("--model-run", help="output folder of a run of the model bench, for doc/ring_fi.png")
    parser.add_argument("--sweep", help="CSV of make model-sweep, for doc/model_error.png")
    args = parser.parse_args(argv)
    if args.model_run:
        plot_rings(args.model_run, "tt", Path(args.out) / "ring_fi.png")
    if args.sweep:
        plot_model_sweep(args.sweep, Path(args.out) / "model_error.png")
    curve = reading.fixed_curve()
    temperatures = post.TRIM_TEMPERATURES
    results = {corner: corner_mus(args.run, corner) for corner in CORNERS}

    # mu against temperature
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner, mus in results.items():
        axis.plot(temperatures, mus, marker="o", label=corner)
    finish(figure, axis, "mu = f_T / (2 f_R)", f"mu from the VCO frequencies, {args.source}", Path(args.out) / "mu_vs_temperature.png")

    # error after one-point trim
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner, mus in results.items():
        axis.plot(temperatures, reading.errors(curve, temperatures, mus, trimmed=True), marker="o", label=corner)
    axis.axhspan(-3.0, 3.0, color="green", alpha=0.08)
    finish(figure, axis, "error after trim (C)", f"error after one-point trim at 27 C, {args.source}", Path(args.out) / "trim_error.png")


if __name__ == "__main__":
    main()
