# ---------------------------------------------------------------------------
# test_model.py   VCO model, its fits and its figures
# ---------------------------------------------------------------------------

import pytest

from picket import model, reading


def parameters(temperature=27.0, f0_t=0.0, k_t=4.0e12, i_t=1.0e-6, f0_r=0.0, k_r=4.0e12, i_r=2.0e-6):
    return model.Parameters(temperature, f0_t, k_t, i_t, f0_r, k_r, i_r)


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return model.compile_model(tmp_path_factory.mktemp("model"))


# ---------------------------------------------------------------------------
# Line fit and parameters
# ---------------------------------------------------------------------------

def test_line_fit_finds_known_line():
    currents = [0.5e-6, 1.0e-6, 1.5e-6]
    f0, k = model.fit_line(currents, [1.0e5 + 4.0e12 * current for current in currents])
    assert f0 == pytest.approx(1.0e5, rel=1e-6)
    assert k == pytest.approx(4.0e12, rel=1e-9)


def test_line_fit_needs_two_currents():
    with pytest.raises(model.ModelError):
        model.fit_line([1e-6, 1e-6], [4e6, 4e6])
    with pytest.raises(model.ModelError):
        model.fit_line([1e-6, 2e-6], [4e6, float("nan")])


def test_split_halves_reference_current():
    # equal rings with i_r twice i_t run at one rate, so mu is one half
    assert parameters().mu() == pytest.approx(0.5)
    assert parameters(f0_t=1e5, f0_r=1e5).mu() == pytest.approx(0.5)
    assert parameters(i_t=0.9e-6).mu() == pytest.approx(0.45)


def test_parameters_round_trip(tmp_path):
    rows = [parameters(-20.0, i_t=0.88e-6), parameters(27.0), parameters(85.0, f0_r=7e4)]
    path = tmp_path / "tt.txt"
    model.write_parameters(path, rows[::-1], ["test rows"])
    back = model.read_parameters(path)
    assert [row.temperature for row in back] == [-20.0, 27.0, 85.0]
    assert back[0].i_t == pytest.approx(0.88e-6, rel=1e-6)
    assert back[2].f0_r == pytest.approx(7e4, rel=1e-6)


@pytest.mark.parametrize("text", ["", "# only a comment\n", "27 1 2 3\n", "27 1 2 3 4 5 x\n",
                                  "27 1 2 3 4 5 nan\n"])
def test_garbled_parameters_fail(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(model.ModelError):
        model.read_parameters(path)


def test_missing_parameters_fail(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_parameters(tmp_path / "none.txt")


def test_interpolation_meets_rows_and_parabola():
    # i_t on a parabola in temperature comes back exactly between the rows
    def current(temperature):
        return 1e-6 + 3e-9 * (temperature - 27) + 2e-12 * (temperature - 27) ** 2
    rows = [parameters(value, i_t=current(value)) for value in (-20.0, 27.0, 85.0)]
    assert model.interpolate(rows, 27.0).i_t == pytest.approx(current(27.0), rel=1e-12)
    assert model.interpolate(rows, 60.0).i_t == pytest.approx(current(60.0), rel=1e-9)
    with pytest.raises(model.ModelError):
        model.interpolate(rows, 90.0)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def test_agreement_takes_worst_in_both_orders():
    assert model.agreement([1.0, 2.0, 3.5], [1.2, 2.0, 3.0]) == pytest.approx(0.5)
    assert model.agreement([3.5, 2.0, 1.0], [3.0, 2.0, 1.2]) == pytest.approx(0.5)
    assert model.agreement([1.0, 2.0], [1.9, 2.1]) == pytest.approx(0.9)
    assert model.agreement([2.0, 1.0], [2.1, 1.9]) == pytest.approx(0.9)


def test_agreement_needs_pairs():
    with pytest.raises(model.ModelError):
        model.agreement([1.0], [1.0, 2.0])
    with pytest.raises(model.ModelError):
        model.agreement([], [])


def test_step_takes_coarser_segment_in_both_orders():
    assert model.step([-20, 27, 85], [1700, 2000, 2400]) == pytest.approx(47 / 300)
    assert model.step([85, 27, -20], [2400, 2000, 1700]) == pytest.approx(47 / 300)
    assert model.step([-20, 27, 85], [1600, 2000, 2200]) == pytest.approx(58 / 200)


def test_step_needs_moving_code():
    with pytest.raises(model.ModelError):
        model.step([27, 85], [2000, 2000])
    with pytest.raises(model.ModelError):
        model.step([27], [2000])


# ---------------------------------------------------------------------------
# Conversions on the model
# ---------------------------------------------------------------------------

def test_conversion_counts_the_model_ratio(image):
    # code = 4096 mu within one count, so a missing split or halving shows
    for mu in (0.43, 0.5, 0.6):
        code = model.convert(image, parameters(i_t=2.0e-6 * mu))
        assert abs(code - reading.WINDOW * mu) <= 1


def test_conversion_adds_trim(image):
    base = model.convert(image, parameters())
    assert model.convert(image, parameters(), trim=-5) == base - 5
    assert model.convert(image, parameters(), trim=37) == base + 37


def test_dead_ring_gives_fault_code(image):
    assert model.convert(image, parameters(f0_t=-1e7)) == 4095
