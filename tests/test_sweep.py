# ---------------------------------------------------------------------------
# test_sweep.py   parts of the trim bench
# ---------------------------------------------------------------------------

import re

import pytest

from picket import post, sweep


def test_parts_cover_the_trim_temperatures_once():
    assert sorted(sum(sweep.PARTS, ())) == sorted(post.TRIM_TEMPERATURES)


def test_part_deck_runs_its_own_temperatures_on_the_given_models():
    text = sweep.part_deck((25, 27, 40), "/run/header.spice", "/run/cells.spice", "/kit/cells.spice")
    loops = re.findall(r"(?m)^\s*foreach temperature (.*)$", text)
    assert loops == ["25 27 40"]
    assert ".include /run/header.spice" in text and ".include /run/cells.spice" in text
    assert "sensor.inc" not in text and "sensor_top.inc" in text
    assert text.index("/run/header.spice") < text.index("sensor_top.inc")


@pytest.mark.parametrize("text, message", [
    ("title\n.include sensor.inc\n.control\ntran 2n 12u\n.endc\n.end\n", "temperature loops"),
    ("title\n.control\nforeach temperature 27\nend\n.endc\n.end\n", "sensor.inc"),
])
def test_deck_without_its_loop_or_sensor_fails(tmp_path, monkeypatch, text, message):
    deck = tmp_path / "trim.sp"
    deck.write_text(text)
    monkeypatch.setattr(sweep, "DECK", deck)
    with pytest.raises(sweep.SweepError, match=message):
        sweep.part_deck((27,), "h", "n", "s")


def test_bench_without_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert sweep.main(["trim"]) == 1
    assert "not set: SIGNOFF_DIR" in capsys.readouterr().out
