"""The 128-bit packet through the preamplifier model and the chain model at 48 dB, with DOUT read in
the middle of each bit, and a run of the same length with no signal.

Usage: python3 -m preamp.chain_packet   (a signoff command bench at tt; --at pin_peak_uv=70 sets the carrier)
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import chain, chain_model, detection, measure, model, packet, spice
from .measure import MeasureError

SETTING = 48
COLUMNS = ["time", "vdd_v", "dout", "difference"]
RECORD = {"vdd_v": "v(vdd)", "dout": "v(dout)", "difference": "v(envf) - v(reff)"}
# the slowest pole of both models, the filter's near 2.1 kHz, settles over 13 time constants in 1 ms
SETTLE = chain.QUIET_AFTER


def pin_peak():
    """Carrier peak at the pins, 70 uV unless the run sets pin_peak_uv."""
    text = os.environ.get("SIGNOFF_PIN_PEAK_UV", "").strip()
    if not text:
        return packet.PEAK
    try:
        peak = float(text) * 1e-6
    except ValueError:
        raise MeasureError(f"pin_peak_uv is {text!r}, not a number") from None
    if not np.isfinite(peak) or peak <= 0:
        raise MeasureError(f"pin_peak_uv is {text}, not a positive number of microvolts")
    return peak


def chain_lines(parameters, sigma):
    """The chain model behind the preamplifier model, with the VGA's input noise in series with OUTP.

    GAIN1 and GAIN0 are tied to VDD, the 48 dB setting.
    """
    return [chain_model.chain_card(parameters),
            f"vvga outp vga_in {packet.random_source(sigma)}",
            f"nchain vga_in outn vdd vdd vp vn envf reff dout vdd 0 {chain_model.CHAIN_NAME}"]


def read_record(path):
    table = measure.read_table(path, COLUMNS)
    if len(table["time"]) < 2 or np.any(np.diff(table["time"]) <= 0):
        raise MeasureError(f"{path}: the time column does not rise")
    if np.median(table["vdd_v"]) <= 0:
        raise MeasureError(f"{path}: the supply is not positive")
    return table


def dout_bits(table, count, start=packet.LEAD_IN, bit_rate=packet.BIT_RATE):
    """DOUT in the middle of each bit, 1 where it stands above half of VDD."""
    if count < 1:
        raise MeasureError("no bit to read")
    middles = packet.bit_start(np.arange(count) + 0.5, start, bit_rate)
    time = table["time"]
    if middles[0] < time[0] or middles[-1] > time[-1]:
        raise MeasureError(f"the record spans {time[0]:g} to {time[-1]:g} s, not every bit's middle")
    return np.array([int(detection.is_high(table, at)) for at in middles])


def edges_after(table, after):
    """DOUT's edges at half of VDD later than a time."""
    if not table["time"][0] <= after < table["time"][-1]:
        raise MeasureError(f"the record spans {table['time'][0]:g} to {table['time'][-1]:g} s, not beyond {after:g} s")
    return [at for at, _ in chain.logic_edges(table) if at > after]


def pattern_changes(sent):
    """Edges that a receiver following the pattern makes, one at each change of bit and after a last one."""
    levels = np.concatenate([[0], sent, [0]])
    return int(np.sum(levels[1:] != levels[:-1]))


def packet_figures(table, sent):
    sent = np.asarray(sent)
    read = dout_bits(table, len(sent))
    return {"bit_errors": int(np.sum(read != sent)), "bits": len(sent),
            "packet_edges": len(edges_after(table, SETTLE)), "pattern_edges": pattern_changes(sent),
            "packet_high_at_end": int(chain.dout_high_at_end(table))}, read


def quiet_figures(table, stop):
    """DOUT's edges after the settling time, with a DOUT still high at the end counted as one more,
    because a DOUT stuck high makes no late edge, and the filtered envelope difference meanwhile."""
    chain.covers(table, stop * (1 - 1e-6), "the end of the run")
    high_at_end = chain.dout_high_at_end(table)
    late = table["time"] > SETTLE
    return {"quiet_edges": len(edges_after(table, SETTLE)) + int(high_at_end),
            "quiet_high_at_end": int(high_at_end),
            "quiet_floor_mean_mv": float(np.mean(table["difference"][late])) * 1e3,
            "quiet_floor_peak_mv": float(np.max(table["difference"][late])) * 1e3}


def run(header, netlist, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    packet.seeded(header)
    peak = pin_peak()

    # both models at the corner
    parameters = chain_model.fit(header, folder / "fit_chain")
    preamp = model.fit(header, folder / "fit_preamp")
    card = model.model_card(preamp)

    # noise at both inputs, each from its own .noise at 200 kHz
    preamp_density = packet.input_noise(header, netlist, folder)
    preamp_sigma = packet.noise_sigma(preamp_density)
    vga_density = parameters[f"noise_{SETTING}"]
    vga_sigma = packet.noise_sigma(vga_density)
    circuit = chain_lines(parameters, vga_sigma)
    drive = packet.drive_amplitude(header, card, folder, peak)

    sent = packet.pattern()
    stop = packet.bit_start(len(sent)) + packet.TAIL
    where, packet_seconds = packet.transient(header, card, drive, preamp_sigma, sent, folder, "chain_packet",
                                             circuit, RECORD)
    figures, read = packet_figures(read_record(where / "chain_packet.txt"), sent)
    packet.write_columns(folder / "chain_packet_bits.txt", {"bit": np.arange(len(sent)), "sent": sent, "read": read})

    where, quiet_seconds = packet.transient(header, card, 0.0, preamp_sigma, sent, folder, "chain_quiet",
                                            circuit, RECORD)
    figures.update(quiet_figures(read_record(where / "chain_quiet.txt"), stop))

    figures.update({"peak_uv": peak * 1e6, "drive_uv": drive * 1e6,
                    "preamp_noise_nv": preamp_density * 1e9, "preamp_sigma_uv": preamp_sigma * 1e6,
                    "vga_noise_nv": vga_density * 1e9, "vga_sigma_uv": vga_sigma * 1e6,
                    "trip_mv": parameters["trip_level"] * 1e3, "release_mv": parameters["release_level"] * 1e3,
                    "packet_seconds": packet_seconds, "quiet_seconds": quiet_seconds})
    return figures


if __name__ == "__main__":
    sys.exit(spice.command_bench("chain_packet", run))
