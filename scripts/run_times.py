#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run_times.py   wall time of every simulation run of a signoff run
# ---------------------------------------------------------------------------

import argparse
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


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the longest run of each bench in a signoff output folder.")
    parser.add_argument("folders", nargs="*", default=[str(ROOT / "build/signoff")])
    args = parser.parse_args(argv)
    longest, total = {}, 0.0
    for folder in args.folders:
        for bench, point, seconds in runs(Path(folder)):
            total += seconds
            count, worst, where = longest.get(bench, (0, 0.0, ""))
            longest[bench] = (count + 1, max(worst, seconds), point if seconds >= worst else where)
    if not longest:
        print("no run folders found")
        return 1
    print(f"{'bench':20s} {'runs':>5s} {'longest s':>10s}  where")
    for bench, (count, worst, where) in sorted(longest.items()):
        print(f"{bench:20s} {count:5d} {worst:10.0f}  {where}")
    print(f"sum of all runs: {total / 60:.1f} minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
