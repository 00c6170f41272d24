"""Datasheet figures: the shaped pulse and TOUT from a sign-off run, and ENC and rate from the model."""

import argparse
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from cairn_shaper import measure, model  # noqa: E402
from cairn_shaper.post import CHARGE_CENTROID  # noqa: E402
from cairn_shaper.waveform import WaveformError, column, read_table, read_values  # noqa: E402

CORNERS = {
    "tt": "tt, 27 C, 1.8 V",
    "ss": "ss, 0 C, 1.62 V",
    "ff": "ff, 70 C, 1.98 V",
}
FIGURE_SIZE = (8, 5)
DPI = 100
ENC_LIMIT = 1200
DETECTOR = 14e-12


class FigureError(ValueError):
    """A figure's input is missing or can't give the figure."""


def _save(figure, output):
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=DPI)
    plt.close(figure)
    return output


# pulse figure

def _netlist_source(folder):
    """Whether the run simulated the extracted core, from the cells file that signoff writes."""
    cells = folder / "cells.spice"
    if not cells.is_file():
        raise FigureError(f"{cells}: no cells file, so the figure can't say whether the core was extracted")
    text = cells.read_text()
    return "extracted core" if "* core, extracted" in text else "schematic core"


def read_pulse_corner(runroot, corner):
    """Time after the charge (s), SHOUT and the CSA output less their baselines (V), for one corner."""
    folder = Path(runroot) / "spec" / "pulse" / corner
    if not folder.is_dir():
        raise FigureError(f"{folder}: no pulse run at corner {corner}")
    path = folder / "pulse.txt"
    table = read_table(path)
    t = column(table, "time", path)
    shout = column(table, "v(shout)", path)
    csaout = column(table, "v(xdut.csaout)", path)
    t_charge = read_values(folder / "stimulus.txt").get("t_charge")
    if t_charge is None:
        raise FigureError(f"{folder / 'stimulus.txt'}: no t_charge")
    arrival = t_charge + CHARGE_CENTROID
    try:
        shout = shout - measure.baseline(t, shout, t_charge)
        csaout = csaout - measure.baseline(t, csaout, t_charge)
    except measure.MeasurementError as error:
        raise FigureError(f"{path}: {error}") from None
    return t - arrival, shout, csaout, _netlist_source(folder)


def pulse_figure(runroot, output, corners=tuple(CORNERS), run=None):
    if not corners:
        raise FigureError("no corner to plot")
    runs = {corner: read_pulse_corner(runroot, corner) for corner in corners}
    sources = {corner_run[3] for corner_run in runs.values()}
    if len(sources) != 1:
        raise FigureError(f"{runroot}: the corners differ in what was simulated ({', '.join(sorted(sources))})")
    source = f"{sources.pop()}, {run or runroot}"

    figure, (near, far) = plt.subplots(1, 2, figsize=FIGURE_SIZE, constrained_layout=True)
    for corner, (t, shout, csaout, _) in runs.items():
        label = CORNERS.get(corner, corner)
        near.plot(t * 1e6, shout * 1e3, label=label)
        far.plot(t * 1e6, csaout * 1e3, label=label)

    near.set_xlim(-0.5, 2.5)
    near.set_ylabel("SHOUT above its baseline (mV)")
    far.set_xlim(-2, max(corner_run[0][-1] for corner_run in runs.values()) * 1e6)
    far.set_ylabel("CSA output above its baseline (mV)")
    for axis in (near, far):
        axis.set_xlabel("time after the charge (us)")
        axis.grid(True, alpha=0.3)
    near.legend(fontsize=8)
    figure.suptitle(f"150 fC with 5 nA leakage, {source}", fontsize=10)
    return _save(figure, output)


# timing figure

TIMING_CHARGES = (15e-15, 50e-15, 100e-15, 150e-15)


def read_timing_corner(runroot, corner, charges=TIMING_CHARGES, before=0.2e-6, after=0.9e-6):
    """Per charge: time after the charge (s), SHOUT less its copy (V), TOUT (V), from the timing runs."""
    from cairn_shaper import post

    folder = Path(runroot) / "spec" / "timing" / corner
    if not folder.is_dir():
        raise FigureError(f"{folder}: no timing run at corner {corner}")
    stimulus = read_values(folder / "stimulus.txt")
    if "runs" not in stimulus:
        raise FigureError(f"{folder}: stimulus.txt gives no count of runs")
    table = post._runs_end_to_end(folder, int(stimulus["runs"]))
    t = column(table, "time")
    difference = column(table, "v(shout)") - column(table, "v(xdut.xzc.copy)")
    tout = column(table, "v(tout)")
    pulses = post._pulse_table(stimulus)
    traces = {}
    for charge in charges:
        arrival = pulses[post._first(pulses, charge)][0] + CHARGE_CENTROID
        inside = (t >= arrival - before) & (t <= arrival + after)
        if np.count_nonzero(inside) < 3:
            raise FigureError(f"{folder}: the {charge * 1e15:g} fC run has no samples around its charge")
        traces[charge] = (t[inside] - arrival, difference[inside], tout[inside])
    return traces, _netlist_source(folder)


def timing_figure(runroot, output, corner="tt", run=None):
    traces, source = read_timing_corner(runroot, corner)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=FIGURE_SIZE, sharex=True, constrained_layout=True)
    for charge, (t, difference, tout) in traces.items():
        label = f"{charge * 1e15:g} fC"
        line, = upper.plot(t * 1e9, difference * 1e3, label=label)
        lower.plot(t * 1e9, tout, color=line.get_color(), label=label)
    upper.axhline(0, color="black", linewidth=0.6)
    upper.set_ylabel("SHOUT less its copy (mV)")
    lower.set_ylabel("TOUT (V)")
    lower.set_xlabel("time after the charge (ns)")
    for axis in (upper, lower):
        axis.grid(True, alpha=0.3)
    upper.legend(fontsize=8)
    figure.suptitle(f"zero-crossing timing at {CORNERS.get(corner, corner)}, {source}, {run or runroot}", fontsize=10)
    return _save(figure, output)


# model figures

def _finite(values, what):
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise FigureError(f"the model gave a value that is not finite for {what}")
    return values


def enc_figure(channel, output, run, capacitances=None):
    if capacitances is None:
        capacitances = np.linspace(2e-12, 30e-12, 57)
    enc = _finite([channel.enc(detector_capacitance=c) for c in capacitances], "ENC")
    at_detector = float(_finite([channel.enc(detector_capacitance=DETECTOR)], "ENC at 14 pF")[0])

    figure, axis = plt.subplots(figsize=FIGURE_SIZE, constrained_layout=True)
    axis.plot(np.asarray(capacitances) * 1e12, enc, label="model")
    axis.axhline(ENC_LIMIT, color="tab:red", linestyle="--", label=f"limit, {ENC_LIMIT} e")
    axis.plot([DETECTOR * 1e12], [at_detector], "o", color="black", label=f"14 pF, {at_detector:.0f} e")
    axis.set_xlabel("detector capacitance (pF)")
    axis.set_ylabel("ENC (e rms)")
    axis.set_ylim(bottom=0)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title(f"ENC against detector capacitance, model, {run}", fontsize=10)
    return _save(figure, output)


def rate_figure(channel, output, run, charge=model.CHARGE_511, points=60):
    latch = float(channel.latch_rate(charge))
    if not np.isfinite(latch) or latch <= 1e3:
        raise FigureError(f"latch rate of {latch:g} Hz leaves nothing above 1 kHz to plot")

    # Stop just short of the latch rate, where the mean current reaches I_sat and the figures diverge.
    rates = np.geomspace(1e3, 0.98 * latch, points)
    shift = _finite([channel.baseline_shift(rate, charge) for rate in rates], "the baseline shift")
    resolution, without = [], []
    for rate in rates:
        terms = channel.energy_resolution(rate, charge)
        if "fwhm_pct" not in terms or "gain_spread_pct" not in terms:
            raise FigureError("the model's energy resolution has no fwhm_pct or gain_spread_pct")
        resolution.append(terms["fwhm_pct"])
        without.append(math.sqrt(max(0.0, terms["fwhm_pct"] ** 2 - terms["gain_spread_pct"] ** 2)))
    resolution = _finite(resolution, "the energy resolution")
    without = _finite(without, "the energy resolution without the gain spread")

    figure, (upper, lower) = plt.subplots(2, 1, figsize=FIGURE_SIZE, sharex=True, constrained_layout=True)
    upper.plot(rates, shift * 1e3)
    upper.set_ylabel("baseline shift (mV)")
    lower.plot(rates, resolution, label="total")
    lower.plot(rates, without, linestyle=":", label="without the gain spread over CSA levels")
    lower.legend(fontsize=8, loc="lower left")
    lower.set_ylabel("FWHM at 511 keV (%)")
    # from zero, since the photon statistics dominate and an auto-scaled axis blows up a 0.01 % change
    lower.set_ylim(0, 1.1 * resolution.max())
    lower.set_xlabel("mean rate (Hz)")
    lower.set_xscale("log")
    for axis in (upper, lower):
        axis.axvline(latch, color="tab:red", linestyle="--")
        axis.grid(True, which="both", alpha=0.3)
    upper.text(latch, 0.95, f"latch rate {latch / 1e3:.0f} kHz ", color="tab:red", ha="right", va="top",
               fontsize=8, transform=upper.get_xaxis_transform())
    upper.set_title(f"{charge * 1e15:.0f} fC pulses, model, {run}", fontsize=10)
    return _save(figure, output)


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cairn_shaper.figures")
    figures = parser.add_subparsers(dest="figure", required=True)
    pulse = figures.add_parser("pulse", help="shaped pulse and CSA output from a sign-off folder")
    pulse.add_argument("runroot")
    pulse.add_argument("output")
    pulse.add_argument("--corners", default=",".join(CORNERS))
    pulse.add_argument("--run", help="the run's name for the title, the folder by default")
    timing = figures.add_parser("timing", help="SHOUT less its copy and TOUT at several charges, from a sign-off folder")
    timing.add_argument("runroot")
    timing.add_argument("output")
    timing.add_argument("--corner", default="tt")
    timing.add_argument("--run", help="the run's name for the title, the folder by default")
    for name, text in (("enc", "ENC against detector capacitance"), ("rate", "baseline and resolution against rate")):
        model_figure = figures.add_parser(name, help=f"{text}, from the model")
        model_figure.add_argument("parameters")
        model_figure.add_argument("output")
        model_figure.add_argument("--run", help="the run that wrote the parameters, the file by default")
    arguments = parser.parse_args(argv)

    try:
        if arguments.figure == "pulse":
            corners = [corner for corner in arguments.corners.split(",") if corner]
            written = pulse_figure(arguments.runroot, arguments.output, corners, arguments.run)
        elif arguments.figure == "timing":
            written = timing_figure(arguments.runroot, arguments.output, arguments.corner, arguments.run)
        else:
            channel = model.Channel.from_file(arguments.parameters)
            run = arguments.run or arguments.parameters
            make = enc_figure if arguments.figure == "enc" else rate_figure
            written = make(channel, arguments.output, run)
    except (FigureError, WaveformError, model.ModelError) as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    print(f"wrote {written}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
