import math

import numpy as np
import pytest

from preamp import detection, measure
from preamp.measure import MeasureError
from test_chain import VDD, logic
from test_measure import write_table

STEP = 0.4e-6
COUNT = 2 ** 18


def band_power(samples, low, high, step=STEP):
    """Mean square of the samples' content between two frequencies."""
    spectrum = np.fft.rfft(samples)
    grid = np.fft.rfftfreq(len(samples), step)
    kept = np.where((grid >= low) & (grid < high), spectrum, 0)
    return float(np.mean(np.fft.irfft(kept, n=len(samples)) ** 2))


def test_flat_noise_has_its_density_and_rms():
    frequency = np.geomspace(1e3, 1e6, 121)
    density = np.full_like(frequency, 20e-9)
    samples = detection.shaped_noise(frequency, density, STEP, COUNT, 5)
    assert np.std(samples) == pytest.approx(20e-9 * math.sqrt(1e6 - 1e3), rel=0.02)
    for low, high in ((10e3, 50e3), (150e3, 250e3), (500e3, 900e3)):
        assert math.sqrt(band_power(samples, low, high)) == pytest.approx(20e-9 * math.sqrt(high - low), rel=0.05)
    assert band_power(samples, 1.05e6, 1.25e6) < 1e-6 * np.var(samples)


def test_band_limited_noise_follows_a_sloped_spectrum():
    frequency = np.geomspace(150e3, 250e3, 41)
    density = 1e-6 * (frequency / 200e3)
    samples = detection.shaped_noise(frequency, density, STEP, COUNT, 11)

    # a density rising as f gives a power of (f2^3 - f1^3) / 3 in units of (1 uV / 200 kHz)^2
    def expected(low, high):
        return 1e-12 * (high ** 3 - low ** 3) / 3 / 200e3 ** 2

    assert np.var(samples) == pytest.approx(expected(150e3, 250e3), rel=0.04)
    assert band_power(samples, 150e3, 180e3) == pytest.approx(expected(150e3, 180e3), rel=0.08)
    assert band_power(samples, 220e3, 250e3) == pytest.approx(expected(220e3, 250e3), rel=0.08)
    assert band_power(samples, 0, 140e3) + band_power(samples, 260e3, 2e6) < 1e-6 * np.var(samples)


def test_a_seed_repeats_its_samples():
    frequency = np.geomspace(1e3, 1e6, 121)
    density = np.full_like(frequency, 1e-8)
    first = detection.shaped_noise(frequency, density, STEP, 4096, [3, 1])
    assert np.array_equal(first, detection.shaped_noise(frequency, density, STEP, 4096, [3, 1]))
    assert not np.allclose(first, detection.shaped_noise(frequency, density, STEP, 4096, [3, 2]))


def test_straight_lines_droop_as_sinc_squared():
    time = np.arange(0, 2e-3, STEP)
    grid = np.arange(0, time[-1], 10e-9)
    joined = np.interp(grid, time, np.sin(2 * math.pi * 200e3 * time))
    amplitude = measure.sine_amplitude(grid, joined, 200e3, 0.1e-3, 1.9e-3)
    assert amplitude == pytest.approx(float(detection.interpolation_droop(200e3, STEP)), rel=2e-3)
    assert detection.interpolation_droop(200e3, STEP) == pytest.approx(0.979, abs=1e-3)
    frequency, raised = detection.source_spectrum(np.array([1e3, 200e3, 1e6, 2e6]), np.ones(4), STEP)
    assert list(frequency) == [1e3, 200e3, 1e6]
    assert raised[1] == pytest.approx(1 / 0.979, abs=1e-3)


def test_vga_noise_is_what_the_preamplifier_leaves():
    gain = np.array([100.0, 200j, 250.0, 10.0])
    preamp = np.array([1e-6, 2e-6, 3e-6, 4e-6])
    own = np.array([0.5e-6, 1e-6, 0.0, 2e-6])
    detector = np.abs(gain) * np.sqrt(preamp ** 2 + own ** 2)
    assert detection.vga_input_noise(detector, preamp, gain) == pytest.approx(own, abs=1e-12)
    below = detection.vga_input_noise(0.5 * np.abs(gain) * preamp, preamp, gain)
    assert np.all(below == 0)
    with pytest.raises(MeasureError):
        detection.vga_input_noise(detector, preamp, np.array([100.0, 0, 1, 1]))


def test_floor_and_margins_on_a_known_signal():
    time = np.linspace(0, 2e-3, 20001)
    idle = 0.12
    square = np.where(np.sin(2 * math.pi * 10e3 * time) >= 0, 0.5e-3, -0.5e-3)
    mean, sigma = detection.floor_statistics(time, idle + 4e-3 + square, 0.2e-3, 1.8e-3, idle)
    assert mean == pytest.approx(4e-3, abs=2e-5)
    assert sigma == pytest.approx(0.5e-3, rel=0.01)
    found = detection.margins(trip=6.5e-3, release=3e-3, mean=mean, sigma=sigma)
    assert found["trip_margin"] == pytest.approx(5.0, abs=0.1)
    assert found["release_margin"] == pytest.approx(-2.0, abs=0.1)
    with pytest.raises(MeasureError):
        detection.floor_statistics(time, np.full_like(time, idle), 0.2e-3, 1.8e-3, idle)


def test_trip_and_release_from_a_ramp():
    time = np.linspace(0, 2e-3, 20001)
    idle = 0.1
    difference = idle + 20e-3 * np.clip(1 - np.abs(2 * (time - 0.5e-3) / 1.5e-3 - 1), 0, None)
    high = (difference - idle > 8e-3) & (time < 1.25e-3) | (difference - idle > 3e-3) & (time >= 1.25e-3)
    rise, fall = time[np.argmax(high)], time[len(high) - 1 - np.argmax(high[::-1])]
    table = {"time": time, "vdd_v": np.full_like(time, VDD), "dout": logic(time, [(rise, fall)])}
    found = detection.chain.logic_edges(table)
    trip, release = detection.ramp_levels(time, difference, found, 0.5e-3, idle)
    assert trip == pytest.approx(8e-3, abs=0.1e-3)
    assert release == pytest.approx(3e-3, abs=0.1e-3)
    with pytest.raises(MeasureError):
        detection.ramp_levels(time, difference, found[:1], 0.5e-3, idle)


def test_burst_figures_of_a_clean_and_a_stuck_burst():
    time = np.linspace(0, 4e-3, 40001)
    start, stop, end = 0.5e-3, 2.5e-3, 3.5e-3

    def figures(spans):
        table = {"time": time, "vdd_v": np.full_like(time, VDD), "dout": logic(time, spans)}
        return detection.burst_figures(table, detection.chain.logic_edges(table), start, stop, end)

    clean = figures([(0.6e-3, 2.7e-3)])
    assert clean["burst_rise_ms"] == pytest.approx(0.1, abs=1e-3)
    assert clean["burst_fall_ms"] == pytest.approx(0.2, abs=1e-3)
    assert (clean["burst_edges"], clean["high_through_end"], clean["dout_end"]) == (0, 1, 1)
    chattering = figures([(0.6e-3, 2.0e-3), (2.1e-3, 2.7e-3)])
    assert (chattering["burst_edges"], chattering["high_through_end"]) == (2, 0)
    early = figures([(0.3e-3, 2.7e-3)])
    assert (early["burst_rise_ms"], early["burst_edges"], early["high_through_end"]) == (-1, 0, 1)
    stuck = figures([(0.6e-3, 4e-3 + 1e-6)])
    assert (stuck["burst_fall_ms"], stuck["dout_end"]) == (-1, 0)


def write_spectra(folder, skip=None, garble=None):
    frequency = np.geomspace(1e3, 20e6, 174)
    ones = np.ones_like(frequency)
    write_table(folder / "transfer.txt", {"frequency": frequency, "re_vin": ones, "im_vin": 0 * ones,
                                          "re_vout": 9 * ones, "im_vout": 0 * ones, "re_vdet": 2000 * ones,
                                          "im_vdet": 0 * ones, "re_vgate": 1900 * ones, "im_vgate": 0 * ones})
    for name in ("detector", "gates", "preamp"):
        write_table(folder / f"noise_{name}.txt", {"frequency": frequency * 1.00002, "onoise_spectrum": 1e-7 * ones})
    if skip:
        (folder / skip).unlink()
    if garble:
        path = folder / garble
        path.write_text(path.read_text().replace("1.0000000000e-07", "1.0000000000e-07 nan", 1))


def test_spectra_read_back(tmp_path):
    write_spectra(tmp_path)
    frequency, transfer, density = detection.spectra(tmp_path)
    assert abs(transfer["vdet"][0] / transfer["vout"][0]) == pytest.approx(2000 / 9)
    assert density["preamp"] == pytest.approx(np.full(174, 1e-7))


@pytest.mark.parametrize("change", [{"skip": "noise_gates.txt"}, {"skip": "transfer.txt"},
                                    {"garble": "noise_preamp.txt"}])
def test_a_missing_or_garbled_table_fails(tmp_path, change):
    write_spectra(tmp_path, **change)
    with pytest.raises(MeasureError):
        detection.spectra(tmp_path)


def test_a_short_transient_table_fails(tmp_path):
    time = np.linspace(0, 5e-3, 101)
    write_table(tmp_path / "detect.txt", {name: time for name in detection.DETECT})
    table = measure.read_table(tmp_path / "detect.txt", detection.DETECT)
    with pytest.raises(MeasureError):
        detection.figures_of(table, 1e-3, 1e-3, 48.0)


def test_no_figure_outside_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert detection.main() != 0
    assert capsys.readouterr().out == ""


def synthetic_run(rng):
    """A transient on the bench's timeline with a known floor, burst and ramp."""
    timeline = detection.TIMELINE
    time = np.arange(0, timeline["stop_time"] + 0.05e-6, 0.1e-6)
    rst = VDD * (time < 0.6e-3)
    idle = 0.15
    floor = np.where(time < timeline["noise_stop"], 4e-3 + 0.5e-3 * np.sign(np.sin(2 * math.pi * 10e3 * time)), 0)
    ramp = 20e-3 * np.clip(1 - np.abs(2 * (time - timeline["ramp_start"]) / timeline["ramp_length"] - 1), 0, None)
    in_burst = (time >= timeline["burst_start"]) & (time < timeline["burst_stop"])
    difference = idle + floor + ramp + 25e-3 * in_burst
    vdet = 0.16 * in_burst * np.sin(2 * math.pi * 200e3 * (time - timeline["burst_start"]))
    vgate = 30e-3 * rng.standard_normal(len(time))
    spans = [(timeline["burst_start"] + 0.1e-3, timeline["burst_stop"] + 0.2e-3),
             (timeline["ramp_start"] + 0.3e-3, timeline["ramp_start"] + 0.3e-3 + 0.6e-3)]
    return {"time": time, "vdd_v": np.full_like(time, VDD), "rst": rst, "dout": logic(time, spans),
            "difference": difference, "vdet": vdet, "vgate": vgate}


def test_figures_of_a_synthetic_run():
    table = synthetic_run(np.random.default_rng(1))
    figures = detection.figures_of(table, 30e-3, 0.16 / 10 ** (48.0 / 20), 48.0)
    assert figures["source_error_pct"] == pytest.approx(0, abs=2)
    assert figures["floor_mean_mv"] == pytest.approx(4, abs=0.05)
    assert figures["floor_sigma_mv"] == pytest.approx(0.5, rel=0.02)
    assert figures["trip_mv"] == pytest.approx(8, abs=0.05)
    assert figures["release_mv"] == pytest.approx(16, abs=0.05)
    assert figures["trip_margin"] == pytest.approx(8, abs=0.2)
    assert figures["release_margin"] == pytest.approx(24, abs=0.5)
    assert (figures["quiet_edges"], figures["quiet_low_at_end"]) == (0, 1)
    assert figures["burst_rise_ms"] == pytest.approx(0.1, abs=1e-3)
    assert figures["burst_fall_ms"] == pytest.approx(0.2, abs=1e-3)
    assert (figures["burst_edges"], figures["high_through_end"], figures["dout_end"]) == (0, 1, 1)
    assert figures["burst_gain_error_db"] == pytest.approx(0, abs=0.03)


def test_a_dout_stuck_high_through_the_quiet_part_is_flagged():
    table = synthetic_run(np.random.default_rng(1))
    timeline = detection.TIMELINE
    stuck = (table["time"] > 0.9e-3) & (table["time"] < timeline["burst_start"] + 0.5e-3)
    table["dout"] = np.where(stuck, VDD, table["dout"])
    figures = detection.figures_of(table, 30e-3, 0.16 / 10 ** (48.0 / 20), 48.0)
    assert (figures["quiet_edges"], figures["quiet_low_at_end"]) == (0, 0)
    assert figures["burst_rise_ms"] == -1


def test_a_source_is_flat_beyond_its_table():
    lines = detection.pwl_lines("bnoise", "a", "0", [1e-6, 2e-6, 3e-6], [0.5, -0.25, 0.125])
    numbers = [float(item) for line in lines[1:-1] for item in line[2:].split(",") if item.strip()]
    times, values = numbers[0::2], numbers[1::2]
    assert lines[0] == "bnoise a 0 v = pwl(time," and lines[-1] == "+ )"
    assert times[0] == 0 and values[:2] == [0.5, 0.5]
    assert times[-1] > 0.5 and values[-2:] == [0.125, 0.125]
    assert times == sorted(times)
