import numpy as np
import pytest

from cairn_shaper import zerocross
from cairn_shaper.measure import MeasurementError
from cairn_shaper.waveform import WaveformError

STEP = 0.5e-9


def bipolar(t, arrival, amplitude, zero_after=290e-9):
    """A positive lobe then a negative one, falling through zero zero_after the arrival."""
    x = np.clip(t - arrival, 0, None)
    tau = zero_after / 2
    return amplitude * (x / tau) * (1 - x / zero_after) * np.exp(-x / tau) * 4


def step_edge(t, when, high=1.8):
    return np.where(t >= when, high, 0.0)


def test_crossing_time_and_slope():
    t = np.arange(0, 3e-6, STEP)
    d = bipolar(t, 1e-6, 0.1)
    zero = zerocross.crossing(t, d, 1e-6, 3e-6)
    assert zero.time == pytest.approx(1.29e-6, abs=0.05e-9)
    # d = a (x/tau)(1 - x/z) e^(-x/tau) 4; at x = z the slope is -4 a (z/tau) e^(-2) / z
    expected = -4 * 0.1 * 2 * np.exp(-2) / 290e-9
    assert zero.slope == pytest.approx(expected, rel=0.01)


def test_crossing_from_coarse_uneven_steps():
    # the simulator's steps away from switching edges, up to 4 ns and uneven
    fine = np.arange(0, 3e-6, STEP)
    t = np.unique(np.concatenate([fine[::7], fine[::8]]))
    d = bipolar(t, 1e-6, 0.1)
    zero = zerocross.crossing(t, d, 1e-6, 3e-6)
    assert zero.time == pytest.approx(1.29e-6, abs=0.05e-9)
    expected = -4 * 0.1 * 2 * np.exp(-2) / 290e-9
    assert zero.slope == pytest.approx(expected, rel=0.01)
    sparse = np.arange(0, 3e-6, 60e-9)
    with pytest.raises(MeasurementError):
        zerocross.crossing(sparse, bipolar(sparse, 1e-6, 0.1), 1e-6, 3e-6)


def test_crossing_needs_a_fall():
    t = np.arange(0, 1e-6, STEP)
    with pytest.raises(MeasurementError):
        zerocross.crossing(t, 1e-3 * np.ones_like(t), 0, 1e-6)
    with pytest.raises(MeasurementError):
        zerocross.crossing(t, -1e-3 * np.ones_like(t), 0, 1e-6)


def test_crossing_rejects_garbled_input():
    t = np.arange(0, 1e-6, STEP)
    d = bipolar(t, 0.1e-6, 0.1)
    d[100] = np.nan
    with pytest.raises(MeasurementError):
        zerocross.crossing(t, d, 0, 1e-6)
    with pytest.raises(MeasurementError):
        zerocross.crossing(t[:-1], d, 0, 1e-6)


def test_preamp_gain_and_offset_known_answer():
    t = np.arange(0, 3e-6, STEP)
    d = bipolar(t, 1e-6, 0.02)
    lag, gain, offset = 30e-9, 12.0, 0.6e-3
    output = gain * (np.interp(t - lag, t, d) - offset)
    zero = zerocross.crossing(t, d, 1e-6, 3e-6)
    found_gain, found_lag, _ = zerocross.preamp_gain(t, d, output, zero.time)
    assert found_gain == pytest.approx(gain, rel=1e-3)
    assert found_lag == pytest.approx(lag, abs=0.5e-9)
    assert zerocross.preamp_offset(t, output, found_gain, 1e-6) == pytest.approx(offset, rel=1e-3)
    negative = gain * (np.interp(t - lag, t, d) + offset)
    assert zerocross.preamp_offset(t, negative, gain, 1e-6) == pytest.approx(-offset, rel=1e-3)
    with pytest.raises(MeasurementError):
        zerocross.preamp_offset(t, output, 0.0, 1e-6)
    with pytest.raises(MeasurementError):
        zerocross.preamp_offset(t, output, gain, 1e-9)


def test_walk_terms_add_up_with_signs():
    low = (0.0, zerocross.Crossing(292e-9, -0.7e6), 330e-9)
    high = (0.0, zerocross.Crossing(290e-9, -2.1e6), 325e-9)
    terms = zerocross.walk_terms(low, high, 1e-3)
    assert terms["walk"] == pytest.approx(5e-9)
    assert terms["crossing"] == pytest.approx(2e-9)
    # a positive offset is met before the zero, earlier on the shallower slope
    assert terms["offset"] == pytest.approx(1e-3 / -0.7e6 - 1e-3 / -2.1e6)
    assert terms["offset"] < 0
    assert terms["walk"] == pytest.approx(terms["crossing"] + terms["offset"] + terms["delay"])
    swapped = zerocross.walk_terms(high, low, 1e-3)
    assert swapped["walk"] == pytest.approx(-5e-9)
    assert swapped["offset"] == pytest.approx(-terms["offset"])


def _run(edges, hits, end=6e-6):
    t = np.arange(0, end, STEP)
    tout = sum((step_edge(t, on) - step_edge(t, off) for on, off in edges), np.zeros_like(t))
    pulses = [(1e-6, zerocross.NONE), (2e-6, zerocross.ONE), (3e-6, zerocross.AT_MOST_ONE), (4e-6, zerocross.ONE)]
    crossings = [None, zerocross.Crossing(2.29e-6, -1e6), zerocross.Crossing(3.29e-6, -1e5), zerocross.Crossing(4.29e-6, -1e6)]
    return zerocross.tout_errors(t, tout, 0.9, pulses, crossings, hits, end)


def test_tout_errors_clean_run():
    hits = [2.1e-6, 3.2e-6, 4.1e-6]
    assert _run([(2.32e-6, 2.8e-6), (4.33e-6, 4.8e-6)], hits) == 0
    assert _run([(2.32e-6, 2.8e-6), (3.34e-6, 3.7e-6), (4.33e-6, 4.8e-6)], hits) == 0


def test_tout_errors_each_fault():
    hits = [2.1e-6, 3.2e-6, 4.1e-6]
    # missing edge, second edge, edge on the small pulse, edge before the crossing
    assert _run([(4.33e-6, 4.8e-6)], hits) == 1
    assert _run([(2.32e-6, 2.4e-6), (2.5e-6, 2.8e-6), (4.33e-6, 4.8e-6)], hits) == 1
    assert _run([(1.3e-6, 1.5e-6), (2.32e-6, 2.8e-6), (4.33e-6, 4.8e-6)], hits) == 1
    assert _run([(2.2e-6, 2.8e-6), (4.33e-6, 4.8e-6)], hits) == 2
    # at the firing point HIT rises after the crossing, so an edge there is late
    late = [2.1e-6, 3.31e-6, 4.1e-6]
    assert _run([(2.32e-6, 2.8e-6), (3.34e-6, 3.7e-6), (4.33e-6, 4.8e-6)], late) == 1
    assert _run([(2.32e-6, 2.8e-6), (4.33e-6, 4.8e-6)], late) == 0


def test_tout_errors_needs_matching_tables():
    t = np.arange(0, 1e-6, STEP)
    with pytest.raises(MeasurementError):
        zerocross.tout_errors(t, np.zeros_like(t), 0.9, [], [], [], 1e-6)
    with pytest.raises(MeasurementError):
        zerocross.tout_errors(t, np.zeros_like(t), 0.9, [(0.1e-6, zerocross.ONE)], [], [], 1e-6)
    with pytest.raises(MeasurementError):
        zerocross.tout_errors(t, np.zeros_like(t), 0.9, [(0.1e-6, zerocross.ONE)], [None], [], 1e-6)


def test_mean_power_known_answer():
    t = np.arange(0, 10e-6, STEP)
    current = np.full_like(t, 100e-6)
    current[(t >= 5e-6) & (t < 6e-6)] += 20e-6
    supply = np.full_like(t, 1.8)
    idle, train = zerocross.mean_power(t, current, supply, (1e-6, 4e-6), (5e-6, 7e-6), 40e3)
    assert idle == pytest.approx(180e-6)
    # 36 uW for 1 us is 36 pJ a pulse, 1.44 uW at 40 kHz
    assert train == pytest.approx(181.44e-6, rel=1e-3)
    with pytest.raises(MeasurementError):
        zerocross.mean_power(t, current, supply, (1e-6, 4e-6), (5e-6, 7e-6), 1e6)


def write_startup(folder, tout_edges, ready=810e-6):
    """A start-up run: 10 us ramp, HIT high from 25 to 30 us, SHOUT settling with 60 us, READY at ready."""
    ts = np.arange(0, 1.2e-3, 0.5e-6)
    supply = np.clip(ts / 10e-6, 0, 1) * 1.8
    shout = 0.73 + 0.05 * np.exp(-np.clip(ts - 10e-6, 0, None) / 60e-6)
    hit = 1.8 * ((ts >= 25e-6) & (ts < 30e-6))
    tout = sum((1.8 * ((ts >= edge) & (ts < edge + 2e-6)) for edge in tout_edges), np.zeros_like(ts))
    ready_line = 1.8 * (ts >= ready)
    names = ["time", "v(shout)", "v(hit)", "v(tout)", "v(vdd)", "v(xdut.xzc.ready)"]
    rows = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in zip(ts, shout, hit, tout, supply, ready_line)]
    (folder / "timing_startup.txt").write_text("\n".join(rows) + "\n")


def write_timing_run(folder, delays, noise=0.3e-3, startup_tout=None):
    """A timing bench folder: one bipolar difference per pulse, HIT over each, TOUT delays[charge] after each zero."""
    pulses = [(2e-6, 3e-15, 0), (4.5e-6, 50e-15, 1), (7e-6, 100e-15, 1), (9.5e-6, 150e-15, 1)]
    t = np.arange(0, 12e-6, STEP)
    difference = np.zeros_like(t)
    hit = np.zeros_like(t)
    tout = np.zeros_like(t)
    for arrival, charge, expected in pulses:
        difference += bipolar(t, arrival, charge * 2e12)
        if expected:
            hit += step_edge(t, arrival + 100e-9) - step_edge(t, arrival + 800e-9)
            tout += step_edge(t, arrival + 290e-9 + delays[charge]) - step_edge(t, arrival + 800e-9)
    copy = np.full_like(t, 0.7)
    load_s = 0.4 - 2.5 * difference
    load_c = 0.4 + 2.5 * difference
    supply = np.full_like(t, 1.8)
    current = np.full_like(t, -350e-6)
    columns = {"time": t, "v(shout)": copy + difference, "v(xdut.xzc.copy)": copy, "v(xdut.xzc.load_s)": load_s,
               "v(xdut.xzc.load_c)": load_c, "v(hit)": hit, "v(tout)": tout, "i(vdd)": current, "v(vdd)": supply}
    names = list(columns)
    rows = [" ".join(names)] + [" ".join(f"{columns[name][k]:.9e}" for name in names) for k in range(len(t))]
    # two runs laid end to end: the second starts at zero where the first ended
    split = len(t) // 2
    first = [rows[0]] + rows[1:split + 2]
    second = [rows[0]] + [" ".join(f"{columns[name][k] - (t[split] if name == 'time' else 0):.9e}" for name in names) for k in range(split, len(t))]
    (folder / "timing_1.txt").write_text("\n".join(first) + "\n")
    (folder / "timing_2.txt").write_text("\n".join(second) + "\n")
    write_startup(folder, startup_tout or [])
    (folder / "timing_noise.txt").write_text(f"onoise_total = {noise:.9e}\n")
    lines = ["t_ramp = 1.000000e-05", "final_window = 5.0e-05", "tol_shout = 1.0e-03", "runs = 2"]
    for index, (arrival, charge, expected) in enumerate(pulses, start=1):
        lines += [f"t_{index} = {arrival:.9e}", f"q_{index} = {charge:.9e}", f"expected_{index} = {expected}"]
    (folder / "stimulus.txt").write_text("\n".join(lines) + "\n")


def test_timing_post_known_answers(tmp_path):
    from cairn_shaper import post
    write_timing_run(tmp_path, {50e-15: 45e-9, 100e-15: 42e-9, 150e-15: 40e-9})
    figures = post.timing_figures(tmp_path)
    assert figures["tout_errors"] == 0
    assert figures["walk_ns"] == pytest.approx(5.0, abs=0.05)
    assert figures["walk_crossing_ns"] == pytest.approx(0.0, abs=0.05)
    assert figures["walk_delay_ns"] == pytest.approx(5.0, abs=0.05)
    assert figures["preamp_gain"] == pytest.approx(5.0, rel=0.01)
    slope = 4 * 100e-15 * 2e12 * 2 * np.exp(-2) / 290e-9
    assert figures["jitter_ns"] == pytest.approx(1e9 * 0.3e-3 / slope, rel=0.02)
    assert figures["slope_150fc_mv_ns"] > figures["slope_50fc_mv_ns"]


def test_timing_post_start_up(tmp_path):
    from cairn_shaper import post
    write_timing_run(tmp_path, {50e-15: 45e-9, 100e-15: 42e-9, 150e-15: 40e-9})
    figures = post.timing_figures(tmp_path)
    assert figures["startup_tout_edges"] == 0
    assert figures["startup_hold_us"] == pytest.approx(800, abs=0.6)
    # 50 mV falling with 60 us is within 1 mV after 60 ln 50 us
    assert figures["startup_shout_settle_us"] == pytest.approx(60 * np.log(50), abs=0.6)
    assert figures["startup_last_hit_us"] == pytest.approx(15, abs=0.6)
    # an edge while held and one after the release are both wrong
    write_timing_run(tmp_path, {50e-15: 45e-9, 100e-15: 42e-9, 150e-15: 40e-9}, startup_tout=[26e-6, 900e-6])
    figures = post.timing_figures(tmp_path)
    assert figures["startup_tout_edges"] == 2
    assert figures["tout_errors"] == 2


def test_timing_post_start_up_needs_the_release(tmp_path, capsys):
    from cairn_shaper import post
    write_timing_run(tmp_path, {50e-15: 45e-9, 100e-15: 42e-9, 150e-15: 40e-9})
    write_startup(tmp_path, [], ready=2e-3)
    assert post.main(["timing", str(tmp_path)]) == 1
    assert "never releases" in capsys.readouterr().err


def test_timing_post_missing_input_fails(tmp_path, capsys):
    from cairn_shaper import post
    write_timing_run(tmp_path, {50e-15: 45e-9, 100e-15: 42e-9, 150e-15: 40e-9})
    (tmp_path / "timing_noise.txt").unlink()
    assert post.main(["timing", str(tmp_path)]) == 1
    write_timing_run(tmp_path, {50e-15: 45e-9, 100e-15: 42e-9, 150e-15: 40e-9})
    (tmp_path / "timing_startup.txt").write_text("time v(hit)\n0 1 2\n")
    assert post.main(["timing", str(tmp_path)]) == 1
    assert "cannot measure" in capsys.readouterr().err


def test_timing_runs_end_to_end(tmp_path):
    from cairn_shaper import post
    (tmp_path / "timing_1.txt").write_text("time v(a)\n0 1\n1e-6 2\n2e-6 3\n")
    (tmp_path / "timing_2.txt").write_text("time v(a)\n0 3\n1e-6 4\n")
    table = post._runs_end_to_end(tmp_path, 2)
    assert list(table["time"]) == pytest.approx([0, 1e-6, 2e-6, 3e-6])
    assert list(table["v(a)"]) == pytest.approx([1, 2, 3, 4])
    (tmp_path / "timing_2.txt").write_text("time v(b)\n0 3\n1e-6 4\n")
    with pytest.raises(WaveformError):
        post._runs_end_to_end(tmp_path, 2)
    with pytest.raises(WaveformError):
        post._runs_end_to_end(tmp_path, 3)
