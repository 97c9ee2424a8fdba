import numpy as np
import pytest

from preamp import chain_model, chain_packet, packet
from preamp.measure import MeasureError
from test_measure import write_table

VDD = 0.8
STEP = 2e-6


def table_of(time, dout):
    time = np.asarray(time, dtype=float)
    return {"time": time, "vdd_v": np.full_like(time, VDD), "dout": np.asarray(dout, dtype=float),
            "difference": np.zeros_like(time)}


def narrow_pulses(sent, start=packet.LEAD_IN, share=0.1):
    """DOUT high only over the middle tenth of each one, so only a read at the middle gives the pattern."""
    stop = packet.bit_start(len(sent), start) + packet.TAIL
    time = np.arange(0, stop, STEP)
    dout = np.zeros_like(time)
    for index, bit in enumerate(sent):
        if bit:
            middle = packet.bit_start(index + 0.5, start)
            dout[np.abs(time - middle) < share / 2 / packet.BIT_RATE] = VDD
    return table_of(time, dout)


def with_pulses(stop, pulses, high_from=None):
    """DOUT with a pulse of 10 us at each time, and high from a time to the end."""
    time = np.arange(0, stop, STEP)
    dout = np.zeros_like(time)
    for at in pulses:
        dout[(time >= at) & (time < at + 10e-6)] = VDD
    if high_from is not None:
        dout[time >= high_from] = VDD
    return table_of(time, dout)


# DOUT in the middle of each bit
def test_bits_are_read_in_the_middle():
    sent = np.array([1, 0, 0, 1, 1, 0, 1, 0])
    assert list(chain_packet.dout_bits(narrow_pulses(sent), len(sent))) == list(sent)


def test_a_late_dout_is_read_as_late():
    sent = np.array([1, 0, 0, 1, 1, 0, 1, 0])
    shifted = narrow_pulses(sent, start=packet.LEAD_IN + 0.2 / packet.BIT_RATE)
    assert np.sum(chain_packet.dout_bits(shifted, len(sent)) != sent) == np.sum(sent)


def test_the_bit_threshold_is_half_of_vdd():
    time = np.arange(0, packet.bit_start(2) + packet.TAIL, STEP)
    dout = np.where(time < packet.bit_start(1), 0.55 * VDD, 0.45 * VDD)
    assert list(chain_packet.dout_bits(table_of(time, dout), 2)) == [1, 0]


def test_bit_errors_count_both_senses():
    sent = np.array([1, 0, 0, 1, 1, 0, 1, 0])
    received = sent.copy()
    received[[1, 3]] = 1 - received[[1, 3]]
    figures, read = chain_packet.packet_figures(narrow_pulses(received), sent)
    assert figures["bit_errors"] == 2
    assert list(read) == list(received)
    assert figures["packet_edges"] == 2 * int(np.sum(received))
    assert figures["pattern_edges"] == 6


@pytest.mark.parametrize("count", [0, 9])
def test_bits_outside_the_record_fail(count):
    sent = np.array([1, 0, 0, 1, 1, 0, 1, 0])
    table = narrow_pulses(sent)
    short = {name: values[table["time"] < packet.bit_start(8.4)] for name, values in table.items()}
    with pytest.raises(MeasureError):
        chain_packet.dout_bits(short, count)


def test_pattern_edges_close_a_last_one():
    assert chain_packet.pattern_changes([1, 0, 0, 1]) == 4
    assert chain_packet.pattern_changes([0, 1, 1, 0]) == 2
    assert chain_packet.pattern_changes([0, 0]) == 0


# DOUT's edges with no signal
def test_edges_after_the_settling_time_are_counted():
    table = with_pulses(20e-3, [0.5e-3, 5e-3, 12e-3])
    found = chain_packet.edges_after(table, chain_packet.SETTLE)
    assert found == pytest.approx([5e-3, 5.01e-3, 12e-3, 12.01e-3], abs=STEP)
    figures = chain_packet.quiet_figures(table, 20e-3 - STEP)
    assert figures["quiet_edges"] == 4 and figures["quiet_high_at_end"] == 0


def test_a_quiet_run_with_no_edge_gives_none():
    figures = chain_packet.quiet_figures(with_pulses(20e-3, [0.5e-3]), 20e-3 - STEP)
    assert figures["quiet_edges"] == 0


@pytest.mark.parametrize("high_from, edges", [(0.5e-3, 1), (8e-3, 2)])
def test_a_dout_high_at_the_end_counts_as_an_edge(high_from, edges):
    figures = chain_packet.quiet_figures(with_pulses(20e-3, [], high_from), 20e-3 - STEP)
    assert figures["quiet_edges"] == edges and figures["quiet_high_at_end"] == 1


def test_quiet_floor_is_read_after_the_settling_time():
    table = with_pulses(20e-3, [])
    table["difference"] = np.where(table["time"] < chain_packet.SETTLE, 50e-3, 4e-3)
    table["difference"][np.argmin(np.abs(table["time"] - 10e-3))] = 9e-3
    figures = chain_packet.quiet_figures(table, 20e-3 - STEP)
    assert figures["quiet_floor_peak_mv"] == pytest.approx(9.0)
    assert figures["quiet_floor_mean_mv"] == pytest.approx(4.0, abs=0.01)


def test_a_short_quiet_run_fails():
    with pytest.raises(MeasureError):
        chain_packet.quiet_figures(with_pulses(10e-3, []), 20e-3)
    with pytest.raises(MeasureError):
        chain_packet.edges_after(with_pulses(0.8e-3, []), chain_packet.SETTLE)


# records
def test_record_reads_back(tmp_path):
    table = with_pulses(2e-3, [1.5e-3])
    write_table(tmp_path / "run.txt", table)
    assert np.allclose(chain_packet.read_record(tmp_path / "run.txt")["dout"], table["dout"])


@pytest.mark.parametrize("garble", ["column", "time", "word", "supply"])
def test_a_garbled_record_fails(tmp_path, garble):
    table = with_pulses(2e-3, [1.5e-3])
    path = tmp_path / "run.txt"
    if garble == "column":
        del table["dout"]
    elif garble == "time":
        table["time"][5] = table["time"][4]
    elif garble == "supply":
        table["vdd_v"][:] = 0
    write_table(path, table)
    if garble == "word":
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:3] + ["0.1 0.8 nan-ish 0"] + lines[3:]) + "\n")
    with pytest.raises(MeasureError):
        chain_packet.read_record(path)


def test_a_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        chain_packet.read_record(tmp_path / "absent.txt")


# carrier level and circuit
@pytest.mark.parametrize("text, peak", [("", 70e-6), ("40", 40e-6), ("100.0", 100e-6)])
def test_pin_peak_from_the_run(monkeypatch, text, peak):
    monkeypatch.setenv("SIGNOFF_PIN_PEAK_UV", text)
    assert chain_packet.pin_peak() == pytest.approx(peak)


@pytest.mark.parametrize("text", ["40u", "-5", "0", "nan"])
def test_a_bad_pin_peak_fails(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_PIN_PEAK_UV", text)
    with pytest.raises(MeasureError):
        chain_packet.pin_peak()


def test_the_chain_sits_at_48_db_behind_its_noise():
    lines = chain_packet.chain_lines({"gain_48": 290.0, "noise_48": 65e-9}, 66e-6)
    source = next(line for line in lines if line.startswith("vvga")).split()
    chain = next(line for line in lines if line.startswith("nchain")).split()
    assert source[1:3] == ["outp", "vga_in"] and "trrandom(2" in source and "6.6e-05" in source
    assert chain[1:5] == ["vga_in", "outn", "vdd", "vdd"] and chain[-1] == chain_model.CHAIN_NAME
    assert lines[0].startswith(f".model {chain_model.CHAIN_NAME} chain_model") and "gain_48=290" in lines[0]


def test_the_packet_deck_is_unchanged_by_the_extra_circuit(tmp_path, monkeypatch):
    decks = {}
    monkeypatch.setattr(packet.spice, "simulate", lambda where, name, header, body: decks.setdefault(name, body))
    sent = [1, 0, 1]
    packet.transient("header", "card", 1e-5, 2e-5, sent, tmp_path)
    packet.transient("header", "card", 0.0, 2e-5, sent, tmp_path, "chain_quiet", ["rextra outp outn 1k"],
                     chain_packet.RECORD)
    plain, chained = decks["packet"].splitlines(), decks["chain_quiet"].splitlines()
    assert "save outp outn inp inn" in plain and "wrdata packet.txt vout vin" in plain
    assert "let vout = v(outp) - v(outn)" in plain and "rextra outp outn 1k" not in plain
    assert "rextra outp outn 1k" in chained and "save vdd dout envf reff" in chained
    assert "wrdata chain_quiet.txt vdd_v dout difference" in chained
    assert (tmp_path / "chain_quiet_tran").is_dir()
