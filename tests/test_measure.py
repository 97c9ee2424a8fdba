import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from preamp import measure
from preamp.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def write_table(path, columns):
    names = list(columns)
    rows = zip(*(np.atleast_1d(columns[name]) for name in names))
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows) + "\n")


def band_pass(frequency, gain=10.0, low=100.0, high=500e3):
    s = 2j * math.pi * frequency
    return gain * (s / (2 * math.pi * low)) / (1 + s / (2 * math.pi * low)) / (1 + s / (2 * math.pi * high))


def test_table_reads_named_columns(tmp_path):
    write_table(tmp_path / "t.txt", {"frequency": [1.0, 2.0], "gain": [3.0, 4.0]})
    table = measure.read_table(tmp_path / "t.txt", ["gain"])
    assert list(table["gain"]) == [3.0, 4.0]


@pytest.mark.parametrize("text, message", [
    (None, "no such table"),
    ("", "no data rows"),
    ("frequency other\n1 2\n", "no column gain"),
    ("frequency gain\n1 x\n", "unreadable number"),
    ("frequency gain\n1 2 3\n", "rows do not match"),
    ("frequency gain\n1 nan\n", "non-finite"),
])
def test_table_refuses_missing_or_garbled_input(tmp_path, text, message):
    path = tmp_path / "t.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        measure.read_table(path, ["frequency", "gain"])


def test_gain_and_band_edges_of_a_known_band_pass():
    frequency = np.logspace(0, 8, 801)
    transfer = band_pass(frequency)
    assert measure.gain_db_at(frequency, transfer, 10e3) == pytest.approx(20.0, abs=0.01)
    lower, upper = measure.band_edges(frequency, transfer)
    assert lower == pytest.approx(100.0, rel=0.02)
    assert upper == pytest.approx(500e3, rel=0.02)


def test_band_edges_need_a_fall_above_the_peak():
    frequency = np.logspace(3, 5, 201)
    with pytest.raises(MeasureError, match="does not fall 3 dB"):
        measure.band_edges(frequency, band_pass(frequency))
    lower, _ = measure.band_edges(np.logspace(3, 7, 401), band_pass(np.logspace(3, 7, 401)))
    assert lower is None


def test_interpolation_refuses_a_frequency_outside_the_sweep():
    with pytest.raises(MeasureError, match="outside"):
        measure.gain_db_at(np.array([1e3, 1e4]), np.array([1.0, 1.0]), 2e5)


def test_band_rms_of_white_and_sloped_noise():
    frequency = np.linspace(150e3, 250e3, 201)
    assert measure.band_rms(frequency, np.full(201, 10e-9), 175e3, 225e3) == pytest.approx(10e-9 * math.sqrt(50e3), rel=1e-6)
    # density^2 = a f, integral a (f2^2 - f1^2) / 2
    sloped = np.sqrt(1e-22 * frequency)
    expected = math.sqrt(1e-22 * (225e3 ** 2 - 175e3 ** 2) / 2)
    assert measure.band_rms(frequency, sloped, 175e3, 225e3) == pytest.approx(expected, rel=1e-4)


def test_band_rms_refuses_a_band_outside_the_sweep():
    frequency = np.linspace(180e3, 250e3, 11)
    with pytest.raises(MeasureError, match="does not span"):
        measure.band_rms(frequency, np.ones(11), 175e3, 225e3)


def test_psrr_sign_and_zero_supply():
    assert measure.psrr_db(10.0, 0.1) == pytest.approx(40.0)
    assert measure.psrr_db(0.1, 10.0) == pytest.approx(-40.0)
    with pytest.raises(MeasureError, match="exactly zero"):
        measure.psrr_db(10.0, 0.0)


def three_pole(frequency, dc=5.0, pole=10e3):
    return dc / (1 + 1j * frequency / pole) ** 3


def test_phase_margin_of_a_known_loop():
    frequency = np.logspace(2, 6, 801)
    margin, unity = measure.phase_margin(frequency, three_pole(frequency))
    x = math.sqrt(5 ** (2 / 3) - 1)
    assert margin == pytest.approx(180 - 3 * math.degrees(math.atan(x)), abs=0.2)
    assert unity == pytest.approx(x * 10e3, rel=0.01)


def test_positive_feedback_has_no_margin():
    frequency = np.logspace(-1, 6, 701)
    lag = 1e4 / (1 + 1j * frequency / 0.1)
    margin, _ = measure.phase_margin(frequency, -lag)
    assert margin <= 0
    assert measure.phase_margin(frequency, lag)[0] == pytest.approx(90, abs=0.1)


def test_a_leading_low_end_keeps_its_margin():
    frequency = np.logspace(1, 7, 601)
    # coupling zero at 100 Hz and poles at 1 kHz and 2 MHz: the low end leads by up to 90 degrees
    s = 1j * frequency
    loop = 1e3 * (s / 100) / (1 + s / 100) / (1 + s / 1e3) / (1 + s / 2e6)
    margin, unity = measure.phase_margin(frequency, loop)
    expected = 180 + math.degrees(math.atan(100 / unity) - math.atan(unity / 1e3) - math.atan(unity / 2e6))
    assert margin == pytest.approx(expected, abs=0.3)
    assert 55 < margin < 70


def test_phase_margin_needs_a_unity_crossing():
    frequency = np.logspace(2, 6, 101)
    with pytest.raises(MeasureError, match="never falls through unity"):
        measure.phase_margin(frequency, three_pole(frequency, dc=0.5))


def test_loop_gain_from_an_ideal_driver():
    frequency = np.logspace(2, 6, 101)
    loop = three_pole(frequency)
    recovered = measure.loop_gain(-1 / (1 + loop), -np.ones_like(loop))
    assert np.allclose(recovered, loop)
    # positive feedback of the same size must not read as the same loop
    assert not np.allclose(measure.loop_gain(-1 / (1 - loop), -np.ones_like(loop)), loop)


def test_double_injection_on_a_simulated_loop(tmp_path):
    shutil.copy(CASES / "loop_three_pole.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "loop_three_pole.sp"], cwd=tmp_path, check=True, capture_output=True)
    table = measure.read_table(tmp_path / "loop.txt", ["frequency", "re_vv", "im_vv", "re_ii", "im_ii"])
    loop = measure.loop_gain(measure.complex_column(table, "vv"), measure.complex_column(table, "ii"))
    dc = 5 * 10e3 / 11001
    x = math.sqrt(dc ** (2 / 3) - 1)
    margin, unity = measure.phase_margin(table["frequency"], loop)
    assert abs(loop[0]) == pytest.approx(dc, rel=0.01)
    assert margin == pytest.approx(180 - 3 * math.degrees(math.atan(x)), abs=0.3)
    assert unity == pytest.approx(x * 10e3, rel=0.01)


def test_worst_in_both_orders():
    assert measure.worst([55.0, 48.0]) == 48.0
    assert measure.worst([48.0, 55.0]) == 48.0
    assert measure.worst([3.0, 12.0], lowest=False) == 12.0
    assert measure.worst([12.0, 3.0], lowest=False) == 12.0
    with pytest.raises(MeasureError):
        measure.worst([])


def test_sine_amplitude_ignores_offset_and_other_tones():
    time = np.linspace(0, 200e-6, 20001)
    signal = 0.4 + 1e-3 * np.sin(2 * math.pi * 200e3 * time + 0.3) + 5e-3 * np.sin(2 * math.pi * 20e3 * time)
    assert measure.sine_amplitude(time, signal, 200e3, 0, 100e-6) == pytest.approx(1e-3, rel=0.02)


def test_sine_amplitude_refuses_a_short_or_outside_window():
    time = np.linspace(0, 20e-6, 2001)
    with pytest.raises(MeasureError, match="outside"):
        measure.sine_amplitude(time, np.zeros_like(time), 200e3, 0, 30e-6)
    with pytest.raises(MeasureError, match="fewer than two"):
        measure.sine_amplitude(time, np.zeros_like(time), 200e3, 0, 5e-6)


def test_mean_power():
    time = np.linspace(0, 1e-3, 1001)
    current = 5e-6 + 1e-6 * np.sin(2 * math.pi * 10e3 * time)
    assert measure.mean_power(time, np.full_like(time, 0.8), current, 0, 1e-3) == pytest.approx(4e-6, rel=1e-3)


def nominal_point(**changes):
    point = {"vbn": 0.18, "vbp": 0.5, "gn_p": 0.1805, "gp_p": 0.4995, "gn_n": 0.18, "gp_n": 0.5,
             "nw_p": 0.7, "nw_n": 0.71, "drain": 0.402, "vref": 0.4, "inp_v": 0.401, "inn_v": 0.399, "vpr_v": 0.13,
             "icore_p": 2.5e-6, "icore_n": 2.4e-6}
    point.update(changes)
    return point


def write_devices(folder, icore_p=2.5e-6, icore_n=2.4e-6):
    """A logical listing and a device list as ngspice writes them: channel p drawn flat in two fingers, one of
    them with drain and source exchanged as an extraction may give it, channel n a schematic core inside a
    subcircuit, and devices beside them that must not count."""
    listing = """* logical listing
     10 : .subckt sg13_lv_nmos d g s b params: w=0.35u l=0.34u ng=1
     11 : nsg13_lv_nmos d g s b sg13g2_lv_nmos_psp w={w} l={l}
     12 : .ends
     20 : .subckt sg13_lv_pmos d g s b params: w=0.35u l=0.28u ng=1
     21 : nsg13_lv_pmos d g s b sg13g2_lv_pmos_psp w={w} l={l}
     22 : .ends
     30 : .subckt inv_amp in out gate_n vss
     31 : xmn out gate_n vss vss sg13_lv_nmos 30u 1u 10
     32 : .ends inv_amp
     40 : .subckt preamp_open inp inn outp outn drain vdd vss
     41 : x1 outp gnp vss vss sg13_lv_nmos 3u 1u 1
     42 : x2 vss gnp outp vss sg13_lv_nmos 3u 1u 1
     43 : xamp_n inn outn gnn vss inv_amp
     44 : x5 drain vbn vss vss sg13_lv_nmos 3u 1u 1
     45 : x6 outp gpp vdd vdd sg13_lv_pmos 5u 1u 1
     46 : .ends preamp_open
     50 : .subckt preamp inp inn outp outn vdd vss
     51 : xopen inp inn outp outn drain vdd vss preamp_open
     52 : .ends preamp
     60 : xdut inp inn outp outn vdd 0 preamp
     61 : vdd vdd 0 0.8
"""
    devices = [("n.xdut.xopen.x1.nsg13_lv_nmos", "sg13g2_lv_nmos_psp", 0.6 * icore_p),
               ("n.xdut.xopen.x2.nsg13_lv_nmos", "sg13g2_lv_nmos_psp", -0.4 * icore_p),
               ("n.xdut.xopen.xamp_n.xmn.nsg13_lv_nmos", "sg13g2_lv_nmos_psp", icore_n),
               ("n.xdut.xopen.x5.nsg13_lv_nmos", "sg13g2_lv_nmos_psp", 1e-6),
               ("n.xdut.xopen.x6.nsg13_lv_pmos", "sg13g2_lv_pmos_psp", -icore_p)]
    shown = []
    for name, model, current in devices:
        shown += [f"{name}:", f"    model              = {name[2:].rsplit('.', 1)[0]}:{model}",
                  f"        ids           {current:g}"]
    shown += ["n.xdut.xopen.xpor.xtiming1.nr1:", "    model              = xdut.xopen.xpor.xtiming1:rmod_rhigh",
              "        ids             ?????????"]
    (folder / "listing.txt").write_text(listing)
    (folder / "devices.txt").write_text("\n".join(shown) + "\n")


def test_channel_current_adds_the_fingers_either_way_round(tmp_path):
    write_devices(tmp_path, icore_p=2.7e-6, icore_n=2.2e-6)
    listing, devices = tmp_path / "listing.txt", tmp_path / "devices.txt"
    assert measure.channel_current(listing, devices, "outp") == pytest.approx(2.7e-6, rel=1e-6)
    assert measure.channel_current(listing, devices, "outn") == pytest.approx(2.2e-6, rel=1e-6)
    assert measure.channel_current(listing, devices, "xdut.drain") == pytest.approx(1e-6, rel=1e-6)


def test_channel_current_refuses_missing_or_garbled_lists(tmp_path):
    write_devices(tmp_path)
    listing, devices = tmp_path / "listing.txt", tmp_path / "devices.txt"
    with pytest.raises(MeasureError, match="no nmos device between vdd and 0"):
        measure.channel_current(listing, devices, "vdd")
    with pytest.raises(MeasureError, match="no such listing"):
        measure.channel_current(tmp_path / "none.txt", devices, "outp")
    devices.write_text(devices.read_text().replace("ids           1.5e-06", "ids           x"))
    with pytest.raises(MeasureError, match="unreadable current"):
        measure.channel_current(listing, devices, "outp")
    devices.write_text("")
    with pytest.raises(MeasureError, match="no device currents"):
        measure.channel_current(listing, devices, "outp")
    write_devices(tmp_path)
    listing.write_text(listing.read_text().replace("x2 vss gnp outp vss sg13_lv_nmos", "x2 vss gnp outp vss sg13_lv_nfet"))
    with pytest.raises(MeasureError, match="no instance xdut.xopen.x2 of a known subcircuit"):
        measure.channel_current(listing, devices, "outp")


@pytest.mark.parametrize("changes, found", [
    ({}, None),
    ({"gn_p": 0.183}, "gn_p is 3.0 mV from vbn"),
    ({"gp_n": 0.497}, "gp_n is -3.0 mV from vbp"),
    ({"nw_n": 0.45}, "nw_n at 0.450 V"),
    ({"nw_p": 1.1}, "nw_p at 1.100 V"),
    ({"icore_p": 1.9e-6}, "icore_p is 1.90 uA"),
    ({"icore_n": 3.1e-6}, "icore_n is 3.10 uA"),
    ({"drain": 0.425}, "replica drain is 25.0 mV from vref"),
    ({"drain": 0.375}, "replica drain is -25.0 mV from vref"),
])
def test_operating_point_faults(changes, found):
    faults = measure.operating_point_faults(nominal_point(**changes), 0.8, 1.2, 2.5e-6)
    if found is None:
        assert faults == []
    else:
        assert any(found in fault for fault in faults), faults
