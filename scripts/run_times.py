#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run_times.py   wall time of every simulation run of a signoff run
# ---------------------------------------------------------------------------

import argparse
import collections
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def runs(folder):
    """(bench, point, seconds) from each run folder's deck or command to its newest file."""
    starts = sorted(folder.glob("**/run.sp")) + sorted(folder.glob("**/command.log.cmd"))
    for start in starts:
        files = [path for path in start.parent.rglob("*") if path.is_file()]
        seconds = max(path.stat().st_mtime for path in files) - start.stat().st_mtime
        relative = start.parent.relative_to(folder).parts
        yield relative[-2] if len(relative) > 1 else relative[0], "/".join(relative[-1:]), seconds


def corner(point):
    """Corner of a run folder's name, without its sample, temperature or parameter."""
    return re.sub(r"_(sample|temp|quick|vdd)_.*$", "", point)


def table(records):
    """Rows of bench, run count, then the longest run at each corner, longest bench first."""
    count = collections.Counter()
    longest = collections.defaultdict(dict)
    for bench, point, seconds in records:
        count[bench] += 1
        where = corner(point)
        longest[bench][where] = max(longest[bench].get(where, 0.0), seconds)
    corners = sorted({where for values in longest.values() for where in values})
    rows = sorted(longest, key=lambda bench: -max(longest[bench].values()))
    return corners, [(bench, count[bench], [longest[bench].get(where) for where in corners]) for bench in rows]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the longest run of each bench at each corner of signoff output folders.")
    parser.add_argument("folders", nargs="*", default=[str(ROOT / "build/signoff")])
    args = parser.parse_args(argv)
    records = [record for folder in args.folders for record in runs(Path(folder))]
    if not records:
        print("no run folders found")
        return 1
    corners, rows = table(records)
    print(f"{'bench':20s} {'runs':>5s}" + "".join(f" {where:>10s}" for where in corners))
    for bench, count, seconds in rows:
        cells = "".join(f" {'-':>10s}" if value is None else f" {value:10.0f}" for value in seconds)
        print(f"{bench:20s} {count:5d}{cells}")
    print(f"sum of all runs: {sum(seconds for _, _, seconds in records) / 60:.1f} minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
