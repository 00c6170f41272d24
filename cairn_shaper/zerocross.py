"""Figures of the zero-crossing timing output TOUT.

The comparator's input is SHOUT less its R_l C_l copy (the difference, D). A pulse's
crossing is the first time D falls through zero after its maximum, and its slope is
D's slope there. TOUT's delay is taken from that crossing to TOUT's rising edge.
Walk from a low to a high charge is the low charge's TOUT time less the high
charge's, both taken from their own charge, and splits into three terms:

* crossing: the same difference of the crossings themselves;
* offset: the preamplifier's input offset (its idle output over its gain), crossed at a
  different time on each slope;
* delay: what is left, the comparator's own delay on each ramp.
"""

from dataclasses import dataclass

import numpy as np

from cairn_shaper.measure import MeasurementError, _check, rising_edges

# a TOUT edge belongs to a crossing if it comes within this time after it
AT_CROSSING = 100e-9

# expected TOUT edges of a pulse
NONE, ONE, AT_MOST_ONE = 0, 1, 2


@dataclass
class Crossing:
    time: float
    slope: float


def crossing(t, difference, start, stop, fit=2e-9, points=5, reach=50e-9):
    """First downward zero of the difference after its maximum in [start, stop), with its slope.

    The slope is that of a parabola through the samples within fit of the zero, or through
    the points nearest samples where the simulator stepped more coarsely (none farther than reach).
    """
    t, difference = _check(t, difference)
    inside = np.nonzero((t >= start) & (t < stop))[0]
    if inside.size < 5:
        raise MeasurementError(f"fewer than five samples from {start * 1e6:g} to {stop * 1e6:g} us")
    top = inside[np.argmax(difference[inside])]
    if difference[top] <= 0:
        raise MeasurementError(f"the difference never rises above zero after {start * 1e6:g} us")
    after = inside[inside >= top]
    below = after[difference[after] < 0]
    if below.size == 0:
        raise MeasurementError(f"the difference does not fall through zero before {stop * 1e6:g} us")
    k = below[0]
    time = t[k - 1] + difference[k - 1] / (difference[k - 1] - difference[k]) * (t[k] - t[k - 1])
    near = np.nonzero((t >= time - fit) & (t <= time + fit))[0]
    if near.size < points:
        near = np.sort(np.argsort(np.abs(t - time))[:points])
        if np.max(np.abs(t[near] - time)) > reach:
            raise MeasurementError("too few samples around the crossing for its slope")
    slope = np.polyfit(t[near] - time, difference[near], 2)[1]
    if slope >= 0:
        raise MeasurementError(f"the difference rises through its crossing at {time * 1e6:.4f} us")
    return Crossing(float(time), float(slope))


def preamp_gain(t, difference, output, zero, lags=np.arange(0, 80.5e-9, 0.5e-9), span=150e-9, limit=0.15):
    """Gain, lag and intercept of the preamplifier from one pulse around its crossing.

    output is the preamplifier's differential output, taken positive where the
    difference is. Near the crossing the preamplifier is nearly linear, output(t) =
    gain x (difference(t - lag) - intercept), and the lag that fits best is kept.
    The intercept is not the offset: the output is a filtered, not a delayed, copy.
    """
    t, difference = _check(t, difference)
    _, output = _check(t, output)
    window = (t >= zero - span) & (t <= zero + span) & (np.abs(output) < limit)
    if np.count_nonzero(window) < 10:
        raise MeasurementError("too few linear samples of the preamplifier around the crossing")
    best = None
    for lag in lags:
        delayed = np.interp(t[window] - lag, t, difference)
        gain, intercept = np.polyfit(delayed, output[window], 1)
        residual = float(np.sum((output[window] - gain * delayed - intercept) ** 2))
        if best is None or residual < best[0]:
            best = (residual, float(gain), float(intercept), float(lag))
    _, gain, intercept, lag = best
    if gain <= 0:
        raise MeasurementError(f"preamplifier gain {gain:.3g} is not positive")
    return gain, lag, -intercept / gain


def preamp_offset(t, output, gain, before, window=1e-6):
    """Input offset of the preamplifier from its idle output over the window before a pulse."""
    t, output = _check(t, output)
    if not (gain > 0 and np.isfinite(gain)):
        raise MeasurementError(f"preamplifier gain {gain} is not a positive number")
    inside = (t >= before - window) & (t < before)
    if np.count_nonzero(inside) < 3:
        raise MeasurementError("too few idle samples before the pulse")
    idle = float(np.trapezoid(output[inside], t[inside]) / (t[inside][-1] - t[inside][0]))
    return -idle / gain


def walk_terms(low, high, offset):
    """Walk and its terms in seconds; low and high are (arrival, Crossing, TOUT edge)."""
    (low_arrival, low_crossing, low_edge), (high_arrival, high_crossing, high_edge) = low, high
    walk = (low_edge - low_arrival) - (high_edge - high_arrival)
    crossing_term = (low_crossing.time - low_arrival) - (high_crossing.time - high_arrival)
    # the comparator balances where D equals the offset, -offset / |slope| after the zero
    offset_term = offset / low_crossing.slope - offset / high_crossing.slope
    return {
        "walk": walk,
        "crossing": crossing_term,
        "offset": offset_term,
        "delay": walk - crossing_term - offset_term,
    }


def tout_errors(t, tout, threshold, pulses, crossings, hit_rises, end):
    """Wrong TOUT edges over a run of pulses.

    pulses holds (arrival, expected) pairs in time order, crossings each pulse's
    Crossing (or None where none is expected), hit_rises the times at which HIT rose.
    A pulse owns the edges from its arrival to the next arrival (or end). An edge
    counts as right only once, within AT_CROSSING after its pulse's crossing, and,
    for a pulse at the discriminator's firing point, only when HIT rose before that
    crossing. Edges before the first arrival count as wrong.
    """
    if not pulses:
        raise MeasurementError("no pulses to judge")
    if len(crossings) != len(pulses):
        raise MeasurementError("one crossing entry is needed for each pulse")
    edges = rising_edges(t, tout, threshold)
    errors = len([edge for edge in edges if edge < pulses[0][0]])
    for index, (arrival, expected) in enumerate(pulses):
        stop = pulses[index + 1][0] if index + 1 < len(pulses) else end
        mine = [edge for edge in edges if arrival <= edge < stop]
        if expected == NONE:
            errors += len(mine)
            continue
        if expected not in (ONE, AT_MOST_ONE):
            raise MeasurementError(f"unknown expectation {expected} for the pulse at {arrival * 1e6:g} us")
        zero = crossings[index]
        if zero is None:
            if expected == ONE:
                raise MeasurementError(f"the pulse at {arrival * 1e6:g} us has no crossing")
            errors += len(mine)
            continue
        armed = any(arrival <= rise < zero.time for rise in hit_rises)
        right = [edge for edge in mine if zero.time <= edge <= zero.time + AT_CROSSING]
        if expected == AT_MOST_ONE and not armed:
            right = []
        good = min(len(right), 1)
        errors += len(mine) - good
        if expected == ONE and good == 0:
            errors += 1
    return errors


def mean_power(t, current, supply, idle_window, pulse_window, rate):
    """Idle power and the mean power of a pulse train at rate, from one pulse's extra energy."""
    t, current = _check(t, current)
    _, supply = _check(t, supply)
    power = current * supply

    def integral(window):
        inside = (t >= window[0]) & (t <= window[1])
        if np.count_nonzero(inside) < 3:
            raise MeasurementError(f"too few samples from {window[0] * 1e6:g} to {window[1] * 1e6:g} us")
        return float(np.trapezoid(power[inside], t[inside])), float(t[inside][-1] - t[inside][0])

    idle_energy, idle_time = integral(idle_window)
    idle = idle_energy / idle_time
    pulse_energy, pulse_time = integral(pulse_window)
    extra = pulse_energy - idle * pulse_time
    if rate * pulse_time >= 1:
        raise MeasurementError("the pulse window is longer than the train's period")
    return idle, idle + rate * extra
