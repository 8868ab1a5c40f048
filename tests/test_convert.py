# ---------------------------------------------------------------------------
# test_convert.py   tests of the whole-circuit conversion figures
# ---------------------------------------------------------------------------

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from picket import post, reading
from picket.reading import Curve

REFERENCE_PERIOD_S = 250e-9
STOP_S = 100e-6


@pytest.fixture(autouse=True)
def fixed_curve(monkeypatch):
    monkeypatch.setattr(reading, "fixed_curve", lambda: Curve(c0=2050.0, slope=6.8, curvature=1e-5))


def figures(output):
    found = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        found[name] = float(value)
    return found


def run(folder, capsys):
    status = post.main(["convert", "--dir", str(folder)])
    return status, capsys.readouterr().out


def write_record(path, code, mu_after, mu_window=None, window=(60e-6, 92e-6), done_s=93e-6,
                 stop_s=STOP_S, current_ua=50.0, reference_period_s=REFERENCE_PERIOD_S):
    """A conversion record whose temperature ring runs at mu_window up to done and mu_after from there."""
    time = np.linspace(0, stop_s, int(stop_s / 5e-9) + 1)
    f_r = 1 / reference_period_s
    mu = np.where(time < (done_s or np.inf), mu_after if mu_window is None else mu_window, mu_after)
    phase_t = np.concatenate([[0.0], np.cumsum(2 * mu[:-1] * f_r * np.diff(time))])
    ring_r = 0.9 + 0.9 * np.sin(2 * math.pi * f_r * time)
    ring_t = 0.9 + 0.9 * np.sin(2 * math.pi * phase_t + 0.4)

    gate = np.zeros_like(time)
    if window:
        opened, closed = window
        gate = np.where((time > opened) & (time < (closed if closed else np.inf)), 1.8, 0.0)
    finished = np.where(time > done_s, 1.8, 0.0) if done_s else np.zeros_like(time)
    save_conversion(path, time, ring_t, ring_r, gate, finished, code, current_ua)


def save_conversion(path, time, ring_t, ring_r, gate, finished, code, current_ua):
    """wrdata file of the conversion bench: rings, window, done, code bits, supply and its current."""
    bits = [np.full_like(time, 1.8 if code >> (11 - index) & 1 else 0.0) for index in range(12)]
    supply = np.full_like(time, 1.8)
    current = np.where(gate > 0, -current_ua * 1e-6, -10e-6)
    columns = []
    for vector in (ring_t, ring_r, gate, finished, *bits, supply, current):
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns))


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def test_known_code_and_rates(tmp_path, capsys):
    write_record(tmp_path / "convert.txt", 67, 0.52)
    status, output = run(tmp_path, capsys)
    assert status == 0, output
    found = figures(output)
    assert found["code"] == 67
    assert found["mu"] == pytest.approx(0.52, rel=2e-3)
    assert found["code_error_lsb"] == pytest.approx(67 - 128 * 0.52, abs=0.03)
    assert found["mu_span_start_us"] == pytest.approx(93, abs=0.01)
    assert found["mu_span_periods"] == pytest.approx(7e-6 / REFERENCE_PERIOD_S, abs=0.5)
    assert found["power_uw"] == pytest.approx(90.0, rel=1e-3)


def test_mu_comes_from_after_done(tmp_path, capsys):
    # a settled state inside the window that is wrong by 2 counts
    write_record(tmp_path / "convert.txt", 64, 0.5, mu_window=0.5 + 2 / 128)
    status, output = run(tmp_path, capsys)
    assert status == 0, output
    found = figures(output)
    assert found["mu"] == pytest.approx(0.5, rel=2e-3)
    assert found["code_error_lsb"] < 0.1
    assert found["code_error_window_lsb"] == pytest.approx(2, abs=0.1)


def test_error_below_the_code(tmp_path, capsys):
    write_record(tmp_path / "convert.txt", 66, 0.52)
    status, output = run(tmp_path, capsys)
    assert status == 0, output
    assert figures(output)["code_error_lsb"] == pytest.approx(128 * 0.52 - 66, abs=0.03)


# ---------------------------------------------------------------------------
# Records that must fail
# ---------------------------------------------------------------------------

def test_span_inside_the_window_fails(tmp_path, capsys):
    write_record(tmp_path / "convert.txt", 67, 0.52, window=(60e-6, 95e-6), done_s=80e-6)
    status, output = run(tmp_path, capsys)
    assert status == 1
    assert "overlaps the window" in output and "code_error_lsb" not in output


def test_span_too_short_fails(tmp_path, capsys):
    write_record(tmp_path / "convert.txt", 67, 0.52, done_s=96.5e-6)
    status, output = run(tmp_path, capsys)
    assert status == 1
    assert "fewer than 16" in output and "code_error_lsb" not in output


def test_slow_temperature_ring_in_the_span_fails(tmp_path, capsys):
    # 20 reference periods after done, but fewer than 16 of the temperature ring
    write_record(tmp_path / "convert.txt", 40, 0.35, done_s=95e-6)
    status, output = run(tmp_path, capsys)
    assert status == 1
    assert "fewer than 16" in output


def test_window_that_never_closes_fails(tmp_path, capsys):
    write_record(tmp_path / "convert.txt", 67, 0.52, window=(60e-6, None))
    status, output = run(tmp_path, capsys)
    assert status == 1
    assert "closed 0 times" in output


def test_window_that_never_opens_fails(tmp_path, capsys):
    write_record(tmp_path / "convert.txt", 67, 0.52, window=None)
    status, output = run(tmp_path, capsys)
    assert status == 1
    assert "opened 0" in output


def test_done_never_high_fails(tmp_path, capsys):
    write_record(tmp_path / "convert.txt", 67, 0.52, done_s=None)
    status, output = run(tmp_path, capsys)
    assert status == 1
    assert "never finished" in output


def test_cut_off_file_fails(tmp_path, capsys):
    path = tmp_path / "convert.txt"
    write_record(path, 67, 0.52)
    text = path.read_text()
    path.write_text(text[:len(text) // 2 - 7])
    status, output = run(tmp_path, capsys)
    assert status == 1
    assert "cut off" in output


# ---------------------------------------------------------------------------
# Counter image of the bench
# ---------------------------------------------------------------------------

ROOT = Path(__file__).resolve().parent.parent

PROBE_BENCH = """`timescale 1ns/1ps
module probe_bench;
    logic clk = 0, en = 0, fout_t = 0, fout_r = 0, quick = @QUICK@;
    logic [11:0] code;
    logic done, window, tail;
    int edges_t = 0, edges_r = 0;
    realtime opened = 0, closed = 0, finished = 0;

    picket_counter_probe #(.WINDOW_LOG2(7), .SETTLE_QUICK(16)) probe (
        .clk(clk), .en(en), .trim(8'd0), .fout_t(fout_t), .fout_r(fout_r), .quick(quick),
        .code(code), .done(done), .window(window), .tail(tail));

    always #50 clk = !clk;
    always #125 fout_r = !fout_r;
    always #(125.0 / 0.9) fout_t = !fout_t;
    initial #200 en = 1;

    always @(posedge fout_t) if (done) edges_t++;
    always @(posedge fout_r) if (done) edges_r++;
    always @(posedge window) opened = $realtime;
    always @(negedge window) closed = $realtime;
    always @(posedge done) finished = $realtime;

    initial begin
        wait (tail === 1'b1);
        $display("result %0.1f %0.1f %0.1f %0.1f %0d %0d %0d", opened, closed, finished, $realtime,
                 code, edges_t, edges_r);
        $finish;
    end
    initial #200000 begin
        $display("result timeout");
        $finish;
    end
endmodule
"""


def run_probe(folder, quick):
    bench = folder / "probe_bench.sv"
    bench.write_text(PROBE_BENCH.replace("@QUICK@", str(quick)))
    image = folder / "probe_bench.vvp"
    subprocess.run([shutil.which("iverilog"), "-g2012", "-o", str(image), "-s", "probe_bench",
                    str(ROOT / "rtl" / "picket_counter.sv"), str(ROOT / "tests" / "rtl" / "picket_counter_probe.sv"),
                    str(bench)], check=True, capture_output=True, text=True)
    result = subprocess.run([shutil.which("vvp"), "-n", str(image)], cwd=folder, capture_output=True,
                            text=True, check=True)
    line = [line for line in result.stdout.splitlines() if line.startswith("result")][-1]
    assert "timeout" not in line, result.stdout
    opened, closed, finished, end = (float(value) for value in line.split()[1:5])
    code, edges_t, edges_r = (int(value) for value in line.split()[5:])
    return opened, closed, finished, end, code, edges_t, edges_r


@pytest.mark.parametrize("quick, settle_ns", [(0, 51200), (1, 1600)])
def test_probe_settle_and_tail(tmp_path, quick, settle_ns):
    opened, closed, finished, end, code, edges_t, edges_r = run_probe(tmp_path, quick)
    assert settle_ns < opened < settle_ns + 1500
    assert closed == pytest.approx(opened + 128 * 250, abs=1)
    assert finished > closed
    assert code == pytest.approx(128 * 0.45, abs=1)
    assert edges_t >= 18 and edges_r >= 18
    assert end - finished == pytest.approx(18 * 250 / 0.9, abs=300)
