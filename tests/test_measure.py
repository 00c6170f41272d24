import math

import numpy as np
import pytest

from cairn_shaper import measure

TAU = 100e-9
T_CHARGE = 5e-6


def cr_rc2(t, peak, tau=TAU, t0=T_CHARGE):
    """CR-RC2 pulse x^2 exp(-x), scaled to its peak at t0 + 2 tau."""
    x = np.clip((t - t0) / tau, 0, None)
    return peak * x * x * np.exp(2 - x) / 4


def dip(t, depth, centre, width=0.3e-6):
    return -depth * np.exp(-(((t - centre) / width) ** 2))


def grid(end=20e-6, step=10e-9):
    return np.arange(0, end, step)


def test_pulse_peak_and_peaking_time():
    t = grid()
    result = measure.pulse(t, 0.8 + cr_rc2(t, 0.5), T_CHARGE)
    assert result.baseline == pytest.approx(0.8, abs=1e-9)
    assert result.peak == pytest.approx(0.5, rel=2e-3)
    assert result.peaking_time == pytest.approx(200e-9, abs=2e-9)
    assert result.undershoot_pct == pytest.approx(0, abs=1e-6)
    # x^2 exp(-x) at x = 22 is 2.5e-5 % of the peak
    assert abs(result.baseline_2us_pct) < 1e-4


def test_pulse_catches_factor_of_two():
    t = grid()
    half = measure.pulse(t, cr_rc2(t, 0.25, tau=50e-9), T_CHARGE)
    assert half.peak == pytest.approx(0.25, rel=2e-3)
    assert half.peaking_time == pytest.approx(100e-9, abs=2e-9)


def test_pulse_time_is_from_the_charge():
    t = grid()
    late = measure.pulse(t, cr_rc2(t, 0.5, t0=T_CHARGE + 100e-9), T_CHARGE)
    assert late.peaking_time == pytest.approx(300e-9, abs=2e-9)


def test_negative_pulse_is_refused():
    t = grid()
    with pytest.raises(measure.MeasurementError):
        measure.pulse(t, -cr_rc2(t, 0.5), T_CHARGE)


def test_undershoot_and_late_baseline():
    t = grid()
    peak_time = T_CHARGE + 2 * TAU
    v = cr_rc2(t, 0.5) + dip(t, 0.005, peak_time + 2e-6)
    result = measure.pulse(t, v, T_CHARGE)
    assert result.undershoot_pct == pytest.approx(1.0, rel=1e-2)
    assert result.baseline_2us_pct == pytest.approx(-1.0, rel=1e-2)


@pytest.mark.parametrize("first, second", [(0.003, 0.007), (0.007, 0.003)])
def test_undershoot_takes_the_deeper_dip(first, second):
    t = grid()
    peak_time = T_CHARGE + 2 * TAU
    v = cr_rc2(t, 0.5) + dip(t, first, peak_time + 3e-6) + dip(t, second, peak_time + 8e-6)
    assert measure.pulse(t, v, T_CHARGE).undershoot_pct == pytest.approx(1.4, rel=1e-2)


def test_positive_tail_shows_in_late_baseline_only():
    t = grid()
    peak_time = T_CHARGE + 2 * TAU
    v = cr_rc2(t, 0.5) - dip(t, 0.004, peak_time + 2e-6)
    result = measure.pulse(t, v, T_CHARGE)
    assert result.undershoot_pct == pytest.approx(0, abs=1e-6)
    assert result.baseline_2us_pct == pytest.approx(0.8, rel=1e-2)


def test_pulse_needs_two_microseconds_after_the_peak():
    t = grid(end=T_CHARGE + 1e-6)
    with pytest.raises(measure.MeasurementError):
        measure.pulse(t, cr_rc2(t, 0.5), T_CHARGE)


def test_pulse_needs_a_baseline_before_the_charge():
    t = grid()
    with pytest.raises(measure.MeasurementError):
        measure.pulse(t, cr_rc2(t, 0.5, t0=10e-9), 10e-9)


def test_garbled_arrays_are_refused():
    t = grid()
    v = cr_rc2(t, 0.5)
    v[100] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.pulse(t, v, T_CHARGE)
    with pytest.raises(measure.MeasurementError):
        measure.pulse(t[::-1], cr_rc2(t, 0.5), T_CHARGE)
    with pytest.raises(measure.MeasurementError):
        measure.pulse(t[:10], v[:9], T_CHARGE)


def test_recovery_of_an_exponential_tail():
    t = grid(end=40e-6)
    tail = 1e-6
    v = 0.8 + np.where(t >= T_CHARGE, 0.5 * np.exp(-(t - T_CHARGE) / tail), 0)
    assert measure.recovery_time(t, v, T_CHARGE) == pytest.approx(tail * math.log(100), rel=1e-2)
    slow = 0.8 + np.where(t >= T_CHARGE, 0.5 * np.exp(-(t - T_CHARGE) / (2 * tail)), 0)
    assert measure.recovery_time(t, slow, T_CHARGE) == pytest.approx(2 * tail * math.log(100), rel=1e-2)


def test_recovery_must_end_inside_the_run():
    t = grid(end=8e-6)
    v = np.where(t >= T_CHARGE, 0.5 * np.exp(-(t - T_CHARGE) / 2e-6), 0)
    with pytest.raises(measure.NotRecovered):
        measure.recovery_time(t, v, T_CHARGE)


@pytest.mark.parametrize("up, down", [(0.004, -0.009), (0.009, -0.004)])
def test_excursion_takes_the_larger_side(up, down):
    t = grid()
    v = 0.8 - dip(t, up, 7e-6) + dip(t, -down, 12e-6)
    assert measure.excursion(t, v, T_CHARGE) == pytest.approx(max(up, -down), rel=1e-3)


SHORT_TAU = 50e-9


def slow_tail(t, amplitude, start=T_CHARGE + 0.5e-6, tau=2e-6):
    return np.where(t >= start, amplitude * np.exp(-(t - start) / tau), 0)


@pytest.mark.parametrize("sign", [1, -1])
def test_tail_residual_of_either_polarity(sign):
    # The tail is 1% of the peak where the window opens, 1 us past the peak at t0 + 2 tau.
    # A 50 ns pulse has died out by then, which a 100 ns one has not (0.16%).
    t = grid()
    opens = T_CHARGE + 2 * SHORT_TAU + 1e-6
    tail = -0.01 * 0.3 * np.exp((opens - T_CHARGE - 0.5e-6) / 2e-6)
    v = 0.7 + sign * (cr_rc2(t, 0.3, SHORT_TAU) + slow_tail(t, tail))
    assert measure.tail_residual(t, v, T_CHARGE) == pytest.approx(-1.0, rel=2e-2)
    doubled = 0.7 + sign * (cr_rc2(t, 0.3, SHORT_TAU) + slow_tail(t, 2 * tail))
    assert measure.tail_residual(t, doubled, T_CHARGE) == pytest.approx(-2.0, rel=2e-2)


@pytest.mark.parametrize("late, early", [(0.004, -0.002), (-0.004, 0.002)])
def test_tail_residual_keeps_the_larger_side_and_its_sign(late, early):
    t = grid()
    v = 0.7 + cr_rc2(t, 0.4) - dip(t, early, 7e-6) - dip(t, late, 12e-6)
    assert measure.tail_residual(t, v, T_CHARGE) == pytest.approx(100 * late / 0.4, rel=1e-2)


def test_tail_residual_ignores_the_pulse_itself():
    t = grid()
    assert abs(measure.tail_residual(t, 0.7 + cr_rc2(t, 0.4, SHORT_TAU), T_CHARGE)) < 1e-3


def test_tail_residual_needs_a_tail():
    t = grid(end=T_CHARGE + 1.5e-6)
    with pytest.raises(measure.MeasurementError):
        measure.tail_residual(t, 0.7 + cr_rc2(t, 0.4), T_CHARGE)
    with pytest.raises(measure.MeasurementError):
        measure.tail_residual(grid(), np.full(grid().shape, np.nan), T_CHARGE)


def test_inl_of_a_straight_line_is_zero():
    charges = np.arange(15, 151, 15) * 1e-15
    assert measure.inl_percent(charges, 3.33e12 * charges + 0.001) == pytest.approx(0, abs=1e-9)


def test_inl_of_a_known_bow():
    assert measure.inl_percent([1, 2, 3], [1, 2.3, 3]) == pytest.approx(100 * 0.2 / 3)


@pytest.mark.parametrize("peaks", [[1.0, 2.1, 2.7, 4.0], [1.0, 1.7, 3.1, 4.0]])
def test_inl_takes_the_largest_deviation(peaks):
    charges = np.array([1.0, 2.0, 3.0, 4.0])
    slope, offset = np.polyfit(charges, peaks, 1)
    worst = np.max(np.abs(np.array(peaks) - slope * charges - offset))
    assert measure.inl_percent(charges, peaks) == pytest.approx(100 * worst / 4.0)
    assert measure.inl_percent(charges, peaks) > 5


def test_inl_is_relative_to_the_largest_charge_in_any_order():
    assert measure.inl_percent([3, 1, 2], [3, 1, 2.3]) == pytest.approx(100 * 0.2 / 3)


def test_inl_refuses_bad_input():
    with pytest.raises(measure.MeasurementError):
        measure.inl_percent([1, 2], [1, 2])
    with pytest.raises(measure.MeasurementError):
        measure.inl_percent([1, 2, 3], [1, np.nan, 3])
    with pytest.raises(measure.MeasurementError):
        measure.inl_percent([1, 1, 3], [1, 1, 3])


def test_enc_in_electrons():
    # 1 mV rms at 3.33 mV/fC is 0.3 fC, 1,874 electrons
    assert measure.enc_electrons(1e-3, 3.33e12) == pytest.approx(1874.3, rel=1e-3)
    assert measure.enc_electrons(2e-3, 3.33e12) == pytest.approx(2 * 1874.3, rel=1e-3)
    with pytest.raises(measure.MeasurementError):
        measure.enc_electrons(1e-3, -3.33e12)
    with pytest.raises(measure.MeasurementError):
        measure.enc_electrons(float("nan"), 3.33e12)


def hit_train(t, edges, width=150e-9, supply=1.8):
    v = np.zeros_like(t)
    for edge in edges:
        v[(t >= edge) & (t < edge + width)] = supply
    return v


def test_hits_expected_pattern_has_no_errors():
    t = grid(end=61e-6)
    pulses = [(5e-6, 0), (20e-6, 1), (35e-6, 1), (50e-6, 1)]
    hit = hit_train(t, [20.2e-6, 35.15e-6, 50.12e-6])
    assert measure.hit_errors(t, hit, 0.9, pulses, 10e-6) == 0


def test_hits_count_misses_extras_and_strays():
    t = grid(end=61e-6)
    pulses = [(5e-6, 0), (20e-6, 1), (35e-6, 1), (50e-6, 1)]
    # a hit on the small pulse, a missed one, a double one and a stray before the first pulse
    hit = hit_train(t, [1e-6, 5.2e-6, 35.15e-6, 50.12e-6, 50.6e-6])
    assert measure.hit_errors(t, hit, 0.9, pulses, 10e-6) == 4


def test_hit_held_high_counts_as_a_miss():
    t = grid(end=61e-6)
    pulses = [(20e-6, 1), (35e-6, 1)]
    hit = hit_train(t, [20.2e-6], width=30e-6)
    assert measure.hit_errors(t, hit, 0.9, pulses, 10e-6) == 1


def test_hits_window_must_fit_the_run():
    t = grid(end=30e-6)
    with pytest.raises(measure.MeasurementError):
        measure.hit_errors(t, np.zeros_like(t), 0.9, [(25e-6, 1)], 10e-6)


def single_pole_loop(freq, dc, unity, second=None):
    s = 2j * np.pi * freq
    first = unity / dc
    gain = dc / (1 + s / (2 * np.pi * first))
    if second is not None:
        gain = gain / (1 + s / (2 * np.pi * second))
    return gain


def test_phase_margin_of_one_pole_is_ninety():
    freq = np.logspace(0, 9, 400)
    margin, crossover = measure.phase_margin(freq, single_pole_loop(freq, 1e4, 1e6))
    assert margin == pytest.approx(90, abs=0.5)
    assert crossover == pytest.approx(1e6, rel=2e-2)


def test_phase_margin_with_second_pole_at_unity_gain():
    freq = np.logspace(0, 9, 2000)
    margin, _ = measure.phase_margin(freq, single_pole_loop(freq, 1e5, 1e6, second=1e6))
    assert margin == pytest.approx(51.8, abs=0.3)
    # with the second pole at 3 x unity, |T| = 1 at x = 0.953 x unity, so PM = 90 - atan(0.953 / 3)
    margin, _ = measure.phase_margin(freq, single_pole_loop(freq, 1e5, 1e6, second=3e6))
    assert margin == pytest.approx(90 - math.degrees(math.atan(0.953 / 3)), abs=0.3)


def test_phase_margin_refuses_loops_it_cannot_judge():
    freq = np.logspace(0, 6, 100)
    with pytest.raises(measure.MeasurementError):
        measure.phase_margin(freq, single_pole_loop(freq, 1e4, 1e9))
    with pytest.raises(measure.MeasurementError):
        measure.phase_margin(freq, single_pole_loop(freq, 0.5, 1e3))


def test_loop_gain_with_ideal_injections():
    tv = np.array([100.0 + 0j, 5 - 3j])
    assert measure.loop_gain(tv, np.array([1e12, 1e12])) == pytest.approx(tv, rel=1e-9)
    assert measure.loop_gain(np.array([1e12]), np.array([7.0]))[0] == pytest.approx(7.0, rel=1e-9)


def test_settle_time_of_an_exponential():
    t = grid(end=300e-6, step=50e-9)
    v = 1.2 * (1 - np.exp(-np.clip(t - 10e-6, 0, None) / 20e-6))
    expected = 20e-6 * math.log(1.2 / 1e-3)
    assert measure.settle_time(t, v, 10e-6, 1e-3, 50e-6) == pytest.approx(expected, rel=1e-2)


def test_settle_time_refuses_a_drifting_signal():
    t = grid(end=300e-6, step=50e-9)
    with pytest.raises(measure.MeasurementError):
        measure.settle_time(t, t * 100, 10e-6, 1e-3, 50e-6)
