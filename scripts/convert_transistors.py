# ---------------------------------------------------------------------------
# convert_transistors.py   whole-circuit conversion with its progress shown
# ---------------------------------------------------------------------------

import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "convert"
RUNS = OUT / "spec" / "convert_product"
POLL_S = 15

# The product sequence at tt reached the window's opening, 52 us of its
# 93 us, after about 20 minutes on one core with five other simulations beside
# it (2026-12-24), so the whole run takes about 40 minutes on such a machine.
EXPECTED_S = 2400


def main():
    command = ["signoff", "sim", "signoff/picket_therm.toml", "convert_product", "--corner", "tt",
               "--at", "quick=0", "--out", str(OUT)]
    print(f"Whole-circuit conversion at tt, 128-cycle window, extracted core: about "
          f"{EXPECTED_S // 60} minutes on one core. en rises at 0.2 us, the window opens "
          f"near 52 us and closes near 87 us, and the run ends near 93 us of simulated time.",
          flush=True)
    start = time.monotonic()
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                               text=True)
    shown = 0
    while process.poll() is None:
        time.sleep(POLL_S)
        lines = []
        logs = sorted(RUNS.glob("*/run.log"))
        if logs:
            lines = [line for line in logs[0].read_text(errors="replace").splitlines()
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
