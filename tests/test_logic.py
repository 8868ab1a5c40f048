# ---------------------------------------------------------------------------
# test_logic.py   counter benches on the VCO model and their reader
# ---------------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from picket import logic

ROOT = Path(__file__).resolve().parent.parent
FAULT = ROOT / "tests" / "cases" / "faults" / "trim_unsigned.patch"
PROJECT_FILES = (*logic.SOURCES, logic.MODEL_TABLE, "benches/logic/tb_logic.sv",
                 "benches/logic/tb_reset.sv", "picket/__init__.py", "picket/logic.py")


def copy_project(destination):
    for name in PROJECT_FILES:
        target = destination / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, target)
    return destination


def run_logic(bench, root, work):
    environment = dict(os.environ, SIGNOFF_DIR=str(work))
    return subprocess.run([sys.executable, "-m", "picket.logic", bench], cwd=root,
                          env=environment, capture_output=True, text=True)


# ---------------------------------------------------------------------------
# Benches on the design
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("bench, figure", [("logic", "failures"), ("reset", "unknown_outputs")])
def test_bench_reads_zero(tmp_path, bench, figure):
    result = run_logic(bench, ROOT, tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.splitlines() == [f"{figure} = 0"], result.stdout


def test_trim_fault_fails_logic_bench(tmp_path):
    project = copy_project(tmp_path / "project")
    subprocess.run(["patch", "-p1", "--batch", "-i", str(FAULT)], cwd=project,
                   check=True, capture_output=True)

    result = run_logic("logic", project, tmp_path / "work")
    assert result.returncode == 0, result.stdout + result.stderr
    assert logic.read_figure(result.stdout, "failures", True) > 0, result.stdout


# ---------------------------------------------------------------------------
# Runs that must give no figure
# ---------------------------------------------------------------------------

def test_compile_error_gives_no_figure(tmp_path):
    project = copy_project(tmp_path / "project")
    testbench = project / "benches" / "logic" / "tb_reset.sv"
    testbench.write_text(testbench.read_text().replace("endmodule", ""))

    result = run_logic("reset", project, tmp_path / "work")
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout


def test_missing_table_gives_no_figure(tmp_path):
    project = copy_project(tmp_path / "project")
    (project / logic.MODEL_TABLE).unlink()

    result = run_logic("reset", project, tmp_path / "work")
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout


def test_damaged_table_gives_no_figure(tmp_path):
    project = copy_project(tmp_path / "project")
    table = project / logic.MODEL_TABLE
    lines = table.read_text().splitlines()
    row = next(index for index, line in enumerate(lines) if line.strip() and not line.startswith("#"))
    lines[row] += " 7.0"
    table.write_text("\n".join(lines) + "\n")

    result = run_logic("reset", project, tmp_path / "work")
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout


def test_silent_bench_gives_no_figure(tmp_path):
    project = copy_project(tmp_path / "project")
    testbench = project / "benches" / "logic" / "tb_reset.sv"
    text = testbench.read_text()
    assert '$display("unknown_outputs = %0d", unknown_outputs);' in text
    testbench.write_text(text.replace('$display("unknown_outputs = %0d", unknown_outputs);', ""))

    result = run_logic("reset", project, tmp_path / "work")
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout


# ---------------------------------------------------------------------------
# Reader
# ---------------------------------------------------------------------------

def test_reader_counts_fail_lines():
    output = "FAIL 27 C: code 2050\nFAIL 85 C: code 2400\nfailures = 2\n"
    assert logic.read_figure(output, "failures", True) == 2
    assert logic.read_figure("unknown_outputs = 0\n", "unknown_outputs") == 0


@pytest.mark.parametrize("output", [
    "",
    "$finish called at 100 (1ps)\n",
    "failures = \n",
    "failures = x\n",
    "failures = -1\n",
    "failures = 1.5\n",
    "failures: 0\n",
    "failures = 0 1\n",
    "failures = 0\nfailures = 0\n",
    "failures = 1\n",
    "FAIL 27 C: code 2050\nfailures = 0\n",
])
def test_reader_rejects_garbled_output(output):
    with pytest.raises(logic.LogicError):
        logic.read_figure(output, "failures", True)
