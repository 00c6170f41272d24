import numpy as np
import pytest

from cairn_shaper import rate
from cairn_shaper.measure import MeasurementError
from cairn_shaper.waveform import WaveformError

TAU = 100e-9
BASELINE = 0.74


def cr_rc2(t, arrival, peak, tau=TAU):
    """CR-RC2 pulse x^2 exp(-x), scaled to its peak 2 tau after the arrival."""
    x = np.clip((t - arrival) / tau, 0, None)
    return peak * x * x * np.exp(2 - x) / 4


def train(t, arrivals, peaks):
    return BASELINE + sum(cr_rc2(t, arrival, peak) for arrival, peak in zip(arrivals, peaks))


def grid(end=20e-6, step=10e-9):
    return np.arange(0, end, step)


def test_isolated_pulses_give_their_peaks():
    t = grid()
    arrivals = [5e-6, 8e-6, 12.003e-6]
    heights = [0.32, 0.30, 0.35]
    peaks = rate.pulse_peaks(t, train(t, arrivals, heights), arrivals, BASELINE)
    assert peaks == pytest.approx(heights, rel=1e-3)
    levels = rate.levels_before(t, train(t, arrivals, heights), arrivals, BASELINE)
    assert levels == pytest.approx([0, 0, 0], abs=1e-6)


def test_piled_pulses():
    t = grid()
    # the second pulse rides on the first one's tail; the third cuts the second's window at its arrival
    arrivals = np.array([5e-6, 5.5e-6, 5.6e-6])
    heights = [0.3, 0.3, 0.3]
    v = train(t, arrivals, heights)
    fine = np.arange(0, 20e-6, 0.1e-9)
    exact = train(fine, arrivals, heights) - BASELINE
    expected = [exact[(fine >= start) & (fine <= end)].max() for start, end in zip(arrivals, rate.window_ends(arrivals))]
    assert rate.window_ends(arrivals) == pytest.approx([5.5e-6, 5.6e-6, 6.2e-6])
    peaks = rate.pulse_peaks(t, v, arrivals, BASELINE)
    assert peaks == pytest.approx(expected, rel=2e-3)
    assert peaks[2] > 0.3
    levels = rate.levels_before(t, v, arrivals, BASELINE)
    assert levels[0] == pytest.approx(0, abs=1e-9)
    assert levels[1] == pytest.approx(cr_rc2(np.array([5.5e-6]), 5e-6, 0.3)[0], rel=1e-6)


def test_largest_difference_either_sign():
    assert rate.largest_difference([1.0, 2.0, 3.0], [1.1, 2.5, 3.0]) == (1, pytest.approx(-0.5))
    assert rate.largest_difference([1.1, 2.5, 3.0], [1.0, 2.0, 3.0]) == (1, pytest.approx(0.5))
    assert rate.largest_difference([3.0, 1.0], [1.0, 1.5]) == (0, pytest.approx(2.0))
    assert rate.largest_difference([1.0, 1.5], [3.0, 1.0]) == (0, pytest.approx(-2.0))


def test_peaked_pulses_leave_out_the_crowded_ones():
    # the second is cut short by the third, which rides on its falling edge
    arrivals = [1e-6, 5e-6, 5.2e-6, 9e-6]
    peaks = [0.30, 0.05, 0.40, 0.10]
    levels = [0.0, 0.0, 0.28, 0.0]
    expected, found = rate.peaked_pulses(arrivals, peaks, levels, single_peak=0.3)
    assert (expected, found) == (2, 1)
    expected, found = rate.peaked_pulses(arrivals, [0.30, 0.05, 0.40, 0.30], levels, single_peak=0.3)
    assert (expected, found) == (2, 2)


def test_clean_pulses_need_room_on_both_sides():
    # 2 us before and a whole 600 ns window after; gaps of 3, 1.5, 0.5 and 5 us
    arrivals = np.array([10e-6, 13e-6, 14.5e-6, 15e-6, 20e-6])
    assert list(rate.clean_pulses(arrivals)) == [True, True, False, False, True]
    # the same gaps in the opposite order
    reverse = np.cumsum(np.insert(np.diff(arrivals)[::-1], 0, 10e-6))
    assert list(rate.clean_pulses(reverse)) == [True, False, False, False, True]
    with pytest.raises(MeasurementError):
        rate.clean_pulses([2e-6, 1e-6])
    with pytest.raises(MeasurementError):
        rate.clean_pulses([])


def test_spread_of_peaks():
    # 0.30, 0.33 and 0.36 V: sigma 30 mV over a 330 mV mean
    assert rate.spread_pct([0.30, 0.33, 0.36]) == pytest.approx(100 * 0.03 / 0.33, rel=1e-9)
    assert rate.spread_pct([0.36, 0.30, 0.33]) == pytest.approx(100 * 0.03 / 0.33, rel=1e-9)
    assert rate.spread_pct([0.33] * 4) == 0.0
    for bad in ([0.3, 0.3], [0.3, float("nan"), 0.3], [-0.3, -0.3, -0.3]):
        with pytest.raises(MeasurementError):
            rate.spread_pct(bad)


def test_idle_level():
    t = grid()
    v = train(t, [12e-6], [0.3])
    assert rate.idle_level(t, v, start=10e-6) == pytest.approx(BASELINE)


@pytest.mark.parametrize("arrivals", [[], [5e-6, 4e-6], [float("nan")], [0.0], [19.9e-6]])
def test_bad_arrivals_fail(arrivals):
    t = grid()
    with pytest.raises(MeasurementError):
        rate.pulse_peaks(t, train(t, [5e-6], [0.3]), arrivals, BASELINE)


def test_garbled_waveform_fails():
    t = grid()
    v = train(t, [5e-6], [0.3])
    broken = v.copy()
    broken[600] = np.nan
    with pytest.raises(MeasurementError):
        rate.pulse_peaks(t, broken, [5e-6], BASELINE)
    with pytest.raises(MeasurementError):
        rate.pulse_peaks(t[::-1], v, [5e-6], BASELINE)
    with pytest.raises(MeasurementError):
        rate.levels_before(t[:-1], v, [5e-6], BASELINE)
    with pytest.raises(MeasurementError):
        rate.largest_difference([1.0, 2.0], [1.0])
    with pytest.raises(MeasurementError):
        rate.largest_difference([1.0, np.inf], [1.0, 1.0])
    with pytest.raises(MeasurementError):
        rate.peaked_pulses([1e-6], [0.3], [0.0], single_peak=0)


def test_missing_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert rate.main() == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    assert rate.main() == 1
    assert "absent.spice" in capsys.readouterr().err


class StandIn:
    """A channel of analytic CR-RC2 pulses, in place of the model."""

    gain = 3.2e12
    csa_step_gain = 3.0e12
    top_swing = 0.6

    def peak(self, charge):
        return charge * self.gain, 2 * TAU

    def train(self, t, arrivals, charges):
        return sum(cr_rc2(t, arrival, charge * self.gain) for arrival, charge in zip(arrivals, charges))

    def csa_levels(self, arrivals, charges):
        return np.zeros(len(arrivals))

    def gain_spread(self, rate, charge):
        return 0.0


def write_run(folder, t, shout, csa):
    rows = "\n".join(f" {a:.12e} {b:.9e} {c:.9e}" for a, b, c in zip(t, shout, csa))
    (folder / "rate.txt").write_text(" time v(shout) v(xdut.csaout)\n" + rows + "\n")


def stand_in_run(scale):
    t = np.arange(0, rate.STOP + 5e-9, 10e-9)
    times = np.array([20e-6, 60e-6, 60.4e-6, 100e-6, 150e-6, 200e-6, 500e-6])
    channel = StandIn()
    shout = BASELINE + scale * channel.train(t, times, np.full(times.size, rate.CHARGE))
    csa = 0.77 + np.zeros_like(t)
    return t, times, channel, shout, csa


def test_compare_finds_a_gain_error(tmp_path):
    t, times, channel, shout, csa = stand_in_run(1.01)
    write_run(tmp_path, t, shout, csa)
    figures = rate.compare(tmp_path, channel, times)
    assert figures["pulses"] == 7
    assert figures["peaked_pulses"] == 6
    assert figures["clean_pulses"] == 5
    assert figures["spread_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["spread_difference_pct"] == pytest.approx(0.0, abs=1e-6)
    assert figures["isolated_peak_difference_pct"] == pytest.approx(1.0, rel=0.02)
    assert figures["peak_difference_pct"] >= figures["isolated_peak_difference_pct"]
    assert figures["train_peak_difference_pct"] < 0.5
    # the level under the piled pulse carries the same 1 %
    level = channel.train(np.array([60.4e-6]), times, np.full(times.size, rate.CHARGE))[0]
    assert figures["baseline_difference_mv"] == pytest.approx(1e3 * 0.01 * level, rel=0.02)
    assert figures["baseline_difference_pulse"] == 2
    assert figures["level_difference_pct"] == pytest.approx(100 * 0.01 * level / (rate.CHARGE * channel.gain), rel=0.02)
    assert figures["csa_top_margin_mv"] == pytest.approx(600, abs=1e-3)
    assert (tmp_path / "rate_pulses.txt").is_file()


def test_compare_fails_on_a_dead_channel(tmp_path):
    t, times, channel, shout, csa = stand_in_run(0.0)
    write_run(tmp_path, t, shout, csa)
    with pytest.raises(rate.RateError, match="pulses"):
        rate.compare(tmp_path, channel, times)


def test_compare_fails_on_a_short_or_missing_run(tmp_path):
    t, times, channel, shout, csa = stand_in_run(1.0)
    with pytest.raises(WaveformError):
        rate.compare(tmp_path, channel, times)
    inside = t < 0.9e-3
    write_run(tmp_path, t[inside], shout[inside], csa[inside])
    with pytest.raises(rate.RateError, match="ends"):
        rate.compare(tmp_path, channel, times)
