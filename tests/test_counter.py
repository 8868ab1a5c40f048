# ---------------------------------------------------------------------------
# test_counter.py   Icarus runs of the period counter
# ---------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "picket_counter.sv"
TESTBENCH = ROOT / "tests" / "rtl" / "tb_picket_counter.sv"
PROBE = ROOT / "tests" / "rtl" / "picket_counter_probe.sv"


def tool(name):
    path = shutil.which(name)
    assert path is not None, f"{name} is not installed"
    return path


def compile_rtl(output, sources, defines=()):
    command = [tool("iverilog"), "-g2012", "-Wall", *defines, "-o", str(output)]
    command += [str(source) for source in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return result


def test_testbench_passes(tmp_path):
    image = tmp_path / "tb_picket_counter.vvp"
    compile_rtl(image, [RTL, TESTBENCH])

    result = subprocess.run([tool("vvp"), "-n", str(image)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    lines = [line for line in result.stdout.splitlines() if line.strip()]
    summary = [line for line in lines if re.fullmatch(r"\d+ passed, \d+ failed", line)]
    assert summary, result.stdout
    passed, failed = map(int, re.findall(r"\d+", summary[-1]))
    assert failed == 0, result.stdout
    assert passed > 0, result.stdout


def test_cosim_build_compiles(tmp_path):
    # same lines as the Makefile uses for the d_cosim images
    compile_rtl(tmp_path / "picket_counter_w7_bare.vvp", [RTL],
                ["-Ppicket_counter.WINDOW_LOG2=7"])
    result = compile_rtl(tmp_path / "picket_counter_w7.vvp", [RTL, PROBE],
                         ["-Ppicket_counter_probe.WINDOW_LOG2=7", "-Ppicket_counter_probe.SETTLE_QUICK=16"])
    assert "warning" not in (result.stdout + result.stderr).lower()
