"""The rate bench: the channel under a seeded Poisson train, pulse by pulse against the model.

Run as `python3 -m cairn_shaper.rate` by the sign-off, which sets SIGNOFF_DIR,
SIGNOFF_HEADER and SIGNOFF_NETLIST.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from cairn_shaper import arrivals as train_source
from cairn_shaper import measure, model, modelbench
from cairn_shaper.waveform import WaveformError, column, read_table

ROOT = Path(__file__).resolve().parent.parent
DECK_BODY = ROOT / "benches" / "rate.sp"

# 511 keV in this module, at the top rate the channel claims
CHARGE = 100e-15
RATE = 40e3
SEED = 511

# the train starts after an idle stretch and ends 2 us before the deck's 1 ms run does
TRAIN_START = 10e-6
TRAIN_END = 998e-6
STOP = 1e-3
IDLE_WINDOW = 4e-6

# a pulse's peak is looked for up to the next arrival or this long after its own
PEAK_SPAN = 600e-9

# a pulse with this long to the next arrival and this long from the last must rise by half a single peak
PEAKED_SPAN = 300e-9
CLEAR_SPAN = 1e-6
LEAST_RISE = 0.5

# the spread of the peaks is taken over pulses with this long clear before them and a whole window after
SPREAD_CLEAR = 2e-6


def _checked(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise measure.MeasurementError("time and value arrays differ in shape")
    if t.size < 5:
        raise measure.MeasurementError(f"only {t.size} samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise measure.MeasurementError("waveform holds nan or inf")
    if np.any(np.diff(t) <= 0):
        raise measure.MeasurementError("time is not strictly increasing")
    return t, v


def _checked_arrivals(t, arrivals):
    arrivals = np.asarray(arrivals, dtype=float)
    if arrivals.ndim != 1 or arrivals.size == 0:
        raise measure.MeasurementError("no arrivals")
    if not np.all(np.isfinite(arrivals)):
        raise measure.MeasurementError("arrivals hold nan or inf")
    if np.any(np.diff(arrivals) < 0):
        raise measure.MeasurementError("arrivals are not in order")
    if arrivals[0] <= t[0]:
        raise measure.MeasurementError("the first arrival is not inside the waveform")
    return arrivals


def window_ends(arrivals, span=PEAK_SPAN):
    """End of each pulse's window: the next arrival or `span` after its own, whichever is first."""
    arrivals = np.asarray(arrivals, dtype=float)
    ends = arrivals + span
    ends[:-1] = np.minimum(ends[:-1], arrivals[1:])
    return ends


def pulse_peaks(t, v, arrivals, baseline, span=PEAK_SPAN):
    """Largest excursion of v above `baseline` in each pulse's window, pile-up included.

    A peak inside the window is refined by a parabola through its sample and the
    two beside it; a window cut short by the next arrival ends at that arrival.
    """
    t, v = _checked(t, v)
    arrivals = _checked_arrivals(t, arrivals)
    ends = window_ends(arrivals, span)
    if ends[-1] > t[-1]:
        raise measure.MeasurementError(f"the waveform ends {(ends[-1] - t[-1]) * 1e9:.0f} ns before the last window does")
    s = v - baseline
    peaks = np.empty(arrivals.size)
    for number, (start, end) in enumerate(zip(arrivals, ends)):
        inside = np.nonzero((t > start) & (t < end))[0]
        edges = np.interp([start, end], t, s)
        best = float(edges.max())
        if inside.size:
            index = inside[np.argmax(s[inside])]
            if s[index] > best:
                best = float(s[index])
                if inside[0] < index < inside[-1]:
                    best = max(best, _parabola_top(t[index - 1:index + 2], s[index - 1:index + 2]))
        peaks[number] = best
    return peaks


def _parabola_top(t, s):
    a, b, c = np.polyfit(t - t[1], s, 2)
    if a >= 0:
        return float(s[1])
    shift = -b / (2 * a)
    if not t[0] - t[1] <= shift <= t[2] - t[1]:
        return float(s[1])
    return float(c - b * b / (4 * a))


def levels_before(t, v, arrivals, baseline):
    """Level of v above `baseline` at the last time point up to each arrival.

    The simulator puts a time point on every corner of the source, so that point
    is the arrival itself, before its charge comes in.
    """
    t, v = _checked(t, v)
    arrivals = _checked_arrivals(t, arrivals)
    if arrivals[-1] > t[-1]:
        raise measure.MeasurementError("the waveform ends before the last arrival")
    return v[np.searchsorted(t, arrivals, side="right") - 1] - baseline


def idle_level(t, v, start=TRAIN_START, window=IDLE_WINDOW):
    """Mean of v over the idle stretch before the train."""
    return measure.baseline(t, v, start, window=window)


def largest_difference(measured, modelled):
    """Index and signed value (measured minus modelled) of the largest difference by magnitude."""
    measured = np.asarray(measured, dtype=float)
    modelled = np.asarray(modelled, dtype=float)
    if measured.shape != modelled.shape or measured.ndim != 1 or measured.size == 0:
        raise measure.MeasurementError("the two sets of pulses differ in number")
    difference = measured - modelled
    if not np.all(np.isfinite(difference)):
        raise measure.MeasurementError("a pulse figure is nan or inf")
    index = int(np.argmax(np.abs(difference)))
    return index, float(difference[index])


def peaked_pulses(arrivals, peaks, levels, single_peak, after=PEAKED_SPAN, before=CLEAR_SPAN, least=LEAST_RISE):
    """Pulses with room to peak, and how many of them rise by `least` x `single_peak`.

    A pulse has room when the next one comes at least `after` later and the one
    before at least `before` earlier. A pulse on the falling edge of a recent one,
    or cut short by the next, need not rise that far, so it is not counted.
    """
    arrivals = np.asarray(arrivals, dtype=float)
    rises = np.asarray(peaks, dtype=float) - np.asarray(levels, dtype=float)
    if rises.shape != arrivals.shape:
        raise measure.MeasurementError("peaks, levels and arrivals differ in number")
    if not single_peak > 0:
        raise measure.MeasurementError(f"single pulse peak {single_peak} is not positive")
    gaps = np.diff(arrivals)
    room = (np.append(gaps, np.inf) >= after) & (np.insert(gaps, 0, np.inf) >= before)
    expected = int(np.count_nonzero(room))
    found = int(np.count_nonzero(room & (rises >= least * single_peak)))
    return expected, found


def clean_pulses(arrivals, before=SPREAD_CLEAR, after=PEAK_SPAN):
    """Pulses with `before` clear ahead of them and `after` to the next arrival."""
    arrivals = np.asarray(arrivals, dtype=float)
    if arrivals.ndim != 1 or arrivals.size == 0 or not np.all(np.isfinite(arrivals)):
        raise measure.MeasurementError("no arrivals")
    if np.any(np.diff(arrivals) < 0):
        raise measure.MeasurementError("arrivals are not in order")
    gaps = np.diff(arrivals)
    return (np.insert(gaps, 0, np.inf) >= before) & (np.append(gaps, np.inf) >= after)


def spread_pct(peaks):
    """Standard deviation of the peaks over their mean, in percent."""
    peaks = np.asarray(peaks, dtype=float)
    if peaks.ndim != 1 or peaks.size < 3:
        raise measure.MeasurementError(f"{peaks.size} peaks are too few for a spread")
    if not np.all(np.isfinite(peaks)) or np.mean(peaks) <= 0:
        raise measure.MeasurementError("peaks are not finite and positive")
    return float(100.0 * np.std(peaks, ddof=1) / np.mean(peaks))


class RateError(RuntimeError):
    """The rate bench cannot give its figures."""


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise RateError(f"{name} is not set")
    return value


def _existing(path):
    path = Path(path)
    if not path.is_file():
        raise RateError(f"{path}: no such file")
    return path


def run(folder, header, netlist):
    """Simulate the train on the transistors, feed the model the same arrivals and return the figures."""
    folder = Path(folder)
    header = _existing(header)
    netlist = _existing(netlist)
    deck_body = _existing(DECK_BODY).read_text().splitlines()

    # the train, run beside the model's block runs on the same netlist
    times = train_source.poisson_arrivals(RATE, TRAIN_END - TRAIN_START, SEED, start_s=TRAIN_START)
    if times.size < 2:
        raise RateError(f"seed {SEED} gives only {times.size} arrivals")
    charges = np.full(times.size, CHARGE)
    np.savetxt(folder / "rate_arrivals.txt", times, header="arrival_s", comments="")
    source = train_source.pwl_source("itrain", "IN", "0", times, charges)
    train = modelbench.BlockRun("rate", lambda: modelbench.channel_deck(source + deck_body[1:], header, netlist,
                                                                          title=deck_body[0]))
    parameters = modelbench.build_parameters(folder, header, netlist, extra=[train])
    channel = model.Channel.from_file(parameters)
    return compare(folder, channel, times)


def compare(folder, channel, times):
    """Figures of the run in `folder` against the model fed the same arrival times."""
    folder = Path(folder)
    times = np.asarray(times, dtype=float)
    charges = np.full(times.size, CHARGE)
    table = read_table(folder / "rate.txt")
    t = column(table, "time")
    shout = column(table, "v(shout)")
    csa = column(table, "v(xdut.csaout)")
    if t[-1] < STOP * (1 - 1e-6):
        raise RateError(f"the run ends at {t[-1] * 1e6:.1f} us, before {STOP * 1e6:g} us")

    # transistors: peaks and levels against the idle stretch
    shout_idle = idle_level(t, shout)
    csa_idle = idle_level(t, csa)
    peaks = pulse_peaks(t, shout, times, shout_idle)
    levels = levels_before(t, shout, times, shout_idle)
    csa_levels = levels_before(t, csa, times, csa_idle)
    csa_top = float(np.max(csa[t >= times[0]]) - csa_idle)

    # model: the same arrivals on the same time points; like the fixture's t_charge, an
    # arrival is where the source starts, and the model puts the charge's centroid after it
    single_peak = channel.peak(CHARGE)[0]
    shaped = channel.train(t, times, charges)
    model_peaks = pulse_peaks(t, shaped, times, 0.0)
    model_levels = levels_before(t, shaped, times, 0.0)
    model_csa_levels = np.asarray(channel.csa_levels(times, charges), dtype=float)
    model_csa_top = float(np.max(model_csa_levels + charges * channel.csa_step_gain))
    top_swing = channel.top_swing

    # one row a pulse, for reading the worst cases against the waveform
    rows = np.column_stack([np.arange(times.size), times * 1e6, peaks * 1e3, model_peaks * 1e3,
                            levels * 1e3, model_levels * 1e3, csa_levels * 1e3, model_csa_levels * 1e3])
    np.savetxt(folder / "rate_pulses.txt", rows, fmt="%.6g",
               header="pulse arrival_us peak_mv model_peak_mv level_mv model_level_mv csa_level_mv model_csa_level_mv",
               comments="")

    expected, found = peaked_pulses(times, peaks, levels, single_peak)
    if found < expected:
        raise RateError(f"{found} of {expected} pulses with room to peak reach half of the {single_peak * 1e3:.0f} mV single peak")

    peak_index, peak_difference = largest_difference(peaks, model_peaks)

    # The first pulse comes out of the settled idle state, so its difference is the model's
    # own error on one pulse; the rest of each difference is what the train adds.
    isolated = peaks[0] - model_peaks[0]
    train_index, train_difference = largest_difference(peaks - isolated, model_peaks)
    level_index, level_difference = largest_difference(levels, model_levels)
    csa_index, csa_difference = largest_difference(csa_levels, model_csa_levels)

    # the peaks' spread over clean pulses, where the gain follows the CSA level alone
    clean = clean_pulses(times)
    spread = spread_pct(peaks[clean])
    model_spread = spread_pct(model_peaks[clean])

    gaps = np.diff(times)
    figures = {
        "peak_difference_pct": 100.0 * abs(peak_difference) / single_peak,
        "peak_difference_signed_pct": 100.0 * peak_difference / single_peak,
        "peak_difference_pulse": peak_index,
        "isolated_peak_difference_pct": 100.0 * isolated / single_peak,
        "train_peak_difference_pct": 100.0 * abs(train_difference) / single_peak,
        "train_peak_difference_pulse": train_index,
        "baseline_difference_mv": 1e3 * abs(level_difference),
        "baseline_difference_pulse": level_index,
        "level_difference_pct": 100.0 * abs(level_difference) / single_peak,
        "level_difference_signed_pct": 100.0 * level_difference / single_peak,
        "clean_pulses": int(np.count_nonzero(clean)),
        "spread_pct": spread,
        "model_spread_pct": model_spread,
        "spread_difference_pct": abs(spread - model_spread),
        "model_gain_spread_pct": 100.0 * channel.gain_spread(RATE, CHARGE),
        "pulses": times.size,
        "peaked_pulses": found,
        "piled_pulses": int(np.count_nonzero(gaps < PEAK_SPAN)),
        "rate_khz": 1e-3 * (times.size - 1) / (times[-1] - times[0]),
        "single_peak_mv": 1e3 * single_peak,
        "peak_max_mv": 1e3 * float(peaks.max()),
        "baseline_mean_mv": 1e3 * float(levels.mean()),
        "model_baseline_mean_mv": 1e3 * float(model_levels.mean()),
        "csa_level_max_mv": 1e3 * float(csa_levels.max()),
        "model_csa_level_max_mv": 1e3 * float(model_csa_levels.max()),
        "csa_level_difference_mv": 1e3 * abs(csa_difference),
        "csa_level_difference_pulse": csa_index,
        "csa_top_mv": 1e3 * csa_top,
        "csa_top_margin_mv": 1e3 * (top_swing - csa_top),
        "model_csa_top_mv": 1e3 * model_csa_top,
        "model_csa_top_margin_mv": 1e3 * (top_swing - model_csa_top),
        "top_swing_mv": 1e3 * top_swing,
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise RateError(f"{name} is {value}")
    return figures


def main():
    try:
        figures = run(_environment("SIGNOFF_DIR"), _environment("SIGNOFF_HEADER"), _environment("SIGNOFF_NETLIST"))
    except (RateError, OSError, WaveformError, measure.MeasurementError, train_source.ArrivalError,
            model.ModelError, modelbench.SimulationError) as error:
        print(f"rate: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
