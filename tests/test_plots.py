import math
import shutil
import struct
import zlib
from pathlib import Path

import numpy as np
import pytest

from preamp import plots
from preamp.measure import MeasureError
from test_measure import band_pass, write_table

CASES = Path(__file__).parent / "cases"
EXTRACTED = "* The cells of bench ac\n* preamp_open, extracted by Magic\n.subckt preamp_open INP INN\n.ends\n"


def write_ac(folder, gain=10.0, low=100.0, frequency=None):
    frequency = np.logspace(-2, 8, 401) if frequency is None else frequency
    vin = np.full(len(frequency), 0.8 + 0.1j)
    vout = vin * band_pass(frequency, gain=gain, low=low)
    write_table(folder / "ac.txt", {"frequency": frequency, "re_vin": vin.real, "im_vin": vin.imag,
                                    "re_vout": vout.real, "im_vout": vout.imag})


def write_noise(folder, density=20e-9, frequency=None):
    frequency = np.linspace(150e3, 250e3, 201) if frequency is None else frequency
    write_ac(folder, frequency=np.linspace(150e3, 250e3, 201))
    transfer = np.abs(band_pass(frequency, gain=10.0))
    write_table(folder / "noise.txt", {"frequency": frequency, "onoise_spectrum": density * transfer})


def write_startup(folder, outp=0.405, outn=0.392, settle_from=0.0, stop=2.01e-3):
    time = np.arange(0, stop + 1e-9, 10e-6)
    ones = np.ones_like(time)
    write_table(folder / "startup.txt", {"time": time, "vdd_v": 0.8 * ones, "outp": outp * ones,
                                         "outn": outn * ones, "settle_from": settle_from * ones})


def two_pole_loop(frequency, crossover=1e6, sign=1.0):
    """An integrator with a second pole at its own crossover, so a phase margin of exactly 45 degrees."""
    s = 2j * math.pi * frequency
    pole = 2 * math.pi * crossover
    return sign * math.sqrt(2) * pole / s / (1 + s / pole)


def write_loop(folder, sides, gains):
    # with an ideal driver (i = -1) the double injection gives T = -(1 + v) / v
    columns = {"frequency": gains[0][0]}
    for side, (_, gain) in zip(sides, gains):
        voltage, current = -1 / (1 + gain), -np.ones_like(gain)
        columns.update({f"re_vv_{side}": voltage.real, f"im_vv_{side}": voltage.imag,
                        f"re_ii_{side}": current.real, f"im_ii_{side}": current.imag})
    write_table(folder / "loop.txt", columns)


def write_ripple(folder, square=2e-3, sine=5e-3):
    time = np.arange(0, 200e-6 + 1e-12, 25e-9)
    phase = 2 * math.pi * 200e3 * time
    ones = np.ones_like(time)
    write_table(folder / "ripple.txt", {"time": time, "vout": 1.0 + square * np.sign(np.sin(phase + 0.1)),
                                        "outp": 0.4 + sine * np.sin(phase), "outn": 0.4 * ones,
                                        "window_start": 100e-6 * ones, "window_stop": 200e-6 * ones})


def write_packet(folder):
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("envelope", "bits"):
        shutil.copy(CASES / f"packet_{name}_synthetic.txt", folder / f"packet_{name}.txt")
    return folder


def write_runs(root):
    frequency = np.logspace(3, 9, 241)
    for corner in plots.CORNERS:
        def folder(bench):
            path = root / "spec" / bench / corner
            path.mkdir(parents=True)
            (path / "cells.spice").write_text(EXTRACTED)
            return path
        write_ac(folder("ac"))
        write_noise(folder("noise"))
        write_startup(folder("startup"))
        write_loop(folder("cap_loop"), ("p", "n"), [(frequency, two_pole_loop(frequency, 1e6))] * 2)
        write_loop(folder("bulk_loop"), ("common", "differential"),
                   [(frequency, two_pole_loop(frequency, 3e3)), (frequency, two_pole_loop(frequency, 7e3))])
        if corner == "tt":
            write_ripple(folder("ripple"))
    return root


def test_gain_curve_marks_the_band_edges(tmp_path):
    write_ac(tmp_path, gain=9.0)
    curve = plots.gain_curve(tmp_path)
    lower, upper = curve["edges"]
    assert lower == pytest.approx(100, rel=0.02)
    assert upper == pytest.approx(500e3, rel=0.02)
    assert curve["edge_db"] == pytest.approx(20 * math.log10(9.0) - 3, abs=0.02)
    expected = 20 * math.log10(abs(band_pass(np.array([200e3]), gain=9.0)[0]))
    assert curve["centre_db"] == pytest.approx(expected, abs=0.01)


def test_gain_curve_leaves_out_a_lower_edge_below_the_sweep(tmp_path):
    write_ac(tmp_path, frequency=np.logspace(3, 8, 201))
    curve = plots.gain_curve(tmp_path)
    assert len(curve["edges"]) == 1 and curve["edges"][0] == pytest.approx(500e3, rel=0.02)


def test_noise_is_referred_to_the_pins(tmp_path):
    write_noise(tmp_path, density=20e-9)
    curve = plots.input_noise(tmp_path)
    assert np.allclose(curve["density"], 20e-9, rtol=1e-6)
    assert curve["band_rms"] == pytest.approx(20e-9 * math.sqrt(50e3), rel=1e-3)


def test_noise_refuses_two_grids(tmp_path):
    write_noise(tmp_path, frequency=np.linspace(150e3, 250e3, 101))
    with pytest.raises(MeasureError, match="one grid"):
        plots.input_noise(tmp_path)


def test_startup_offsets_keep_their_sign(tmp_path):
    write_startup(tmp_path, outp=0.405, outn=0.392)
    trace = plots.startup_traces(tmp_path)
    assert trace["offset_p"][-1] == pytest.approx(5e-3, abs=1e-9)
    assert trace["offset_n"][-1] == pytest.approx(-8e-3, abs=1e-9)
    assert trace["worst_offset"] == pytest.approx(8e-3, abs=1e-9)
    assert np.allclose(trace["mid"], 0.4)


def test_startup_time_counts_from_the_later_ramp(tmp_path):
    write_startup(tmp_path, settle_from=5e-3, stop=7.01e-3)
    trace = plots.startup_traces(tmp_path)
    assert trace["time"][0] == pytest.approx(-5e-3) and trace["time"][-1] == pytest.approx(2.01e-3)
    write_startup(tmp_path, settle_from=5e-3, stop=6.0e-3)
    with pytest.raises(MeasureError, match="before 2 ms"):
        plots.startup_traces(tmp_path)


def test_loop_phase_meets_the_margin_at_crossover(tmp_path):
    frequency = np.logspace(3, 9, 601)
    write_loop(tmp_path, ("p", "n"), [(frequency, two_pole_loop(frequency)),
                                      (frequency, two_pole_loop(frequency, sign=-1.0))])
    curves = plots.loop_curves(tmp_path, ("p", "n"))
    negative, positive = curves["p"], curves["n"]
    assert negative["crossover"] == pytest.approx(1e6, rel=0.01)
    assert negative["margin"] == pytest.approx(45, abs=0.5)
    assert positive["margin"] == pytest.approx(-135, abs=0.5)
    for curve in curves.values():
        at = np.interp(math.log10(curve["crossover"]), np.log10(frequency), curve["phase"])
        assert at == pytest.approx(curve["margin"] - 180, abs=0.5)
    assert negative["magnitude_db"][0] == pytest.approx(20 * math.log10(math.sqrt(2) * 1e3), abs=0.01)


def test_loop_needs_both_sides(tmp_path):
    frequency = np.logspace(3, 9, 61)
    write_loop(tmp_path, ("p",), [(frequency, two_pole_loop(frequency))])
    with pytest.raises(MeasureError, match="no column"):
        plots.loop_curves(tmp_path, ("p", "n"))


def test_ripple_spurs_are_the_200_khz_amplitudes(tmp_path):
    write_ripple(tmp_path, square=2e-3, sine=5e-3)
    trace = plots.ripple_traces(tmp_path)
    # the fundamental of a square wave is 4 / pi of its amplitude
    assert trace["spurs"]["vout"] == pytest.approx(4 / math.pi * 2e-3, rel=0.02)
    assert trace["spurs"]["outp"] == pytest.approx(5e-3, rel=1e-3)
    assert trace["time"][0] == pytest.approx(0) and trace["time"][-1] == pytest.approx(100e-6)
    assert abs(trace["vout"].mean()) < 1e-4 and abs(trace["outp"].mean()) < 1e-4


def test_ripple_needs_its_window(tmp_path):
    write_table(tmp_path / "ripple.txt", {"time": [0.0, 1e-6], "vout": [0.0, 0.0], "outp": [0.0, 0.0]})
    with pytest.raises(MeasureError, match="no column window_start, window_stop"):
        plots.ripple_traces(tmp_path)


def test_packet_marks_the_wrong_bit(tmp_path):
    trace = plots.packet_decisions(write_packet(tmp_path))
    assert list(np.nonzero(trace["errors"])[0]) == [9]
    assert trace["decided"][9] == 0 and trace["decided"][8] == 1
    # 4 ms of lead-in, then 4 ms a bit at 250 b/s
    assert trace["middle"][0] == pytest.approx(6e-3) and trace["middle"][9] == pytest.approx(42e-3)
    assert trace["sample"][9] == pytest.approx(3.395e-4) and trace["threshold"][9] == pytest.approx(3.5e-4)


@pytest.mark.parametrize("change, message", [
    (lambda rows: rows[:3] + ["2 1 2 6.488e-04 3.5e-04"] + rows[4:], "decided bit is neither"),
    (lambda rows: rows[:3] + ["2 1 0 6.488e-04 3.5e-04"] + rows[4:], "does not follow its sample"),
    (lambda rows: rows[:2] + [rows[3], rows[2]] + rows[4:], "numbered in order"),
    (lambda rows: rows + ["16 1 1 6.0e-04 3.5e-04", "17 1 1 6.0e-04 3.5e-04"], "whole packet"),
    (lambda rows: [rows[0].replace("sample", "level")] + rows[1:], "no column sample"),
])
def test_packet_refuses_garbled_bits(tmp_path, change, message):
    write_packet(tmp_path)
    path = tmp_path / "packet_bits.txt"
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    with pytest.raises(MeasureError, match=message):
        plots.packet_decisions(tmp_path)


def test_packet_needs_its_envelope(tmp_path):
    write_packet(tmp_path)
    (tmp_path / "packet_envelope.txt").unlink()
    with pytest.raises(MeasureError, match="no such table"):
        plots.packet_decisions(tmp_path)
    with pytest.raises(MeasureError, match="no such run"):
        plots.packet_decisions(tmp_path / "missing")


def test_source_comes_from_the_cell_netlist(tmp_path):
    (tmp_path / "cells.spice").write_text(EXTRACTED)
    assert plots.source_of(tmp_path) == "extracted layout"
    (tmp_path / "cells.spice").write_text("* The cells of bench ac\n* preamp_open\n")
    assert plots.source_of(tmp_path) == "schematic"
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(MeasureError, match="no cell netlist"):
        plots.source_of(tmp_path)


def test_corners_from_two_sources_are_refused(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "spec" / "ac" / "fast_hot" / "cells.spice").write_text("* preamp_open\n")
    with pytest.raises(MeasureError, match="mix"):
        plots.corner_runs(tmp_path, "ac")


def test_a_missing_table_or_run_fails_the_generator(tmp_path, capsys):
    runs = write_runs(tmp_path / "runs")
    packet = write_packet(tmp_path / "packet")
    (runs / "spec" / "noise" / "slow_cold" / "noise.txt").unlink()
    shutil.rmtree(runs / "spec" / "ripple")
    assert plots.main([str(runs), str(packet), str(tmp_path / "doc")]) == 1
    error = capsys.readouterr().err
    assert "noise.txt: no such table" in error and "ripple/tt: no such run" in error
    assert not (tmp_path / "doc").exists()
    assert plots.main([str(runs)]) == 2


def png_chunks(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    chunks, offset = {}, 8
    while offset < len(data):
        length, kind = struct.unpack(">I4s", data[offset:offset + 8])
        chunks.setdefault(kind.decode(), []).append(data[offset + 8:offset + 8 + length])
        offset += 12 + length
    return chunks


def text_of(chunk, kind):
    key, _, value = chunk.partition(b"\0")
    if kind == "zTXt":
        value = zlib.decompress(value[1:])
    elif kind == "iTXt":
        value = value[2:].split(b"\0", 2)[2]
    return key.decode(), value.decode()


def test_every_figure_is_drawn(tmp_path):
    runs = write_runs(tmp_path / "runs")
    packet = write_packet(tmp_path / "packet")
    assert plots.main([str(runs), str(packet), str(tmp_path / "doc")]) == 0
    for name in ("gain", "noise", "startup", "loops", "ripple", "packet"):
        path = tmp_path / "doc" / f"{name}.png"
        assert path.stat().st_size < 100_000
        chunks = png_chunks(path)
        assert struct.unpack(">II", chunks["IHDR"][0][:8]) == (640, 400)
        texts = dict(text_of(chunk, kind) for kind in ("tEXt", "zTXt", "iTXt") for chunk in chunks.get(kind, []))
        origin = packet if name == "packet" else runs
        assert f"generated by make datasheet from {origin}" in texts["Description"]
