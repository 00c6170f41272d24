"""Seeded Poisson arrivals of detector charge, and their current source for ngspice."""

import math

import numpy as np

# the fixture's charge pulse: a trapezoid of 0.5 ns edges and a 1.5 ns top, 2 ns wide at half height
RISE = 0.5e-9
TOP = 1.5e-9


class ArrivalError(ValueError):
    """A train cannot be made from the given rate, span, seed or charges."""


def poisson_arrivals(rate_hz, duration_s, seed, start_s=0.0):
    """Arrival times of a Poisson train of the given mean rate in [start_s, start_s + duration_s).

    No minimum spacing is kept, so pulses may overlap as they do on the detector.
    """
    for name, value in (("rate", rate_hz), ("duration", duration_s), ("start", start_s)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ArrivalError(f"{name} {value!r} is not a finite number")
    if rate_hz <= 0:
        raise ArrivalError(f"rate {rate_hz} Hz is not positive")
    if duration_s <= 0:
        raise ArrivalError(f"duration {duration_s} s is not positive")
    if start_s < 0:
        raise ArrivalError(f"start {start_s} s is negative")
    if isinstance(seed, bool) or not isinstance(seed, int):
        raise ArrivalError(f"seed {seed!r} is not an integer")

    generator = np.random.default_rng(seed)
    times = []
    elapsed = generator.exponential(1.0 / rate_hz)
    while elapsed < duration_s:
        times.append(start_s + elapsed)
        elapsed += generator.exponential(1.0 / rate_hz)
    return np.array(times)


def _charges(arrivals, charges):
    arrivals = np.asarray(arrivals, dtype=float)
    if arrivals.ndim != 1 or arrivals.size == 0:
        raise ArrivalError("no arrivals")
    if not np.all(np.isfinite(arrivals)) or np.any(arrivals < 0):
        raise ArrivalError("arrival times must be finite and not negative")
    if np.any(np.diff(arrivals) < 0):
        raise ArrivalError("arrival times are not in order")
    charges = np.broadcast_to(np.asarray(charges, dtype=float), arrivals.shape).copy()
    if not np.all(np.isfinite(charges)) or np.any(charges <= 0):
        raise ArrivalError("charges must be finite and positive")
    return arrivals, charges


def current_points(arrivals, charges):
    """Corner points (time, current) of the summed trapezoids, one of area `charge` at each arrival.

    Overlapping trapezoids add, and corners that fall on the same instant are merged,
    so the times are strictly increasing.
    """
    arrivals, charges = _charges(arrivals, charges)
    corners = np.concatenate([arrivals, arrivals + RISE, arrivals + RISE + TOP, arrivals + 2 * RISE + TOP])
    times = np.unique(np.concatenate([[0.0], corners]))
    currents = np.zeros_like(times)
    for arrival, charge in zip(arrivals, charges):
        height = charge / (RISE + TOP)
        currents += np.interp(times, arrival + np.array([0, RISE, RISE + TOP, 2 * RISE + TOP]),
                              [0, height, height, 0], left=0, right=0)
    return times, currents


def pwl_source(name, plus, minus, arrivals, charges):
    """SPICE lines of a PWL current source from `plus` to `minus` carrying the train."""
    times, currents = current_points(arrivals, charges)
    lines = [f"{name} {plus} {minus} pwl("]
    for time, current in zip(times, currents):
        lines.append(f"+ {time:.12e} {current:.9e}")
    lines.append("+ )")
    return lines
