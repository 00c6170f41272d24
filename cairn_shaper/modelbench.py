"""Block runs of the channel model, run by the model bench at one corner."""

import json
import math
import os
import subprocess
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import numpy as np

from cairn_shaper import model
from cairn_shaper.waveform import column, read_table, read_values

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "benches" / "fixture.spice"
BLOCK_DECKS = ROOT / "benches" / "model"

# the drawn core comes from the sign-off's netlist, extracted or schematic
DRAWN = {"cells/core.spice", "cells/pznet.spice"}


class SimulationError(RuntimeError):
    """An ngspice run failed or left no usable output."""


def _assembled(lines):
    """Deck lines with project includes made absolute, the fixture inlined, drawn cells dropped."""
    out = []
    for line in lines:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            name = words[1].strip("\"'")
            if name in DRAWN:
                continue
            if name == "benches/fixture.spice":
                out += _assembled(FIXTURE.read_text().splitlines())
                continue
            line = f".include {(ROOT / name).resolve()}"
        out.append(line)
    return out


def _deck(title, header, netlist, lines):
    text = [title, f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}"]
    text += _assembled(lines)
    if text[-1].strip().lower() != ".end":
        text.append(".end")
    return "\n".join(text) + "\n"


def channel_deck(body_lines, header, netlist, title="cairn-shaper model block run"):
    """A deck of the channel fixture on the sign-off's header and netlist, then the body."""
    return _deck(title, header, netlist, [".include benches/fixture.spice"] + list(body_lines))


def block_deck(name, header, netlist, parameters=None, extra=()):
    """One of the model's block decks (benches/model/NAME.sp) on the sign-off's netlist."""
    path = BLOCK_DECKS / f"{name}.sp"
    if not path.is_file():
        raise SimulationError(f"no block deck {path}")
    lines = path.read_text().splitlines()
    values = [f".param {key}={value!r}" for key, value in (parameters or {}).items()]
    return _deck(lines[0], header, netlist, values + list(extra) + lines[1:])


def run_ngspice(deck_path):
    """Run one deck in batch mode in its own folder; any error voids the run."""
    deck_path = Path(deck_path)
    log = deck_path.with_suffix(".log")
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                                stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {deck_path.name} (see {log.name})")
    for marker in ("Error", "error:", "Timestep too small", "simulation(s) aborted", "doAnalyses"):
        if marker in text:
            raise SimulationError(f"{deck_path.name}: '{marker}' in {log.name}")
    return text


# two ngspice runs at once, each on one thread
LANES = 2


@dataclass
class BlockRun:
    """One deck of a bench: its text is made when it starts, after the runs it needs."""

    name: str
    text: Callable[[], str]
    after: tuple = ()
    # a run whose outputs share their names with others' works in its own folder, and
    # these files (name there, name in the bench folder) are moved out when it ends
    moves: tuple = ()


def _run_block(folder, run):
    started = time.monotonic()
    home = folder / "runs" / run.name if run.moves else folder
    home.mkdir(parents=True, exist_ok=True)
    deck = home / f"{run.name}.sp"
    deck.write_text(run.text())
    run_ngspice(deck)
    for source, target in run.moves:
        if not (home / source).is_file():
            raise SimulationError(f"{run.name}: wrote no {source}")
        (home / source).replace(folder / target)
    return time.monotonic() - started


def run_blocks(folder, runs, lanes=LANES):
    """Run the decks, up to `lanes` at once, each as soon as the runs it needs are done.

    The time of each run goes to the bench log. The first failure stops any further start,
    and is raised once the runs under way have ended.
    """
    folder = Path(folder)
    names = [run.name for run in runs]
    if len(set(names)) != len(names):
        raise SimulationError("two block runs share a name")
    for run in runs:
        for need in run.after:
            if need not in names:
                raise SimulationError(f"{run.name} needs {need}, which is not a block run")
    waiting = list(runs)
    done, failures = set(), []
    with ThreadPoolExecutor(max_workers=lanes) as pool:
        going = {}
        while waiting or going:
            if not failures:
                for run in [run for run in waiting if set(run.after) <= done]:
                    if len(going) >= lanes:
                        break
                    waiting.remove(run)
                    going[pool.submit(_run_block, folder, run)] = run
            if not going:
                if failures:
                    break
                raise SimulationError("block runs wait on each other: " + ", ".join(run.name for run in waiting))
            finished, _ = wait(going, return_when=FIRST_COMPLETED)
            for future in finished:
                run = going.pop(future)
                try:
                    seconds = future.result()
                except Exception as error:
                    failures.append(error)
                    print(f"block run {run.name}: failed", flush=True)
                    continue
                done.add(run.name)
                print(f"block run {run.name}: {seconds:.1f} s", flush=True)
    if failures:
        raise failures[0]


# rational fits

def _basis(s, poles):
    """Real basis of partial fractions: one column per real pole, two per complex pair."""
    columns = []
    index = 0
    while index < len(poles):
        pole = poles[index]
        if abs(pole.imag) > 0:
            columns.append(1.0 / (s - pole) + 1.0 / (s - np.conj(pole)))
            columns.append(1j / (s - pole) - 1j / (s - np.conj(pole)))
            index += 2
        else:
            columns.append(1.0 / (s - pole))
            index += 1
    return np.stack(columns, axis=1)


def _residues(coefficients, poles):
    residues = []
    index = 0
    while index < len(poles):
        if abs(poles[index].imag) > 0:
            residue = coefficients[index] + 1j * coefficients[index + 1]
            residues += [residue, np.conj(residue)]
            index += 2
        else:
            residues.append(complex(coefficients[index]))
            index += 1
    return np.array(residues)


def _pole_matrix(poles):
    size = len(poles)
    matrix = np.zeros((size, size))
    ones = np.zeros(size)
    index = 0
    while index < size:
        pole = poles[index]
        if abs(pole.imag) > 0:
            matrix[index:index + 2, index:index + 2] = [[pole.real, pole.imag], [-pole.imag, pole.real]]
            ones[index:index + 2] = [2.0, 0.0]
            index += 2
        else:
            matrix[index, index] = pole.real
            ones[index] = 1.0
            index += 1
    return matrix, ones


def _sorted_poles(poles):
    poles = np.array(poles, dtype=complex)
    poles = np.where(poles.real > 0, -np.conj(poles), poles)
    out = []
    for pole in sorted(poles, key=lambda p: (abs(p), p.imag)):
        if abs(pole.imag) < 1e-6 * abs(pole):
            out.append(complex(pole.real, 0.0))
        elif pole.imag > 0:
            out += [pole, np.conj(pole)]
    return np.array(out)


def fit_stage(frequency, response, order, direct=False, iterations=40):
    """Vector fit of a transfer to `order` poles (relative error weighting)."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    weight = 1.0 / np.abs(response)
    low, high = np.log10(frequency[0]), np.log10(frequency[-1])
    pairs = order // 2
    start = []
    for beta in 2 * np.pi * np.logspace(low, high, max(pairs, 1)):
        if pairs:
            start += [complex(-beta / 100, beta), complex(-beta / 100, -beta)]
    if order % 2:
        start.append(complex(-2 * np.pi * 10 ** ((low + high) / 2), 0))
    poles = _sorted_poles(start)

    for _ in range(iterations):
        basis = _basis(s, poles)
        columns = [basis]
        if direct:
            columns.append(np.ones((len(s), 1)))
        columns.append(-response[:, None] * basis)
        matrix = np.hstack(columns) * weight[:, None]
        target = response * weight
        solution, *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                       np.concatenate([target.real, target.imag]), rcond=None)
        sigma = solution[-len(poles):]
        pole_matrix, ones = _pole_matrix(poles)
        poles = _sorted_poles(np.linalg.eigvals(pole_matrix - np.outer(ones, sigma)))

    basis = _basis(s, poles)
    columns = [basis] + ([np.ones((len(s), 1))] if direct else [])
    matrix = np.hstack(columns) * weight[:, None]
    target = response * weight
    solution, *_ = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                   np.concatenate([target.real, target.imag]), rcond=None)
    residues = _residues(solution[:basis.shape[1]], poles)
    stage = model.Stage(poles, residues, float(solution[-1]) if direct else 0.0)
    error = float(np.max(np.abs(stage(s) / response - 1.0)))
    return stage, error


def fit_best(frequency, response, direct=False, orders=range(2, 11), tolerance=0.005):
    """The lowest order whose largest relative error in the band is within tolerance."""
    best = None
    for order in orders:
        stage, error = fit_stage(frequency, response, order, direct)
        if best is None or error < best[1]:
            best = (stage, error, order)
        if error <= tolerance:
            break
    return best


# block runs

FIT_BAND = (300.0, 2e7)
NOISE_BAND = (100.0, 1e8)
DETECTOR = 14e-12
LEAKAGE = 5e-9
REPLICA_UNITS = 8
SWING_STEP = 30e-15
SWING_PERIOD = 0.5e-6
SWING_START = 5e-6
SWING_DROOP = 0.9


def _stages(folder):
    """Stage fits at idle: the CSA alone, and the chain through the network's current into Y."""
    table = read_table(Path(folder) / "ac.txt")
    frequency = column(table, "frequency").real
    band = (frequency >= FIT_BAND[0]) & (frequency <= FIT_BAND[1])
    if band.sum() < 40:
        raise SimulationError("ac.txt: too few points in the fitting band")
    nodes = {name: column(table, name)[band] for name in ("v(csaout)", "i(vyprobe)", "v(sa)", "v(shout)")}
    ratios = (("csa", nodes["v(csaout)"], False), ("network", nodes["i(vyprobe)"], True),
              ("stage_a", nodes["v(sa)"] / nodes["i(vyprobe)"], False),
              ("stage_b", nodes["v(shout)"] / nodes["v(sa)"], False))
    out, errors = {}, {}
    for name, response, direct in ratios:
        stage, error, order = fit_best(frequency[band], response, direct)
        out[name] = stage.to_json()
        errors[name] = (error, order)
    return out, errors


FRONTEND_RUNS = 6


def _frontend(folder, stages):
    """The network's current into a held Y at each charge, weighted by the idle shaper.

    Each gain is the shaped peak per charge that this current would give, so the table
    holds the front end's own large-signal gain alone.
    """
    shaper = {name: model.Stage.from_json(stages[name], name) for name in ("stage_a", "stage_b")}
    poles, residues = model._chain_expansion(shaper)
    step = 1e-9
    grid = np.arange(0.0, 3e-6, step)
    response = np.zeros(grid.shape, dtype=complex)
    for pole, residue in zip(poles, residues):
        response = response + residue * np.exp(pole * grid)
    response = response.real
    charges, gains, steps = [], [], []
    for index in range(1, FRONTEND_RUNS + 1):
        charge = read_values(Path(folder) / f"frontend_{index}.val")["charge"]
        table = read_table(Path(folder) / f"frontend_{index}.txt")
        t = column(table, "time").real
        current = column(table, "i(vyprobe)").real
        arrival = 1e-6
        idle = float(np.interp(arrival - 5e-9, t, current))
        shifted = np.interp(arrival + grid, t, current) - idle
        shaped = np.convolve(response, shifted)[:len(grid)] * step
        charges.append(charge)
        gains.append(float(np.max(shaped)) / charge)
        output = column(table, "v(csaout)").real
        steps.append(float(np.max(output[t >= arrival]) - np.interp(arrival - 5e-9, t, output)) / charge)
    if min(gains) <= 0 or min(steps) <= 0:
        raise SimulationError("frontend: no positive shaped response or CSA step")
    return {"charge_c": charges, "gain_v_per_c": gains, "csa_step_v_per_c": steps}


PILEUP_CHARGE = 100e-15
PILEUP_START = 2e-6
# first charge, second charge and the gap between them; no second charge is a pulse from idle
PILEUP_CASES = (
    (100e-15, 0.0, 1e-6), (100e-15, 100e-15, 0.4e-6), (100e-15, 100e-15, 1e-6), (100e-15, 100e-15, 2e-6),
    (100e-15, 100e-15, 4e-6), (100e-15, 100e-15, 8e-6), (250e-15, 0.0, 1e-6), (250e-15, 100e-15, 1e-6),
    (250e-15, 100e-15, 4e-6), (250e-15, 100e-15, 8e-6), (15e-15, 0.0, 1e-6), (150e-15, 0.0, 1e-6),
    (100e-15, 100e-15, 0.2e-6))
PILEUP_RUNS = len(PILEUP_CASES)
SHAPE_SPAN = 10e-6
SHAPE_STEP = 2e-9
# pairs closer than this ride on the first pulse's falling edge and are the piled check
LEVEL_GAP = 1e-6
SECOND_WINDOW = 1e-6
# a second pulse's form is kept this long after its arrival, which the 8 us pairs still reach
LEVEL_SHAPE_SPAN = 3e-6
# The recorded SA drives stage B as a PWL source, whose every corner is a simulator breakpoint
# that cuts the time step. Corners that a straight line through their neighbours passes within
# this are left out, which leaves the fast edges as recorded and takes a 100 fC replay from
# about 6900 time points to 2000. Stage B takes SA to SHOUT with a gain of about 2.1.
SA_TOLERANCE = 10e-6


def thinned(t, v, tolerance):
    """Indices of the corners of a polyline through (t, v) that stays within `tolerance` of
    every sample; the first and last samples are always kept."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise SimulationError("thinned: time and value must be one-dimensional and alike, two samples at least")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
        raise SimulationError("thinned: samples not finite or time not strictly increasing")
    if not tolerance >= 0:
        raise SimulationError("thinned: the tolerance must not be negative")
    keep = [0]
    anchor = 0
    for index in range(2, t.size):
        between = slice(anchor + 1, index)
        line = v[anchor] + (v[index] - v[anchor]) * (t[between] - t[anchor]) / (t[index] - t[anchor])
        if np.max(np.abs(line - v[between])) > tolerance:
            anchor = index - 1
            keep.append(anchor)
    keep.append(t.size - 1)
    return np.array(keep)


def pileup_runs(folder, header, netlist):
    """The Y-free pile-up runs, and stage B driven by each one's recorded SA once it is done."""
    folder = Path(folder)
    runs = []
    for index, (first, second, delay) in enumerate(PILEUP_CASES, start=1):
        charges = {"first": first, "second": second, "delay": delay, "t_charge": PILEUP_START}
        runs.append(BlockRun(f"pileup_{index}", lambda charges=charges: block_deck("pileup", header, netlist, charges),
                             moves=(("pileup.txt", f"pileup_{index}.txt"), ("pileup.val", f"pileup_{index}.val"))))
        runs.append(BlockRun(f"stage_b_{index}", lambda index=index: _stage_b_deck(folder, index, header, netlist),
                             after=(f"pileup_{index}",), moves=(("stage_b.txt", f"stage_b_{index}.txt"),)))
    return runs


def _stage_b_deck(folder, index, header, netlist):
    values = read_values(folder / f"pileup_{index}.val")
    table = read_table(folder / f"pileup_{index}.txt")
    t = column(table, "time").real
    sa = column(table, "v(sa)").real
    kept = thinned(t, sa, SA_TOLERANCE)
    source = ["vsa SA 0 pwl("] + [f"+ {t[i]:.12e} {sa[i]:.9e}" for i in kept] + ["+ )"]
    charges = {"first": values["charge"], "second": values["added"], "delay": values["gap"],
               "t_charge": values["t_charge"], "stop": float(t[-1])}
    return block_deck("stage_b", header, netlist, charges, source)


def _pileup_run(folder, index, start):
    values = read_values(Path(folder) / f"pileup_{index}.val")
    if abs(values["t_charge"] - start) > 1e-12:
        raise SimulationError(f"pileup_{index}: its charge comes at {values['t_charge']:g} s, not at {start:g} s")
    block = read_table(Path(folder) / f"pileup_{index}.txt")
    t = column(block, "time").real
    driven = read_table(Path(folder) / f"stage_b_{index}.txt")
    shout = np.interp(t, column(driven, "time").real, column(driven, "v(shout)").real)
    csa = column(block, "v(csaout)").real
    if t[-1] < start + SHAPE_SPAN:
        raise SimulationError(f"pileup_{index}.txt ends before the pulse's {SHAPE_SPAN * 1e6:g} us")
    idle = float(np.interp(start - 5e-9, t, shout))
    return {"first": values["charge"], "second": values["added"], "delay": values["gap"], "t": t,
            "shout": shout - idle, "csa": csa - float(np.interp(start - 5e-9, t, csa)),
            "block_shout": column(block, "v(shout)").real - idle}


def _pileup(folder):
    """Shapes of single pulses from idle, and the gain and form of a 100 fC pulse against the
    CSA level.

    SHOUT is stage B's output driven by the recorded SA. A second pulse is the pair's run less
    the run of its first pulse alone, and its peak is taken against the 100 fC pulse from idle.
    """
    folder = Path(folder)
    start = read_values(folder / "pileup_1.val")["t_charge"]
    runs = [_pileup_run(folder, index, start) for index in range(1, PILEUP_RUNS + 1)]
    singles = {round(run["first"] * 1e18): run for run in runs if run["second"] == 0}
    if round(PILEUP_CHARGE * 1e18) not in singles:
        raise SimulationError("pileup: no 100 fC pulse from idle")

    # composition: stage B from the recorded SA against the same run's own stage B, over the
    # runs of 100 fC pulses (the rate train's) and over all
    gaps = {index: float(np.max(np.abs(run["shout"] - run["block_shout"]))) for index, run in enumerate(runs)}
    composition = max(gaps[index] for index, run in enumerate(runs) if abs(run["first"] - PILEUP_CHARGE) < 1e-18)
    composition_all = max(gaps.values())
    reference = singles[round(PILEUP_CHARGE * 1e18)]
    single_peak = float(np.max(reference["shout"]))

    grid = np.arange(0.0, SHAPE_SPAN, SHAPE_STEP)
    charges, shapes, steps = [], [], []
    for key in sorted(singles):
        run = singles[key]
        response = np.interp(start + grid, run["t"], run["shout"])
        if np.max(response) <= 0:
            raise SimulationError(f"pileup: no positive pulse at {run['first'] * 1e15:g} fC")
        charges.append(run["first"])
        shapes.append([float(v) for v in response / np.max(response)])
        steps.append(float(np.max(run["csa"])) / run["first"])

    levels, ratios, piled, pairs, forms = [], [], [], [], []
    level_grid = np.arange(0.0, LEVEL_SHAPE_SPAN, SHAPE_STEP)
    for run in runs:
        if run["second"] == 0:
            continue
        if abs(run["second"] - PILEUP_CHARGE) > 1e-18:
            raise SimulationError("pileup: a second pulse is not 100 fC")
        alone = singles.get(round(run["first"] * 1e18))
        if alone is None:
            raise SimulationError(f"pileup: no run of {run['first'] * 1e15:g} fC alone")
        arrival = start + run["delay"]
        second = run["shout"] - np.interp(run["t"], alone["t"], alone["shout"])
        window = (run["t"] > arrival) & (run["t"] < arrival + SECOND_WINDOW)
        level = float(np.interp(arrival, run["t"], run["csa"]))
        if run["delay"] < LEVEL_GAP:
            piled.append({"first_c": run["first"], "delay_s": run["delay"],
                          "peak_v": float(np.max(run["shout"][window])),
                          "level_v": float(np.interp(arrival, run["t"], run["shout"])),
                          "csa_level_v": level, "gain_ratio": float(np.max(second[window])) / single_peak})
            continue
        if run["t"][-1] < arrival + level_grid[-1]:
            raise SimulationError(f"pileup: the run of {run['delay'] * 1e6:g} us ends before its second pulse's "
                                  f"{LEVEL_SHAPE_SPAN * 1e6:g} us")
        peak = float(np.max(second[window]))
        levels.append(level)
        ratios.append(peak / single_peak)
        pairs.append([run["first"], run["delay"]])
        form = np.interp(arrival + level_grid, run["t"], second)
        forms.append([float(v) for v in form / np.max(form)])
    order = np.argsort(levels)
    levels = [levels[i] for i in order]
    ratios = [ratios[i] for i in order]
    pairs = [pairs[i] for i in order]
    forms = [forms[i] for i in order]
    if len(levels) < 3 or np.any(np.diff(levels) <= 0) or levels[0] <= 0:
        raise SimulationError("pileup: the second pulses do not give three distinct raised CSA levels")
    return {"charge_c": charges, "time_step_s": SHAPE_STEP, "shape": shapes, "csa_step_v_per_c": steps,
            "level_charge_c": PILEUP_CHARGE, "level_gap_s": LEVEL_GAP, "level_v": levels, "gain_ratio": ratios, "level_pairs": pairs, "level_shape": forms, "piled": piled,
            "single_peak_v": single_peak, "composition_error_pct": 100.0 * composition / single_peak,
            "composition_error_all_pct": 100.0 * composition_all / single_peak}


def _unit(folder):
    table = read_table(Path(folder) / "unit.txt")
    voltage = column(table, "v-sweep").real if "v-sweep" in table else column(table, next(iter(table))).real
    current = column(table, "current").real
    if voltage[0] != 0 or voltage[-1] < 0.5:
        raise SimulationError("unit.txt: the sweep must run from 0 to at least 0.5 V")
    r0 = (voltage[1] - voltage[0]) / (current[1] - current[0])
    isat = float(np.interp(0.5, voltage, current))
    replica = read_table(Path(folder) / "replica.txt")
    currents = np.array([column(replica, name).real[0] for name in replica if name.startswith("i(")])
    if len(currents) < 8:
        raise SimulationError("replica.txt: fewer than eight units")
    resistances = 0.01 / np.abs(currents)
    sigma = 100.0 * float(np.std(resistances, ddof=1) / np.mean(resistances))
    return {"r0_ohm": float(r0), "isat_a": isat, "sigma_pct": sigma, "replica_units": REPLICA_UNITS}


def _top_swing(folder, idle):
    table = read_table(Path(folder) / "swing.txt")
    t = column(table, "time").real
    v = column(table, "v(xdut.csaout)").real
    levels, steps = [], []
    arrival = SWING_START
    while arrival + SWING_PERIOD <= t[-1] + 1e-12:
        before = float(np.interp(arrival - 10e-9, t, v))
        after = float(np.interp(arrival + SWING_PERIOD - 10e-9, t, v))
        levels.append(before - idle)
        steps.append(after - before)
        arrival += SWING_PERIOD
    steps = np.array(steps)
    if len(steps) < 4 or steps[0] <= 0:
        raise SimulationError("swing.txt: no staircase of charge steps")
    low = np.nonzero(steps < SWING_DROOP * steps[0])[0]
    if len(low) == 0:
        raise SimulationError("swing.txt: the CSA never lost its gain, so the staircase was too short")
    index = int(low[0])
    # interpolate the level at which the step crosses the droop
    fraction = (steps[index - 1] - SWING_DROOP * steps[0]) / (steps[index - 1] - steps[index])
    return float(levels[index - 1] + fraction * (levels[index] - levels[index - 1]))


def _rail(folder, idle):
    """Highest CSA level above idle that the staircase reaches, where its steps have run out."""
    table = read_table(Path(folder) / "swing.txt")
    return float(np.max(column(table, "v(xdut.csaout)").real) - idle)


def _noise(folder):
    capacitances, terms = [], {name: [] for name in ("parallel_flicker", "parallel_white", "series_flicker", "series_white")}
    fits = []
    for index in (1, 2, 3):
        values = read_values(Path(folder) / f"noise_{index}.val")
        table = read_table(Path(folder) / f"noise_{index}.txt")
        f = column(table, "frequency").real
        density = column(table, "inoise_spectrum").real ** 2
        output = column(table, "onoise_spectrum").real ** 2
        band = (f >= NOISE_BAND[0]) & (f <= NOISE_BAND[1])
        f, density, output = f[band], density[band], output[band]
        basis = np.stack([1.0 / f, np.ones_like(f), f, f * f], axis=1)
        weight = np.sqrt(output * f / np.max(output * f))
        solution, *_ = np.linalg.lstsq(basis / density[:, None] * weight[:, None], weight, rcond=None)
        fitted = basis @ solution
        share = output * f
        fits.append(float(np.sum(share * np.abs(fitted / density - 1)) / np.sum(share)))
        capacitances.append(values["capacitance"])
        for name, value in zip(terms, solution):
            terms[name].append(float(value))
    return {"capacitance_f": capacitances, **terms}, fits


def block_runs(folder, header, netlist):
    """Every block run of the model at this corner, longest first where they are free to start."""
    folder = Path(folder)

    def biased(name):
        levels = read_values(folder / "levels.val")
        bias = {"gate": levels["gate"], "source": levels["source"], "well": levels["well"]}
        return block_deck(name, header, netlist, bias)

    runs = [BlockRun(f"model_{name}", lambda name=name: block_deck(name, header, netlist))
            for name in ("frontend", "swing")]
    runs += pileup_runs(folder, header, netlist)
    runs += [BlockRun(f"model_{name}", lambda name=name: block_deck(name, header, netlist))
             for name in ("ac", "noise")]
    runs += [BlockRun(f"model_{name}", lambda name=name: biased(name), after=("model_ac",))
             for name in ("unit", "replica")]
    return runs


def build_parameters(folder, header, netlist, run=True, extra=()):
    """Block runs at this corner, their fits, and folder/model_parameters.json.

    Runs in `extra`, such as a bench's own channel run, go first and share the lanes.
    """
    folder = Path(folder)
    if run:
        run_blocks(folder, list(extra) + block_runs(folder, header, netlist))
    levels = read_values(folder / "levels.val")

    stages, errors = _stages(folder)
    noise, noise_errors = _noise(folder)
    parameters = dict(stages)
    parameters.update({
        "frontend": _frontend(folder, stages),
        "pileup": _pileup(folder),
        "unit": _unit(folder),
        "leakage_a": LEAKAGE,
        "top_swing_v": _top_swing(folder, levels["idle_csaout"]),
        "csa_rail_v": _rail(folder, levels["idle_csaout"]),
        "noise": noise,
        "idle": {"csaout_v": levels["idle_csaout"], "in_v": levels["idle_in"], "shout_v": levels["idle_shout"]},
        "fit": {"stage_error": {name: error for name, (error, _) in errors.items()},
                "stage_order": {name: order for name, (_, order) in errors.items()},
                "noise_error": noise_errors},
        "corner": {key: os.environ.get(f"SIGNOFF_{key.upper()}", "") for key in ("corner", "process", "vdd", "temp", "res", "cap")},
    })
    path = folder / "model_parameters.json"
    path.write_text(json.dumps(parameters, indent=1) + "\n")
    model.load_parameters(path)
    return path


# the model bench

def _transistor_peaks(folder):
    from cairn_shaper import measure

    values = read_values(Path(folder) / "pulse.val")
    arrival = values["t_charge"] + model.CHARGE_CENTROID
    peaks = {}
    for name in ("pulse_large", "pulse_leak", "pulse_small"):
        table = read_table(Path(folder) / f"{name}.txt")
        shaped = measure.pulse(column(table, "time").real, column(table, "v(shout)").real, arrival,
                               settle_after=0.5e-6)
        peaks[name] = (shaped.peak, shaped.peaking_time)
    return peaks


def piled_deviations(channel):
    """Model against the Y-free block run for each pair whose second pulse rides on the first's
    falling edge: the peak after the second arrival and the level at it, in % of the single peak."""
    pileup = channel.parameters["pileup"]
    single = model._number(pileup["single_peak_v"], "pileup.single_peak_v")
    if not pileup["piled"]:
        raise SimulationError("pileup: no pair on a falling edge")
    peak_worst, level_worst = 0.0, 0.0
    for pair in pileup["piled"]:
        delay = pair["delay_s"]
        t = np.arange(0.0, delay + SECOND_WINDOW, 1e-9)
        shaped = channel.train(t, [0.0, delay], [pair["first_c"], pileup["level_charge_c"]])
        peak = 100.0 * (float(np.max(shaped[t > delay])) - pair["peak_v"]) / single
        level = 100.0 * (float(np.interp(delay, t, shaped)) - pair["level_v"]) / single
        peak_worst = peak if abs(peak) > abs(peak_worst) else peak_worst
        level_worst = level if abs(level) > abs(level_worst) else level_worst
    return peak_worst, level_worst


def level_deviations(channel):
    """The model's CSA level before each second pulse of the block runs against the run's own,
    in volts, and what it does to the pulse's gain, in %: the worst of each, signed, up to the
    top swing, above which the gain falls off steeply and the model makes no claim."""
    pileup = channel.parameters["pileup"]
    level_worst, gain_worst = 0.0, 0.0
    for (first, delay), level in zip(pileup["level_pairs"], pileup["level_v"]):
        if level > channel.top_swing:
            continue
        modelled = float(channel.csa_levels([0.0, delay], [first, pileup["level_charge_c"]])[1])
        gain = 100.0 * float(channel.level_gain(modelled) - channel.level_gain(level))
        level_worst = modelled - level if abs(modelled - level) > abs(level_worst) else level_worst
        gain_worst = gain if abs(gain) > abs(gain_worst) else gain_worst
    return level_worst, gain_worst


def figures(channel, peaks):
    large, large_time = peaks["pulse_large"]
    small, small_time = peaks["pulse_small"]
    model_large, model_time = channel.peak(150e-15)
    model_small, _ = channel.peak(15e-15)
    error = 100.0 * (model_large / large - 1.0)
    small_error = 100.0 * (model_small / small - 1.0)
    out = {
        "peak_error_pct": abs(error),
        "peak_deviation_pct": error,
        "small_peak_error_pct": abs(small_error),
        "small_peak_deviation_pct": small_error,
        "small_leakage_deviation_pct": 100.0 * (model_small / peaks["pulse_leak"][0] - 1.0),
        "peak_mv": 1e3 * model_large,
        "transistor_peak_mv": 1e3 * large,
        "transistor_small_peak_mv": 1e3 * small,
        "peaking_ns": 1e9 * model_time,
        "transistor_peaking_ns": 1e9 * large_time,
        "gain_mv_fc": channel.gain * 1e-12,
        "csa_charge_gain_mv_fc": channel.charge_gain * 1e-12,
        "csa_rise_ns": 1e9 * channel.csa_rise_time,
        "csa_decay_us": 1e6 * channel.feedback_time_constant,
        "pz_residual_pct": channel.pz_residual_pct,
        "replica_residual_sigma_pct": channel.replica_residual_sigma_pct,
        "enc_e": channel.enc(DETECTOR),
        "dc_transimpedance_mv_na": channel.dc_transimpedance * 1e-6,
        "isat_na": channel.isat * 1e9,
        "r0_mohm": channel.r0 * 1e-6,
        "top_swing_mv": channel.top_swing * 1e3,
        "latch_rate_khz": channel.latch_rate(model.CHARGE_511) * 1e-3,
        "energy_resolution_pct": channel.energy_resolution(40e3)["fwhm_pct"],
    }
    slow, fast = channel.energy_resolution(1e3), channel.energy_resolution(40e3)
    piled_peak, piled_level = piled_deviations(channel)
    level_error, level_gain_error = level_deviations(channel)
    out.update({
        "energy_resolution_1khz_pct": slow["fwhm_pct"],
        "energy_resolution_1khz_without_spread_pct": _without_spread(slow),
        "energy_resolution_40khz_without_spread_pct": _without_spread(fast),
        "gain_spread_1khz_pct": slow["gain_spread_pct"],
        "gain_spread_40khz_pct": fast["gain_spread_pct"],
        "piled_peak_deviation_pct": piled_peak,
        "piled_level_deviation_pct": piled_level,
        "block_peak_deviation_pct": 100.0 * (channel.peak(PILEUP_CHARGE)[0] / channel.parameters["pileup"]["single_peak_v"] - 1.0),
        "csa_level_deviation_mv": 1e3 * level_error,
        "level_gain_deviation_pct": level_gain_error,
        "composition_error_pct": channel.parameters["pileup"]["composition_error_pct"],
        "composition_error_all_pct": channel.parameters["pileup"]["composition_error_all_pct"],
        "level_gain_max": float(np.max(channel.parameters["pileup"]["gain_ratio"])),
    })
    return out


def _without_spread(terms):
    return math.sqrt(sum(terms[name] ** 2 for name in ("statistics_pct", "noise_pct", "baseline_pct")))


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"model: {missing} is not set; the bench runs under signoff", file=sys.stderr)
        return 2
    try:
        pulses = BlockRun("model_pulse", lambda: block_deck("pulse", header, netlist))
        path = build_parameters(folder, header, netlist, extra=[pulses])
        channel = model.Channel.from_file(path)
        values = figures(channel, _transistor_peaks(folder))
    except (SimulationError, model.ModelError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        if not math.isfinite(value):
            print(f"model: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
