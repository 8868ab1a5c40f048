# ---------------------------------------------------------------------------
# test_startup.py   tests of the start-up figures from ring records
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from picket import post

STEP_S = 2e-9
PERIOD_T_S = 230e-9
PERIOD_R_S = 275e-9
START_ERROR = 0.5
SPAN_S = 82e-6


def settling_tau(settle_s):
    """Time constant whose period error falls from START_ERROR to the tolerance in settle_s."""
    return settle_s / math.log(START_ERROR / post.SETTLE_TOLERANCE)


def ring(time, final_period, origin, settle_s, running_before, wobble=0.0):
    """A ring output whose period settles exponentially from origin.

    Before origin the ring runs at its final rate while running_before
    holds and is stopped low otherwise, and its period may wobble by a share
    of wobble for good after origin. The edges are steep but span several
    samples, so that edge times interpolate well.
    """
    after = time >= origin
    error = np.zeros_like(time)
    error[after] = START_ERROR * np.exp(-(time[after] - origin) / settling_tau(settle_s))
    error[after] += wobble * np.sin(2 * math.pi * time[after] / 5e-6)
    rate = np.where(after | running_before(time), 1 / (final_period * (1 + error)), 0.0)
    phase = np.concatenate([[0.0], np.cumsum(0.5 * (rate[1:] + rate[:-1]) * np.diff(time))])
    return 0.9 + 0.9 * np.clip(4 * np.sin(2 * math.pi * phase), -1, 1)


CASES = {
    "startup": ("startup.txt", post.ENABLE_AT_S, lambda time: time < post.ENABLE_LOW_S),
    "startup_enable": ("startup_enable.txt", post.ENABLE_AT_S, lambda time: np.zeros(time.shape, bool)),
    "startup_ramp": ("startup_ramp.txt", post.RAMP_END_S, lambda time: time >= post.RAMP_END_S - 5e-6),
}


def write_record(path, bench, settle_t, settle_r, span=SPAN_S, wobble=0.0):
    """wrdata file of both rings, each settling in its own time after the bench's origin."""
    name, origin, running_before = CASES[bench]
    time = np.arange(0, origin + span + STEP_S / 2, STEP_S)
    ring_t = ring(time, PERIOD_T_S, origin, settle_t, running_before)
    ring_r = ring(time, PERIOD_R_S, origin, settle_r, running_before, wobble)
    np.savetxt(path / name, np.column_stack([time, ring_t, time, ring_r]))


def run(path, capsys, bench):
    status = post.main([bench, "--dir", str(path)])
    text = capsys.readouterr().out
    found = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            found[name] = float(value)
    return status, found, text


# ---------------------------------------------------------------------------
# Settled records
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("bench, settle", [("startup", 30e-6), ("startup_enable", 18e-6), ("startup_ramp", 12e-6)])
def test_known_settling_times(tmp_path, capsys, bench, settle):
    write_record(tmp_path, bench, settle, settle)
    status, found, text = run(tmp_path, capsys, bench)
    assert status == 0
    assert found["settle_us"] == pytest.approx(settle * 1e6, abs=0.6)


@pytest.mark.parametrize("bench", ["startup", "startup_enable", "startup_ramp"])
@pytest.mark.parametrize("later", ["t", "r"])
def test_later_ring_sets_the_figure(tmp_path, capsys, bench, later):
    slow, fast = 36e-6, 15e-6
    write_record(tmp_path, bench, *((slow, fast) if later == "t" else (fast, slow)))
    status, found, text = run(tmp_path, capsys, bench)
    assert status == 0
    assert found["settle_us"] == pytest.approx(36, abs=0.6)


# ---------------------------------------------------------------------------
# Records that must fail
# ---------------------------------------------------------------------------

def test_record_that_never_settles(tmp_path, capsys):
    write_record(tmp_path, "startup", 30e-6, 30e-6, wobble=0.03)
    status, found, text = run(tmp_path, capsys, "startup")
    assert status == 1
    assert "settle_us" not in found
    assert "still move" in text


@pytest.mark.parametrize("bench", ["startup", "startup_enable", "startup_ramp"])
def test_record_shorter_than_twice_its_settling(tmp_path, capsys, bench):
    write_record(tmp_path, bench, 34e-6, 20e-6, span=60e-6)
    status, found, text = run(tmp_path, capsys, bench)
    assert status == 1
    assert "settle_us" not in found
    assert "twice" in text


def test_last_line_cut_off(tmp_path, capsys):
    write_record(tmp_path, "startup", 30e-6, 30e-6)
    path = tmp_path / "startup.txt"
    text = path.read_text()
    path.write_text(text[:-12])
    status, found, text = run(tmp_path, capsys, "startup")
    assert status == 1
    assert "settle_us" not in found


@pytest.mark.parametrize("bench", ["startup", "startup_enable", "startup_ramp"])
def test_missing_record(tmp_path, capsys, bench):
    status, found, text = run(tmp_path, capsys, bench)
    assert status == 1
    assert not found
