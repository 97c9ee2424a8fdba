import math

import numpy as np
import pytest

from preamp import post
from test_measure import band_pass, nominal_point, write_devices, write_table


def write_point(folder, **changes):
    point = {"vdd_v": 0.8, "vddh_v": 1.2, **nominal_point(**changes)}
    write_devices(folder, point.pop("icore_p"), point.pop("icore_n"))
    write_table(folder / "op.txt", {name: [value] for name, value in point.items()})


def write_ac(folder, name="ac.txt", frequency=None, gain=10.0):
    frequency = np.logspace(-2, 8, 401) if frequency is None else frequency
    vin = np.full(len(frequency), 0.8 + 0.1j)
    vout = vin * band_pass(frequency, gain=gain)
    write_table(folder / name, {"frequency": frequency, "re_vin": vin.real, "im_vin": vin.imag,
                                "re_vout": vout.real, "im_vout": vout.imag})


def run(bench, folder, capsys):
    code = post.main([bench, str(folder)])
    captured = capsys.readouterr()
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in captured.out.splitlines()}
    return code, figures, captured.err


def test_ac_figures(tmp_path, capsys):
    write_point(tmp_path)
    write_ac(tmp_path, gain=9.0)
    code, figures, _ = run("ac", tmp_path, capsys)
    assert code == 0
    expected = 20 * math.log10(abs(band_pass(np.array([200e3]), gain=9.0)[0]))
    assert figures["gain_db"] == pytest.approx(expected, abs=0.01)
    assert figures["f_upper_khz"] == pytest.approx(500, rel=0.02)
    assert figures["f_lower_hz"] == pytest.approx(100, rel=0.02)


@pytest.mark.parametrize("inp, inn", [(0.43, 0.39), (0.39, 0.43), (0.37, 0.41)])
def test_input_dc_is_the_pin_farther_from_vref(tmp_path, capsys, inp, inn):
    write_point(tmp_path, inp_v=inp, inn_v=inn)
    write_ac(tmp_path)
    code, figures, _ = run("ac", tmp_path, capsys)
    assert code == 0
    assert figures["input_dc_mv"] == pytest.approx(max(abs(inp - 0.4), abs(inn - 0.4)) * 1e3, abs=1e-6)
    assert figures["vpr_v"] == pytest.approx(0.13)


def test_no_figure_when_the_operating_point_is_off(tmp_path, capsys):
    write_point(tmp_path, gp_p=0.51)
    write_ac(tmp_path)
    code, figures, error = run("ac", tmp_path, capsys)
    assert code == 1 and figures == {}
    assert "gp_p is 10.0 mV from vbp" in error


def test_no_figure_without_tables(tmp_path, capsys):
    code, figures, error = run("ac", tmp_path, capsys)
    assert code == 1 and figures == {} and "no such table" in error


def test_unknown_bench_is_refused(tmp_path, capsys):
    assert post.main(["gain", str(tmp_path)]) == 2


def test_noise_refers_the_output_to_the_pins(tmp_path, capsys):
    write_point(tmp_path)
    frequency = np.linspace(150e3, 250e3, 201)
    write_ac(tmp_path, frequency=frequency, gain=10.0)
    transfer = np.abs(band_pass(frequency, gain=10.0))
    write_table(tmp_path / "noise.txt", {"frequency": frequency, "onoise_spectrum": 20e-9 * transfer})
    code, figures, _ = run("noise", tmp_path, capsys)
    assert code == 0
    assert figures["vn_in_uv"] == pytest.approx(20e-9 * math.sqrt(50e3) * 1e6, rel=1e-3)


def test_noise_refuses_two_grids(tmp_path, capsys):
    write_point(tmp_path)
    write_ac(tmp_path, frequency=np.linspace(150e3, 250e3, 201))
    write_table(tmp_path / "noise.txt", {"frequency": np.linspace(150e3, 250e3, 101), "onoise_spectrum": np.ones(101)})
    code, _, error = run("noise", tmp_path, capsys)
    assert code == 1 and "one grid" in error


def test_psrr(tmp_path, capsys):
    write_point(tmp_path)
    write_table(tmp_path / "psrr.txt", {"frequency": [200e3], "re_vin": [1.0], "im_vin": [0.0],
                                       "re_vout": [9.0], "im_vout": [3.0], "re_vsup": [0.0], "im_vsup": [0.1],
                                       "re_vcom": [0.6], "im_vcom": [-0.8]})
    code, figures, _ = run("psrr", tmp_path, capsys)
    assert code == 0
    assert figures["psrr_db"] == pytest.approx(20 * math.log10(math.hypot(9, 3) / 0.1), abs=1e-3)
    assert figures["supply_gain"] == pytest.approx(1.0, abs=1e-6)


def startup_table(folder, outp=0.405, outn=0.392, release=0.6e-3, stop=2.01e-3, settle_from=0.0):
    time = np.arange(0, stop + 1e-9, 10e-6)
    ones = np.ones_like(time)
    write_table(folder / "startup.txt", {
        "time": time, "vdd_v": 0.8 * ones, "outp": outp * ones, "outn": outn * ones,
        "vbn": 0.18 * ones, "vbp": 0.5 * ones, "gn_p": 0.181 * ones, "gp_p": 0.5 * ones,
        "gn_n": 0.18 * ones, "gp_n": 0.4985 * ones, "nw_p": 0.7 * ones, "nw_n": 0.7 * ones,
        "servo": np.where(time < release, 0.05, -0.003), "rst": np.where(time < release, 0.8, 0.0),
        "settle_from": settle_from * ones})
    write_devices(folder, 2.5e-6, 2.3e-6)


@pytest.mark.parametrize("outp, outn, worst", [(0.405, 0.392, 8.0), (0.392, 0.405, 8.0), (0.412, 0.399, 12.0)])
def test_startup_offset_is_the_worse_side(tmp_path, capsys, outp, outn, worst):
    startup_table(tmp_path, outp, outn)
    code, figures, _ = run("startup", tmp_path, capsys)
    assert code == 0
    assert figures["offset_mv"] == pytest.approx(worst, abs=1e-6)
    assert figures["release_us"] == pytest.approx(600, abs=10)
    assert figures["gate_error_mv"] == pytest.approx(1.5, abs=1e-6)
    assert figures["servo_release_mv"] == pytest.approx(3.0, abs=1e-6)
    assert figures["icore_n_ua"] == pytest.approx(2.3, abs=1e-6)


def test_startup_refuses_a_short_run_and_a_held_reset(tmp_path, capsys):
    startup_table(tmp_path, stop=1.5e-3)
    assert run("startup", tmp_path, capsys)[0] == 1
    # a supply 5 ms late needs the run to reach 7 ms
    startup_table(tmp_path, stop=6.0e-3, release=5.6e-3, settle_from=5e-3)
    code, _, error = run("startup", tmp_path, capsys)
    assert code == 1 and "before 2 ms after the later supply ramp" in error
    startup_table(tmp_path, release=3e-3)
    code, _, error = run("startup", tmp_path, capsys)
    assert code == 1 and "never released" in error


def loop_columns(frequency, loops):
    columns = {"frequency": frequency}
    for side, loop in loops.items():
        voltage = -1 / (1 + loop)
        columns.update({f"re_vv_{side}": voltage.real, f"im_vv_{side}": voltage.imag,
                        f"re_ii_{side}": -np.ones_like(frequency), f"im_ii_{side}": np.zeros_like(frequency)})
    return columns


@pytest.mark.parametrize("order", [("common", "differential"), ("differential", "common")])
def test_bulk_loop_picks_the_worse_mode(tmp_path, capsys, order):
    write_point(tmp_path)
    frequency = np.logspace(-3, 7, 801)
    slow = 1e3 / (1j * frequency) / (1 + 1j * frequency / 20e3)
    fast = 1e4 / (1j * frequency) / (1 + 1j * frequency / 10e3)
    write_table(tmp_path / "loop.txt", loop_columns(frequency, dict(zip(order, (slow, fast)))))
    code, figures, _ = run("bulk_loop", tmp_path, capsys)
    assert code == 0
    fast_margin = 90 - math.degrees(math.atan(figures["crossover_khz"] / 10))
    assert figures["pm_deg"] == pytest.approx(fast_margin, abs=0.5)
    assert figures["pm_deg"] < 70 and figures["crossover_khz"] > 5


def test_power_adds_both_supplies(tmp_path, capsys):
    write_point(tmp_path)
    time = np.linspace(0, 200e-6, 201)
    ones = np.ones_like(time)
    write_table(tmp_path / "power.txt", {"time": time, "vdd_v": 0.8 * ones, "idd": 6e-6 * ones,
                                         "vddh_v": 1.2 * ones, "iddh": 100e-9 * ones})
    code, figures, _ = run("power", tmp_path, capsys)
    assert code == 0 and figures["power_uw"] == pytest.approx(4.92, rel=1e-6)
    assert figures["power_vdd_uw"] == pytest.approx(4.8, rel=1e-6)
    assert figures["power_vddh_uw"] == pytest.approx(0.12, rel=1e-6)


def test_burst_error_against_the_ac_gain(tmp_path, capsys):
    write_point(tmp_path)
    write_ac(tmp_path, gain=10.0)
    time = np.linspace(0, 440e-6, 8801)
    vin = 1e-3 * np.sin(2 * math.pi * 200e3 * time)
    ones = np.ones_like(time)
    write_table(tmp_path / "burst.txt", {"time": time, "vin": vin, "vout": 5 * vin,
                                         "window_start": 270e-6 * ones, "window_stop": 420e-6 * ones})
    code, figures, _ = run("burst", tmp_path, capsys)
    gain = 20 * math.log10(abs(band_pass(np.array([200e3]), gain=10.0)[0]))
    assert code == 0
    assert figures["gain_error_db"] == pytest.approx(gain - 20 * math.log10(5), abs=0.01)
    assert figures["vin_peak_mv"] == pytest.approx(1.0, rel=0.01)
    assert figures["ac_gain_db"] == pytest.approx(gain, abs=0.01)


@pytest.mark.parametrize("currents, worst", [((2.5e-6, 1.0e-6), 60.0), ((1.0e-6, 2.5e-6), 60.0), ((2.8e-6, 2.3e-6), 12.0)])
def test_supply_step_reports_the_worse_core(tmp_path, capsys, currents, worst):
    time = np.arange(0, 5.01e-3 + 1e-9, 10e-6)
    ones = np.ones_like(time)
    write_table(tmp_path / "step.txt", {"time": time, "vdd_v": 0.76 * ones, "outp": 0.383 * ones, "outn": 0.376 * ones,
                                        "settle_from": 3e-3 * ones})
    write_devices(tmp_path, *currents)
    code, figures, _ = run("supply_step", tmp_path, capsys)
    assert code == 0
    assert figures["current_error_pct"] == pytest.approx(worst, abs=1e-6)
    assert figures["offset_mv"] == pytest.approx(4.0, abs=1e-6)


def test_supply_step_refuses_a_short_run(tmp_path, capsys):
    time = np.arange(0, 4.0e-3, 10e-6)
    ones = np.ones_like(time)
    write_table(tmp_path / "step.txt", {"time": time, "vdd_v": 0.76 * ones, "outp": 0.38 * ones, "outn": 0.38 * ones,
                                        "settle_from": 3e-3 * ones})
    write_devices(tmp_path)
    code, _, error = run("supply_step", tmp_path, capsys)
    assert code == 1 and "before 2 ms after the step" in error


def test_servo_loop_margin(tmp_path, capsys):
    write_point(tmp_path)
    frequency = np.logspace(3, 9, 601)
    loop = 3e5 / (1j * frequency) / (1 + 1j * frequency / 1e6)
    write_table(tmp_path / "loop.txt", loop_columns(frequency, {"servo": loop}))
    code, figures, _ = run("servo_loop", tmp_path, capsys)
    assert code == 0
    crossover = figures["crossover_mhz"] * 1e6
    assert abs(loop[0]) > 1 and crossover == pytest.approx(3e5 / math.sqrt(1 + (crossover / 1e6) ** 2), rel=0.01)
    assert figures["pm_deg"] == pytest.approx(90 - math.degrees(math.atan(crossover / 1e6)), abs=0.5)


@pytest.mark.parametrize("amplitudes", [(12e-3, 11e-3), (11e-3, 12e-3)])
def test_ripple_spurs_of_each_output_and_their_difference(tmp_path, capsys, amplitudes):
    write_point(tmp_path)
    time = np.linspace(0, 200e-6, 20001)
    ones = np.ones_like(time)
    ripple = np.sin(2 * math.pi * 200e3 * time)
    outp, outn = 0.4 + amplitudes[0] * ripple, 0.4 + amplitudes[1] * ripple
    write_table(tmp_path / "ripple.txt", {"time": time, "vout": outp - outn, "outp": outp, "outn": outn,
                                          "window_start": 100e-6 * ones, "window_stop": 200e-6 * ones})
    code, figures, _ = run("ripple", tmp_path, capsys)
    assert code == 0
    assert figures["spur_mv"] == pytest.approx(1.0, rel=0.01)
    assert figures["spur_p_mv"] == pytest.approx(amplitudes[0] * 1e3, rel=0.01)
    assert figures["spur_n_mv"] == pytest.approx(amplitudes[1] * 1e3, rel=0.01)
