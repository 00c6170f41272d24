import numpy as np
import pytest

from cairn_shaper import measure, post

TAU = 100e-9


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")


def write_values(path, values):
    path.write_text("".join(f"{name} = {value:.9e}\n" for name, value in values.items()))


def write_complex(path, freq, name, values):
    """A wrdata table of one complex vector, which ngspice writes as two columns under one name."""
    lines = [f"frequency {name} {name}"]
    lines += [f"{f:.9e} {v.real:.9e} {v.imag:.9e}" for f, v in zip(freq, values)]
    path.write_text("\n".join(lines) + "\n")


def write_loop(folder, stem, freq, gain):
    # an ideal current injection, so the voltage injection alone carries the loop gain
    write_complex(folder / f"{stem}_v.txt", freq, "tv", gain)
    write_complex(folder / f"{stem}_i.txt", freq, "ti", np.full(freq.shape, 1e12 + 0j))


def two_pole(freq, unity, second):
    s = 2j * np.pi * freq
    return 1e5 / (1 + s / (2 * np.pi * unity / 1e5)) / (1 + s / (2 * np.pi * second))


def write_pulse_run(folder, end, csa_tail, csa_start):
    """A pulse bench folder: a 500 mV CR-RC2 pulse on SHOUT and an exponential CSA return."""
    t = np.arange(0, end, 10e-9)
    t_charge = 5e-6
    x = np.clip((t - t_charge - post.CHARGE_CENTROID) / TAU, 0, None)
    shout = 0.8 + 0.5 * x * x * np.exp(2 - x) / 4
    csaout = 0.8 + np.where(t >= csa_start, 0.5 * np.exp(-(t - csa_start) / csa_tail), 0)
    flat = np.full_like(t, 0.8)
    write_table(folder / "pulse.txt", {"time": t, "v(shout)": shout, "v(xdut.csaout)": csaout,
                                       "v(xdut.y)": flat, "v(xdut.vref)": flat, "v(xdut.vwell)": flat})
    write_values(folder / "stimulus.txt", {"t_charge": t_charge})


def test_pulse_figures_from_a_folder(tmp_path):
    write_pulse_run(tmp_path, 40e-6, 2e-6, 5e-6 + post.CHARGE_CENTROID)
    figures = post.pulse_figures(tmp_path)
    assert figures["peak_mv"] == pytest.approx(500, rel=2e-3)
    assert figures["peaking_ns"] == pytest.approx(200, abs=2)
    assert figures["recovery_us"] == pytest.approx(2 * np.log(100), rel=1e-2)
    assert figures["recovered"] == 1


def test_pulse_figures_say_when_the_csa_has_not_returned(tmp_path):
    write_pulse_run(tmp_path, 12e-6, 20e-6, 5e-6)
    figures = post.pulse_figures(tmp_path)
    assert figures["recovered"] == 0
    assert "recovery_us" not in figures


def test_pulse_figures_fail_without_a_file(tmp_path):
    write_values(tmp_path / "stimulus.txt", {"t_charge": 5e-6})
    assert post.main(["pulse", str(tmp_path)]) == 1


@pytest.mark.parametrize("order", [("good", "poor"), ("poor", "good")])
def test_loop_figures_take_the_worst_margin(tmp_path, order):
    freq = np.logspace(0, 9, 2000)
    loops = {"good": two_pole(freq, 1e6, 1e8), "poor": two_pole(freq, 1e6, 1e6)}
    for stem in order:
        write_loop(tmp_path, stem, freq, loops[stem])
    figures = post.loop_figures(tmp_path, list(order))
    assert figures["pm_deg"] == pytest.approx(51.8, abs=0.3)
    assert figures["pm_good_deg"] > 85


@pytest.mark.parametrize("gate_tau, shout_tau", [(20e-6, 40e-6), (40e-6, 20e-6)])
def test_startup_takes_the_later_signal(tmp_path, gate_tau, shout_tau):
    t = np.arange(0, 700e-6, 50e-9)
    ramp = 10e-6

    def settling(tau, final):
        return final * (1 - np.exp(-np.clip(t - ramp, 0, None) / tau))

    write_table(tmp_path / "startup.txt", {"time": t, "v(xdut.vg)": settling(gate_tau, 1.4),
                                           "v(shout)": settling(shout_tau, 0.8)})
    write_values(tmp_path / "stimulus.txt", {"t_ramp": ramp, "final_window": 50e-6, "tol_vg": 1e-3, "tol_shout": 1e-3})
    figures = post.startup_figures(tmp_path)
    slower = max(gate_tau * np.log(1.4 / 1e-3), shout_tau * np.log(0.8 / 1e-3))
    assert figures["settle_us"] == pytest.approx(slower * 1e6, rel=2e-2)
    assert figures["vg_settle_us"] == pytest.approx(gate_tau * np.log(1.4 / 1e-3) * 1e6, rel=2e-2)


def test_noise_totals_must_add_up(tmp_path):
    write_values(tmp_path / "noise_totals.txt", {
        "onoise_total": 5e-3,
        "onoise_total.m.xdut.xfrontend.xcore.xcsa.xm1.msky130_fd_pr__pfet_01v8": 3e-3,
        "onoise_total.m.xdut.xfrontend.xcore.xcsa.xm1.msky130_fd_pr__pfet_01v8.id": 3e-3,
        "onoise_total_r.xdut.xshaper.xnet.xra": 4e-3,
        "onoise_total_r.xdut.xshaper.xnet.xra_thermal": 4e-3,
    })
    total, devices = post._device_totals(post.read_values(tmp_path / "noise_totals.txt"))
    assert total == 5e-3 and len(devices) == 2
    write_values(tmp_path / "noise_totals.txt", {
        "onoise_total": 6e-3,
        "onoise_total.m.xdut.xfrontend.xcore.xcsa.xm1.msky130_fd_pr__pfet_01v8": 3e-3,
        "onoise_total_r.xdut.xshaper.xnet.xra": 4e-3,
    })
    with pytest.raises(post.WaveformError):
        post._device_totals(post.read_values(tmp_path / "noise_totals.txt"))


def test_noise_groups():
    assert post._noise_group("onoise_total.m.xdut.xfrontend.xcore.xcsa.xm1.msky130_fd_pr__pfet_01v8") == "csa"
    assert post._noise_group("onoise_total_r.xdut.xfrontend.xbias.xrfn") == "csa"
    assert post._noise_group("onoise_total_r.xdut.xfrontend.xcore.xnet.xmf.xm1") == "feedback"
    assert post._noise_group("onoise_total_r.xdut.xshaper.xnet.xra") == "shaper"
    assert post._noise_group("onoise_total_rshot") == "detector"


def test_rising_edges_are_the_leading_ones():
    t = np.arange(0, 10e-6, 10e-9)
    hit = np.where((t >= 2e-6) & (t < 3e-6), 1.8, 0.0)
    edges = measure.rising_edges(t, hit, 0.9)
    assert len(edges) == 1
    assert edges[0] == pytest.approx(2e-6, abs=20e-9)
    assert measure.rising_edges(t, 1.8 - hit, 0.9)[0] == pytest.approx(3e-6, abs=20e-9)


def write_core_run(folder, charges, tails):
    """A core bench folder: a falling SA pulse with a slow tail, and the CSA step, for each charge."""
    t = np.arange(0, 20e-6, 10e-9)
    t_charge = 5e-6
    x = np.clip((t - t_charge - post.CHARGE_CENTROID) / 50e-9, 0, None)
    for index, (charge, tail) in enumerate(zip(charges, tails), start=1):
        sa_peak = 2e12 * charge
        slow = np.where(t >= t_charge + 0.5e-6, tail * sa_peak * np.exp(-(t - t_charge - 0.5e-6) / 2e-6), 0)
        sa = 0.7 - sa_peak * x * x * np.exp(2 - x) / 4 - slow
        top = t_charge + 0.2e-6
        csaout = 0.8 + np.where(t >= t_charge, charge / 0.3e-12 * np.exp(-np.clip(t - top, 0, None) / 2e-6), 0)
        write_table(folder / f"core_{index}.txt", {"time": t, "v(sa)": sa, "v(csaout)": csaout, "v(shout)": 0.7 - 1.6 * (sa - 0.7)})
        write_values(folder / f"core_{index}.val", {"charge": charge})
    write_values(folder / "stimulus.txt", {"t_charge": t_charge, "runs": len(charges)})


@pytest.mark.parametrize("tails", [(0.002, -0.006), (-0.006, 0.002)])
def test_core_figures_keep_the_larger_residual(tmp_path, tails):
    write_core_run(tmp_path, [15e-15, 150e-15], tails)
    figures = post.core_figures(tmp_path)
    window = np.exp(-(2 * 50e-9 + 1e-6 - 0.5e-6) / 2e-6)
    # a tail on the pulse's own side counts positive, one past the baseline negative
    assert figures["residual_15fc_pct"] == pytest.approx(100 * tails[0] * window, rel=2e-2)
    assert figures["residual_150fc_pct"] == pytest.approx(100 * tails[1] * window, rel=2e-2)
    assert figures["residual_pct"] == pytest.approx(-100 * 0.006 * window, rel=2e-2)
    assert figures["csa_step_15fc_mv_fc"] == pytest.approx(1e3 / 0.3e3, rel=1e-2)


def test_core_figures_fail_without_a_run(tmp_path):
    write_core_run(tmp_path, [15e-15, 150e-15], [0, 0])
    (tmp_path / "core_2.txt").unlink()
    with pytest.raises(post.WaveformError):
        post.core_figures(tmp_path)


def test_noise_groups_of_an_extracted_core(tmp_path):
    (tmp_path / "cells.spice").write_text(
        "* core, extracted by Magic\n"
        ".subckt core IN OUT Y VG VWELL VBN VBP VCN VCP VDD VSS\n"
        "X0 xcsa_sk VBN xcsa_f VSS sky130_fd_pr__nfet_01v8 w=8 l=2\n"
        "X1 OUT VG net_9_55_42_24 VWELL sky130_fd_pr__nfet_01v8_lvt w=0.42 l=15\n"
        "X2 IN IN OUT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4\n"
        "Cw0 IN OUT 1e-15\n"
        ".ends core\n")
    devices = post.extracted_csa_devices(tmp_path)
    assert devices == {"x0"}
    assert post._noise_group("onoise_total.m.xdut.xfrontend.xcore.x0.msky130_fd_pr__nfet_01v8", devices) == "csa"
    assert post._noise_group("onoise_total.m.xdut.xfrontend.xcore.x1.msky130_fd_pr__nfet_01v8_lvt", devices) == "feedback"
    assert post._noise_group("onoise_total.m.xdut.xfrontend.xcore.x2.msky130_fd_pr__pfet_01v8", devices) == "feedback"


def test_noise_groups_of_a_schematic_core(tmp_path):
    (tmp_path / "cells.spice").write_text(".subckt csa IN OUT VBN VBP VCN VCP VDD VSS\n.ends csa\n")
    assert post.extracted_csa_devices(tmp_path) is None


def write_rbias_run(folder, **values):
    freq = np.logspace(-1, 8, 2000)
    write_loop(folder, "rbias", freq, two_pole(freq, 1e5, 1e6))
    unit = {"r0": 6.67e6, "cf": 0.3e-12, "vg": 1.41, "vdd": 1.8, "isat": 15.7e-9}
    unit.update(values)
    write_values(folder / "rbias_unit.val", {name: value for name, value in unit.items() if name in
                                              ("r0", "cf", "vg", "vdd", "isat")})
    # strings 80 mV from T = 0.8 V, 8 nA through each sink, Y 0.4 mV above X
    parts = {"top": 0.8, "bottom": 0.72, "reference": 0.7204, "vref": 0.755,
             "sink_units": 8e-9, "sink_resistor": 8.08e-9}
    parts.update({name: value for name, value in values.items() if name in parts})
    write_values(folder / "rbias_parts.val", parts)


def test_rbias_figures_from_a_folder(tmp_path):
    write_rbias_run(tmp_path)
    figures = post.rbias_figures(tmp_path)
    assert figures["r0_mohm"] == pytest.approx(6.67)
    assert figures["tau_f_us"] == pytest.approx(2.001)
    assert figures["vg_headroom_v"] == pytest.approx(0.39)
    assert figures["isat_na"] == pytest.approx(15.7)
    assert figures["pm_deg"] == pytest.approx(84.3, abs=0.3)


def test_rbias_parts_from_a_folder(tmp_path):
    write_rbias_run(tmp_path)
    figures = post.rbias_figures(tmp_path)
    assert figures["drop_mv"] == pytest.approx(80)
    # Y above X makes the strings' drop larger than the resistor's, so R0 is high
    assert figures["offset_pct"] == pytest.approx(100 * 0.4 / 79.6)
    assert figures["sink_pct"] == pytest.approx(1.0)
    assert figures["centre_mv"] == pytest.approx(5.0)
    # 80 mV over 8 nA in two strings of four is 5 MOhm a unit
    assert figures["string_pct"] == pytest.approx(100 * (5e6 / 6.67e6 - 1))


def test_rbias_parts_change_sign_with_their_cause(tmp_path):
    write_rbias_run(tmp_path, reference=0.7196, sink_units=8.08e-9, sink_resistor=8e-9, vref=0.765)
    figures = post.rbias_figures(tmp_path)
    assert figures["offset_pct"] < 0
    assert figures["sink_pct"] == pytest.approx(100 * (8 / 8.08 - 1))
    assert figures["centre_mv"] == pytest.approx(-5.0)


@pytest.mark.parametrize("values", [{"top": 0.7}, {"sink_units": 0.0}, {"sink_resistor": float("nan")}])
def test_rbias_parts_refuse_bad_values(tmp_path, values):
    write_rbias_run(tmp_path, **values)
    with pytest.raises(measure.MeasurementError):
        post.rbias_figures(tmp_path)


def test_rbias_parts_fail_without_their_file(tmp_path):
    write_rbias_run(tmp_path)
    (tmp_path / "rbias_parts.val").unlink()
    assert post.main(["rbias_loop", str(tmp_path)]) == 1


@pytest.mark.parametrize("values", [{"isat": -2e-9}, {"isat": 0.0}, {"vg": float("nan")}])
def test_rbias_figures_refuse_a_bad_unit(tmp_path, values):
    write_rbias_run(tmp_path, **values)
    with pytest.raises(measure.MeasurementError):
        post.rbias_figures(tmp_path)


def test_rbias_figures_fail_without_the_saturated_current(tmp_path):
    write_rbias_run(tmp_path)
    text = (tmp_path / "rbias_unit.val").read_text()
    (tmp_path / "rbias_unit.val").write_text("".join(line + "\n" for line in text.splitlines() if not line.startswith("isat")))
    assert post.main(["rbias_loop", str(tmp_path)]) == 1


def test_rbias_figures_fail_on_a_garbled_value(tmp_path):
    write_rbias_run(tmp_path)
    with open(tmp_path / "rbias_unit.val", "a") as values:
        values.write("isat = 1.2e-08 nA\n")
    assert post.main(["rbias_loop", str(tmp_path)]) == 1
