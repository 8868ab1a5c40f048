# ---------------------------------------------------------------------------
# test_run_times.py   run-time table of sign-off folders
# ---------------------------------------------------------------------------

import importlib.util
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

specification = importlib.util.spec_from_file_location("run_times", ROOT / "scripts/run_times.py")
run_times = importlib.util.module_from_spec(specification)
specification.loader.exec_module(run_times)


def make_run(folder, start_name, seconds):
    folder.mkdir(parents=True)
    start = folder / start_name
    start.write_text("")
    last = folder / "run.log"
    last.write_text("")
    os.utime(start, (1000.0, 1000.0))
    os.utime(last, (1000.0 + seconds, 1000.0 + seconds))


def test_longest_run_at_each_corner(tmp_path):
    make_run(tmp_path / "spec/untrimmed/tt_sample_1", "run.sp", 100)
    make_run(tmp_path / "spec/untrimmed/tt_sample_2", "run.sp", 300)
    make_run(tmp_path / "spec/untrimmed/ss_cold_sample_1", "run.sp", 200)
    make_run(tmp_path / "spec/model/ff_hot", "command.log.cmd", 50)
    corners, rows = run_times.table(run_times.runs(tmp_path))
    assert corners == ["ff_hot", "ss_cold", "tt"]
    assert rows == [("untrimmed", 3, [None, 200.0, 300.0]), ("model", 1, [50.0, None, None])]


def test_corner_drops_sample_and_temperature():
    assert run_times.corner("ss_cold_temp_-20") == "ss_cold"
    assert run_times.corner("tt_sample_10") == "tt"
    assert run_times.corner("tt_quick_0.0") == "tt"
    assert run_times.corner("ff_hot") == "ff_hot"


def test_empty_folder_fails(tmp_path, capsys):
    assert run_times.main([str(tmp_path)]) == 1
    assert "no run folders" in capsys.readouterr().out
