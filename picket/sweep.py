# ---------------------------------------------------------------------------
# sweep.py   trim bench run as parallel parts
# ---------------------------------------------------------------------------

import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from picket import measure, post, reading

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "trim.sp"

# The nine temperatures run as three ngspice runs of three, so that no run
# takes more than a third of the sweep. Each run is one thread.
PARTS = ((-20, -5, 10), (25, 27, 40), (55, 70, 85))


class SweepError(RuntimeError):
    """A part of the sweep that could not be built or run."""


def part_deck(temperatures, header, netlist, stdcells):
    """benches/trim.sp for some of its temperatures, on the models and cells that signoff gives."""
    text = DECK.read_text()
    include = f".include {header}\n.include {netlist}\n.include {stdcells}\n" \
              f".include {ROOT / 'cells' / 'picket_analog.sp'}\n.include {ROOT / 'benches' / 'sensor_top.inc'}\n"
    text, found = re.subn(r"(?m)^\.include sensor\.inc\n", lambda _: include, text)
    if found != 1:
        raise SweepError(f"{DECK} includes sensor.inc {found} times, not once")
    listed = " ".join(f"{temperature:g}" for temperature in temperatures)
    text, found = re.subn(r"(?m)^(\s*)foreach temperature .*$", lambda match: f"{match.group(1)}foreach temperature {listed}", text)
    if found != 1:
        raise SweepError(f"{DECK} has {found} temperature loops, not one")
    return text


def run_part(folder, index, text):
    name = f"part_{index}"
    (folder / f"{name}.sp").write_text(text)
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SweepError("ngspice is not on PATH")
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run([ngspice, "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    output = (folder / f"{name}.log").read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|Fatal)", output):
        raise SweepError(f"ngspice failed on {name}.sp, see {name}.log")


def trim_bench():
    if sorted(sum(PARTS, ())) != sorted(post.TRIM_TEMPERATURES):
        raise SweepError("the parts do not cover the trim temperatures exactly once")
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT") if name not in os.environ]
    if missing:
        raise SweepError("not set: " + " ".join(missing))
    folder = Path(os.environ["SIGNOFF_DIR"])
    stdcells = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    decks = [part_deck(part, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], stdcells) for part in PARTS]
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(PARTS)) as pool:
        for job in [pool.submit(run_part, folder, index, text) for index, text in enumerate(decks)]:
            job.result()
    post.trim(folder)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a sweep bench under signoff.")
    parser.add_argument("bench", choices=["trim"])
    parser.parse_args(argv)
    try:
        trim_bench()
    except (SweepError, measure.MeasureError, reading.ReadingError) as error:
        print(f"Error: trim: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
