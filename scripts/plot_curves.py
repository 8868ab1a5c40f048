#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_curves.py   datasheet plots from a sign-off run's trim bench
# ---------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from picket import post, reading  # noqa: E402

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


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot mu and the trimmed error against temperature.")
    parser.add_argument("run", help="output folder of a sign-off run, such as build/signoff/picket_therm")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the PNG files")
    parser.add_argument("--source", default="schematic", help="schematic or extracted, for the titles")
    args = parser.parse_args(argv)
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
