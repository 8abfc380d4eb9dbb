import numpy as np
import pytest

from wadtia import measure
from wadtia.measure import MeasureError


def gaussian(t, amplitude, center, sigma=100e-9):
    return amplitude * np.exp(-((t - center) ** 2) / (2 * sigma**2))


T = np.linspace(0, 5e-6, 5001)
BASE = 0.6


# pulses

@pytest.mark.parametrize("amplitude", [0.3, -0.3])
def test_gaussian_peak_and_area(amplitude):
    v = BASE + gaussian(T, amplitude, 2e-6)
    height, when = measure.peak(T, v, BASE, int(np.sign(amplitude)))
    assert height == pytest.approx(amplitude, rel=1e-9)
    assert when == pytest.approx(2e-6, abs=1e-12)
    area = measure.pulse_integral(T, v, BASE, 1e-6, 3e-6)
    assert area == pytest.approx(amplitude * 100e-9 * np.sqrt(2 * np.pi), rel=1e-6)


@pytest.mark.parametrize("amplitude", [0.2, -0.2])
def test_double_exponential_on_uneven_steps(amplitude):
    slow, fast, start = 200e-9, 20e-9, 1e-6
    rng = np.random.default_rng(7)
    t = np.sort(np.concatenate(([0.0, 4e-6], rng.uniform(0, 4e-6, 6000))))
    shape = np.exp(-(t - start) / slow) - np.exp(-(t - start) / fast)
    v = BASE + amplitude * np.where(t > start, shape, 0.0)

    at = slow * fast / (slow - fast) * np.log(slow / fast)
    top = np.exp(-at / slow) - np.exp(-at / fast)
    height, when = measure.peak(t, v, BASE, int(np.sign(amplitude)))
    assert height == pytest.approx(amplitude * top, rel=1e-3)
    assert when == pytest.approx(start + at, abs=5e-9)
    area = measure.pulse_integral(t, v, BASE, 0.5e-6, 4e-6)
    assert area == pytest.approx(amplitude * (slow - fast), rel=1e-3)


def test_peak_ignores_the_other_sign():
    v = BASE + gaussian(T, 0.3, 2e-6) - gaussian(T, 0.1, 3.5e-6)
    assert measure.peak(T, v, BASE, -1) == pytest.approx((-0.1, 3.5e-6))
    assert measure.peak(T, v, BASE, +1) == pytest.approx((0.3, 2e-6))
    with pytest.raises(MeasureError, match="negative"):
        measure.peak(T, BASE + gaussian(T, 0.3, 2e-6), BASE, -1)


@pytest.mark.parametrize("first, second", [(0.2, 0.4), (0.4, 0.2)])
def test_peak_takes_the_larger_of_two_pulses(first, second):
    v = BASE - gaussian(T, first, 1e-6) - gaussian(T, second, 3e-6)
    height, when = measure.peak(T, v, BASE, -1)
    assert height == pytest.approx(-max(first, second))
    assert when == pytest.approx(1e-6 if first > second else 3e-6)


# windows

def test_baseline_and_integral_weight_uneven_steps():
    t = np.array([0, 1, 1.1, 1.2, 1.3, 4, 10]) * 1e-6
    v = 2 + t * 1e6
    assert measure.baseline(t, v, 0.5e-6, 3.5e-6) == pytest.approx(4.0)
    assert measure.pulse_integral(t, v, 2, 0.5e-6, 3.5e-6) == pytest.approx(6e-6)


@pytest.mark.parametrize("window", [(2e-6, 3e-6), (-1e-6, 1e-6), (1e-6, 11e-6), (3e-6, 2e-6)])
def test_baseline_rejects_bad_windows(window):
    t = np.array([0, 1, 4, 10]) * 1e-6
    with pytest.raises(MeasureError):
        measure.baseline(t, np.ones(4), *window)


# noise

@pytest.mark.parametrize(
    "density, expected",
    [
        (lambda f: np.full_like(f, 20e-9), 20e-9 * np.sqrt(20e6 - 1.5e3)),
        (lambda f: np.sqrt(1e-12 / f), np.sqrt(1e-12 * np.log(20e6 / 1.5e3))),
        (lambda f: 1e-3 / f, 1e-3 * np.sqrt(1 / 1.5e3 - 1 / 20e6)),
    ],
    ids=["flat", "1/f", "1/f^2"],
)
def test_noise_rms_known_answers(density, expected):
    f = np.logspace(0, 9, 46)
    assert measure.noise_rms(f, density(f), 1.5e3, 20e6) == pytest.approx(expected, rel=1e-9)


def test_noise_rms_needs_the_whole_band():
    f = np.logspace(3, 7, 41)
    with pytest.raises(MeasureError, match="span"):
        measure.noise_rms(f, np.full_like(f, 1e-9), 1e3, 20e6)
    f[-1] = 20e6 * (1 - 1e-12)
    assert measure.noise_rms(f, np.full_like(f, 1e-9), 1e3, 20e6) > 0


# settling

@pytest.mark.parametrize("sign", [1, -1])
def test_settle_time_of_an_exponential(sign):
    t = np.linspace(0, 10e-6, 10001)
    v = np.where(t < 1e-6, 0.0, 0.8 + sign * 0.2 * np.exp(-(t - 1e-6) / 0.5e-6))
    expected = 0.5e-6 * np.log(0.2 / 0.005)
    assert measure.settle_time(t, v, 0.8, 0.005, 1e-6) == pytest.approx(expected, rel=1e-3)


def test_settle_time_counts_a_late_excursion():
    t = np.linspace(0, 10e-6, 1001)
    v = np.where((t > 2e-6) & (t < 6e-6), 0.05, 0.0)
    assert measure.settle_time(t, v, 0.0, 0.005, 1e-6) == pytest.approx(5e-6, abs=1e-8)
    assert measure.settle_time(t, np.zeros_like(t), 0.0, 0.005, 1e-6) == 0.0


def test_settle_time_fails_when_the_record_ends_too_soon():
    t = np.linspace(0, 10e-6, 101)
    with pytest.raises(MeasureError, match="never"):
        measure.settle_time(t, 0.1 * np.sin(t * 2e6), 0.0, 0.005, 0.0)
    v = np.full_like(t, 0.1)
    v[-1] = 0.0
    with pytest.raises(MeasureError, match="last sample"):
        measure.settle_time(t, v, 0.0, 0.005, 0.0)


# crossings

@pytest.mark.parametrize("first, second", [(1.0, 2.0), (2.0, 1.0)])
def test_crossing_takes_the_first_edge(first, second):
    t = np.arange(5) * 1e-6
    v = np.array([0, first, 0, second, 0])
    assert measure.crossing(t, v, 0.5, "rise") == pytest.approx(0.5e-6 / first)
    assert measure.crossing(t, v, 0.5, "fall") == pytest.approx((2 - 0.5 / first) * 1e-6)
    assert measure.crossing(t, v, 0.5, "rise", after=1.5e-6) == pytest.approx((2 + 0.5 / second) * 1e-6)


def test_crossing_fails_without_an_edge():
    t = np.arange(5) * 1e-6
    with pytest.raises(MeasureError, match="never crosses"):
        measure.crossing(t, np.array([0, 1, 0, 1, 0]), 1.5, "rise")
    with pytest.raises(MeasureError, match="never crosses"):
        measure.crossing(t, np.array([0, 1, 0, 0, 0]), 0.5, "rise", after=2e-6)
    with pytest.raises(MeasureError):
        measure.crossing(t, np.zeros(5), 0.5, "up")


# level held for a time

def triangle(t, top, center, half):
    """A triangle of height top, centred at center, half wide at its foot."""
    return top * np.clip(1 - np.abs(t - center) / half, 0, None)


@pytest.mark.parametrize("width, expected", [(20e-9, 2.0), (5e-9, 1.0)])
def test_held_max_of_a_pulse_on_a_level(width, expected):
    # a 2 V pulse counts only if it lasts the 10 ns; a 5 ns one leaves the 1 V level
    t = np.linspace(0, 200e-9, 2001)
    v = np.where((t >= 100e-9) & (t <= 100e-9 + width), 2.0, 1.0)
    assert measure.held_max(t, v, 10e-9) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_held_max_of_a_triangle_on_uneven_steps(sign):
    # a 10 ns window across the top of a triangle 100 ns wide at its foot keeps 1 - 5/50 of its height,
    # wherever it is read from and whichever way the record runs
    rng = np.random.default_rng(3)
    t = np.sort(np.concatenate(([0.0, 400e-9], rng.uniform(0, 400e-9, 3000))))
    v = triangle(t, 1.5, 150e-9 if sign > 0 else 250e-9, 50e-9)
    assert measure.held_max(t, v, 10e-9) == pytest.approx(1.5 * 0.9, abs=2e-3)


@pytest.mark.parametrize("first, second, expected", [((30e-9, 1.2), (5e-9, 2.0), 1.2), ((5e-9, 2.0), (30e-9, 1.2), 1.2),
                                                     ((30e-9, 1.2), (30e-9, 1.4), 1.4), ((30e-9, 1.4), (30e-9, 1.2), 1.4)])
def test_held_max_of_two_pulses_in_both_orders(first, second, expected):
    # each pulse is (width, height); the higher of those that last 10 ns wins
    t = np.linspace(0, 400e-9, 4001)
    v = sum(np.where((t >= start) & (t <= start + width), height, 0.0)
            for start, (width, height) in ((50e-9, first), (250e-9, second)))
    assert measure.held_max(t, v, 10e-9) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("t, v, hold, match", [
    (np.linspace(0, 5e-9, 11), np.ones(11), 10e-9, "shorter than the hold"),
    (np.linspace(0, 50e-9, 11), np.ones(11), 0.0, "must be positive"),
    (np.linspace(0, 50e-9, 11), np.r_[np.ones(10), np.nan], 10e-9, "NaN"),
    (np.linspace(0, 50e-9, 11), np.ones(10), 10e-9, "points"),
])
def test_held_max_rejects(t, v, hold, match):
    with pytest.raises(MeasureError, match=match):
        measure.held_max(t, v, hold)


# worst of a set

@pytest.mark.parametrize(
    "values, sense, expected",
    [([1, 3], "max", (3, 1)), ([3, 1], "max", (3, 0)), ([1, 3], "min", (1, 0)), ([3, 1], "min", (1, 1))],
)
def test_worst(values, sense, expected):
    assert measure.worst(values, sense) == expected


@pytest.mark.parametrize("values, sense", [([], "max"), ([1, float("nan")], "min"), ([1, 2], "mean")])
def test_worst_rejects(values, sense):
    with pytest.raises(MeasureError):
        measure.worst(values, sense)


# bandwidth

def test_f3db_single_pole():
    f = np.logspace(3, 9, 121)
    magnitude = 5000 / np.sqrt(1 + (f / 7e6) ** 2)
    assert measure.f3db(f, magnitude, 5000) == pytest.approx(7e6, rel=1e-3)


def test_f3db_takes_the_first_dip():
    f = np.logspace(3, 9, 121)
    magnitude = 1 / np.sqrt(1 + (f / 50e6) ** 2)
    magnitude[(f > 1e6) & (f < 2e6)] = 0.5
    assert 0.9e6 < measure.f3db(f, magnitude, 1.0) < 1.1e6
    with pytest.raises(MeasureError, match="never"):
        measure.f3db(f, np.ones_like(f), 1.0)
    with pytest.raises(MeasureError, match="already"):
        measure.f3db(f, np.full_like(f, 0.5), 1.0)


# loop stability

F = np.logspace(0, 10, 201)


def test_phase_margin_single_pole():
    gain, pole = 1000, 1e4
    unity, margin = measure.phase_margin(F, gain / (1 + 1j * F / pole))
    crossover = np.sqrt(gain**2 - 1)
    assert unity == pytest.approx(pole * crossover, rel=1e-3)
    assert margin == pytest.approx(180 - np.degrees(np.arctan(crossover)), abs=0.05)


def test_phase_margin_two_poles():
    gain, first, second = 1e4, 1e3, 20e6
    loop = gain / ((1 + 1j * F / first) * (1 + 1j * F / second))

    # |T| = 1 is a quadratic in f^2
    a, b, c = 1 / (first * second) ** 2, 1 / first**2 + 1 / second**2, 1 - gain**2
    crossover = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    expected = 180 - np.degrees(np.arctan(crossover / first) + np.arctan(crossover / second))

    unity, margin = measure.phase_margin(F, loop)
    assert unity == pytest.approx(crossover, rel=2e-3)
    assert margin == pytest.approx(expected, abs=0.2)
    assert 60 < margin < 70


def test_phase_margin_unwraps_past_180():
    pole = 1e5
    unity, margin = measure.phase_margin(F, 10 / (1 + 1j * F / pole) ** 3)
    crossover = np.sqrt(10 ** (2 / 3) - 1)
    assert unity == pytest.approx(pole * crossover, rel=2e-3)
    assert margin == pytest.approx(180 - 3 * np.degrees(np.arctan(crossover)), abs=0.2)
    assert margin < 0


@pytest.mark.parametrize(
    "phases, expected",
    [([0, -100, -100, -150, -150], (1e8, 30)), ([0, -150, -150, -100, -100], (1e4, 30))],
)
def test_phase_margin_reports_the_worst_crossing(phases, expected):
    f = np.logspace(3, 9, 61)
    knots = [3, 4, 6, 8, 9]
    magnitude = 10 ** np.interp(np.log10(f), [3, 5, 7, 9], [2, -2, 2, -2])
    phase = np.radians(np.interp(np.log10(f), knots, phases))
    unity, margin = measure.phase_margin(f, magnitude * np.exp(1j * phase))
    assert unity == pytest.approx(expected[0], rel=1e-6)
    assert margin == pytest.approx(expected[1], abs=1e-6)


def test_phase_margin_fails_cleanly():
    with pytest.raises(MeasureError, match="never crosses"):
        measure.phase_margin(F, 0.5 / (1 + 1j * F / 1e4))
    with pytest.raises(MeasureError, match="not positive"):
        measure.phase_margin(F, -1000 / (1 + 1j * F / 1e4))


# input checks

@pytest.mark.parametrize(
    "call",
    [
        lambda: measure.baseline([0, 1, 2], [1, 1], 0, 2),
        lambda: measure.baseline([], [], 0, 1),
        lambda: measure.baseline([0, 2, 1, 3], [1, 1, 1, 1], 0, 3),
        lambda: measure.pulse_integral([0, 1, 2], [0, np.nan, 0], 0, 0, 2),
        lambda: measure.crossing([0, 1, 2], [0, 1j, 2], 0.5, "rise"),
        lambda: measure.noise_rms([1, 1, 10], [1, 1, 1], 1, 10),
        lambda: measure.f3db([1, 10, 100], [1, 1], 1),
    ],
    ids=["mismatched", "empty", "time-backwards", "nan", "complex", "repeated-frequency", "short"],
)
def test_bad_input_raises(call):
    with pytest.raises(MeasureError):
        call()


# linear response by FFT

@pytest.mark.parametrize("sign", [1, -1])
def test_linear_response_of_single_pole_to_a_pulse(sign):
    f = np.logspace(2, 10, 801)
    tau = 1 / (2 * np.pi * 10e6)
    transfer = 5e3 / (1 + 2j * np.pi * f * tau)
    t = np.array([0, 100e-9, 100.01e-9, 120e-9, 120.01e-9, 600e-9])
    current = sign * np.array([0, 0, 10e-6, 10e-6, 0, 0])
    grid, v = measure.linear_response(f, transfer, t, current, 0.05e-9)

    # a rectangular pulse of width w into R / (1 + s tau) peaks at its end with I R (1 - exp(-w / tau))
    expected = sign * 10e-6 * 5e3 * (1 - np.exp(-20e-9 / tau))
    extreme = v[np.argmax(sign * v)]
    assert extreme == pytest.approx(expected, rel=0.01)
    assert grid[np.argmax(sign * v)] == pytest.approx(120e-9, abs=1e-9)


def test_linear_response_long_step_reaches_dc_gain():
    f = np.logspace(2, 10, 801)
    transfer = 5e3 / (1 + 1j * f / 10e6)
    t = np.array([0, 50e-9, 50.01e-9, 2e-6])
    current = np.array([0, 0, 1e-6, 1e-6])
    grid, v = measure.linear_response(f, transfer, t, current, 0.1e-9)
    assert v[np.searchsorted(grid, 1e-6)] == pytest.approx(5e-3, rel=1e-3)


@pytest.mark.parametrize("offset", [0.0, 0.1e-9, 0.125e-9, 0.2e-9])
def test_linear_response_keeps_the_charge_of_an_edge_shorter_than_the_step(offset):
    f = np.logspace(2, 10, 801)
    slow, fast = 1 / (2 * np.pi * 10e6), 1 / (2 * np.pi * 50e6)
    transfer = 5e3 / ((1 + 2j * np.pi * f * slow) * (1 + 2j * np.pi * f * fast))

    # a 20 ps triangle of 1 mA, 10 fC, which sampling at the 0.25 ns grid's points misses or inflates
    start = 100e-9 + offset + 0.02e-9
    t = np.array([0, start, start + 0.01e-9, start + 0.02e-9, 600e-9])
    current = np.array([0, 0, 1e-3, 0, 0])
    grid, v = measure.linear_response(f, transfer, t, current, 0.25e-9)

    # an impulse of charge Q into two poles peaks at Q R / (slow - fast) (exp(-t / slow) - exp(-t / fast))
    # at t = ln(slow / fast) slow fast / (slow - fast)
    when = np.log(slow / fast) * slow * fast / (slow - fast)
    expected = 10e-15 * 5e3 / (slow - fast) * (np.exp(-when / slow) - np.exp(-when / fast))
    assert np.max(v) == pytest.approx(expected, rel=0.005)
    assert grid[np.argmax(v)] == pytest.approx(start + 0.01e-9 + when, abs=0.3e-9)


def test_linear_response_averages_without_losing_or_adding_charge():
    t = np.array([0, 13e-9, 13.3e-9, 13.31e-9, 40e-9, 41e-9, 100e-9])
    current = np.array([0, 0, 2e-3, -1e-3, -1e-3, 0, 0])
    assert measure._charge(t, current, np.array([t[-1]]))[0] == pytest.approx(np.trapezoid(current, t), rel=1e-12)
    assert measure._charge(t, current, np.array([-1e-9, 0.0]))[0:2] == pytest.approx([0, 0], abs=1e-30)
    # halfway along a ramp the charge is the triangle's area so far, not half the segment's
    assert measure._charge(t, current, np.array([13.15e-9]))[0] == pytest.approx(0.5 * 0.15e-9 * 1e-3, rel=1e-9)


def test_linear_response_needs_transfer_to_nyquist():
    f = np.logspace(2, 8, 61)
    with pytest.raises(MeasureError):
        measure.linear_response(f, np.ones(61) + 0j, np.linspace(0, 1e-6, 11), np.zeros(11), 0.1e-9)


# closest entry

def test_nearest_known_answer():
    values = [7.66, 7.29, 6.96, 6.64, 6.42, 6.15, 5.92, 5.69, 5.53, 5.32, 5.15, 4.97, 4.84, 4.69, 4.55, 4.41]
    assert measure.nearest(values, 5.0) == (11, 4.97)


@pytest.mark.parametrize("values, expected", [([4.5, 5.5], (0, 4.5)), ([5.5, 4.5], (0, 5.5))])
def test_nearest_tie_takes_the_lower_index(values, expected):
    assert measure.nearest(values, 5.0) == expected


@pytest.mark.parametrize("values, expected", [([4.9, 5.2], (0, 4.9)), ([5.2, 4.9], (1, 4.9))])
def test_nearest_unequal(values, expected):
    assert measure.nearest(values, 5.0) == expected


@pytest.mark.parametrize("values", [[5.1, 5.3, 6.0], [4.0, 4.5, 4.99]])
def test_nearest_fails_out_of_reach(values):
    with pytest.raises(MeasureError, match="outside the span"):
        measure.nearest(values, 5.0)


@pytest.mark.parametrize("values", [[], [5.0], [4.0, float("nan"), 6.0], ["4.0", "x"], None, [[4.0, 6.0]]])
def test_nearest_rejects(values):
    with pytest.raises(MeasureError):
        measure.nearest(values, 5.0)


# final value of a settling record

def test_settled_final_of_a_flat_tail():
    t = np.linspace(0, 25e-6, 25001)
    v = 0.7 + 0.3 * np.exp(-t / 1e-6)
    assert measure.settled_final(t, v, 5e-6, 0.5e-3) == pytest.approx(0.7, abs=1e-9)


@pytest.mark.parametrize("slope", [150.0, -150.0])
def test_settled_final_refuses_a_drift(slope):
    # 150 V/s moves 0.75 mV in 5 us, over the 0.5 mV allowed; half of it passes
    t = np.linspace(0, 25e-6, 25001)
    with pytest.raises(MeasureError, match="still moves"):
        measure.settled_final(t, 0.7 + slope * t, 5e-6, 0.5e-3)
    final = measure.settled_final(t, 0.7 + slope / 2 * t, 5e-6, 0.5e-3)
    assert final == pytest.approx(0.7 + slope / 2 * 24.75e-6, abs=1e-9)


def test_settled_final_looks_only_at_the_span():
    # a step 6 us before the end lies outside a 5 us span and inside a 7 us one
    t = np.linspace(0, 25e-6, 25001)
    v = np.where(t < 19e-6, 0.75, 0.7)
    assert measure.settled_final(t, v, 5e-6, 0.5e-3) == pytest.approx(0.7)
    with pytest.raises(MeasureError):
        measure.settled_final(t, v, 7e-6, 0.5e-3)


def test_settled_final_refuses_a_short_record():
    t = np.linspace(0, 4e-6, 401)
    with pytest.raises(MeasureError, match="shorter"):
        measure.settled_final(t, np.full_like(t, 0.7), 5e-6, 0.5e-3)
    with pytest.raises(MeasureError):
        measure.settled_final(t, np.full(t.size, np.nan), 1e-6, 0.5e-3)
