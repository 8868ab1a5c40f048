#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# check.py   tests and both sign-off runs side by side
# ---------------------------------------------------------------------------

import argparse
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LOGS = ROOT / "build" / "check"

# Cores of each job. With the sensor's sign-off on eight cores beside the
# core's, fourteen ngspice runs shared the machine and a conversion run took
# 1732 s of its 30-minute time-out, so the two ask for eight cores together.
JOBS = [
    ("test", [sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "tests"]),
    ("picket_core", ["signoff", "run", "signoff/picket_core.toml", "-j", "2"]),
    ("picket_therm", ["signoff", "run", "signoff/picket_therm.toml", "-j", "6"]),
]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the tests and every sign-off configuration at once.")
    parser.parse_args(argv)
    configs = {path.stem for path in (ROOT / "signoff").glob("*.toml") if not path.name.endswith(".limits.toml")}
    if configs != {name for name, _ in JOBS[1:]}:
        print(f"== the configurations in signoff/ ({', '.join(sorted(configs))}) are not the ones this script runs")
        return 1
    LOGS.mkdir(parents=True, exist_ok=True)

    running = {}
    for name, command in JOBS:
        log = open(LOGS / f"{name}.log", "w")
        running[name] = (subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT), log, time.time())
        print(f"== {name} started: {' '.join(command)}", flush=True)

    failed = []
    while running:
        for name, (process, log, start) in list(running.items()):
            if process.poll() is None:
                continue
            log.close()
            del running[name]
            print(f"== {name} ended with exit code {process.returncode} after "
                  f"{(time.time() - start) / 60:.1f} minutes", flush=True)
            print((LOGS / f"{name}.log").read_text(), flush=True)
            if process.returncode != 0:
                failed.append(name)
        time.sleep(5)

    if failed:
        print(f"== failed: {', '.join(failed)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
