import struct

import numpy as np
import pytest

from cairn_shaper import figures, post
from cairn_shaper.waveform import WaveformError

TAU = 100e-9
T_CHARGE = 5e-6
PEAKS = {"tt": 0.50, "ss": 0.52, "ff": 0.46}


def write_corner(runroot, corner, peak, names=("time", "v(shout)", "v(xdut.csaout)", "v(xdut.y)"), extracted=True):
    folder = runroot / "spec" / "pulse" / corner
    folder.mkdir(parents=True)
    t = np.arange(0, 30e-6, 10e-9)
    x = np.clip((t - T_CHARGE - post.CHARGE_CENTROID) / TAU, 0, None)
    values = {
        "time": t,
        "v(shout)": 0.8 + peak * x * x * np.exp(2 - x) / 4,
        "v(xdut.csaout)": 0.85 + np.where(x > 0, 0.45 * np.exp(-x * TAU / 2e-6), 0),
        "v(xdut.y)": np.full_like(t, 0.8),
    }
    data = np.column_stack([values[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in data]
    (folder / "pulse.txt").write_text("\n".join(lines) + "\n")
    (folder / "stimulus.txt").write_text(f"t_charge = {T_CHARGE:.9e}\n")
    heading = "* core, extracted by Magic" if extracted else "* core, schematic"
    (folder / "cells.spice").write_text(f"* The cells of bench pulse\n{heading}\n")
    return folder


@pytest.fixture
def runroot(tmp_path):
    root = tmp_path / "channel"
    for corner, peak in PEAKS.items():
        write_corner(root, corner, peak)
    return root


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def test_pulse_corner_is_taken_from_its_baseline_and_the_charge(runroot):
    t, shout, csaout, source = figures.read_pulse_corner(runroot, "ss")
    assert shout.max() == pytest.approx(0.52, rel=1e-3)
    assert t[np.argmax(shout)] == pytest.approx(2 * TAU, abs=10e-9)
    assert csaout.max() == pytest.approx(0.45, rel=1e-2)
    assert abs(shout[t < 0]).max() < 1e-9
    assert source == "extracted core"


def test_pulse_figure_is_a_small_png(runroot, tmp_path):
    output = figures.pulse_figure(runroot, tmp_path / "pulse.png")
    assert png_size(output) == (800, 500)
    assert output.stat().st_size < 100_000


def test_pulse_figure_fails_on_a_missing_corner(runroot, tmp_path):
    for name in (runroot / "spec" / "pulse" / "ff").iterdir():
        name.unlink()
    (runroot / "spec" / "pulse" / "ff").rmdir()
    with pytest.raises(figures.FigureError, match="corner ff"):
        figures.pulse_figure(runroot, tmp_path / "pulse.png")
    assert not (tmp_path / "pulse.png").exists()
    assert figures.main(["pulse", str(runroot), str(tmp_path / "pulse.png")]) == 1


def test_pulse_figure_fails_on_a_missing_column(tmp_path):
    root = tmp_path / "channel"
    for corner, peak in PEAKS.items():
        names = ("time", "v(shout)", "v(xdut.y)") if corner == "ss" else ("time", "v(shout)", "v(xdut.csaout)")
        write_corner(root, corner, peak, names=names)
    with pytest.raises(WaveformError, match="csaout"):
        figures.pulse_figure(root, tmp_path / "pulse.png")


def test_pulse_figure_fails_on_a_garbled_file(runroot, tmp_path):
    path = runroot / "spec" / "pulse" / "tt" / "pulse.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError, match="not a number"):
        figures.pulse_figure(runroot, tmp_path / "pulse.png")


def test_pulse_figure_needs_to_know_what_was_simulated(runroot, tmp_path):
    (runroot / "spec" / "pulse" / "tt" / "cells.spice").unlink()
    with pytest.raises(figures.FigureError, match="cells file"):
        figures.pulse_figure(runroot, tmp_path / "pulse.png")
    (runroot / "spec" / "pulse" / "tt" / "cells.spice").write_text("* core, schematic\n")
    with pytest.raises(figures.FigureError, match="differ"):
        figures.pulse_figure(runroot, tmp_path / "pulse.png", run="test")


def test_pulse_figure_takes_a_named_subset_of_corners(runroot, tmp_path):
    assert figures.main(["pulse", str(runroot), str(tmp_path / "tt.png"), "--corners", "tt"]) == 0
    assert (tmp_path / "tt.png").is_file()


class StandInChannel:
    """ENC rising with capacitance, a shift and a resolution that grow towards the latch rate."""

    def __init__(self, latch=80e3, broken=False):
        self.latch = latch
        self.broken = broken
        self.capacitances = []
        self.rates = []

    def enc(self, detector_capacitance=14e-12):
        self.capacitances.append(detector_capacitance)
        return 300 + 50e12 * detector_capacitance

    def latch_rate(self, charge):
        assert charge == pytest.approx(100e-15)
        return self.latch

    def baseline_shift(self, rate, charge):
        return 0.84e6 * rate * charge

    def energy_resolution(self, rate, charge=100e-15):
        self.rates.append(rate)
        if self.broken:
            return {"noise_pct": 1.0}
        return {"fwhm_pct": 10 + 5 * rate / self.latch, "noise_pct": 1.0, "gain_spread_pct": 4 * rate / self.latch}


def test_enc_figure_spans_the_detector_range(tmp_path):
    channel = StandInChannel()
    output = figures.enc_figure(channel, tmp_path / "enc.png", "test")
    assert png_size(output) == (800, 500)
    assert output.stat().st_size < 100_000
    assert min(channel.capacitances) == pytest.approx(2e-12)
    assert max(channel.capacitances) == pytest.approx(30e-12)
    assert any(c == pytest.approx(14e-12) for c in channel.capacitances)


def test_enc_figure_fails_on_a_value_that_is_not_finite(tmp_path):
    channel = StandInChannel()
    channel.enc = lambda detector_capacitance=14e-12: float("nan")
    with pytest.raises(figures.FigureError, match="ENC"):
        figures.enc_figure(channel, tmp_path / "enc.png", "test")


def test_rate_figure_runs_from_1_khz_to_the_latch_rate(tmp_path):
    channel = StandInChannel(latch=80e3)
    output = figures.rate_figure(channel, tmp_path / "rate.png", "test")
    assert png_size(output) == (800, 500)
    assert min(channel.rates) == pytest.approx(1e3)
    assert 0.95 * 80e3 < max(channel.rates) < 80e3


def test_rate_figure_fails_without_the_total_resolution(tmp_path):
    with pytest.raises(figures.FigureError, match="fwhm_pct"):
        figures.rate_figure(StandInChannel(broken=True), tmp_path / "rate.png", "test")


def test_rate_figure_fails_when_the_channel_latches_below_1_khz(tmp_path):
    with pytest.raises(figures.FigureError, match="latch rate"):
        figures.rate_figure(StandInChannel(latch=500), tmp_path / "rate.png", "test")


def test_model_figure_fails_on_a_missing_parameter_file(tmp_path):
    assert figures.main(["enc", str(tmp_path / "none.json"), str(tmp_path / "enc.png")]) == 1
    assert not (tmp_path / "enc.png").exists()


def test_model_figure_fails_on_a_garbled_parameter_file(tmp_path):
    (tmp_path / "garbled.json").write_text('{"unit": ')
    assert figures.main(["rate", str(tmp_path / "garbled.json"), str(tmp_path / "rate.png")]) == 1
    assert not (tmp_path / "rate.png").exists()


def write_timing_corner(runroot, corner="tt"):
    from test_zerocross import write_timing_run

    folder = runroot / "spec" / "timing" / corner
    folder.mkdir(parents=True)
    write_timing_run(folder, {50e-15: 45e-9, 100e-15: 42e-9, 150e-15: 40e-9})
    (folder / "cells.spice").write_text("* The cells of bench timing\n* core, extracted by Magic\n")
    return folder


def test_timing_traces_start_at_each_charge(tmp_path):
    write_timing_corner(tmp_path)
    traces, source = figures.read_timing_corner(tmp_path, "tt", charges=(50e-15, 150e-15))
    assert source == "extracted core"
    for charge, (t, difference, tout) in traces.items():
        assert t[0] == pytest.approx(-0.2e-6, abs=2e-9)
        assert t[-1] == pytest.approx(0.9e-6, abs=2e-9)
        # TOUT rises after the charge, never before it
        assert np.all(tout[t < 0] < 0.5)
        assert np.any(tout[t > 0] > 0.5)
    # the larger charge gives the larger difference
    assert np.max(traces[150e-15][1]) > 2 * np.max(traces[50e-15][1])


def test_timing_figure_fails_on_a_missing_charge(tmp_path):
    write_timing_corner(tmp_path)
    with pytest.raises(WaveformError):
        figures.timing_figure(tmp_path, tmp_path / "timing.png")


def test_timing_figure_fails_on_a_missing_corner(tmp_path):
    write_timing_corner(tmp_path)
    with pytest.raises(figures.FigureError):
        figures.timing_figure(tmp_path, tmp_path / "timing.png", corner="ss")
