# ---------------------------------------------------------------------------
# logic.py   Icarus runs of the counter benches on the VCO model
# ---------------------------------------------------------------------------

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

SOURCES = ("rtl/picket_counter.sv", "model/picket_vco.sv", "benches/logic/model_table.sv")
MODEL_TABLE = "model/parameters/tt.txt"


class LogicError(RuntimeError):
    """A bench that could not be built, run or read."""


@dataclass(frozen=True)
class Bench:
    testbench: str
    top: str
    figure: str
    counts_fail_lines: bool


BENCHES = {
    "logic": Bench("benches/logic/tb_logic.sv", "tb_logic", "failures", True),
    "reset": Bench("benches/logic/tb_reset.sv", "tb_reset", "unknown_outputs", False),
}


# ---------------------------------------------------------------------------
# Output reader
# ---------------------------------------------------------------------------

def fail_lines(output):
    return [line for line in output.splitlines() if line.startswith("FAIL ")]


def read_figure(output, figure, counts_fail_lines=False):
    """The figure's value from a bench's output.

    Exactly one line may name the figure, and it must read "figure = N" with
    N a whole number. A bench that prints FAIL lines must print N of them.
    """
    named = [line.strip() for line in output.splitlines()
             if re.match(rf"\s*{re.escape(figure)}\b", line)]
    if not named:
        raise LogicError(f"no '{figure} = N' line in the output")
    if len(named) > 1:
        raise LogicError(f"{len(named)} lines name {figure}")
    match = re.fullmatch(rf"{re.escape(figure)} = (\d+)", named[0])
    if match is None:
        raise LogicError(f"garbled figure line: {named[0]!r}")
    value = int(match.group(1))
    if counts_fail_lines and len(fail_lines(output)) != value:
        raise LogicError(f"{figure} = {value} but {len(fail_lines(output))} FAIL lines")
    return value


# ---------------------------------------------------------------------------
# Compile and run
# ---------------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not installed")
    return path


def run_bench(name, root, work):
    """Compiles and runs one bench, and returns its figure and its output."""
    bench = BENCHES[name]
    root = Path(root).resolve()
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)

    image = work / f"{name}.vvp"
    sources = [str(root / source) for source in (*SOURCES, bench.testbench)]
    command = [tool("iverilog"), "-g2012", "-s", bench.top, "-o", str(image), *sources]
    result = subprocess.run(command, capture_output=True, text=True)
    (work / f"{name}.compile.log").write_text(" ".join(command) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        raise LogicError(f"iverilog failed with exit code {result.returncode}:\n{result.stdout}{result.stderr}")

    command = [tool("vvp"), "-n", str(image), f"+model={root / MODEL_TABLE}"]
    result = subprocess.run(command, cwd=work, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (work / f"{name}.log").write_text(" ".join(command) + "\n" + output)
    if result.returncode != 0:
        # Lines naming the figure are left out, so a failed run never shows one.
        kept = [line for line in output.splitlines() if bench.figure not in line]
        raise LogicError(f"vvp failed with exit code {result.returncode}:\n" + "\n".join(kept[-20:]))

    return read_figure(result.stdout, bench.figure, bench.counts_fail_lines), result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run a counter bench in Icarus and print its figure.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)

    try:
        signoff_dir = os.environ.get("SIGNOFF_DIR")
        if signoff_dir:
            value, output = run_bench(args.bench, Path.cwd(), signoff_dir)
        else:
            with tempfile.TemporaryDirectory(prefix=f"picket_{args.bench}_") as work:
                value, output = run_bench(args.bench, Path.cwd(), work)
    except LogicError as error:
        print(f"Error: {args.bench}: {error}", file=sys.stderr)
        return 1

    for line in fail_lines(output):
        print(line)
    print(f"{BENCHES[args.bench].figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
