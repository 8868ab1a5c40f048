# ---------------------------------------------------------------------------
# convert_transistors.py   whole-circuit conversion with its progress shown
# ---------------------------------------------------------------------------

import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "convert"
LOG = OUT / "spec" / "convert" / "tt" / "run.log"
POLL_S = 15

# The run of 2026-12-24 took 435 s on one core with six other simulations
# beside it. A busier machine can take several times as long.
EXPECTED_S = 435


def main():
    command = ["signoff", "sim", "signoff/picket_therm.toml", "convert", "--corner", "tt",
               "--out", str(OUT)]
    print(f"Whole-circuit conversion at tt, 128-cycle window, extracted core: about "
          f"{EXPECTED_S // 60} minutes on one core. The window opens near 3.4 us and "
          f"closes near 38 us of simulated time.", flush=True)
    start = time.monotonic()
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                               text=True)
    shown = 0
    while process.poll() is None:
        time.sleep(POLL_S)
        lines = []
        if LOG.is_file():
            lines = [line for line in LOG.read_text(errors="replace").splitlines()
                     if line.startswith("progress:")]
        news = [line[len("progress:"):].strip() for line in lines[shown:]] or ["running"]
        for news_line in news:
            print(f"{time.monotonic() - start:6.0f} s  {news_line}", flush=True)
        shown = len(lines)
    print(process.stdout.read(), end="")
    print(f"{time.monotonic() - start:.0f} s in all")
    return process.returncode


if __name__ == "__main__":
    sys.exit(main())
