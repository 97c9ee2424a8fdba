import math

import numpy as np
import pytest

from preamp import chain_model, model
from preamp.measure import MeasureError
from test_measure import write_table

VDD = 0.8


def vga_figures(lower=3e3, upper=490e3):
    figures = {"vp_v_48": 0.34, "vn_v_48": 0.36}
    for setting in chain_model.SETTINGS:
        figures.update({f"gain_db_{setting}": setting + 0.5, f"noise_nv_{setting}": 60 + setting,
                        f"f_lower_khz_{setting}": lower / 1e3, f"f_upper_khz_{setting}": upper / 1e3})
    return figures


def write_burst(folder, high_from, high_to, level, end=3.6e-3, start=100e-6, stop=2.1e-3):
    time = np.linspace(0, end, 36001)
    dout = VDD * np.clip((time - high_from) / 20e-9, 0, 1) * np.clip((high_to - time) / 20e-9, 0, 1)
    difference = np.where((time > start) & (time < stop), level, -2e-3)
    write_table(folder / "burst.txt", {"time": time, "vdd_v": np.full_like(time, VDD), "dout": dout,
                                              "difference": difference, "burst_start": np.full_like(time, start),
                                              "burst_stop": np.full_like(time, stop)})


# block decks
def test_block_body_drops_the_corner_and_cuts_the_control(tmp_path, monkeypatch):
    (tmp_path / "sample.sp").write_text("sample bench\n.lib benches/blocks/corners.lib tt\n.include circuits/x.spice\n"
                                        ".control\nop\n* later part\ntran 1u 1m\n.endc\n.end\n")
    monkeypatch.setattr(chain_model, "BLOCKS", tmp_path)
    body = chain_model.block_body("sample", "* later part")
    assert "corners.lib" not in body and "tran" not in body
    assert body.splitlines()[-1] == ".endc"
    assert f".include {chain_model.spice.ROOT}/circuits/x.spice" in body


@pytest.mark.parametrize("text, cut", [
    ("sample bench\n.include circuits/x.spice\n.end\n", None),
    ("sample bench\n.lib benches/blocks/corners.lib tt\n.lib benches/blocks/corners.lib ss\n.end\n", None),
    ("sample bench\n.lib benches/blocks/corners.lib tt\n.control\n.endc\n.end\n", "* no such label"),
])
def test_block_body_refuses_an_unexpected_deck(tmp_path, monkeypatch, text, cut):
    (tmp_path / "sample.sp").write_text(text)
    monkeypatch.setattr(chain_model, "BLOCKS", tmp_path)
    with pytest.raises(MeasureError):
        chain_model.block_body("sample", cut)


def test_block_body_of_a_missing_deck_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(chain_model, "BLOCKS", tmp_path)
    with pytest.raises(MeasureError):
        chain_model.block_body("absent")


# printed figures
def test_printed_reads_echo_and_print_lines():
    log = "Note: something\ngain_db_48 = 48.5359\nclamp_mv_cm042 = 4.2989570000e+01\nother = 1\n"
    assert chain_model.printed(log, ["gain_db_48", "clamp_mv_cm042"]) == {"gain_db_48": 48.5359,
                                                                         "clamp_mv_cm042": 42.98957}


@pytest.mark.parametrize("log", ["gain_db_24 = 24.1\n", "gain_db_48 = 48.5\ngain_db_48 = 47.0\n",
                                 "gain_db_48 = 4x8\n", "gain_db_48 = nan\n", ""])
def test_printed_refuses_a_missing_repeated_or_garbled_figure(log):
    with pytest.raises(MeasureError):
        chain_model.printed(log, ["gain_db_48"])


# common modes
def test_common_mode_interpolates_between_the_bench_levels():
    assert chain_model.at_common_mode((0.30, 0.42, 0.55), (40.0, 46.0, 52.0), 0.36) == pytest.approx(43.0)
    assert chain_model.at_common_mode((0.30, 0.42, 0.55), (52.0, 46.0, 40.0), 0.36) == pytest.approx(49.0)


@pytest.mark.parametrize("levels, values, common", [
    ((0.30, 0.42, 0.55), (1.0, 2.0, 3.0), 0.60),
    ((0.42, 0.30, 0.55), (1.0, 2.0, 3.0), 0.36),
    ((0.30, 0.42), (1.0, 2.0, 3.0), 0.36),
    ((0.30,), (1.0,), 0.30),
])
def test_common_mode_refuses_an_outside_level_or_a_garbled_list(levels, values, common):
    with pytest.raises(MeasureError):
        chain_model.at_common_mode(levels, values, common)


# vga
def test_vga_parameters_give_each_setting_its_gain_at_200_khz():
    parameters = chain_model.vga_parameters(vga_figures())
    for setting in chain_model.SETTINGS:
        response = model.band_pass_response(chain_model.CENTRE, parameters[f"gain_{setting}"],
                                            parameters["f_high_pass"], parameters["f_low_pass"])
        assert 20 * math.log10(abs(complex(response))) == pytest.approx(setting + 0.5, abs=1e-6)
        assert parameters[f"noise_{setting}"] == pytest.approx((60 + setting) * 1e-9)
    assert parameters["gain_48"] / parameters["gain_12"] == pytest.approx(10 ** 1.8, rel=1e-9)
    assert parameters["output_common"] == pytest.approx(0.35)


def test_vga_parameters_keep_the_edges_in_order():
    parameters = chain_model.vga_parameters(vga_figures(3e3, 490e3))
    assert 3e3 < parameters["f_high_pass"] < 3.2e3
    assert 470e3 < parameters["f_low_pass"] < 490e3


def test_vga_parameters_refuse_swapped_edges():
    with pytest.raises(MeasureError):
        chain_model.vga_parameters(vga_figures(490e3, 3e3))


def test_vga_parameters_refuse_a_missing_setting():
    figures = vga_figures()
    del figures["noise_nv_24"]
    with pytest.raises(KeyError):
        chain_model.vga_parameters(figures)


# detector
def test_square_slope_reproduces_the_step_under_the_clamp():
    slope = chain_model.square_slope(28e-3, 43e-3)
    drive = chain_model.DETECTOR_DRIVE
    assert 43e-3 * math.tanh(slope * drive ** 2 / 2 / 43e-3) == pytest.approx(28e-3, rel=1e-9)
    # near idle the law is square: a small step doubles with the mean square
    small = chain_model.square_slope(1e-3, 43e-3)
    assert small == pytest.approx(2 * 1e-3 / drive ** 2, rel=1e-3)


@pytest.mark.parametrize("step, clamp", [(43e-3, 43e-3), (50e-3, 43e-3), (0.0, 43e-3), (-5e-3, 43e-3)])
def test_square_slope_refuses_a_step_outside_the_clamp(step, clamp):
    with pytest.raises(MeasureError):
        chain_model.square_slope(step, clamp)


# burst
def test_level_at_is_the_window_mean():
    time = np.linspace(0, 2e-3, 2001)
    assert chain_model.level_at(time, 5 * time, 1e-3) == pytest.approx(5e-3, rel=1e-9)
    with pytest.raises(MeasureError):
        chain_model.level_at(time, 5 * time, 1.95e-3)


def test_burst_figures_time_both_edges_and_the_level(tmp_path):
    write_burst(tmp_path, 146e-6, 2.263e-3, 43e-3)
    figures = chain_model.burst_figures(tmp_path)
    assert figures["rise_us"] == pytest.approx(46.0, abs=0.1)
    assert figures["fall_us"] == pytest.approx(163.0, abs=0.1)
    assert figures["level_mv"] == pytest.approx(43.0, abs=1e-6)
    assert figures["edges"] == 2


def test_burst_figures_with_dout_stuck_high_fail(tmp_path):
    write_burst(tmp_path, 146e-6, 4e-3, 43e-3)
    with pytest.raises(MeasureError):
        chain_model.burst_figures(tmp_path)


def test_burst_figures_of_a_short_run_fail(tmp_path):
    write_burst(tmp_path, 146e-6, 2.263e-3, 43e-3, end=2.4e-3)
    with pytest.raises(MeasureError):
        chain_model.burst_figures(tmp_path)


def test_burst_figures_without_a_table_fail(tmp_path):
    with pytest.raises(MeasureError):
        chain_model.burst_figures(tmp_path)


def test_burst_figures_of_a_garbled_table_fail(tmp_path):
    (tmp_path / "burst.txt").write_text("time vdd_v dout difference burst_start burst_stop\n0 0.8 0 x 1e-4 2e-3\n")
    with pytest.raises(MeasureError):
        chain_model.burst_figures(tmp_path)


# comparison
@pytest.mark.parametrize("model_rise, transistor_rise", [(40.0, 46.0), (46.0, 40.0)])
def test_comparison_is_the_model_less_the_transistors(model_rise, transistor_rise):
    model_side = {"rise_us": model_rise, "fall_us": 150.0, "level_mv": 42.0, "edges": 2.0}
    transistor_side = {"rise_us": transistor_rise, "fall_us": 163.0, "level_mv": 43.0, "edges": 2.0}
    figures = chain_model.comparison(model_side, transistor_side)
    assert figures["rise_error_us"] == pytest.approx(model_rise - transistor_rise)
    assert figures["fall_error_us"] == pytest.approx(-13.0)
    assert figures["level_error_mv"] == pytest.approx(-1.0)
    assert figures["model_rise_us"] == model_rise and figures["transistor_rise_us"] == transistor_rise


# decks
def test_model_receiver_carries_every_fitted_parameter():
    text = chain_model.model_receiver({"gain": 9.9}, {"gain_48": 251.0, "f_filter": 2143.0})
    assert ".model chain_va chain_model gain_48=251 f_filter=2143" in text
    assert "nchain OUTP OUTN GAIN0 GAIN1 vp vn envf reff DOUT VDD VSS chain_va" in text
    assert ".subckt receiver INP INN OUTP OUTN VDD VDDH VSS IBIAS VPR GAIN0 GAIN1 DOUT" in text


def test_transistor_receiver_takes_the_extracted_preamplifier(tmp_path):
    text = chain_model.transistor_receiver(tmp_path / "preamp_open.spice")
    assert text.splitlines()[0] == f".include {tmp_path / 'preamp_open.spice'}"
    assert "circuits/preamp_open.spice" not in text
    assert f".include {chain_model.spice.ROOT}/circuits/vga_open.spice" in text
