import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from cairn_shaper import model, modelbench

FEEDBACK = 0.3e-12
TAU = 100e-9
SPLIT = 1e-3
LEVEL_SPAN = 1500


def _stage(pole, residue, direct=0.0):
    return {"poles": [[pole, 0.0]], "residues": [[residue, 0.0]], "direct": direct}


def cr_rc2_form(t):
    """The CR-RC2 pulse of unit peak, from a charge's start (the 2 ns rectangle taken as its centroid)."""
    x = np.clip(np.asarray(t) - model.CHARGE_CENTROID, 0.0, None) / TAU
    return x * x * np.exp(2.0 - x) / 4.0


def cr_rc2():
    """CR-RC2 of 100 ns after an ideal CSA: three poles near -1/tau, peak 2 e^-2 Q / Cf at 2 tau."""
    a = 1.0 / TAU
    grid = np.arange(0.0, 10e-6, 2e-9)
    form = cr_rc2_form(grid)
    form = form / form.max()
    csa = _stage(-a * (1 + SPLIT), 1.0 / FEEDBACK)
    first = _stage(-a, a)
    second = _stage(-a * (1 - SPLIT), a)
    return {
        "csa": csa,
        "network": csa,
        "frontend": {"charge_c": [15e-15, 150e-15], "gain_v_per_c": [1.0, 1.0], "csa_step_v_per_c": [3.2e12, 3.3e12]},
        "stage_a": first,
        "stage_b": second,
        "unit": {"r0_ohm": 6.67e6, "isat_a": 15e-9, "sigma_pct": 0.3, "replica_units": 8},
        "leakage_a": 5e-9,
        "top_swing_v": 0.7,
        "csa_rail_v": 0.95,
        "pileup": {"charge_c": [100e-15], "time_step_s": 2e-9, "shape": [list(form)],
                   "level_v": [0.1, 0.3], "gain_ratio": [1.02, 1.04], "level_gap_s": 1e-6,
                   "level_charge_c": 100e-15, "level_shape": [list(form[:LEVEL_SPAN]), list(form[:LEVEL_SPAN])],
                   "piled": [{"first_c": 100e-15, "delay_s": 0.4e-6, "peak_v": 0.5, "level_v": 0.1,
                              "csa_level_v": 0.3, "gain_ratio": 1.04 * 1.01}]},
        "noise": {"capacitance_f": [7e-12, 14e-12, 21e-12],
                  "parallel_flicker": [0.0, 0.0, 0.0], "parallel_white": [1e-26, 1e-26, 1e-26],
                  "series_flicker": [0.0, 0.0, 0.0], "series_white": [0.0, 0.0, 0.0]},
    }


def test_pulse_matches_analytic_cr_rc2():
    channel = model.Channel(cr_rc2())
    peak, peaking = channel.peak(15e-15)
    assert peak == pytest.approx(2 * math.exp(-2) * 15e-15 / FEEDBACK, rel=2e-3)
    assert peaking == pytest.approx(2 * TAU, abs=1e-9)

    t = np.array([TAU, 2 * TAU, 4 * TAU]) + model.CHARGE_CENTROID
    expected = 15e-15 / FEEDBACK * (t - model.CHARGE_CENTROID) ** 2 / (2 * TAU ** 2) * np.exp(-(t - model.CHARGE_CENTROID) / TAU)
    assert channel.pulse(t, 15e-15) == pytest.approx(expected, rel=5e-3)
    assert np.all(channel.pulse(np.array([-1e-6, 0.0]), 15e-15) == 0)


def test_frontend_factor_scales_the_charge():
    # gains rising 2 % per 50 fC from a small-signal limit of 1: 1.006, 1.02, 1.04, 1.06 at 15 to 150 fC
    parameters = cr_rc2()
    charges = [15e-15, 50e-15, 100e-15, 150e-15]
    parameters["frontend"] = {"charge_c": charges, "gain_v_per_c": [7.0 * (1 + 0.0004 * q * 1e15) for q in charges],
                              "csa_step_v_per_c": [3.3e12] * 4}
    channel = model.Channel(parameters)
    flat = model.Channel(cr_rc2())
    assert channel.frontend_factor(0.0) == pytest.approx(1.0, rel=1e-9)
    assert channel.peak(15e-15)[0] == pytest.approx(1.006 * flat.peak(15e-15)[0], rel=1e-6)
    assert channel.peak(150e-15)[0] == pytest.approx(1.06 * flat.peak(150e-15)[0], rel=1e-6)
    with pytest.raises(model.ModelError):
        channel.peak(300e-15)

    # on a CSA level of 0.2 V the gain is half-way between the runs at 0.1 and 0.3 V
    assert channel.amplitude(50e-15, 0.2) == pytest.approx(1.03 * channel.amplitude(50e-15), rel=1e-9)

    parameters["frontend"]["charge_c"] = charges[::-1]
    with pytest.raises(model.ModelError):
        model.Channel(parameters)


def test_rate_terms_hand_case():
    channel = model.Channel(cr_rc2())
    # DC transimpedance tau / Cf, so 10 kHz of 100 fC (1 nA) moves SHOUT by 0.333 mV
    assert channel.dc_transimpedance == pytest.approx(TAU / FEEDBACK / ((1 + SPLIT) * (1 - SPLIT)), rel=1e-6)
    assert channel.baseline_shift(10e3, 100e-15) == pytest.approx(0.333e-3, rel=3e-3)
    assert channel.latch_rate(100e-15) == pytest.approx(100e3)
    with pytest.raises(model.ModelError):
        channel.baseline_shift(150e3, 100e-15)

    # a saturated unit ramps the CSA down at (I_sat - I_leak) / C: 10 nA over 1 us on 0.3 pF
    levels = channel.csa_levels([1e-6, 2e-6], [150e-15, 15e-15])
    capacitance = 1.0 / 3.3e12
    assert levels[0] == pytest.approx(0.0, abs=1e-9)
    assert levels[1] == pytest.approx(150e-15 / capacitance - 10e-9 * 1e-6 / capacitance, rel=0.02)

    # the second pulse arrives 0.33 - 0.033 V up, where the runs give it 1.0397 of its gain from idle
    level = channel.csa_levels([0.0, 1e-6], [100e-15, 100e-15])[1]
    assert level == pytest.approx(0.297, rel=0.01)
    single = channel.pulse(np.array([2 * TAU + model.CHARGE_CENTROID]), 100e-15)[0]
    train = channel.train(np.array([1e-6 + 2 * TAU + model.CHARGE_CENTROID]), [0.0, 1e-6], [100e-15, 100e-15])[0]
    tail = channel.pulse(np.array([1e-6 + 2 * TAU + model.CHARGE_CENTROID]), 100e-15)[0]
    assert train == pytest.approx(tail + 1.0397 * single, rel=1e-3)


def test_energy_resolution_terms():
    channel = model.Channel(cr_rc2())
    terms = channel.energy_resolution(1e3)
    statistics = 100 * 2.3548 * math.sqrt(model.EXCESS_NOISE_FACTOR / model.PRIMARY_PAIRS_511)
    assert terms["statistics_pct"] == pytest.approx(statistics, rel=1e-3)
    assert terms["fwhm_pct"] >= terms["statistics_pct"]
    assert channel.energy_resolution(50e3)["baseline_pct"] > terms["baseline_pct"]


def test_enc_of_white_parallel_noise():
    channel = model.Channel(cr_rc2())
    f = np.logspace(2, 8, 2401)
    rms = math.sqrt(np.trapezoid(1e-26 * np.abs(channel.transfer(f)) ** 2, f))
    assert channel.enc() == pytest.approx(rms / channel.gain / model.ELECTRON_CHARGE, rel=1e-6)
    assert 10 < channel.enc() < 1e5


def test_missing_or_garbled_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.load_parameters(tmp_path / "absent.json")

    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"csa": {"poles": [[-1e7, 0]], ')
    with pytest.raises(model.ModelError):
        model.load_parameters(garbled)

    for key, value in (("unit", None), ("top_swing_v", float("nan")), ("leakage_a", "5n")):
        parameters = copy.deepcopy(cr_rc2())
        if value is None:
            del parameters[key]
        else:
            parameters[key] = value
        path = tmp_path / f"{key}.json"
        path.write_text(json.dumps(parameters))
        with pytest.raises(model.ModelError):
            model.load_parameters(path)

    unstable = copy.deepcopy(cr_rc2())
    unstable["stage_b"]["poles"][0][0] = 1e6
    path = tmp_path / "unstable.json"
    path.write_text(json.dumps(unstable))
    with pytest.raises(model.ModelError):
        model.load_parameters(path)


def test_vector_fit_recovers_known_stage():
    f = np.logspace(3, 7, 161)
    s = 2j * np.pi * f
    poles = np.array([-2e6 + 5e6j, -2e6 - 5e6j, -3e5])
    residues = np.array([1e6 - 2e6j, 1e6 + 2e6j, 4e5])
    response = sum(r / (s - p) for p, r in zip(poles, residues))
    stage, error = modelbench.fit_stage(f, response, 3)
    assert error < 1e-6
    assert sorted(stage.poles, key=lambda p: (abs(p), p.imag)) == pytest.approx(
        sorted(poles, key=lambda p: (abs(p), p.imag)), rel=1e-6)


def _staircase(tmp_path, steps):
    t = np.arange(0.0, modelbench.SWING_START + len(steps) * modelbench.SWING_PERIOD, 5e-9)
    v = np.full(t.shape, 0.8)
    for index, step in enumerate(steps):
        v[t >= modelbench.SWING_START + index * modelbench.SWING_PERIOD + 5e-9] += step
    lines = ["time v(xdut.csaout)"] + [f"{a:.9e} {b:.9e}" for a, b in zip(t, v)]
    (tmp_path / "swing.txt").write_text("\n".join(lines) + "\n")


def test_top_swing_from_staircase(tmp_path):
    _staircase(tmp_path, [0.1, 0.1, 0.1, 0.1, 0.08, 0.05, 0.02, 0.01])
    # the step falls through 90 mV between the levels 0.3 and 0.4 V above idle
    assert modelbench._top_swing(tmp_path, 0.8) == pytest.approx(0.35, abs=1e-3)

    _staircase(tmp_path, [0.1] * 8)
    with pytest.raises(modelbench.SimulationError):
        modelbench._top_swing(tmp_path, 0.8)


def test_missing_block_output_fails(tmp_path):
    (tmp_path / "levels.val").write_text("idle_csaout = 0.77\n")
    with pytest.raises(Exception):
        modelbench.build_parameters(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", run=False)


def test_records_report(tmp_path):
    from cairn_shaper import records

    for corner in records.CORNERS:
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "model_parameters.json").write_text(json.dumps(cr_rc2()))
    text = records.report(tmp_path)
    assert "| tt | 0.902 |" in text
    assert "past the latch rate of 100 kHz" in text

    (tmp_path / "ss" / "model_parameters.json").unlink()
    with pytest.raises(model.ModelError):
        records.report(tmp_path)


def test_level_gain_and_form():
    channel = model.Channel(cr_rc2())
    # straight lines through (0, 1), (0.1, 1.02) and (0.3, 1.04), held past either end
    assert channel.level_gain(0.05) == pytest.approx(1.01)
    assert channel.level_gain(0.2) == pytest.approx(1.03)
    assert channel.level_gain(-0.1) == pytest.approx(1.0)
    assert channel.level_gain(0.8) == pytest.approx(1.04)

    # the pair 0.4 us apart gains 1 % beyond its level's 1.04, and nothing from 1 us on
    assert channel.recent_gain(0.4e-6) == pytest.approx(1.01)
    assert channel.recent_gain(0.7e-6) == pytest.approx(1.005)
    assert channel.recent_gain(0.1e-6) == pytest.approx(1.01)
    assert channel.recent_gain(2e-6) == pytest.approx(1.0)
    assert channel.amplitude(100e-15, 0.2, 0.7e-6) == pytest.approx(1.03 * 1.005 * channel.amplitude(100e-15), rel=1e-9)

    # a block run whose pulse peaks at 3 tau instead of 2: half-way in charge, half of each form
    parameters = cr_rc2()
    grid = np.arange(0.0, 10e-6, 2e-9)
    x = np.clip(grid - model.CHARGE_CENTROID, 0.0, None) / (1.5 * TAU)
    slow = x * x * np.exp(-x)
    parameters["pileup"]["shape"] = [list(slow / slow.max())]
    channel = model.Channel(parameters)
    t = np.array([1.5 * TAU, 3 * TAU, 6 * TAU]) + model.CHARGE_CENTROID
    idle = cr_rc2_form(t)
    block = np.interp(t, grid, slow / slow.max())
    assert channel.form(t, 0.0) == pytest.approx(idle, rel=5e-3)
    assert channel.form(t, 100e-15) == pytest.approx(block, rel=1e-6)
    assert channel.form(t, 50e-15) == pytest.approx(0.5 * (idle + block), rel=5e-3)
    assert channel.form(t, 150e-15) == pytest.approx(block, rel=1e-6)


def test_csa_level_stops_at_the_rail():
    channel = model.Channel(cr_rc2())
    # 0.495 V a step: the third would take the CSA to 0.957 V, past its 0.95 V rail
    levels = channel.csa_levels([0.0, 1e-6, 2e-6, 3e-6], [150e-15] * 4)
    assert levels[1] == pytest.approx(0.462, rel=0.01)
    assert levels[3] == pytest.approx(0.95 - 0.033, rel=0.01)
    assert channel.decay(0.5, 100e-6) == 0.0
    with pytest.raises(model.ModelError):
        channel.decay(1.2, 1e-6)


def test_form_on_a_raised_csa():
    """The level runs' forms, 10 % faster at 0.3 V, go in as their change against the form
    from idle, straight in level and held above the highest run."""
    parameters = cr_rc2()
    grid = np.arange(LEVEL_SPAN) * 2e-9
    idle = np.array(parameters["pileup"]["shape"][0][:LEVEL_SPAN])
    x = np.clip(grid - model.CHARGE_CENTROID, 0.0, None) / (0.9 * TAU)
    fast = x * x * np.exp(2.0 - x)
    fast = fast / fast.max()
    parameters["pileup"]["level_shape"][1] = list(fast)
    channel = model.Channel(parameters)
    t = grid[::50]
    change = (fast - idle)[::50]
    assert np.max(np.abs(change)) > 0.05
    assert channel.level_change(t, 0.3) == pytest.approx(change, abs=1e-9)
    assert channel.level_change(t, 0.2) == pytest.approx(0.5 * change, abs=1e-9)
    assert channel.level_change(t, 0.6) == pytest.approx(change, abs=1e-9)
    assert np.all(channel.level_change(t, 0.1) == 0.0) and np.all(channel.level_change(t, 0.0) == 0.0)
    assert np.all(channel.level_change(np.array([-1e-9, 3.5e-6]), 0.3) == 0.0)
    assert channel.form(t, 100e-15, 0.3) == pytest.approx(fast[::50], abs=1e-6)

    # a second pulse 1.5 us after the first arrives on the raised CSA and falls faster
    arrivals = [0.0, 1.5e-6]
    level = float(channel.csa_levels(arrivals, [100e-15, 100e-15])[1])
    assert 0.1 < level
    later = np.array([1.5e-6 + 400e-9])
    both = channel.train(later, arrivals, [100e-15, 100e-15])
    same = model.Channel(cr_rc2()).train(later, arrivals, [100e-15, 100e-15])
    assert both[0] < same[0]


def test_gain_spread_over_a_train():
    channel = model.Channel(cr_rc2())
    # at 1 Hz every pulse arrives on an idle CSA, so all gains are 1
    assert channel.gain_spread(1.0) == pytest.approx(0.0, abs=1e-12)
    low, high = channel.gain_spread(5e3), channel.gain_spread(50e3)
    assert 0 < low < high < 0.02

    flat = cr_rc2()
    flat["pileup"]["gain_ratio"] = [1.0, 1.0]
    assert model.Channel(flat).gain_spread(50e3) == pytest.approx(0.0, abs=1e-12)

    terms = channel.energy_resolution(50e3)
    assert terms["gain_spread_pct"] == pytest.approx(100 * model.FWHM_PER_SIGMA * high, rel=1e-9)
    parts = ("statistics_pct", "noise_pct", "baseline_pct", "gain_spread_pct")
    assert terms["fwhm_pct"] == pytest.approx(math.sqrt(sum(terms[name] ** 2 for name in parts)), rel=1e-9)
    with pytest.raises(model.ModelError):
        channel.gain_spread(0.0)


@pytest.mark.parametrize("change", ["no_pileup", "peak", "levels", "ratio", "rail", "piled", "gap",
                                    "level_shape", "level_peak", "level_length", "level_charge"])
def test_garbled_pileup_fails(change):
    parameters = copy.deepcopy(cr_rc2())
    if change == "no_pileup":
        del parameters["pileup"]
    elif change == "peak":
        parameters["pileup"]["shape"][0] = [2 * v for v in parameters["pileup"]["shape"][0]]
    elif change == "levels":
        parameters["pileup"]["level_v"] = [0.3, 0.1]
    elif change == "ratio":
        parameters["pileup"]["gain_ratio"] = [1.02]
    elif change == "piled":
        parameters["pileup"]["piled"] = []
    elif change == "gap":
        parameters["pileup"]["piled"][0]["delay_s"] = 2e-6
    elif change == "level_shape":
        parameters["pileup"]["level_shape"] = parameters["pileup"]["level_shape"][:1]
    elif change == "level_peak":
        parameters["pileup"]["level_shape"][1] = [0.9 * v for v in parameters["pileup"]["level_shape"][1]]
    elif change == "level_length":
        parameters["pileup"]["level_shape"][1] = parameters["pileup"]["level_shape"][1][:1000]
    elif change == "level_charge":
        parameters["pileup"]["level_charge_c"] = 50e-15
    else:
        parameters["csa_rail_v"] = 0.5
    with pytest.raises(model.ModelError):
        model.Channel(parameters)


# the pile-up block runs, written as the decks would leave them

PILEUP_START = 2e-6
PILEUP_RUNS = [(100, 0, 1.0), (100, 100, 0.4), (100, 100, 1.0), (100, 100, 2.0), (100, 100, 4.0),
               (100, 100, 8.0), (250, 0, 1.0), (250, 100, 1.0), (250, 100, 4.0), (250, 100, 8.0),
               (15, 0, 1.0), (150, 0, 1.0), (100, 100, 0.2)]


def _pileup_files(folder, runs=PILEUP_RUNS):
    """CSA steps of 3e12 V/C falling with 2 us, and CR-RC2 pulses of 3.2e12 V/C whose gain
    is 1 + 0.1 per volt of CSA level at their arrival."""
    t = np.linspace(0.0, 13e-6, 2601)
    for index, (first, second, delay) in enumerate(runs, start=1):
        arrivals = [(PILEUP_START, first * 1e-15)]
        if second:
            arrivals.append((PILEUP_START + delay * 1e-6, second * 1e-15))
        csa = np.zeros_like(t)
        shout = np.zeros_like(t)
        for arrival, charge in arrivals:
            level = float(np.interp(arrival, t, csa))
            x = np.clip((t - arrival) / TAU, 0.0, None)
            shout += 3.2e12 * charge * (1 + 0.1 * level) * x * x * np.exp(2 - x) / 4
            csa += np.where(t > arrival + 10e-9, 3e12 * charge * np.exp(-(t - arrival) / 2e-6), 0.0)
        rows = "\n".join(f" {a:.9e} {0.7:.6e} {0.77 + b:.9e} {0.74 + c:.9e} {0.73:.6e}" for a, b, c in zip(t, csa, shout))
        (folder / f"pileup_{index}.txt").write_text(" time v(sa) v(csaout) v(shout) v(y)\n" + rows + "\n")
        rows = "\n".join(f" {a:.9e} {0.74 + c:.9e}" for a, c in zip(t, shout))
        (folder / f"stage_b_{index}.txt").write_text(" time v(shout)\n" + rows + "\n")
        (folder / f"pileup_{index}.val").write_text(
            f"t_charge = {PILEUP_START:e}\ncharge = {first * 1e-15:e}\nadded = {second * 1e-15:e}\ngap = {delay * 1e-6:e}\n")


def test_pileup_runs_give_known_gains(tmp_path):
    _pileup_files(tmp_path)
    pileup = modelbench._pileup(tmp_path)
    assert pileup["charge_c"] == pytest.approx([15e-15, 100e-15, 150e-15, 250e-15])
    assert pileup["single_peak_v"] == pytest.approx(0.32, rel=1e-3)
    assert pileup["composition_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert max(pileup["shape"][1]) == pytest.approx(1.0)
    # 100 fC then 1, 2, 4 and 8 us: 0.3 V e^(-t / 2 us); 250 fC: 0.75 V e^(-t / 2 us)
    expected = sorted([0.3 * math.exp(-d / 2) for d in (1, 2, 4, 8)] + [0.75 * math.exp(-d / 2) for d in (1, 4, 8)])
    assert pileup["level_v"] == pytest.approx(expected, rel=1e-3)
    assert pileup["gain_ratio"] == pytest.approx([1 + 0.1 * level for level in expected], rel=1e-4)
    piled = sorted(pileup["piled"], key=lambda pair: pair["delay_s"])
    assert [pair["delay_s"] for pair in piled] == pytest.approx([0.2e-6, 0.4e-6])
    # the second pulse of a pair comes in at 1 + 0.1 per volt of the level where it arrives
    for pair in piled:
        assert pair["gain_ratio"] == pytest.approx(1 + 0.1 * pair["csa_level_v"], rel=1e-4)
    assert pileup["csa_step_v_per_c"] == pytest.approx([3e12] * 4, rel=0.01)
    # every pulse here has one form, so the level runs' forms are the one from idle
    assert len(pileup["level_shape"]) == len(pileup["level_v"])
    for shape in pileup["level_shape"]:
        assert max(shape) == pytest.approx(1.0)
        assert np.max(np.abs(np.array(shape) - np.array(pileup["shape"][1][:len(shape)]))) < 0.01


def test_pileup_runs_missing_or_garbled_fail(tmp_path):
    _pileup_files(tmp_path)
    (tmp_path / "stage_b_5.txt").unlink()
    with pytest.raises(Exception):
        modelbench._pileup(tmp_path)

    runs = list(PILEUP_RUNS)
    runs[2] = (100, 50, 1.0)
    _pileup_files(tmp_path, runs)
    with pytest.raises(modelbench.SimulationError):
        modelbench._pileup(tmp_path)

    runs = list(PILEUP_RUNS)
    _pileup_files(tmp_path, runs)
    (tmp_path / "pileup_4.val").write_text("t_charge = 3e-6\ncharge = 1e-13\nadded = 1e-13\ngap = 2e-6\n")
    with pytest.raises(modelbench.SimulationError, match="charge comes at"):
        modelbench._pileup(tmp_path)

    runs[6] = (200, 0, 1.0)
    _pileup_files(tmp_path, runs)
    with pytest.raises(modelbench.SimulationError, match="alone"):
        modelbench._pileup(tmp_path)


def _with_pairs(deltas):
    """cr_rc2 with the level pairs 1 and 2 us after 100 fC, at the model's own levels plus `deltas`."""
    parameters = copy.deepcopy(cr_rc2())
    channel = model.Channel(parameters)
    own = [float(channel.csa_levels([0.0, delay], [100e-15, 100e-15])[1]) for delay in (2e-6, 1e-6)]
    parameters["pileup"].update({"level_v": [level + delta for level, delta in zip(own, deltas)],
                                 "gain_ratio": [1.02, 1.04], "level_pairs": [[100e-15, 2e-6], [100e-15, 1e-6]],
                                 "level_charge_c": 100e-15})
    return model.Channel(parameters)


def test_level_deviations_pick_the_worst_pair():
    # the runs' level 10 mV above the model's at 2 us, 2 mV below at 1 us, then the other way round
    for deltas, worst in (((0.010, -0.002), -0.010), ((0.002, -0.010), 0.010)):
        channel = _with_pairs(deltas)
        level, gain = modelbench.level_deviations(channel)
        assert level == pytest.approx(worst, rel=1e-6)
        blocks = channel.parameters["pileup"]["level_v"]
        gains = [100 * float(channel.level_gain(block - delta) - channel.level_gain(block)) for block, delta in zip(blocks, deltas)]
        assert gain == pytest.approx(max(gains, key=abs), rel=1e-6)
        assert abs(gain) > 0


def test_piled_deviation_of_a_known_offset():
    parameters = copy.deepcopy(cr_rc2())
    channel = model.Channel(parameters)
    t = np.arange(0.0, 1.4e-6, 1e-9)
    shaped = channel.train(t, [0.0, 0.4e-6], [100e-15, 100e-15])
    single = channel.peak(100e-15)[0]
    # the runs' pair 1 % of a single peak higher at its peak and 0.5 % lower at the second arrival
    parameters["pileup"].update({"single_peak_v": single, "level_charge_c": 100e-15})
    parameters["pileup"]["piled"][0].update({"peak_v": float(np.max(shaped[t > 0.4e-6])) + 0.01 * single,
                                             "level_v": float(np.interp(0.4e-6, t, shaped)) - 0.005 * single})
    peak, level = modelbench.piled_deviations(model.Channel(parameters))
    assert peak == pytest.approx(-1.0, abs=1e-3)
    assert level == pytest.approx(0.5, abs=1e-3)

    parameters["pileup"]["piled"] = []
    with pytest.raises(model.ModelError):
        modelbench.piled_deviations(model.Channel(parameters))


def test_pileup_cases_are_the_runs_the_model_needs():
    cases = modelbench.PILEUP_CASES
    assert len(cases) == modelbench.PILEUP_RUNS
    singles = {first for first, second, _ in cases if second == 0}
    assert modelbench.PILEUP_CHARGE in singles
    assert all(first in singles for first, second, _ in cases if second)
    gaps = sorted(delay for _, second, delay in cases if second)
    assert gaps[0] < modelbench.LEVEL_GAP <= gaps[-1]


def test_thinned_keeps_the_corners_of_a_polyline():
    t = np.linspace(0.0, 10.0, 101)
    v = np.interp(t, [0, 3, 4, 10], [0, 0, 1, -2])
    kept = modelbench.thinned(t, v, 1e-9)
    assert list(t[kept]) == pytest.approx([0, 3, 4, 10])
    # a kink of half the tolerance is left out
    bent = v + np.where(t == 7.0, 0.5e-3, 0.0)
    assert list(t[modelbench.thinned(t, bent, 1e-3)]) == pytest.approx([0, 3, 4, 10])
    assert 7.0 in t[modelbench.thinned(t, bent, 0.2e-3)]


def test_thinned_stays_within_its_tolerance():
    t = np.linspace(0.0, 1e-5, 2001)
    v = 0.2 * np.exp(-t / 2e-6) * np.sin(t / 3e-7)
    for tolerance in (1e-3, 1e-5):
        kept = modelbench.thinned(t, v, tolerance)
        assert kept[0] == 0 and kept[-1] == t.size - 1
        assert np.max(np.abs(np.interp(t, t[kept], v[kept]) - v)) <= tolerance * (1 + 1e-9)
        assert kept.size < t.size / 2
    assert modelbench.thinned(t, v, 1e-5).size > modelbench.thinned(t, v, 1e-3).size


@pytest.mark.parametrize("t, v, tolerance", [
    ([0.0, 1.0, 1.0], [0.0, 1.0, 2.0], 1e-3),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 2.0], 1e-3),
    ([0.0, 1.0, 2.0], [0.0, 1.0], 1e-3),
    ([0.0], [0.0], 1e-3),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], -1.0),
])
def test_thinned_garbled_input_fails(t, v, tolerance):
    with pytest.raises(modelbench.SimulationError):
        modelbench.thinned(t, v, tolerance)


def _fake_ngspice(log, delay=0.05, fail=()):
    """A stand-in for ngspice that records when each deck ran and writes what the deck names."""
    import threading
    import time

    lock = threading.Lock()

    def run(deck):
        deck = Path(deck)
        with lock:
            log.append(("start", deck.stem, time.monotonic()))
        time.sleep(delay)
        if deck.stem in fail:
            raise modelbench.SimulationError(f"{deck.name} failed")
        for name in deck.read_text().split():
            (deck.parent / name).write_text("done\n")
        with lock:
            log.append(("end", deck.stem, time.monotonic()))
        return ""
    return run


def test_block_runs_wait_for_what_they_need(tmp_path, monkeypatch, capsys):
    log = []
    monkeypatch.setattr(modelbench, "run_ngspice", _fake_ngspice(log))
    runs = [modelbench.BlockRun("first", lambda: "first.txt", moves=(("first.txt", "first_1.txt"),)),
            modelbench.BlockRun("second", lambda: "second.txt", after=("first",)),
            modelbench.BlockRun("third", lambda: "third.txt"),
            modelbench.BlockRun("fourth", lambda: "fourth.txt")]
    modelbench.run_blocks(tmp_path, runs, lanes=2)
    starts = {name: when for kind, name, when in log if kind == "start"}
    ends = {name: when for kind, name, when in log if kind == "end"}
    assert set(ends) == {"first", "second", "third", "fourth"}
    assert starts["second"] >= ends["first"]
    # never more than two at once
    events = sorted((when, 1 if kind == "start" else -1) for kind, _, when in log)
    assert max(np.cumsum([step for _, step in events])) == 2
    assert (tmp_path / "first_1.txt").is_file() and (tmp_path / "second.txt").is_file()
    printed = capsys.readouterr().out
    assert all(f"block run {name}: " in printed for name in ends)


def test_block_run_failures_stop_the_bench(tmp_path, monkeypatch):
    log = []
    monkeypatch.setattr(modelbench, "run_ngspice", _fake_ngspice(log, fail=("first",)))
    runs = [modelbench.BlockRun("first", lambda: "first.txt"),
            modelbench.BlockRun("second", lambda: "second.txt", after=("first",))]
    with pytest.raises(modelbench.SimulationError, match="first.sp failed"):
        modelbench.run_blocks(tmp_path, runs)
    assert not any(name == "second" for _, name, _ in log)

    # an output that the deck did not write, a need that is no run, and two runs of one name
    monkeypatch.setattr(modelbench, "run_ngspice", _fake_ngspice(log))
    with pytest.raises(modelbench.SimulationError, match="wrote no"):
        modelbench.run_blocks(tmp_path, [modelbench.BlockRun("lone", lambda: "", moves=(("lone.txt", "x.txt"),))])
    with pytest.raises(modelbench.SimulationError, match="not a block run"):
        modelbench.run_blocks(tmp_path, [modelbench.BlockRun("lone", lambda: "", after=("absent",))])
    with pytest.raises(modelbench.SimulationError, match="share a name"):
        modelbench.run_blocks(tmp_path, [modelbench.BlockRun("lone", lambda: ""), modelbench.BlockRun("lone", lambda: "")])
