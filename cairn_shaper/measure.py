"""Figures of merit taken from simulated waveforms and spectra.

Definitions used across the project:

* Baseline: the mean of the output over the microsecond before the charge
  arrives. Every pulse figure is taken relative to it.
* Peak: the largest excursion above the baseline, refined by a parabola
  through the highest sample and its neighbours.
* Peaking time: from the centroid of the injected charge to the peak.
* Undershoot: the deepest excursion below the baseline after the peak, in
  percent of the peak, and zero when the tail never goes below the baseline.
* Baseline 2 us after the peak: the signed output relative to the baseline
  2 us after the peak, in percent of the peak.
* Recovery: the time from the charge until the CSA output stays within 1% of
  its step of its own baseline.
* Tail residual: the signed extreme of the output relative to its baseline,
  from a given time after the peak to the end of the run, in percent of the
  peak. A pulse of either polarity counts as positive, so a negative residual
  is a tail on the far side of the baseline (undershoot).
* INL: the largest deviation of the peaks from their least-squares straight
  line against charge, in percent of the full-scale (largest-charge) peak.
* ENC: the rms output noise divided by the peak per unit input charge, in
  electrons.
* Phase margin: 180 degrees plus the phase of the loop gain where its
  magnitude first falls through one.
"""

from dataclasses import dataclass

import numpy as np

ELECTRON_CHARGE = 1.602176634e-19


class MeasurementError(ValueError):
    """A waveform does not allow the figure to be measured."""


class NotRecovered(MeasurementError):
    """The signal is still outside its band when the waveform ends."""


@dataclass
class Pulse:
    baseline: float
    peak: float
    peak_time: float
    peaking_time: float
    undershoot_pct: float
    baseline_2us_pct: float


def _check(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasurementError("time and value arrays differ in shape")
    if t.size < 5:
        raise MeasurementError(f"only {t.size} samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("waveform holds nan or inf")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time is not strictly increasing")
    return t, v


def baseline(t, v, t_charge, window=1e-6):
    """Mean of v over the window before t_charge."""
    t, v = _check(t, v)
    inside = (t >= t_charge - window) & (t < t_charge)
    if np.count_nonzero(inside) < 3:
        raise MeasurementError(f"fewer than three samples in the {window * 1e6:g} us before the charge")
    # time-weighted mean, since the simulator's steps are not even
    return float(np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def _refined_peak(t, s, index):
    if 0 < index < len(t) - 1:
        tt = t[index - 1:index + 2]
        ss = s[index - 1:index + 2]
        a, b, c = np.polyfit(tt - tt[1], ss, 2)
        if a < 0:
            shift = -b / (2 * a)
            if tt[0] - tt[1] <= shift <= tt[2] - tt[1]:
                return tt[1] + shift, c - b * b / (4 * a)
    return t[index], s[index]


def pulse(t, v, t_charge, settle_after=2e-6):
    """Peak, peaking time, undershoot and baseline 2 us after the peak of a positive pulse."""
    t, v = _check(t, v)
    base = baseline(t, v, t_charge)
    s = v - base
    after = np.nonzero(t >= t_charge)[0]
    if after.size < 3:
        raise MeasurementError("the waveform ends at the charge")
    index = after[np.argmax(s[after])]
    peak_time, peak = _refined_peak(t, s, index)
    tail = s[t > peak_time]
    undershoot = max(0.0, -float(tail.min())) if tail.size else 0.0
    if peak <= 0 or peak <= undershoot:
        raise MeasurementError("no positive pulse after the charge")
    if t[-1] < peak_time + settle_after:
        raise MeasurementError(f"the waveform ends {(t[-1] - peak_time) * 1e6:.2f} us after the peak, before {settle_after * 1e6:g} us")
    late = float(np.interp(peak_time + settle_after, t, s))
    return Pulse(
        baseline=base,
        peak=float(peak),
        peak_time=float(peak_time),
        peaking_time=float(peak_time - t_charge),
        undershoot_pct=100.0 * undershoot / peak,
        baseline_2us_pct=100.0 * late / peak,
    )


def recovery_time(t, v, t_charge, band=0.01):
    """Time from the charge until v stays within band x its step of its baseline."""
    t, v = _check(t, v)
    base = baseline(t, v, t_charge)
    s = v - base
    after = t >= t_charge
    step = float(np.max(np.abs(s[after])))
    if step <= 0:
        raise MeasurementError("no step after the charge")
    outside = np.nonzero(after & (np.abs(s) > band * step))[0]
    last = outside[-1]
    if last == len(t) - 1:
        raise NotRecovered(f"still {abs(s[-1]) / step:.1%} of its step away from the baseline when the waveform ends")
    return float(t[last + 1] - t_charge)


def tail_residual(t, v, t_charge, after=1e-6):
    """Signed extreme of the tail from `after` past the peak, in percent of the peak."""
    t, v = _check(t, v)
    base = baseline(t, v, t_charge)
    s = v - base
    following = np.nonzero(t >= t_charge)[0]
    if following.size < 3:
        raise MeasurementError("the waveform ends at the charge")
    index = following[np.argmax(np.abs(s[following]))]
    peak = float(s[index])
    if peak == 0:
        raise MeasurementError("no pulse after the charge")
    s = s / np.sign(peak)
    _, peak = _refined_peak(t, s, index)
    start = t[index] + after
    if t[-1] < start + after:
        raise MeasurementError(f"the waveform ends before {after * 1e6:g} us of tail past the peak")
    tail = s[t >= start]
    extreme = float(tail[np.argmax(np.abs(tail))])
    return 100.0 * extreme / peak


def excursion(t, v, t_charge):
    """Largest distance of v from its baseline after the charge."""
    t, v = _check(t, v)
    base = baseline(t, v, t_charge)
    return float(np.max(np.abs(v[t >= t_charge] - base)))


def inl_percent(charges, peaks):
    """Integral nonlinearity in percent of the full-scale peak."""
    charges = np.asarray(charges, dtype=float)
    peaks = np.asarray(peaks, dtype=float)
    if charges.shape != peaks.shape or charges.size < 3:
        raise MeasurementError("INL needs at least three charges, each with one peak")
    if not (np.all(np.isfinite(charges)) and np.all(np.isfinite(peaks))):
        raise MeasurementError("INL input holds nan or inf")
    if len(set(charges.tolist())) != charges.size:
        raise MeasurementError("INL needs distinct charges")
    full_scale = peaks[np.argmax(charges)]
    if full_scale <= 0:
        raise MeasurementError("the full-scale peak is not positive")
    slope, offset = np.polyfit(charges, peaks, 1)
    return float(100.0 * np.max(np.abs(peaks - (slope * charges + offset))) / full_scale)


def enc_electrons(output_rms, peak_per_coulomb):
    """Equivalent noise charge in electrons."""
    if not (output_rms > 0 and np.isfinite(output_rms)):
        raise MeasurementError(f"output noise {output_rms} is not a positive number")
    if not (peak_per_coulomb > 0 and np.isfinite(peak_per_coulomb)):
        raise MeasurementError(f"gain {peak_per_coulomb} is not a positive number")
    return float(output_rms / peak_per_coulomb / ELECTRON_CHARGE)


def rising_edges(t, v, threshold):
    """Times at which v crosses threshold upwards, with 10% hysteresis of the threshold."""
    t, v = _check(t, v)
    low = 0.9 * threshold
    high = 1.1 * threshold
    state = v[0] > threshold
    edges = []
    for time, value in zip(t, v):
        if state and value < low:
            state = False
        elif not state and value > high:
            state = True
            edges.append(float(time))
    return edges


def hit_errors(t, hit, threshold, pulses, window):
    """Count of wrong hits: per pulse the difference from the expected count, plus hits outside every window.

    pulses is a list of (arrival time, expected hits) pairs.
    """
    if not pulses:
        raise MeasurementError("no pulses to judge")
    edges = rising_edges(t, hit, threshold)
    t = np.asarray(t, dtype=float)
    errors = 0
    claimed = set()
    for arrival, expected in pulses:
        if arrival + window > t[-1]:
            raise MeasurementError(f"the waveform ends inside the window of the pulse at {arrival * 1e6:g} us")
        mine = [edge for edge in edges if arrival <= edge < arrival + window]
        claimed.update(mine)
        errors += abs(len(mine) - expected)
    errors += len([edge for edge in edges if edge not in claimed])
    return errors


def loop_gain(tv, ti):
    """Loop gain from a voltage and a current injection (Middlebrook's general feedback theorem)."""
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(freq, gain):
    """Phase margin in degrees and crossover frequency of a negative-feedback loop gain."""
    freq = np.asarray(freq, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freq.shape != gain.shape or freq.size < 3:
        raise MeasurementError("phase margin needs matching frequency and gain arrays")
    if not np.all(np.isfinite(gain)):
        raise MeasurementError("loop gain holds nan or inf")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasurementError(f"loop gain is {magnitude[0]:.3g} at the lowest frequency, not above one")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise MeasurementError("loop gain never falls to one in the sweep")
    k = below[0]
    phase = np.degrees(np.unwrap(np.angle(gain)))
    # interpolate in log frequency and log magnitude
    weight = np.log(magnitude[k - 1]) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
    crossover = float(np.exp(np.log(freq[k - 1]) + weight * (np.log(freq[k]) - np.log(freq[k - 1]))))
    phase_at = phase[k - 1] + weight * (phase[k] - phase[k - 1])
    return float(180.0 + phase_at - 360.0 * np.round(phase[0] / 360.0)), crossover


def settle_time(t, v, t_start, tolerance, final_window):
    """Time after t_start at which v enters and stays within tolerance of its final value.

    The final value is the mean over the last final_window of the run. The run
    must hold v within tolerance for the whole final window, or the signal is
    still moving and no settling time can be given.
    """
    t, v = _check(t, v)
    last = t >= t[-1] - final_window
    if np.count_nonzero(last) < 3:
        raise MeasurementError("too few samples in the final window")
    final = float(np.mean(v[last]))
    if np.max(np.abs(v[last] - final)) > tolerance:
        raise MeasurementError("still moving in the final window")
    outside = np.nonzero((t >= t_start) & (np.abs(v - final) > tolerance))[0]
    if outside.size == 0:
        return 0.0
    return float(t[outside[-1] + 1] - t_start)
