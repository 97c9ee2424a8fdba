import math

import numpy as np
import pytest

from preamp import chain
from preamp.measure import MeasureError
from test_measure import band_pass, write_table
from test_post import loop_columns

VDD = 0.8


def logic(time, high_spans):
    """A VDD logic level with 20 ns edges, high inside each (start, stop) span."""
    level = np.zeros_like(time)
    for start, stop in high_spans:
        level = np.maximum(level, np.clip((time - start) / 20e-9, 0, 1) * np.clip((stop - time) / 20e-9, 0, 1))
    return level * VDD


def write_op(folder, **changes):
    point = {"vdd_v": VDD, "outp": 0.402, "outn": 0.399, "vp": 0.42, "vn": 0.43, "rst": 0.0, "dout_v": 0.0, **changes}
    write_table(folder / "chain_op.txt", {name: [value] for name, value in point.items()})


def run(bench, folder, capsys):
    code = chain.main([bench, str(folder)])
    captured = capsys.readouterr()
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in captured.out.splitlines()}
    return code, figures, captured.err


def test_edges_are_timed_and_signed():
    time = np.linspace(0, 1e-3, 100001)
    found = chain.edges(time, logic(time, [(0.2e-3, 0.7e-3)]), VDD / 2)
    assert [sense for _, sense in found] == [1, -1]
    assert found[0][0] == pytest.approx(0.2e-3 + 10e-9, abs=2e-9)
    assert found[1][0] == pytest.approx(0.7e-3 - 10e-9, abs=2e-9)


def write_burst(folder, spans, start=0.1e-3, stop=2.1e-3, end=3.6e-3, outputs=None):
    time = np.linspace(0, end, 36001)
    columns = {"time": time, "vdd_v": np.full_like(time, VDD), "dout": logic(time, spans),
               "burst_start": np.full_like(time, start), "burst_stop": np.full_like(time, stop)}
    if outputs:
        columns.update({name: np.full_like(time, value) for name, value in outputs.items()})
    write_table(folder / "burst.txt", columns)
    write_op(folder)


def test_burst_delays(tmp_path, capsys):
    write_burst(tmp_path, [(0.4e-3, 2.6e-3)])
    code, figures, _ = run("burst", tmp_path, capsys)
    assert code == 0
    assert figures["rise_ms"] == pytest.approx(0.3, abs=1e-3)
    assert figures["fall_ms"] == pytest.approx(0.5, abs=1e-3)
    assert figures["edges"] == 2


def test_burst_prints_the_reset_level_of_its_operating_point(tmp_path, capsys):
    write_burst(tmp_path, [(0.4e-3, 2.6e-3)])
    write_op(tmp_path, rst=0.012)
    code, figures, _ = run("burst", tmp_path, capsys)
    assert code == 0 and figures["reset_v"] == pytest.approx(0.012)


def test_burst_takes_the_last_fall_when_dout_chatters(tmp_path, capsys):
    write_burst(tmp_path, [(0.4e-3, 1.0e-3), (1.2e-3, 2.9e-3)])
    code, figures, _ = run("burst", tmp_path, capsys)
    assert code == 0
    assert figures["fall_ms"] == pytest.approx(0.8, abs=1e-3)
    assert figures["edges"] == 4


@pytest.mark.parametrize("spans, message", [
    ([], "never rose"),
    ([(0.4e-3, 3.7e-3)], "still high"),
])
def test_burst_without_a_clean_response_gives_no_figure(tmp_path, capsys, spans, message):
    write_burst(tmp_path, spans)
    code, figures, error = run("burst", tmp_path, capsys)
    assert code == 1 and figures == {} and message in error


def test_burst_run_cut_short_gives_no_figure(tmp_path, capsys):
    write_burst(tmp_path, [(0.4e-3, 2.6e-3)], end=2.8e-3)
    code, _, error = run("burst", tmp_path, capsys)
    assert code == 1 and "before 1 ms after the burst" in error


@pytest.mark.parametrize("outp, outn, expected", [(0.412, 0.395, 12.0), (0.395, 0.412, 12.0), (0.40, 0.40, 0.0)])
def test_overload_takes_the_output_farther_from_mid_rail(tmp_path, capsys, outp, outn, expected):
    write_burst(tmp_path, [(0.4e-3, 2.6e-3)], end=4.2e-3, outputs={"outp": outp, "outn": outn})
    code, figures, _ = run("overload", tmp_path, capsys)
    assert code == 0
    assert figures["preamp_offset_mv"] == pytest.approx(expected, abs=1e-6)
    assert figures["fall_ms"] == pytest.approx(0.5, abs=1e-3)


def write_quiet(folder, spans, release=0.6e-3, end=3.0e-3):
    time = np.linspace(0, end, 30001)
    rst = VDD - logic(time, [(-1.0, release)])
    write_table(folder / "quiet.txt", {"time": time, "vdd_v": np.full_like(time, VDD), "dout": logic(time, spans),
                                       "rst": VDD - rst})


@pytest.mark.parametrize("spans, expected", [([], 0.0), ([(0.7e-3, 0.9e-3)], 0.3), ([(0.8e-3, 2.0e-3)], 1.4)])
def test_quiet_start_times_the_last_edge_after_release(tmp_path, capsys, spans, expected):
    write_quiet(tmp_path, spans)
    code, figures, _ = run("quiet_start", tmp_path, capsys)
    assert code == 0
    assert figures["release_us"] == pytest.approx(600, abs=0.1)
    assert figures["quiet_after_ms"] == pytest.approx(expected, abs=1e-3)


def test_quiet_start_with_dout_high_at_the_end_gives_no_figure(tmp_path, capsys):
    write_quiet(tmp_path, [(0.8e-3, 4e-3)])
    code, _, error = run("quiet_start", tmp_path, capsys)
    assert code == 1 and "DOUT is high" in error


def test_quiet_start_cut_short_gives_no_figure(tmp_path, capsys):
    write_quiet(tmp_path, [], end=2.0e-3)
    code, _, error = run("quiet_start", tmp_path, capsys)
    assert code == 1 and "before 2 ms after the reset release" in error


def write_gain(folder, spans, first=0.2e-3, second=2.2e-3, end=3.4e-3):
    time = np.linspace(0, end, 34001)
    write_op(folder)
    write_table(folder / "gain.txt", {"time": time, "vdd_v": np.full_like(time, VDD), "dout": logic(time, spans),
                                      "first_change": np.full_like(time, first),
                                      "second_change": np.full_like(time, second)})


@pytest.mark.parametrize("spans, late", [([], 0), ([(0.5e-3, 0.9e-3)], 0), ([(0.5e-3, 1.5e-3)], 1),
                                         ([(2.3e-3, 2.4e-3)], 0), ([(1.4e-3, 1.5e-3), (3.3e-3, 3.35e-3)], 4)])
def test_gain_step_counts_edges_later_than_1_ms_after_a_change(tmp_path, capsys, spans, late):
    write_gain(tmp_path, spans)
    code, figures, _ = run("gain_step", tmp_path, capsys)
    assert code == 0
    assert figures["late_edges"] == late
    assert figures["edges"] == 2 * len(spans)


def write_threshold(folder, rise_at=9e-3, fall_at=6e-3, idle=0.5e-3, extra=()):
    time = np.linspace(0, 4e-3, 40001)
    ramp = np.interp(time, [0, 0.5e-3, 2.25e-3, 4e-3], [0, 0, 30e-3, 0])
    difference = idle + ramp
    high = (time > np.interp(rise_at - idle, ramp[:22500], time[:22500])) & \
           (time < np.interp(-(fall_at - idle), -ramp[22500:], time[22500:]))
    dout = VDD * high.astype(float)
    for start, stop in extra:
        dout[(time > start) & (time < stop)] = VDD
    write_table(folder / "threshold.txt", {"time": time, "vdd_v": np.full_like(time, VDD), "dout": dout,
                                           "difference": difference, "ramp_start": np.full_like(time, 0.5e-3)})


def test_threshold_is_referred_to_the_idle_difference(tmp_path, capsys):
    write_threshold(tmp_path)
    code, figures, _ = run("threshold", tmp_path, capsys)
    assert code == 0
    assert figures["idle_mv"] == pytest.approx(0.5, abs=1e-6)
    assert figures["threshold_mv"] == pytest.approx(8.5, abs=0.01)
    assert figures["release_mv"] == pytest.approx(5.5, abs=0.01)
    assert figures["hysteresis_mv"] == pytest.approx(3.0, abs=0.01)


def test_threshold_refuses_a_chattering_output(tmp_path, capsys):
    write_threshold(tmp_path, extra=[(0.1e-3, 0.2e-3)])
    code, _, error = run("threshold", tmp_path, capsys)
    assert code == 1 and "2 rises and 2 falls" in error


def write_vga(folder, code=3, stage_gain=4.0, upper=800e3, common=0.5):
    write_op(folder)
    frequency = np.logspace(2, 8, 241)
    stage = band_pass(frequency, gain=stage_gain, low=1e3, high=upper)
    vin = np.full(len(frequency), 1e-3 + 0j)
    vout = vin * stage ** (code + 1)
    write_table(folder / "vga.txt", {"frequency": frequency, "re_vin": vin.real, "im_vin": vin.imag,
                                     "re_vout": vout.real, "im_vout": vout.imag,
                                     "gain_code": np.full(len(frequency), float(code))})
    nodes = {"frequency": frequency}
    for count in range(code + 2):
        node = vin * stage ** count * (2.0 if count == 2 else 1.0)
        nodes[f"re_node{count}"], nodes[f"im_node{count}"] = node.real, node.imag
    write_table(folder / "stages.txt", nodes)
    centre = np.array([100e3, 200e3, 300e3])
    write_table(folder / "common.txt", {"frequency": centre, "re_cin": np.full(3, 0.02), "im_cin": np.zeros(3),
                                        "re_cout": np.full(3, 0.02 * common), "im_cout": np.zeros(3)})


@pytest.mark.parametrize("code", [0, 3])
def test_vga_gain_and_stage_edges(tmp_path, capsys, code):
    write_vga(tmp_path, code=code)
    code_run, figures, _ = run("vga_ac", tmp_path, capsys)
    assert code_run == 0
    expected = 20 * math.log10(abs(band_pass(np.array([200e3]), gain=4.0, low=1e3, high=800e3)[0])) * (code + 1)
    assert figures["gain_db"] == pytest.approx(expected, abs=0.01)
    assert figures["gain_error_db"] == pytest.approx(abs(expected - 12 * (code + 1)), abs=0.01)
    assert figures["stage_upper_khz"] == pytest.approx(800, rel=0.02)
    assert figures["cm_gain_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-6)


def test_vga_worst_stage_edge_is_the_lowest(tmp_path, capsys):
    write_vga(tmp_path)
    frequency = np.logspace(2, 8, 241)
    slow = band_pass(frequency, gain=4.0, low=1e3, high=300e3)
    fast = band_pass(frequency, gain=4.0, low=1e3, high=900e3)
    nodes = {"frequency": frequency}
    node = np.full(len(frequency), 1e-3 + 0j)
    for count, stage in enumerate([None, fast, slow, fast, fast]):
        node = node if stage is None else node * stage
        if count == 4:
            # feedthrough of the last stage above 10 MHz, where its input has gone
            node = node + 1e-3 * (frequency > 20e6)
        nodes[f"re_node{count}"], nodes[f"im_node{count}"] = node.real, node.imag
    write_table(tmp_path / "stages.txt", nodes)
    _, figures, _ = run("vga_ac", tmp_path, capsys)
    assert figures["stage2_upper_khz"] == pytest.approx(300, rel=0.02)
    assert figures["stage1_upper_khz"] == pytest.approx(900, rel=0.02)
    assert figures["stage_upper_khz"] == pytest.approx(300, rel=0.02)


def test_vga_refuses_an_unknown_gain_code(tmp_path, capsys):
    write_vga(tmp_path, code=2)
    text = (tmp_path / "vga.txt").read_text().replace("2.0000000000e+00\n", "5.0000000000e+00\n")
    (tmp_path / "vga.txt").write_text(text)
    code, _, error = run("vga_ac", tmp_path, capsys)
    assert code == 1 and "not one of 0 to 3" in error


def test_vga_without_its_stage_table_gives_no_figure(tmp_path, capsys):
    write_vga(tmp_path)
    (tmp_path / "stages.txt").unlink()
    code, _, error = run("vga_ac", tmp_path, capsys)
    assert code == 1 and "no such table" in error


def test_power_sums_both_supplies(tmp_path, capsys):
    write_op(tmp_path)
    time = np.linspace(0, 200e-6, 201)
    write_table(tmp_path / "power.txt", {"time": time, "vdd_v": np.full_like(time, 0.8),
                                         "idd": np.full_like(time, 10e-6), "vddh_v": np.full_like(time, 1.2),
                                         "iddh": np.full_like(time, 0.1e-6)})
    code, figures, _ = run("power", tmp_path, capsys)
    assert code == 0
    assert figures["power_uw"] == pytest.approx(8.12, abs=1e-6)
    assert figures["power_vddh_uw"] == pytest.approx(0.12, abs=1e-6)


def write_chain_gain(folder, gain=250.0):
    frequency = np.logspace(2, 7, 201)
    vin = np.full(len(frequency), 1e-3 + 0j)
    vout = vin * gain
    write_table(folder / "gain.txt", {"frequency": frequency, "re_vin": vin.real, "im_vin": vin.imag,
                                      "re_vout": vout.real, "im_vout": vout.imag})


def test_ripple_run_cut_short_gives_no_figure(tmp_path, capsys):
    write_op(tmp_path)
    write_chain_gain(tmp_path)
    time = np.linspace(0, 700e-6, 70001)
    write_table(tmp_path / "ripple.txt", {"time": time, "vdd_v": np.full_like(time, VDD),
                                          "dout": logic(time, [(300e-6, 310e-6)]),
                                          "vout": 5e-3 * np.sin(2 * math.pi * 200e3 * time + 0.3),
                                          "window_start": np.full_like(time, 100e-6),
                                          "window_stop": np.full_like(time, 250e-6),
                                          "burst_start": np.full_like(time, 250e-6)})
    code, figures, error = run("ripple", tmp_path, capsys)
    assert code == 1 and "before 0.5 ms into the burst" in error


@pytest.mark.parametrize("spans, quiet, detected", [([(1.3e-3, 1.9e-3)], 0, 1), ([(0.3e-3, 0.31e-3)], 2, 0),
                                                    ([(1.6e-3, 1.9e-3)], 0, 0)])
def test_ripple_spur_is_referred_to_the_pins(tmp_path, capsys, spans, quiet, detected):
    write_op(tmp_path)
    write_chain_gain(tmp_path)
    time = np.linspace(0, 2.2e-3, 88001)
    write_table(tmp_path / "ripple.txt", {"time": time, "vdd_v": np.full_like(time, VDD),
                                          "dout": logic(time, spans),
                                          "vout": 5e-3 * np.sin(2 * math.pi * 200e3 * time + 0.3),
                                          "window_start": np.full_like(time, 0.5e-3),
                                          "window_stop": np.full_like(time, 1e-3),
                                          "burst_start": np.full_like(time, 1e-3)})
    code, figures, _ = run("ripple", tmp_path, capsys)
    assert code == 0
    assert figures["spur_in_uv"] == pytest.approx(20.0, rel=1e-3)
    assert figures["quiet_edges"] == quiet
    assert figures["detected"] == detected
    if detected:
        assert figures["detect_ms"] == pytest.approx(0.3, abs=1e-3)


@pytest.mark.parametrize("changes, message", [
    ({"outp": 0.43}, "outp is 30.0 mV from mid-rail"),
    ({"outn": 0.37}, "outn is -30.0 mV from mid-rail"),
    ({"vp": 0.1, "vn": 0.12}, "common mode is 0.110 V"),
    ({"rst": 0.8}, "reset is asserted"),
    ({"dout_v": 0.8}, "DOUT is high"),
])
def test_receiver_operating_point_is_checked(tmp_path, capsys, changes, message):
    write_burst(tmp_path, [(0.4e-3, 2.6e-3)])
    write_op(tmp_path, **changes)
    code, figures, error = run("burst", tmp_path, capsys)
    assert code == 1 and figures == {} and message in error


def test_receiver_without_its_operating_point_gives_no_figure(tmp_path, capsys):
    write_burst(tmp_path, [(0.4e-3, 2.6e-3)])
    (tmp_path / "chain_op.txt").unlink()
    code, _, error = run("burst", tmp_path, capsys)
    assert code == 1 and "no such table" in error


def test_unknown_bench_is_refused(tmp_path):
    assert chain.main(["noise", str(tmp_path)]) == 2


@pytest.mark.parametrize("order", [("common", "differential"), ("differential", "common")])
def test_vga_loop_picks_the_worse_mode_in_megahertz(tmp_path, capsys, order):
    write_op(tmp_path)
    frequency = np.logspace(3, 9, 601)
    wide = 2e6 / (1j * frequency) / (1 + 1j * frequency / 40e6)
    tight = 5e6 / (1j * frequency) / (1 + 1j * frequency / 4e6)
    write_table(tmp_path / "loop.txt", loop_columns(frequency, dict(zip(order, (wide, tight)))))
    code, figures, _ = run("vga_loop", tmp_path, capsys)
    assert code == 0
    assert figures["pm_deg"] == pytest.approx(90 - math.degrees(math.atan(figures["crossover_mhz"] / 4)), abs=0.5)
    assert figures["pm_deg"] < 60 and 2.5 < figures["crossover_mhz"] < 5
    assert figures[f"pm_{order[0]}_deg"] > 80


def test_vga_loop_refuses_a_reset_operating_point(tmp_path, capsys):
    write_op(tmp_path, rst=0.8)
    frequency = np.logspace(3, 9, 61)
    write_table(tmp_path / "loop.txt", loop_columns(frequency, {"common": 1e6 / (1j * frequency),
                                                                "differential": 1e6 / (1j * frequency)}))
    code, figures, error = run("vga_loop", tmp_path, capsys)
    assert code == 1 and figures == {} and "reset is asserted" in error


def test_vga_loop_without_its_table_gives_no_figure(tmp_path, capsys):
    write_op(tmp_path)
    code, figures, _ = run("vga_loop", tmp_path, capsys)
    assert code == 1 and figures == {}
