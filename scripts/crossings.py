#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# crossings.py   shortest benches at the crossings of the ranges
# ---------------------------------------------------------------------------

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "signoff/picket_therm.toml"
FOLDER = ROOT / "build/crossings"

# name, process, vdd, temperature, passives
CROSSINGS = [
    ("ss_cold_high_vdd",    "ss", 1.98, -20, "high"),
    ("ff_hot_low_vdd",      "ff", 1.62,  85, "low"),
    ("ff_hot_passive_high", "ff", 1.98,  85, "high"),
    ("ss_cold_passive_low", "ss", 1.62, -20, "low"),
    ("sf_room",             "sf", 1.80,  27, None),
    ("fs_room",             "fs", 1.80,  27, None),
]

BENCHES = ["pnp_pair", "copy_ratio", "follower_margin", "front_end_supply", "vco_fi", "loop", "supply", "startup_enable",
           "trim"]

# The supply row is specified at 27 C, so its bench runs there at every crossing.
OPTIONS = {"supply": ["--at", "temp=27"]}


def configuration():
    """picket_therm.toml with the crossings as its only corners, and none of its rows."""
    body = re.sub(r"(?m)^include\s*=.*$", "", SOURCE.read_text())
    body = re.sub(r"(?ms)^\[\[spec\]\].*?(?=^\[|\Z)", "", body)
    lines = ['kind = "models"', 'kit  = "sky130"', "", "[models]",
             'no_liberty = "the sensor is an analog macro judged by its own transistor and model benches"', ""]
    for name, process, vdd, temperature, passives in CROSSINGS:
        lines += ["[[corner]]", f'name    = "{name}"', f'process = "{process}"', f"vdd     = {vdd}", f"temp    = {temperature}"]
        if passives:
            lines += [f'res     = "{passives}"', f'cap     = "{passives}"']
        lines.append("")
    return "\n".join(lines) + body


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run each block's shortest bench once at every crossing.")
    parser.add_argument("--jobs", default="2", help="cores for signoff")
    parser.add_argument("benches", nargs="*", default=BENCHES)
    args = parser.parse_args(argv)

    FOLDER.mkdir(parents=True, exist_ok=True)
    config = FOLDER / "picket_crossings.toml"
    config.write_text(configuration())
    corners = ",".join(crossing[0] for crossing in CROSSINGS)

    failed = []
    for bench in args.benches:
        command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", corners,
                   "-j", args.jobs, "--out", str((FOLDER / bench).relative_to(ROOT)), *OPTIONS.get(bench, [])]
        print("$", " ".join(command), flush=True)
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        (FOLDER / f"{bench}.log").write_text(done.stdout + done.stderr)
        print(done.stdout.strip(), flush=True)
        if done.returncode != 0:
            failed.append(bench)
    if failed:
        print("benches that did not finish: " + " ".join(failed))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
