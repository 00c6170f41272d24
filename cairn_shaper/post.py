"""Figures of each bench, printed as 'name = value' from the files its deck wrote.

Run as `python3 -m cairn_shaper.post BENCH [FOLDER]`; the folder defaults to
$SIGNOFF_DIR, where signoff runs the deck.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from cairn_shaper import measure, zerocross
from cairn_shaper.waveform import WaveformError, column, read_table, read_values

# stimulus shared by the decks: trapezoid of 0.5 ns edges and 1.5 ns top
CHARGE_CENTROID = 1.25e-9
FULL_SCALE = 150e-15


def _table(folder, name):
    return read_table(Path(folder) / name)


def _arrival(folder, name="stimulus.txt"):
    values = read_values(Path(folder) / name)
    return values


def _shaped_figures(shaped):
    return {
        "peak_mv": 1e3 * shaped.peak,
        "peaking_ns": 1e9 * shaped.peaking_time,
        "undershoot_pct": shaped.undershoot_pct,
        "baseline_2us_pct": shaped.baseline_2us_pct,
    }


def pulse_figures(folder):
    stimulus = _arrival(folder)
    table = _table(folder, "pulse.txt")
    t = column(table, "time")
    t_charge = stimulus["t_charge"] + CHARGE_CENTROID
    shaped = measure.pulse(t, column(table, "v(shout)"), t_charge)
    figures = _shaped_figures(shaped)
    figures.update({
        "y_swing_mv": 1e3 * measure.excursion(t, column(table, "v(xdut.y)"), t_charge),
        "vref_step_mv": 1e3 * measure.excursion(t, column(table, "v(xdut.vref)"), t_charge),
        "vwell_step_mv": 1e3 * measure.excursion(t, column(table, "v(xdut.vwell)"), t_charge),
    })
    # A CSA that has not returned by the end of the run leaves recovery_us out
    # and says so with recovered = 0, so that the pulse figures still count.
    try:
        figures["recovery_us"] = 1e6 * measure.recovery_time(t, column(table, "v(xdut.csaout)"), t_charge)
        figures["recovered"] = 1
    except measure.NotRecovered as error:
        print(f"pulse: {error}", file=sys.stderr)
        figures["recovered"] = 0
    return figures


def pulse_small_figures(folder):
    stimulus = _arrival(folder)
    table = _table(folder, "pulse_small.txt")
    t_charge = stimulus["t_charge"] + CHARGE_CENTROID
    return _shaped_figures(measure.pulse(column(table, "time"), column(table, "v(shout)"), t_charge))


def gain_figures(folder):
    stimulus = _arrival(folder)
    table = _table(folder, "gain.txt")
    t_charge = stimulus["t_charge"] + CHARGE_CENTROID
    shaped = measure.pulse(column(table, "time"), column(table, "v(shout)"), t_charge, settle_after=0.5e-6)
    return {"gain_mv_fc": 1e3 * shaped.peak / (stimulus["charge"] * 1e15)}


def linearity_figures(folder):
    stimulus = _arrival(folder)
    count = int(stimulus["runs"])
    charges, peaks = [], []
    for index in range(1, count + 1):
        values = read_values(Path(folder) / f"linearity_{index}.val")
        table = _table(folder, f"linearity_{index}.txt")
        t_charge = stimulus["t_charge"] + CHARGE_CENTROID
        shaped = measure.pulse(column(table, "time"), column(table, "v(shout)"), t_charge, settle_after=0.5e-6)
        charges.append(values["charge"])
        peaks.append(shaped.peak)
    figures = {"inl_pct": measure.inl_percent(charges, peaks)}
    slope = np.polyfit(np.array(charges) * 1e15, np.array(peaks) * 1e3, 1)[0]
    figures["slope_mv_fc"] = float(slope)
    return figures


def core_figures(folder):
    """Replica residual at SA and the CSA step per femtocoulomb, for each charge of the run."""
    stimulus = _arrival(folder)
    t_charge = stimulus["t_charge"] + CHARGE_CENTROID
    figures = {}
    residuals = []
    for index in range(1, int(stimulus["runs"]) + 1):
        charge = read_values(Path(folder) / f"core_{index}.val")["charge"]
        table = _table(folder, f"core_{index}.txt")
        t = column(table, "time")
        label = f"{charge * 1e15:.0f}fc"
        residual = measure.tail_residual(t, column(table, "v(sa)"), t_charge)
        residuals.append(residual)
        figures[f"residual_{label}_pct"] = residual
        figures[f"csa_step_{label}_mv_fc"] = 1e3 * measure.excursion(t, column(table, "v(csaout)"), t_charge) / (charge * 1e15)
        figures[f"sa_peak_{label}_mv"] = 1e3 * measure.excursion(t, column(table, "v(sa)"), t_charge)
        figures[f"shout_peak_{label}_mv"] = 1e3 * measure.excursion(t, column(table, "v(shout)"), t_charge)
    figures["residual_pct"] = max(residuals, key=abs)
    return figures


def leakage_figures(folder):
    stimulus = _arrival(folder)
    table = _table(folder, "leakage.txt")
    t = column(table, "time")
    shout = column(table, "v(shout)")
    step = stimulus["t_step"]
    before = measure.baseline(t, shout, step, window=stimulus["window"])
    after = measure.baseline(t, shout, t[-1] + 1e-12, window=stimulus["window"])
    return {"shift_mv": 1e3 * (after - before)}


def power_figures(folder):
    stimulus = _arrival(folder)
    table = _table(folder, "power.txt")
    t = column(table, "time")
    current = -column(table, "i(vdd)")
    supply = column(table, "v(vdd)")
    start = stimulus["t_from"]
    inside = t >= start
    if np.count_nonzero(inside) < 3:
        raise measure.MeasurementError("too few samples in the power window")
    power = np.trapezoid((current * supply)[inside], t[inside]) / (t[inside][-1] - t[inside][0])
    return {"power_uw": 1e6 * float(power)}


def hits_figures(folder):
    stimulus = _arrival(folder)
    table = _table(folder, "hits.txt")
    t = column(table, "time")
    hit = column(table, "v(hit)")
    supply = float(np.mean(column(table, "v(vdd)")))
    pulses = []
    index = 1
    while f"t_{index}" in stimulus:
        pulses.append((stimulus[f"t_{index}"], int(stimulus[f"expected_{index}"])))
        index += 1
    errors = measure.hit_errors(t, hit, supply / 2, pulses, stimulus["window"])
    # idle SHOUT against VBL, the offset that the fixed threshold step has to absorb
    first = pulses[0][0]
    offset = measure.baseline(t, column(table, "v(shout)"), first) - measure.baseline(t, column(table, "v(vbl)"), first)
    return {"hit_errors": errors, "hits": len(measure.rising_edges(t, hit, supply / 2)), "baseline_offset_mv": 1e3 * offset}


def _device_totals(values):
    """Integrated output noise of each device, without its components."""
    names = [name for name in values if name.startswith("onoise_total") and name != "onoise_total"]
    devices = {}
    for name in names:
        parent = any(name != other and (name.startswith(other + ".") or name.startswith(other + "_")) for other in names)
        if not parent:
            devices[name] = values[name]
    total = values.get("onoise_total")
    if total is None or not devices:
        raise WaveformError("noise totals lack onoise_total or any device")
    summed = math.sqrt(sum(value * value for value in devices.values()))
    if abs(summed - total) > 0.01 * total:
        raise WaveformError(f"device noise adds to {summed:.4g} V, not the total {total:.4g} V")
    return total, devices


def extracted_csa_devices(folder):
    """Devices of the extracted core that touch a net of the csa (x1/n is x1_n there).

    An extraction has flat device names, so the csa's devices are known by their nets:
    every csa device has the fold node, the load node or the degeneration node on a
    terminal, and no feedback device has. Returns None when the core is not extracted."""
    cells = Path(folder) / "cells.spice"
    if not cells.exists():
        return None
    devices, inside, extracted = set(), False, False
    for line in cells.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "core"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and words and words[0][0] in "xX":
            extracted = True
            if any(word.lower().startswith("xcsa_") for word in words[1:]):
                devices.add(words[0].lower())
    return devices if extracted else None


def _noise_group(name, csa_devices=None):
    path = name.split("xdut.", 1)
    if len(path) < 2:
        return "detector"
    parts = path[1].split(".")
    if parts[0] == "xfrontend":
        inner = parts[1:3]
        if inner[:1] == ["xbias"] or inner == ["xcore", "xcsa"]:
            return "csa"
        if csa_devices is not None and inner[:1] == ["xcore"] and inner[1:] and inner[1] in csa_devices:
            return "csa"
        return "feedback"
    return parts[0][1:] if parts[0].startswith("x") else parts[0]


def noise_figures(folder):
    stimulus = _arrival(folder)
    total, devices = _device_totals(read_values(Path(folder) / "noise_totals.txt"))
    table = _table(folder, "noise_pulse.txt")
    t_charge = stimulus["t_charge"] + CHARGE_CENTROID
    shaped = measure.pulse(column(table, "time"), column(table, "v(shout)"), t_charge, settle_after=0.5e-6)
    gain = shaped.peak / stimulus["charge"]
    figures = {"enc_e": measure.enc_electrons(total, gain)}
    groups = {}
    csa_devices = extracted_csa_devices(folder)
    for name, value in devices.items():
        group = _noise_group(name, csa_devices)
        groups[group] = groups.get(group, 0.0) + value * value
    for group, square in sorted(groups.items()):
        figures[f"enc_{group}_e"] = math.sqrt(square) / gain / measure.ELECTRON_CHARGE
    return figures


def _loop_margin(folder, stem):
    voltage = _table(folder, f"{stem}_v.txt")
    current = _table(folder, f"{stem}_i.txt")
    freq = column(voltage, "frequency").real
    if not np.allclose(freq, column(current, "frequency").real):
        raise WaveformError(f"{stem}: the two injections were swept over different frequencies")
    gain = measure.loop_gain(column(voltage, "tv"), column(current, "ti"))
    margin, crossover = measure.phase_margin(freq, gain)
    return margin, crossover, abs(gain[0])


def loop_figures(folder, stems):
    figures = {}
    margins = []
    for stem in stems:
        margin, crossover, dc = _loop_margin(folder, stem)
        margins.append(margin)
        if len(stems) > 1:
            figures[f"pm_{stem}_deg"] = margin
        figures[f"ugf_{stem}_mhz"] = crossover / 1e6
        figures[f"dc_gain_{stem}_db"] = 20 * math.log10(dc)
    figures["pm_deg"] = min(margins)
    return figures


def rbias_figures(folder):
    figures = loop_figures(folder, ["rbias"])
    values = read_values(Path(folder) / "rbias_unit.val")
    for name in ("r0", "cf", "vg", "vdd", "isat"):
        if not math.isfinite(values[name]):
            raise measure.MeasurementError(f"rbias_unit.val: {name} is {values[name]}")
    figures["r0_mohm"] = values["r0"] / 1e6
    figures["tau_f_us"] = values["r0"] * values["cf"] * 1e6
    figures["vg_v"] = values["vg"]
    figures["vg_headroom_v"] = values["vdd"] - values["vg"]
    # the unit with 0.5 V across it, which the bench biases from VREF towards VDD
    if values["isat"] <= 0:
        raise measure.MeasurementError(f"the unit with 0.5 V across it carries {values['isat']:.3g} A, not a positive current")
    figures["isat_na"] = values["isat"] * 1e9
    figures.update(rbias_parts(folder, values["r0"]))
    return figures


def rbias_parts(folder, r0):
    """R0's error split into its parts, each in % of R0 and positive where it raises R0.

    The loop sets the strings' drop equal to the resistor's, so the pair's offset and the
    sinks' ratio move R0 directly; the strings' centre is given against VREF, and the
    strings' own unit resistance against the unit that the bench measures at VREF."""
    names = ("top", "bottom", "reference", "vref", "sink_units", "sink_resistor")
    parts = read_values(Path(folder) / "rbias_parts.val")
    for name in names:
        if not math.isfinite(parts[name]):
            raise measure.MeasurementError(f"rbias_parts.val: {name} is {parts[name]}")
    drop = parts["top"] - parts["bottom"]
    if drop <= 0 or parts["top"] <= parts["reference"]:
        raise measure.MeasurementError(f"rbias strings: top {parts['top']:.4g} V is not above X and Y")
    if parts["sink_units"] <= 0 or parts["sink_resistor"] <= 0:
        raise measure.MeasurementError("rbias sinks: a sink current is not positive")
    # two strings of four units in parallel
    string_r0 = drop / parts["sink_units"] / 2
    return {
        "drop_mv": 1e3 * drop,
        "offset_pct": 100 * (parts["reference"] - parts["bottom"]) / (parts["top"] - parts["reference"]),
        "sink_pct": 100 * (parts["sink_resistor"] / parts["sink_units"] - 1),
        "centre_mv": 1e3 * ((parts["top"] + parts["bottom"]) / 2 - parts["vref"]),
        "string_pct": 100 * (string_r0 / r0 - 1),
    }


def startup_figures(folder):
    stimulus = _arrival(folder)
    table = _table(folder, "startup.txt")
    t = column(table, "time")
    ramp_end = stimulus["t_ramp"]
    window = stimulus["final_window"]
    gate = measure.settle_time(t, column(table, "v(xdut.vg)"), ramp_end, stimulus["tol_vg"], window)
    shaped = measure.settle_time(t, column(table, "v(shout)"), ramp_end, stimulus["tol_shout"], window)
    return {"settle_us": 1e6 * max(gate, shaped), "vg_settle_us": 1e6 * gate, "shout_settle_us": 1e6 * shaped}


# the timing bench: walk from 50 to 150 fC, jitter at 100 fC, mean power at 40 kHz
WALK_CHARGES = (50e-15, 150e-15)
JITTER_CHARGE = 100e-15
TRAIN_RATE = 40e3
# windows within a run: idle before its charge, and the pulse to the run's end
IDLE_BEFORE = 150e-9
IDLE_END = 20e-9
PULSE_AFTER = 1.4e-6


def _pulse_table(stimulus):
    pulses = []
    index = 1
    while f"t_{index}" in stimulus:
        pulses.append((stimulus[f"t_{index}"], stimulus[f"q_{index}"], int(stimulus[f"expected_{index}"])))
        index += 1
    if not pulses:
        raise WaveformError("stimulus.txt lists no pulses")
    return pulses


def _first(pulses, charge):
    for index, (_, q, _) in enumerate(pulses):
        if abs(q - charge) < 1e-3 * charge:
            return index
    raise WaveformError(f"stimulus.txt has no pulse of {charge * 1e15:g} fC")


def _runs_end_to_end(folder, count):
    """The runs timing_1.txt to timing_COUNT.txt on one time axis, each starting where the last ended."""
    if count < 1:
        raise WaveformError(f"stimulus.txt gives {count} runs")
    tables = [_table(folder, f"timing_{index}.txt") for index in range(1, count + 1)]
    names = list(tables[0])
    joined = {name: [] for name in names}
    start = 0.0
    for index, table in enumerate(tables, start=1):
        if list(table) != names:
            raise WaveformError(f"timing_{index}.txt has other vectors than timing_1.txt")
        t = column(table, "time")
        # the first sample of a later run would repeat the last one's end
        keep = slice(0, None) if index == 1 else slice(1, None)
        for name in names:
            joined[name].append(t[keep] + start if name == "time" else table[name][keep])
        start += float(t[-1])
    return {name: np.concatenate(parts) for name, parts in joined.items()}


def _startup_hold(stimulus, t, startup, half):
    """When the power-on hold releases and when SHOUT has settled, both after the ramp, and
    the last time HIT rose before the release."""
    ramp_end = stimulus["t_ramp"]
    released = measure.rising_edges(t, column(startup, "v(xdut.xzc.ready)"), half)
    if not released:
        raise measure.MeasurementError("the power-on hold never releases in the start-up run")
    settled = measure.settle_time(t, column(startup, "v(shout)"), ramp_end, stimulus["tol_shout"], stimulus["final_window"])
    hits = [edge for edge in measure.rising_edges(t, column(startup, "v(hit)"), half) if edge < released[-1]]
    return {
        "startup_hold_us": 1e6 * (released[-1] - ramp_end),
        "startup_shout_settle_us": 1e6 * settled,
        "startup_last_hit_us": 1e6 * (hits[-1] - ramp_end) if hits else 0.0,
    }


def timing_figures(folder):
    stimulus = _arrival(folder)
    pulses = _pulse_table(stimulus)
    if "runs" not in stimulus:
        raise WaveformError("stimulus.txt gives no count of runs")
    table = _runs_end_to_end(folder, int(stimulus["runs"]))
    t = column(table, "time")
    shout = column(table, "v(shout)")
    difference = shout - column(table, "v(xdut.xzc.copy)")
    preamp = column(table, "v(xdut.xzc.load_c)") - column(table, "v(xdut.xzc.load_s)")
    hit = column(table, "v(hit)")
    tout = column(table, "v(tout)")
    supply = column(table, "v(vdd)")
    half = float(np.mean(supply)) / 2

    # each pulse's crossing, where one is expected
    crossings = []
    for index, (arrival, _, expected) in enumerate(pulses):
        stop = pulses[index + 1][0] if index + 1 < len(pulses) else t[-1]
        if expected == zerocross.NONE:
            crossings.append(None)
            continue
        try:
            crossings.append(zerocross.crossing(t, difference, arrival, stop))
        except measure.MeasurementError:
            if expected == zerocross.ONE:
                raise
            crossings.append(None)
    hit_rises = measure.rising_edges(t, hit, half)
    expectations = [(arrival, expected) for arrival, _, expected in pulses]
    errors = zerocross.tout_errors(t, tout, half, expectations, crossings, hit_rises, t[-1])

    # start-up: no TOUT edge from the ramp to the end of the run
    startup = _table(folder, "timing_startup.txt")
    startup_time = column(startup, "time")
    startup_half = float(np.max(column(startup, "v(vdd)"))) / 2
    startup_edges = measure.rising_edges(startup_time, column(startup, "v(tout)"), startup_half)
    errors += len(startup_edges)
    figures = {"tout_errors": errors, "startup_tout_edges": len(startup_edges)}
    figures.update(_startup_hold(stimulus, startup_time, startup, startup_half))

    # TOUT, crossing and delay of each charge that must give one edge
    edges = measure.rising_edges(t, tout, half)
    timed = {}
    for index, (arrival, charge, expected) in enumerate(pulses):
        if expected != zerocross.ONE or crossings[index] is None:
            continue
        zero = crossings[index]
        mine = [edge for edge in edges if zero.time <= edge <= zero.time + zerocross.AT_CROSSING]
        if not mine:
            continue
        label = f"{charge * 1e15:.0f}fc"
        if label in timed:
            continue
        timed[label] = (arrival, zero, mine[0])
        figures[f"tout_{label}_ns"] = 1e9 * (mine[0] - arrival)
        figures[f"crossing_{label}_ns"] = 1e9 * (zero.time - arrival)
        figures[f"slope_{label}_mv_ns"] = -1e3 * zero.slope * 1e-9
        figures[f"delay_{label}_ns"] = 1e9 * (mine[0] - zero.time)

    # preamplifier offset from the pulses that set the walk
    gains, lags = [], []
    for charge in WALK_CHARGES + (JITTER_CHARGE,):
        zero = crossings[_first(pulses, charge)]
        if zero is None:
            raise measure.MeasurementError(f"the {charge * 1e15:g} fC pulse has no crossing")
        gain, lag, _ = zerocross.preamp_gain(t, difference, preamp, zero.time)
        gains.append(gain)
        lags.append(lag)
    offset = zerocross.preamp_offset(t, preamp, float(np.mean(gains)), pulses[_first(pulses, WALK_CHARGES[0])][0] - IDLE_END, IDLE_BEFORE - IDLE_END)
    figures["offset_mv"] = 1e3 * offset
    figures["preamp_gain"] = float(np.mean(gains))
    figures["preamp_lag_ns"] = 1e9 * float(np.mean(lags))

    # walk, term by term; a missing TOUT edge leaves no walk and fails its row
    low, high = (f"{charge * 1e15:.0f}fc" for charge in WALK_CHARGES)
    if low in timed and high in timed:
        terms = zerocross.walk_terms(timed[low], timed[high], offset)
        figures["walk_ns"] = 1e9 * terms["walk"]
        figures["walk_crossing_ns"] = 1e9 * terms["crossing"]
        figures["walk_offset_ns"] = 1e9 * terms["offset"]
        figures["walk_delay_ns"] = 1e9 * terms["delay"]
    else:
        print(f"timing: no TOUT edge at the crossing of {low if low not in timed else high}", file=sys.stderr)

    # jitter at 100 fC from the noise at the comparator's input
    noise = read_values(Path(folder) / "timing_noise.txt")["onoise_total"]
    if not (noise > 0 and math.isfinite(noise)):
        raise measure.MeasurementError(f"noise of SHOUT less its copy is {noise}")
    jitter_zero = crossings[_first(pulses, JITTER_CHARGE)]
    figures["input_noise_mv"] = 1e3 * noise
    figures["jitter_ns"] = 1e9 * noise / abs(jitter_zero.slope)
    # the comparator's balance point against the idle input, in input noise; ZC is gated by HIT
    figures["idle_margin_sigma"] = abs(offset) / noise

    # idle power before the 100 fC pulse and the mean power of a 40 kHz train of it
    arrival = pulses[_first(pulses, JITTER_CHARGE)][0]
    idle, train = zerocross.mean_power(t, -column(table, "i(vdd)"), supply, (arrival - IDLE_BEFORE, arrival - IDLE_END), (arrival, arrival + PULSE_AFTER), TRAIN_RATE)
    figures["idle_power_uw"] = 1e6 * idle
    figures["power_40khz_uw"] = 1e6 * train
    return figures


BENCHES = {
    "pulse": pulse_figures,
    "pulse_small": pulse_small_figures,
    "gain": gain_figures,
    "linearity": linearity_figures,
    "leakage": leakage_figures,
    "power": power_figures,
    "hits": hits_figures,
    "noise": noise_figures,
    "csa_loop": lambda folder: loop_figures(folder, ["csa"]),
    "shaper_loop": lambda folder: loop_figures(folder, ["stage_a", "stage_b", "buffer"]),
    "rbias_loop": rbias_figures,
    "startup": startup_figures,
    "core": core_figures,
    "timing": timing_figures,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in BENCHES:
        print(f"usage: python3 -m cairn_shaper.post {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[0]](folder)
    except (WaveformError, measure.MeasurementError, KeyError) as error:
        print(f"{argv[0]}: cannot measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
