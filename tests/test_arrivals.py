import math

import numpy as np
import pytest

from cairn_shaper.arrivals import ArrivalError, current_points, poisson_arrivals, pwl_source


def test_long_train_rate_within_poisson_bound():
    rate, duration = 40e3, 1.0
    arrivals = poisson_arrivals(rate, duration, seed=7)
    expected = rate * duration
    assert abs(arrivals.size - expected) < 5 * math.sqrt(expected)
    gaps = np.diff(arrivals)
    assert abs(gaps.mean() - 1 / rate) < 5 / (rate * math.sqrt(gaps.size))


def test_span_and_order():
    arrivals = poisson_arrivals(40e3, 1e-3, seed=3, start_s=10e-6)
    assert arrivals.size > 0
    assert np.all(np.diff(arrivals) >= 0)
    assert arrivals[0] >= 10e-6
    assert arrivals[-1] < 10e-6 + 1e-3


def test_same_seed_same_train():
    first = poisson_arrivals(40e3, 1e-3, seed=511)
    assert np.array_equal(first, poisson_arrivals(40e3, 1e-3, seed=511))
    assert not np.array_equal(first, poisson_arrivals(40e3, 1e-3, seed=512))


def test_current_integral_equals_charge():
    arrivals = [5e-6, 7e-6, 7.5e-6, 9e-6]
    times, currents = current_points(arrivals, 100e-15)
    assert np.all(np.diff(times) > 0)
    assert np.trapezoid(currents, times) == pytest.approx(4 * 100e-15, rel=1e-9)
    assert currents.max() == pytest.approx(100e-15 / 2e-9)


def test_overlapping_pulses_add():
    times, currents = current_points([1e-6, 1e-6 + 1e-9], [100e-15, 50e-15])
    assert np.trapezoid(currents, times) == pytest.approx(150e-15, rel=1e-9)
    assert currents.max() == pytest.approx(150e-15 / 2e-9)


def test_pwl_text_holds_the_same_integral():
    arrivals = poisson_arrivals(40e3, 200e-6, seed=1, start_s=5e-6)
    lines = pwl_source("itrain", "IN", "0", arrivals, 100e-15)
    assert lines[0] == "itrain IN 0 pwl("
    assert lines[-1] == "+ )"
    pairs = np.array([[float(word) for word in line[1:].split()] for line in lines[1:-1]])
    assert np.trapezoid(pairs[:, 1], pairs[:, 0]) == pytest.approx(arrivals.size * 100e-15, rel=1e-6)


@pytest.mark.parametrize("rate, duration, seed", [
    (-40e3, 1e-3, 1),
    (0, 1e-3, 1),
    (40e3, 0, 1),
    (40e3, -1e-3, 1),
    (float("nan"), 1e-3, 1),
    (40e3, float("inf"), 1),
    (40e3, 1e-3, None),
    (40e3, 1e-3, 1.5),
])
def test_bad_train_fails(rate, duration, seed):
    with pytest.raises(ArrivalError):
        poisson_arrivals(rate, duration, seed)


@pytest.mark.parametrize("arrivals, charges", [
    ([], 100e-15),
    ([2e-6, 1e-6], 100e-15),
    ([1e-6], -100e-15),
    ([1e-6], 0),
    ([float("nan")], 100e-15),
    ([1e-6, 2e-6], [100e-15, 1e-15, 1e-15]),
])
def test_bad_source_fails(arrivals, charges):
    with pytest.raises((ArrivalError, ValueError)):
        current_points(arrivals, charges)
