# ---------------------------------------------------------------------------
# test_model.py   VCO model, its fits and its figures
# ---------------------------------------------------------------------------

import dataclasses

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
# Characterisation and interpolation of the bench
# ---------------------------------------------------------------------------
# A made-up sensor whose currents, slopes and rates at the 27 C currents are
# cubics in temperature, so four rows give them back exactly.

def cubic(at_27, first, second, third):
    return lambda temperature: (at_27 + first * (temperature - 27) + second * (temperature - 27) ** 2
                                + third * (temperature - 27) ** 3)


TRUE = {
    "i_t": cubic(1.18e-6, 3.5e-9, 2e-12, 1e-14),
    "i_r": cubic(2.35e-6, -1.1e-9, -3e-12, 2e-15),
    "k_t": cubic(3.48e12, 2e9, 4e7, 3e5),
    "k_r": cubic(3.49e12, 2.1e9, 3.9e7, 3.1e5),
    "g_t": cubic(4.13e6, 1.3e3, 8.0, 0.05),
    "g_r": cubic(4.10e6, 1.2e3, 9.0, 0.04),
}


def true_row(temperature):
    value = {name: function(temperature) for name, function in TRUE.items()}
    i_t0, i_r0 = TRUE["i_t"](27.0), TRUE["i_r"](27.0)
    return model.Parameters(temperature, value["g_t"] - value["k_t"] * i_t0, value["k_t"], value["i_t"],
                            value["g_r"] - value["k_r"] * i_r0 / 2, value["k_r"], value["i_r"])


def ring_points(temperature, sources):
    """(i_t, i_r, f_t, f_r) of the true rings at temperature on the currents of each source temperature."""
    row = true_row(temperature)
    currents = [(TRUE["i_t"](source), TRUE["i_r"](source)) for source in sources]
    return [(i_t, i_r, row.f0_t + row.k_t * i_t, row.f0_r + row.k_r * i_r / 2) for i_t, i_r in currents]


def characterised_rows():
    return [model.characterise(value, (TRUE["i_t"](value), TRUE["i_r"](value)),
                               ring_points(value, model.fit_temperatures(value)))
            for value in model.CHARACTERISED]


def test_temperatures_of_the_bench():
    assert {-20.0, 27.0, 85.0} <= set(model.CHARACTERISED)
    assert model.REFERENCE_C in model.CHARACTERISED
    assert model.MIN_ROWS <= len(model.CHARACTERISED) <= model.MAX_ROWS
    assert model.UNFITTED and not set(model.UNFITTED) & set(model.CHARACTERISED)
    assert model.COMPARED == tuple(sorted(model.CHARACTERISED + model.UNFITTED))
    assert all(model.CHARACTERISED[0] < value < model.CHARACTERISED[-1] for value in model.UNFITTED)


def test_fit_runs_pair_each_temperature_with_a_neighbour():
    pairs = [model.fit_temperatures(value) for value in model.CHARACTERISED]
    assert pairs[0] == model.CHARACTERISED[:2]
    assert pairs[-1] == (model.CHARACTERISED[-1], model.CHARACTERISED[-2])
    for (own, partner), value in zip(pairs, model.CHARACTERISED):
        assert own == value and partner in model.CHARACTERISED and partner != value
    with pytest.raises(ValueError):
        model.fit_temperatures(model.UNFITTED[0])


def test_characterise_recovers_known_lines():
    for row, value in zip(characterised_rows(), model.CHARACTERISED):
        true = true_row(value)
        for name in model.FIELDS:
            assert getattr(row, name) == pytest.approx(getattr(true, name), rel=1e-6, abs=1e-3), name


def test_interpolation_recovers_known_temperature_dependence():
    rows = characterised_rows()
    for value in (*model.UNFITTED, -7.5, 40.0, 63.0):
        got = model.interpolate(rows, value)
        true = true_row(value)
        for name in ("i_t", "i_r", "k_t", "k_r"):
            assert getattr(got, name) == pytest.approx(getattr(true, name), rel=1e-9), name
        assert got.f_t() == pytest.approx(true.f_t(), rel=1e-9)
        assert got.f_r() == pytest.approx(true.f_r(), rel=1e-9)
        assert got.mu() == pytest.approx(true.mu(), rel=1e-9)


def test_interpolation_keeps_rows_and_follows_rate_at_fixed_current():
    rows = characterised_rows()
    for row in rows:
        back = model.interpolate(rows, row.temperature)
        assert dataclasses.astuple(back) == pytest.approx(dataclasses.astuple(row), rel=1e-9)

    # a rate at the 27 C current that stays put while the slope moves keeps
    # f0 + K I_T0 put between the rows, though f0 alone swings
    slopes = (3.4e12, 3.6e12, 3.45e12, 3.7e12)
    steady = [parameters(value, f0_t=4e6 - slope * 1e-6, k_t=slope, i_t=1e-6 + 1e-9 * (value - 27))
              for value, slope in zip((-20.0, 27.0, 55.0, 85.0), slopes)]
    for value in (0.0, 40.0, 70.0):
        got = model.interpolate(steady, value)
        assert got.f0_t + got.k_t * 1e-6 == pytest.approx(4e6, rel=1e-12)


def test_reference_line_is_taken_against_half_of_i_r():
    # the split diode takes half of I_R, so K_R doubled or halved is a fault
    row = characterised_rows()[1]
    true = true_row(row.temperature)
    assert row.k_r == pytest.approx(true.k_r, rel=1e-6)
    assert row.mu() == pytest.approx(true.f_t() / (2 * true.f_r()), rel=1e-9)

    # ring runs that give the ring's own current in place of ictl_r miss the
    # core's operating point by a factor of two
    value = model.CHARACTERISED[1]
    points = [(i_t, i_r / 2, f_t, f_r) for i_t, i_r, f_t, f_r in
              ring_points(value, model.fit_temperatures(value))]
    with pytest.raises(model.ModelError, match="outside its fit"):
        model.characterise(value, (TRUE["i_t"](value), TRUE["i_r"](value)), points)

    # K_R taken against I_R shows as half the rate at the operating point
    wrong = dataclasses.replace(row, k_r=row.k_r / 2, f0_r=row.f0_r)
    assert wrong.mu() > 1.9 * row.mu()


def test_swapped_fields_are_caught(tmp_path):
    good = true_row(27.0)
    with pytest.raises(model.ModelError):
        model.Parameters(27.0, good.k_t, good.f0_t, good.i_t, good.f0_r, good.k_r, good.i_r).check()
    with pytest.raises(model.ModelError):
        model.Parameters(27.0, good.f0_t, good.i_t, good.k_t, good.f0_r, good.k_r, good.i_r).check()

    path = tmp_path / "swapped.txt"
    model.write_parameters(path, [good], ["k_r and i_r swapped below"])
    lines = path.read_text().splitlines()
    words = lines[-1].split()
    words[5], words[6] = words[6], words[5]
    path.write_text("\n".join(lines[:-1] + ["  ".join(words)]) + "\n")
    with pytest.raises(model.ModelError, match="swapped.txt:"):
        model.read_parameters(path)


@pytest.mark.parametrize("points", [
    [(1.0e-6, 2.0e-6, 3.9e6, 3.9e6)],
    [(1.0e-6, 2.0e-6, 3.9e6, 3.9e6), (1.0e-6, 2.0e-6, 3.9e6, 3.9e6)],
    [(1.0e-6, 2.0e-6, 3.9e6, 3.9e6), (1.1e-6, 2.1e-6, float("nan"), 4.1e6)],
    [(1.0e-6, 2.0e-6, 3.9e6), (1.1e-6, 2.1e-6, 4.2e6)],
    [(1.0e-6, 2.0e-6, 3.9e6, "x"), (1.1e-6, 2.1e-6, 4.2e6, 4.1e6)],
    [],
])
def test_too_few_or_garbled_ring_runs_fail(points):
    with pytest.raises(model.ModelError):
        model.characterise(27.0, (1.0e-6, 2.0e-6), points)


def test_interpolation_needs_enough_distinct_rows_and_the_27c_row():
    rows = characterised_rows()
    with pytest.raises(model.ModelError):
        model.interpolate(rows[:2], 27.0)
    with pytest.raises(model.ModelError):
        model.interpolate([rows[0], rows[1], rows[1]], 0.0)
    with pytest.raises(model.ModelError):
        model.interpolate(rows + [true_row(value) for value in (0.0, 40.0)], 27.0)
    with pytest.raises(model.ModelError, match="27 C"):
        model.interpolate([row for row in rows if row.temperature != 27.0], 40.0)


def test_spans_hold_the_counted_periods_of_the_slowest_ring():
    # a counted span holds SPAN_PERIODS of the slower ring, and the longest
    # run and the pilot are set by the slowest ring that the sensor allows
    assert model.SPAN_PERIODS >= model.MIN_PERIODS + 1
    slowest = model.RATE_MARGIN * model.SLOWEST_HZ
    text = model.span(0.5e-6)
    assert f"tran {model.STEP_S:g} {0.5e-6 + model.SPAN_PERIODS / slowest:.4e}" in text
    assert f"stop when time > {0.5e-6 + (model.PILOT_EDGES + 1) / slowest:.4e}" in text
    assert f"let stop_s = 5e-07 + {model.SPAN_PERIODS:g} * period" in text
    assert "rise=1 from=5e-07" in text and f"rise={model.PILOT_EDGES} from=5e-07" in text
    assert model.RING_SKIP_S < model.CORE_SKIP_S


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
