import numpy as np
import pytest

from preamp import long_runs, measure
from preamp.measure import MeasureError
from test_chain import VDD, logic
from test_measure import write_table


def test_bursts_of_a_pattern():
    def flat(bursts):
        return [at for burst in bursts for at in burst]

    assert flat(long_runs.bursts_of("1011001101", 1e-3, 4e-3)) == pytest.approx(
        [1e-3, 5e-3, 9e-3, 17e-3, 25e-3, 33e-3, 37e-3, 41e-3])
    assert flat(long_runs.bursts_of("0110", 0, 1e-3)) == pytest.approx([1e-3, 3e-3])
    assert long_runs.bursts_of("000", 0, 1e-3) == []
    for garbled in ("", "10a1"):
        with pytest.raises(MeasureError):
            long_runs.bursts_of(garbled, 0, 1e-3)


def test_burst_sources_chain_from_the_noise_to_source_one():
    lines = long_runs.burst_lines([(1.5e-3, 5.5e-3), (9.5e-3, 17.5e-3)], 2e-3)
    nodes = [line.split()[1:3] for line in lines]
    assert nodes == [["burst_0_on", "preamp_noise"], ["burst_0_off", "burst_0_on"],
                     ["burst_1_on", "burst_0_off"], ["source_one", "burst_1_on"]]
    assert "sin(0 0.002 200k 0.0015)" in lines[0] and "sin(0 -0.002 200k 0.0055)" in lines[1]
    assert long_runs.burst_lines([], 1e-3) == ["vquiet source_one preamp_noise dc 0"]
    with pytest.raises(MeasureError):
        long_runs.burst_lines([(1e-3, 1e-3 + 2.6e-6)], 1e-3)


def run_table(spans, stop, release=0.6e-3):
    time = np.arange(0, stop + 0.5e-6, 1e-6)
    # a floor of 0.5 mV rms
    floor = 0.5e-3 * np.sqrt(2) * np.sin(2 * np.pi * 10e3 * time)
    return {"time": time, "vdd_v": np.full_like(time, VDD), "rst": VDD * (time < release),
            "dout": logic(time, spans), "difference": 0.15 + floor}


def test_a_pattern_read_in_the_middle_of_each_bit():
    pattern, start, bit = "1011001101", 1.5e-3, 4e-3
    stop = start + len(pattern) * bit + 1.5e-3
    # DOUT rises 0.4 ms into each run of ones and falls 0.3 ms after its end
    spans = [(on + 0.4e-3, off + 0.3e-3) for on, off in long_runs.bursts_of(pattern, start, bit)]
    figures = long_runs.pattern_figures(run_table(spans, stop), pattern, start, bit, stop)
    assert (figures["bit_errors"], figures["bits"], figures["bits_read"]) == (0, 10, int(pattern, 2))
    assert (figures["edges_before"], figures["dout_edges"], figures["dout_high_at_end"]) == (0, 8, 0)
    # a DOUT 2.5 ms late misses the first one of each of the four runs and reads a one in the bit
    # after each of the first three; one that never falls reads every zero after the first one
    late = [(on + 2.5e-3, off + 2.5e-3) for on, off in long_runs.bursts_of(pattern, start, bit)]
    assert long_runs.pattern_figures(run_table(late, stop), pattern, start, bit, stop)["bit_errors"] == 7
    stuck = long_runs.pattern_figures(run_table([(start + 0.4e-3, stop + 1e-3)], stop), pattern, start, bit, stop)
    assert (stuck["bit_errors"], stuck["dout_high_at_end"]) == (pattern.count("0"), 1)


def test_quiet_edges_are_counted_from_the_quiet_start():
    stop = 5e-3
    quiet = long_runs.quiet_figures(run_table([(0.8e-3, 1.0e-3)], stop), stop)
    assert (quiet["quiet_edges"], quiet["dout_high_at_end"]) == (0, 0)
    assert quiet["floor_sigma_mv"] == pytest.approx(0.5, rel=0.01)
    short = run_table([], stop)
    short["time"][-1] = stop * (1 - 1e-9)
    assert long_runs.quiet_figures(short, stop)["quiet_edges"] == 0
    noisy = long_runs.quiet_figures(run_table([(2e-3, 2.1e-3), (3e-3, 3.05e-3), (4.5e-3, stop + 1e-3)], stop), stop)
    assert (noisy["quiet_edges"], noisy["dout_high_at_end"]) == (5, 1)


def test_a_short_run_or_a_late_reset_gives_no_figure():
    with pytest.raises(MeasureError):
        long_runs.quiet_figures(run_table([], 4e-3), 5e-3)
    with pytest.raises(MeasureError):
        long_runs.quiet_figures(run_table([], 5e-3, release=1.2e-3), 5e-3)


def test_a_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "long.txt", long_runs.COLUMNS)
    write_table(tmp_path / "long.txt", {name: [0.0, 1e-6] for name in long_runs.COLUMNS[:-1]})
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "long.txt", long_runs.COLUMNS)


def test_no_figure_outside_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert long_runs.main(["quiet"]) != 0
    assert long_runs.main(["loud"]) != 0
    assert capsys.readouterr().out == ""
