"""The channel as its equations, with parameters from the model bench's block runs.

The chain is linear from the detector current to SHOUT: the CSA's transimpedance, then
stage A (pole-zero network into the transimpedance stage) and stage B, each a sum of
poles and residues fitted to an AC run with its real source and load. The CSA's own
level follows the feedback unit's current law, which the rate terms need.
"""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cairn_shaper import measure

ELECTRON_CHARGE = 1.602176634e-19
FWHM_PER_SIGMA = 2.0 * math.sqrt(2.0 * math.log(2.0))

# fixture's charge pulse: 0.5 ns edges and 1.5 ns flat, taken as a 2 ns rectangle
CHARGE_WIDTH = 2e-9
CHARGE_CENTROID = 1.25e-9

# APD and crystal at 511 keV (see doc/blocks/model.md for the sources)
PRIMARY_PAIRS_511 = 2000.0
EXCESS_NOISE_FACTOR = 3.4
CHARGE_511 = 100e-15

# pile-up inspection: pulses closer than this are rejected, not measured
RESOLVING_TIME = 1e-6

# the model's own Poisson train for the spread of the gain over the CSA levels
SPREAD_PULSES = 4000
SPREAD_SEED = 511

STAGES = ("network", "stage_a", "stage_b")


class ModelError(ValueError):
    """A parameter file is missing or garbled, or a figure can't be made from it."""


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"{where}: not a number ({value!r})")
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"{where}: not finite")
    return value


def _complex_list(value, where):
    if not isinstance(value, list) or not value:
        raise ModelError(f"{where}: not a list of [real, imaginary] pairs")
    out = []
    for index, pair in enumerate(value):
        if not isinstance(pair, list) or len(pair) != 2:
            raise ModelError(f"{where}[{index}]: not a [real, imaginary] pair")
        out.append(complex(_number(pair[0], where), _number(pair[1], where)))
    return np.array(out)


def _get(mapping, key, where):
    if not isinstance(mapping, dict) or key not in mapping:
        raise ModelError(f"{where}: no '{key}'")
    return mapping[key]


@dataclass
class Stage:
    """A transfer as direct term plus poles and residues (complex pairs both listed)."""

    poles: np.ndarray
    residues: np.ndarray
    direct: float = 0.0

    def __call__(self, s):
        s = np.asarray(s, dtype=complex)
        value = np.full(s.shape, self.direct, dtype=complex)
        for pole, residue in zip(self.poles, self.residues):
            value = value + residue / (s - pole)
        return value

    def to_json(self):
        return {"poles": [[p.real, p.imag] for p in self.poles],
                "residues": [[r.real, r.imag] for r in self.residues],
                "direct": float(self.direct)}

    @classmethod
    def from_json(cls, data, where):
        poles = _complex_list(_get(data, "poles", where), f"{where}.poles")
        residues = _complex_list(_get(data, "residues", where), f"{where}.residues")
        if len(poles) != len(residues):
            raise ModelError(f"{where}: {len(poles)} poles against {len(residues)} residues")
        if np.any(poles.real >= 0):
            raise ModelError(f"{where}: a pole is not in the left half-plane")
        return cls(poles, residues, _number(_get(data, "direct", where), f"{where}.direct"))


def load_parameters(path):
    """Read a parameter file that the model bench wrote, and check every key."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no parameter file")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise ModelError(f"{path}: not a readable parameter file ({error})") from None
    Channel(data)
    return data


def _rectangle_response(pole, t, width):
    """Response of 1/(s - pole) to a unit-area rectangle of the given width, from t = 0."""
    t = np.asarray(t, dtype=float)
    out = np.zeros(t.shape, dtype=complex)
    rising = (t > 0) & (t < width)
    after = t >= width
    out[rising] = (np.exp(pole * t[rising]) - 1.0) / (pole * width)
    out[after] = np.exp(pole * t[after]) * (1.0 - np.exp(-pole * width)) / (pole * width)
    return out


class Channel:
    """Shaped pulse, noise and rate figures of one corner's block runs."""

    def __init__(self, parameters):
        if not isinstance(parameters, dict):
            raise ModelError("parameters: not a table")
        self.parameters = parameters
        self.stages = {name: Stage.from_json(_get(parameters, name, "parameters"), name) for name in STAGES}
        self.csa = Stage.from_json(_get(parameters, "csa", "parameters"), "csa")
        unit = _get(parameters, "unit", "parameters")
        self.r0 = _number(_get(unit, "r0_ohm", "unit"), "unit.r0_ohm")
        self.isat = _number(_get(unit, "isat_a", "unit"), "unit.isat_a")
        self.unit_sigma = _number(_get(unit, "sigma_pct", "unit"), "unit.sigma_pct") / 100.0
        self.replica_units = _number(_get(unit, "replica_units", "unit"), "unit.replica_units")
        self.leakage = _number(_get(parameters, "leakage_a", "parameters"), "leakage_a")
        self.top_swing = _number(_get(parameters, "top_swing_v", "parameters"), "top_swing_v")
        self.rail = _number(_get(parameters, "csa_rail_v", "parameters"), "csa_rail_v")
        if self.rail < self.top_swing:
            raise ModelError("csa_rail_v: below the top swing")
        noise = _get(parameters, "noise", "parameters")
        self.noise_capacitance = np.array([_number(c, "noise.capacitance_f") for c in _get(noise, "capacitance_f", "noise")])
        self.noise_terms = {}
        for term in ("parallel_flicker", "parallel_white", "series_flicker", "series_white"):
            values = _get(noise, term, "noise")
            if not isinstance(values, list) or len(values) != len(self.noise_capacitance):
                raise ModelError(f"noise.{term}: needs one value for each capacitance")
            self.noise_terms[term] = np.array([_number(v, f"noise.{term}") for v in values])
        if len(self.noise_capacitance) < 3:
            raise ModelError("noise: needs at least three detector capacitances")
        for name in ("r0", "isat", "top_swing"):
            if getattr(self, name) <= 0:
                raise ModelError(f"{name}: must be positive")
        if self.isat <= self.leakage:
            raise ModelError("unit.isat_a: not above the leakage, so the CSA latches at any rate")
        self._poles, self._residues = _chain_expansion(self.stages)
        self._unit_peak, self._peaking = self._find_peak()
        frontend = _get(parameters, "frontend", "parameters")
        charges, gains = _gain_table(frontend, "frontend")
        steps = [_number(k, "frontend.csa_step_v_per_c") for k in _get(frontend, "csa_step_v_per_c", "frontend")]
        if len(steps) != len(charges) or min(steps) <= 0:
            raise ModelError("frontend.csa_step_v_per_c: needs a positive step for each charge")
        # the largest run's step has the least decay in its rise, since its units are saturated
        self.csa_step_gain = max(steps)
        # the small-signal limit of the block run is the intercept of a quadratic in charge
        self._frontend = np.polyfit(charges * 1e15, gains / gains[0], min(2, len(charges) - 1))
        self._frontend = self._frontend / self._frontend[-1]
        self._frontend_range = charges[-1]
        self._read_pileup(_get(parameters, "pileup", "parameters"))
        self._decay = None
        self._rise = None

    def _read_pileup(self, data):
        step = _number(_get(data, "time_step_s", "pileup"), "pileup.time_step_s")
        charges = np.array([_number(q, "pileup.charge_c") for q in _get(data, "charge_c", "pileup")])
        shapes = _get(data, "shape", "pileup")
        if step <= 0 or len(charges) < 1 or np.any(charges <= 0) or np.any(np.diff(charges) <= 0):
            raise ModelError("pileup: needs a positive time step and rising positive charges")
        if not isinstance(shapes, list) or len(shapes) != len(charges):
            raise ModelError("pileup.shape: needs one pulse for each charge")
        table = []
        for index, shape in enumerate(shapes):
            if not isinstance(shape, list) or len(shape) < 100:
                raise ModelError(f"pileup.shape[{index}]: not a sampled pulse")
            table.append([_number(v, f"pileup.shape[{index}]") for v in shape])
        table = np.array(table)
        if table.shape[1] != len(table[0]) or abs(float(np.max(table[0])) - 1.0) > 1e-6:
            raise ModelError("pileup.shape: pulses must have one length and a peak of 1")
        self._form_grid = np.arange(table.shape[1]) * step
        idle = self.shape(self._form_grid) / self._unit_peak
        self._form_charges = np.concatenate([[0.0], charges])
        self._forms = np.vstack([idle, table])
        levels = np.array([_number(v, "pileup.level_v") for v in _get(data, "level_v", "pileup")])
        ratios = np.array([_number(r, "pileup.gain_ratio") for r in _get(data, "gain_ratio", "pileup")])
        if len(levels) < 2 or len(levels) != len(ratios) or levels[0] <= 0 or np.any(np.diff(levels) <= 0) or np.any(ratios <= 0):
            raise ModelError("pileup: needs rising positive CSA levels with a positive gain ratio each")
        self._levels = np.concatenate([[0.0], levels])
        self._ratios = np.concatenate([[1.0], ratios])

        # a pulse on a raised CSA falls faster than one from idle: the level runs' forms, kept
        # as their change against the form from idle at the runs' own charge
        level_charge = _number(_get(data, "level_charge_c", "pileup"), "pileup.level_charge_c")
        matches = np.nonzero(np.abs(charges - level_charge) <= 1e-6 * level_charge)[0]
        if len(matches) != 1:
            raise ModelError("pileup.level_charge_c: no pulse from idle at that charge")
        level_shapes = _get(data, "level_shape", "pileup")
        if not isinstance(level_shapes, list) or len(level_shapes) != len(levels):
            raise ModelError("pileup.level_shape: needs one pulse for each CSA level")
        changes = []
        for index, shape in enumerate(level_shapes):
            if not isinstance(shape, list) or len(shape) < 100 or len(shape) > table.shape[1]:
                raise ModelError(f"pileup.level_shape[{index}]: not a sampled pulse within the forms' span")
            values = np.array([_number(v, f"pileup.level_shape[{index}]") for v in shape])
            if abs(float(np.max(values)) - 1.0) > 1e-6 or len(shape) != len(level_shapes[0]):
                raise ModelError("pileup.level_shape: pulses must have one length and a peak of 1")
            changes.append(values - table[matches[0], :len(values)])
        self._level_changes = np.vstack([np.zeros(len(level_shapes[0]))] + changes)

        # a pulse on an earlier one's falling edge gains more than its CSA level gives
        gap = _number(_get(data, "level_gap_s", "pileup"), "pileup.level_gap_s")
        piled = _get(data, "piled", "pileup")
        if not isinstance(piled, list) or not piled:
            raise ModelError("pileup.piled: needs at least one pair on a falling edge")
        delays, extras = [], []
        for index, pair in enumerate(sorted(piled, key=lambda pair: _get(pair, "delay_s", "pileup.piled"))):
            where = f"pileup.piled[{index}]"
            delays.append(_number(_get(pair, "delay_s", where), f"{where}.delay_s"))
            level = _number(_get(pair, "csa_level_v", where), f"{where}.csa_level_v")
            extras.append(_number(_get(pair, "gain_ratio", where), f"{where}.gain_ratio") / float(self.level_gain(level)))
        if delays[0] <= 0 or delays[-1] >= gap or np.any(np.diff(delays) <= 0) or min(extras) <= 0:
            raise ModelError("pileup.piled: needs rising delays inside the level gap, with positive gains")
        self._recent = (np.array(delays + [gap]), np.array(extras + [1.0]))

    @classmethod
    def from_file(cls, path):
        return cls(load_parameters(path))

    # chain

    def transfer(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        value = np.ones(s.shape, dtype=complex)
        for stage in self.stages.values():
            value = value * stage(s)
        return value

    def frontend_factor(self, charge):
        """The front end's large-signal charge gain into the network, relative to its small-signal limit."""
        if charge > 1.5 * self._frontend_range:
            raise ModelError(f"{charge:g} C is far beyond the front end's block runs")
        return float(np.polyval(self._frontend, charge * 1e15))

    def level_gain(self, level):
        """Gain of a pulse on a CSA level above idle, against the same pulse from idle.

        Straight lines between the two-pulse block runs; below idle it is 1, and above the
        highest run the last ratio holds.
        """
        return np.interp(level, self._levels, self._ratios)

    def recent_gain(self, gap):
        """Further gain of a pulse that arrives `gap` after the one before, beyond what its CSA
        level gives: straight lines between the piled pairs of the block runs, 1 from the level
        runs' shortest gap on, and the shortest pair's value below it."""
        delays, extras = self._recent
        return np.interp(gap, delays, extras)

    def amplitude(self, charge, level=0.0, gap=math.inf):
        """Shaped peak: the small-signal gain times the charge that the front end passes,
        times the gain at the CSA level where the pulse arrives and after a recent pulse."""
        if charge < 0:
            raise ModelError("charge must not be negative")
        return (self._unit_peak * charge * self.frontend_factor(charge) * float(self.level_gain(level))
                * float(self.recent_gain(gap)))

    def shape(self, t):
        """Small-signal SHOUT response at idle per unit charge arriving at t = 0."""
        return _expansion_pulse(self._poles, self._residues, t)

    def level_change(self, t, level):
        """Change of the unit-peak form of a pulse that arrives at a CSA level above idle, from
        the level runs, with straight lines between levels; nothing at idle or past the runs'
        span, and the highest run's change above it."""
        t = np.asarray(t, dtype=float)
        out = np.zeros(t.shape)
        if level <= 0:
            return out
        index = min(int(np.searchsorted(self._levels, level, side="right")), len(self._levels) - 1)
        weight = 1.0
        if level < self._levels[-1]:
            weight = (level - self._levels[index - 1]) / (self._levels[index] - self._levels[index - 1])
        change = (1.0 - weight) * self._level_changes[index - 1] + weight * self._level_changes[index]
        grid = self._form_grid[:len(change)]
        inside = (t >= 0) & (t <= grid[-1])
        out[inside] = np.interp(t[inside], grid, change)
        return out

    def form(self, t, charge, level=0.0):
        """Pulse of unit peak at a charge: the Y-free block runs' pulses, and the idle
        small-signal chain at no charge, with straight lines between them in charge.
        Past the runs' span the small-signal tail takes over. On a raised CSA the level
        runs' change of the form is added."""
        t = np.asarray(t, dtype=float)
        charges = self._form_charges
        index = min(int(np.searchsorted(charges, charge, side="right")), len(charges) - 1)
        weight = 1.0
        if charge < charges[-1]:
            weight = (charge - charges[index - 1]) / (charges[index] - charges[index - 1])
        table = (1.0 - weight) * self._forms[index - 1] + weight * self._forms[index]
        out = np.zeros(t.shape)
        end = self._form_grid[-1]
        inside = (t >= 0) & (t <= end)
        out[inside] = np.interp(t[inside], self._form_grid, table)
        after = t > end
        out[after] = self.shape(t[after]) / self._unit_peak
        return out + self.level_change(t, level)

    def pulse(self, t, charge):
        """SHOUT less its idle level for a charge arriving at t = 0 from idle."""
        if charge == 0:
            return np.zeros(np.shape(t))
        return self.amplitude(charge) * self.form(t, charge)

    def _find_peak(self):
        t = np.arange(0.0, 5e-6, 1e-9)
        v = self.shape(t)
        index = int(np.argmax(v))
        if index == 0 or index == len(t) - 1 or v[index] <= 0:
            raise ModelError("the modelled pulse has no positive peak within 5 us")
        fine = np.linspace(t[index - 1], t[index + 1], 201)
        values = self.shape(fine)
        best = int(np.argmax(values))
        return float(values[best]), float(fine[best] - CHARGE_CENTROID)

    def peak(self, charge):
        return self.amplitude(charge), self._peaking

    @property
    def gain(self):
        """Small-signal shaped peak per charge at idle, V/C."""
        return self._unit_peak

    # CSA and pole-zero figures

    def csa_response(self, t):
        """CSA output above idle per unit charge, from the CSA stage alone."""
        stage = self.csa
        value = np.zeros(np.shape(t), dtype=complex)
        start = CHARGE_CENTROID - CHARGE_WIDTH / 2
        for pole, residue in zip(stage.poles, stage.residues):
            value = value + residue * _rectangle_response(pole, np.asarray(t, dtype=float) - start, CHARGE_WIDTH)
        return value.real

    def _csa_figures(self):
        t = np.arange(0.0, 20e-6, 1e-9)
        v = self.csa_response(t)
        index = int(np.argmax(v))
        top = float(v[index])
        if top <= 0 or index == len(t) - 1:
            raise ModelError("the CSA response has no positive peak within 20 us")
        low = t[np.argmax(v >= 0.1 * top)]
        high = t[np.argmax(v >= 0.9 * top)]
        fallen = np.nonzero(v[index:] <= top / math.e)[0]
        if len(fallen) == 0:
            raise ModelError("the CSA response does not decay to 1/e within 20 us")
        return top, float(high - low), float(t[index + fallen[0]] - t[index])

    @property
    def charge_gain(self):
        """CSA output peak per charge, V/C (its decay during the rise included)."""
        return self._csa_figures()[0]

    @property
    def csa_rise_time(self):
        """10 to 90 % rise of the CSA output after a charge."""
        return self._csa_figures()[1]

    @property
    def feedback_time_constant(self):
        """Time from the CSA peak until it has fallen to 1/e of it."""
        return self._csa_figures()[2]

    @property
    def pz_residual_pct(self):
        """Signed extreme of the shaped tail from 1 us after the peak, in % of peak."""
        t = np.arange(-1e-6, 30e-6, 2e-9)
        return float(measure.tail_residual(t, self.shape(t), 0.0))

    @property
    def replica_residual_sigma_pct(self):
        """Sigma of the slow tail from the replica units' mismatch, in % of peak.

        A ratio error e between the network and Cf R0 leaves a slow current of e Q / tau_f
        per unit input charge, which the shaper passes at its DC transimpedance.
        """
        ratio_sigma = self.unit_sigma * math.sqrt(1.0 + 1.0 / self.replica_units)
        return float(100.0 * ratio_sigma * self.dc_transimpedance / (self.feedback_time_constant * self._unit_peak))

    # noise

    def noise_density(self, frequency, detector_capacitance=14e-12):
        """Input-referred current noise density at IN, A^2/Hz, from the four fitted terms."""
        f = np.asarray(frequency, dtype=float)
        terms = self.noise_coefficients(detector_capacitance)
        return (terms["parallel_flicker"] / f + terms["parallel_white"]
                + terms["series_flicker"] * f + terms["series_white"] * f * f)

    def noise_coefficients(self, detector_capacitance=14e-12):
        """The four density coefficients at a detector capacitance, each quadratic in it."""
        low, high = self.noise_capacitance.min(), self.noise_capacitance.max()
        if not (0.0 < detector_capacitance <= 3.0 * high) or detector_capacitance < 0.1 * low:
            raise ModelError(f"detector capacitance {detector_capacitance:g} F is far outside the block runs")
        out = {}
        for term, values in self.noise_terms.items():
            order = min(2, len(values) - 1)
            fit = np.polyfit(self.noise_capacitance * 1e12, values, order)
            out[term] = float(np.polyval(fit, detector_capacitance * 1e12))
        return out

    def enc(self, detector_capacitance=14e-12):
        """Equivalent noise charge in electrons rms, over 100 Hz to 100 MHz."""
        f = np.logspace(2, 8, 2401)
        density = self.noise_density(f, detector_capacitance) * np.abs(self.transfer(f)) ** 2
        rms = math.sqrt(float(np.trapezoid(density, f)))
        return rms / self._unit_peak / ELECTRON_CHARGE

    def enc_terms(self, detector_capacitance=14e-12):
        """ENC of each density term alone, electrons rms."""
        f = np.logspace(2, 8, 2401)
        gain = np.abs(self.transfer(f)) ** 2
        coefficients = self.noise_coefficients(detector_capacitance)
        shapes = {"parallel_flicker": 1.0 / f, "parallel_white": np.ones_like(f),
                  "series_flicker": f, "series_white": f * f}
        return {term: math.sqrt(max(0.0, float(np.trapezoid(coefficients[term] * shapes[term] * gain, f))))
                / self._unit_peak / ELECTRON_CHARGE for term in shapes}

    # rate

    @property
    def dc_transimpedance(self):
        """SHOUT shift per ampere of mean input current."""
        return float(self.transfer(np.array([1e-3]))[0].real)

    def latch_rate(self, charge):
        return (self.isat - self.leakage) / charge

    def baseline_shift(self, rate, charge):
        if rate < 0 or charge <= 0:
            raise ModelError("rate must be positive and charge above zero")
        if rate >= self.latch_rate(charge):
            raise ModelError(f"{rate:g} Hz of {charge:g} C is past the latch rate, where the CSA saturates")
        return self.dc_transimpedance * rate * charge

    def unit_current(self, voltage):
        """Feedback unit current at a drain-source voltage: linear at R0, saturating at I_sat."""
        return self.isat * np.tanh(np.asarray(voltage, dtype=float) / (self.r0 * self.isat))

    def _decay_table(self):
        """The CSA level above idle against time, falling from its rail with the unit's current law."""
        if self._decay is None:
            capacitance = 1.0 / self.csa_step_gain
            idle = self.r0 * self.isat * math.atanh(self.leakage / self.isat)
            step = self.feedback_time_constant / 200.0
            levels = [self.rail]
            while levels[-1] > 1e-7 and len(levels) < 400000:
                levels.append(_rk4(levels[-1], step, lambda v: (self.leakage - self.unit_current(idle + v)) / capacitance))
            times = np.arange(len(levels)) * step
            self._decay = (times[::-1], np.array(levels)[::-1])
        return self._decay

    def decay(self, level, elapsed):
        """CSA level above idle after `elapsed` seconds with no charge, from `level`."""
        times, levels = self._decay_table()
        if level > self.rail * (1 + 1e-9):
            raise ModelError(f"a CSA level of {level:g} V is above its rail")
        if level <= levels[0]:
            return 0.0
        later = float(np.interp(level, levels, times)) + elapsed
        return 0.0 if later >= times[0] else float(np.interp(later, times[::-1], levels[::-1]))

    def csa_rise(self, elapsed):
        """Share of a charge's CSA step that has come in after `elapsed`, from the CSA stage's
        own response up to its peak."""
        if self._rise is None:
            top = self.charge_gain
            t = np.arange(0.0, 20e-6, 1e-9)
            v = self.csa_response(t)
            end = int(np.argmax(v))
            self._rise = (t[:end + 1], np.maximum.accumulate(v[:end + 1]) / top)
        times, shares = self._rise
        return np.interp(elapsed, times, shares, left=0.0, right=1.0)

    def csa_levels(self, arrivals, charges):
        """CSA output above idle just before each arrival.

        A charge's step comes in over the CSA's rise, and once it is in, the level falls with
        the units' current law. A step that would take the CSA past its rail stops there.
        """
        arrivals, charges = _train_inputs(arrivals, charges)
        self.csa_rise(0.0)
        rise_time = self._rise[0][-1]
        levels, rising = [], []
        level = 0.0
        now = arrivals[0] if len(arrivals) else 0.0
        for arrival, charge in zip(arrivals, charges):
            while rising and rising[0][0] + rise_time <= arrival:
                start, step = rising.pop(0)
                level = min(self.decay(level, start + rise_time - now) + step, self.rail)
                now = start + rise_time
            level = self.decay(level, arrival - now)
            now = arrival
            coming = sum(step * float(self.csa_rise(arrival - start)) for start, step in rising)
            levels.append(min(level + coming, self.rail))
            rising.append((arrival, charge * self.csa_step_gain))
        return np.array(levels)

    def train(self, t, arrivals, charges):
        """SHOUT less its idle level for a train: each pulse at its charge's form and the CSA
        level where it arrives, with the amplitude at that level and the gap to the pulse before."""
        arrivals, charges = _train_inputs(arrivals, charges)
        levels = self.csa_levels(arrivals, charges)
        gaps = np.insert(np.diff(arrivals), 0, math.inf)
        t = np.asarray(t, dtype=float)
        total = np.zeros(t.shape)
        for arrival, charge, level, gap in zip(arrivals, charges, levels, gaps):
            later = t > arrival
            total[later] += self.amplitude(charge, level, gap) * self.form(t[later] - arrival, charge, level)
        return total

    def gain_spread(self, rate, charge=CHARGE_511):
        """Relative rms of the pulses' gain over the CSA levels of a Poisson train at `rate`,
        over the pulses that pile-up inspection keeps."""
        if not rate > 0:
            raise ModelError("rate must be positive")
        gaps = np.random.default_rng(SPREAD_SEED).exponential(1.0 / rate, SPREAD_PULSES)
        arrivals = np.cumsum(gaps)
        levels = self.csa_levels(arrivals, charge)
        kept = np.ones(len(arrivals), dtype=bool)
        kept[1:] &= gaps[1:] >= RESOLVING_TIME
        kept[:-1] &= gaps[1:] >= RESOLVING_TIME
        gains = self.level_gain(levels[kept])
        return float(np.std(gains) / np.mean(gains))

    def baseline_sigma(self, rate, charge):
        """Spread of the level under a pulse from earlier pulses' tails (Campbell), V rms."""
        t = np.arange(RESOLVING_TIME, 200e-6, 2e-9)
        tail = self.shape(t) * charge
        return math.sqrt(rate * float(np.trapezoid(tail * tail, t)))

    def energy_resolution(self, rate, charge=CHARGE_511, detector_capacitance=14e-12):
        """FWHM energy resolution at 511 keV in percent, with each term."""
        peak = self.peak(charge)[0]
        statistics = FWHM_PER_SIGMA * math.sqrt(EXCESS_NOISE_FACTOR / PRIMARY_PAIRS_511)
        electrons = charge / ELECTRON_CHARGE
        noise = FWHM_PER_SIGMA * self.enc(detector_capacitance) / electrons
        baseline = FWHM_PER_SIGMA * self.baseline_sigma(rate, charge) / peak
        shift = self.baseline_shift(rate, charge) / peak
        spread = FWHM_PER_SIGMA * self.gain_spread(rate, charge)
        terms = {"statistics_pct": 100 * statistics, "noise_pct": 100 * noise, "baseline_pct": 100 * baseline,
                 "gain_spread_pct": 100 * spread}
        terms["fwhm_pct"] = math.sqrt(sum(value * value for value in terms.values()))
        terms["peak_shift_pct"] = 100 * shift
        terms["pile_up_loss_pct"] = 100 * (1.0 - math.exp(-2.0 * rate * RESOLVING_TIME))
        return terms


def _gain_table(data, where):
    charges = np.array([_number(q, f"{where}.charge_c") for q in _get(data, "charge_c", where)])
    gains = np.array([_number(k, f"{where}.gain_v_per_c") for k in _get(data, "gain_v_per_c", where)])
    if len(charges) < 2 or len(charges) != len(gains) or np.any(np.diff(charges) <= 0) or np.any(gains <= 0):
        raise ModelError(f"{where}: needs rising charges with a positive gain each")
    return charges, gains


def _chain_expansion(stages):
    """Poles and residues of the product of the stages."""
    poles, residues = [], []
    for name, stage in stages.items():
        others = [other for key, other in stages.items() if key != name]
        for pole, residue in zip(stage.poles, stage.residues):
            value = residue
            for other in others:
                value = value * other(pole)
            poles.append(pole)
            residues.append(complex(value))
    poles = np.array(poles)
    for index, pole in enumerate(poles):
        if np.any(np.abs(np.delete(poles, index) - pole) < 1e-9 * abs(pole)):
            raise ModelError("two stages share a pole, so the chain has no simple expansion")
    if all(abs(stage.direct) > 0 for stage in stages.values()):
        raise ModelError("every stage has a direct term, so the chain passes the charge pulse straight through")
    return poles, np.array(residues)


def _expansion_pulse(poles, residues, t):
    t = np.asarray(t, dtype=float)
    value = np.zeros(t.shape, dtype=complex)
    start = CHARGE_CENTROID - CHARGE_WIDTH / 2
    for pole, residue in zip(poles, residues):
        value = value + residue * _rectangle_response(pole, t - start, CHARGE_WIDTH)
    return value.real


def _rk4(value, dt, slope):
    k1 = slope(value)
    k2 = slope(value + 0.5 * dt * k1)
    k3 = slope(value + 0.5 * dt * k2)
    k4 = slope(value + dt * k3)
    return float(value + dt * (k1 + 2 * k2 + 2 * k3 + k4) / 6.0)


def _train_inputs(arrivals, charges):
    arrivals = np.asarray(arrivals, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if charges.ndim == 0:
        charges = np.full(arrivals.shape, float(charges))
    if arrivals.ndim != 1 or arrivals.shape != charges.shape:
        raise ModelError("arrivals and charges differ in shape")
    if not (np.all(np.isfinite(arrivals)) and np.all(np.isfinite(charges))):
        raise ModelError("arrivals or charges are not finite")
    if np.any(np.diff(arrivals) < 0):
        raise ModelError("arrivals are not in time order")
    return arrivals, charges
