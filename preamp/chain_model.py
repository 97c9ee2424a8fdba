"""Chain model: its parameters from block runs on the schematic, and the model against the receiver on transistors.

Usage: python3 -m preamp.chain_model   (a signoff command bench, one corner a run)
"""

import math
import re
import sys
from pathlib import Path

import numpy as np

from . import chain, model, spice
from .detection import deck_body, rooted
from .measure import MeasureError

CENTRE = 200e3
SETTINGS = (12, 24, 36, 48)
# A stimulus of 0.16 V peak on VP - VN in the envelope bench.
DETECTOR_DRIVE = 0.16
CHAIN_NAME = "chain_va"
BLOCKS = spice.ROOT / "benches/blocks"
RECEIVER = spice.ROOT / "circuits/receiver.spice"
CORNERS_LINE = re.compile(r"^\.lib\s+benches/blocks/corners\.lib\s+\w+\s*$", re.I)
FIGURE_LINE = re.compile(r"^([a-z_][a-z_0-9]*)\s*=\s*(\S+)\s*$", re.I | re.M)

# strong burst at 48 dB: ENVF - REFF sits on the clamp, so the filter sets DOUT's delays
PIN_AMPLITUDE = 300e-6
BURST_START = 100e-6
BURST_LENGTH = 2e-3
TAIL = 1.5e-3
LEVEL_WINDOW = 0.2e-3


def block_body(name, cut=None):
    """A block bench on the header's corner, its control section ended before the comment cut."""
    lines = deck_body(BLOCKS / f"{name}.sp")
    corners = [k for k, line in enumerate(lines) if CORNERS_LINE.match(line)]
    if len(corners) != 1:
        raise MeasureError(f"{name}.sp does not load benches/blocks/corners.lib exactly once")
    del lines[corners[0]]
    if cut is not None:
        if cut not in lines:
            raise MeasureError(f"{name}.sp has no line {cut!r}")
        lines = lines[:lines.index(cut)] + [".endc"]
    return "\n".join(rooted(lines))


def printed(log, names):
    """Figures that a bench printed as 'name = number', each name exactly once."""
    found = {}
    for name, text in FIGURE_LINE.findall(log):
        found.setdefault(name.lower(), []).append(text)
    figures = {}
    for name in names:
        values = found.get(name.lower(), [])
        if len(values) != 1:
            raise MeasureError(f"the log prints {name} {len(values)} times, not once")
        try:
            figures[name] = float(values[0])
        except ValueError:
            raise MeasureError(f"{name} = {values[0]} is not a number") from None
        if not math.isfinite(figures[name]):
            raise MeasureError(f"{name} is not finite")
    return figures


def at_common_mode(levels, values, common):
    """A block figure at one common mode, interpolated between the bench's common modes."""
    levels, values = np.asarray(levels, dtype=float), np.asarray(values, dtype=float)
    if len(levels) < 2 or len(levels) != len(values) or np.any(np.diff(levels) <= 0):
        raise MeasureError("the common modes are not a rising list with one value each")
    if not levels[0] <= common <= levels[-1]:
        raise MeasureError(f"{common:.3f} V lies outside the bench's common modes")
    return float(np.interp(common, levels, values))


def vga_parameters(figures):
    """Gain and noise per setting, and the 48 dB setting's edges as one high-pass and one low-pass."""
    lower, upper = figures["f_lower_khz_48"] * 1e3, figures["f_upper_khz_48"] * 1e3
    _, f_high, f_low = model.band_pass(1.0, lower, upper)
    shape = abs(complex(model.band_pass_response(CENTRE, 1.0, f_high, f_low)))
    parameters = {"f_high_pass": f_high, "f_low_pass": f_low,
                  "output_common": (figures["vp_v_48"] + figures["vn_v_48"]) / 2}
    for setting in SETTINGS:
        parameters[f"gain_{setting}"] = 10 ** (figures[f"gain_db_{setting}"] / 20) / shape
        parameters[f"noise_{setting}"] = figures[f"noise_nv_{setting}"] * 1e-9
    return parameters


def square_slope(step, clamp, drive=DETECTOR_DRIVE):
    """Slope of ENV - REF on the mean square of the input, so that clamp tanh(slope drive^2 / 2 / clamp) is the step."""
    if not 0 < step < clamp:
        raise MeasureError(f"a step of {step * 1e3:.2f} mV does not lie below the clamp of {clamp * 1e3:.2f} mV")
    return 2 * clamp * math.atanh(step / clamp) / drive ** 2


# ngspice ends a run at its first error, which fails the fit in any case. Where the VGA block's
# operating point fails (slow_cold, 36 dB), each later analysis took minutes to fail again.
STOP_AT_FIRST_ERROR = ".control\nset strict_errorhandling\n.endc"


def run_block(folder, name, header, cut=None):
    where = Path(folder) / name
    where.mkdir(parents=True, exist_ok=True)
    return spice.simulate(where, name, header, STOP_AT_FIRST_ERROR + "\n" + block_body(name, cut))


def run_receiver_bench(folder, name, header):
    where = Path(folder) / name
    where.mkdir(parents=True, exist_ok=True)
    spice.simulate(where, name, header, "\n".join(rooted(deck_body(spice.ROOT / "benches/receiver" / f"{name}.sp"))))
    return where


def fit(header, folder):
    """Chain model parameters at the header's corner, from block runs on the schematic alone."""
    folder = Path(folder)
    vga = printed(run_block(folder, "vga", header, "* gain 00 to 11 and back with no input, largest excursion from 1 ms after each change"),
                  [f"{name}_{setting}" for setting in SETTINGS
                   for name in ("gain_db", "f_upper_khz", "f_lower_khz", "noise_nv", "vp_v", "vn_v")])
    parameters = vga_parameters(vga)
    common = parameters["output_common"]

    detector_modes = (0.30, 0.42, 0.55)
    suffixes = ("cm030", "cm042", "cm055")
    detector = printed(run_block(folder, "envelope", header, "* noise through both blocks at vcm 0.42 V"),
                       [f"{name}_{suffix}" for suffix in suffixes
                        for name in ("env_cm_v", "env_step_mv", "clamp_mv")])

    def detector_figure(name):
        return at_common_mode(detector_modes, [detector[f"{name}_{suffix}"] for suffix in suffixes], common)

    clamp = detector_figure("clamp_mv") * 1e-3
    parameters.update({"clamp": clamp,
                       "square_slope": square_slope(detector_figure("env_step_mv") * 1e-3, clamp),
                       "filter_common": detector_figure("env_cm_v")})

    corner = printed(run_block(folder, "lowpass", header), ["corner_khz"])
    parameters["f_filter"] = corner["corner_khz"] * 1e3

    # The comparator's block bench stops on its operating point check at tt, so the trip and
    # release come from the threshold bench, the detector, filter and comparator alone on a slow ramp.
    levels = chain.threshold(run_receiver_bench(folder, "threshold", header))
    parameters.update({"idle_offset": levels["idle_mv"] * 1e-3,
                       "trip_level": (levels["idle_mv"] + levels["threshold_mv"]) * 1e-3,
                       "release_level": (levels["idle_mv"] + levels["release_mv"]) * 1e-3})
    if not parameters["release_level"] < parameters["trip_level"]:
        raise MeasureError("the comparator's release does not lie below its trip")
    return parameters


def chain_card(parameters):
    return f".model {CHAIN_NAME} chain_model " + " ".join(f"{name}={value:.6g}" for name, value in parameters.items())


def model_receiver(preamp, parameters):
    """The preamplifier model and the chain model in the place of the subcircuit receiver."""
    return "\n".join([model.model_card(preamp), chain_card(parameters),
                      ".subckt receiver_model INP INN OUTP OUTN VDD VSS GAIN0 GAIN1 DOUT",
                      f"npreamp INP INN OUTP OUTN VDD VSS {model.MODEL_NAME}",
                      f"nchain OUTP OUTN GAIN0 GAIN1 vp vn envf reff DOUT VDD VSS {CHAIN_NAME}",
                      ".ends receiver_model",
                      ".subckt receiver INP INN OUTP OUTN VDD VDDH VSS IBIAS VPR GAIN0 GAIN1 DOUT coupling_sign=1",
                      "xopen INP INN OUTP OUTN VDD VSS GAIN0 GAIN1 DOUT receiver_model",
                      ".ends receiver"])


def transistor_receiver(netlist):
    """The extracted preamplifier and the schematic chain, as the receiver benches use them."""
    lines = [line for line in RECEIVER.read_text().splitlines()
             if line.strip() != ".include circuits/preamp_open.spice"]
    if len(lines) == len(RECEIVER.read_text().splitlines()):
        raise MeasureError(f"{RECEIVER} does not include the preamplifier as expected")
    return "\n".join([f".include {netlist}"] + rooted(lines))


def burst_body(receiver, checked):
    lines = [".include benches/fixture.spice", ".include benches/chain.spice", receiver,
             f".param gain_code=3 pin_amplitude={PIN_AMPLITUDE:g} burst_start={BURST_START:g} "
             f"burst_length={BURST_LENGTH:g} tail={TAIL:g}"]
    if checked:
        lines.append(".include benches/receiver/op.ctl")
    lines.append(".include benches/receiver/strong_burst.ctl")
    return "\n".join(rooted(lines))


def run_burst(folder, header, receiver, checked):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice.simulate(folder, "strong_burst", header, burst_body(receiver, checked))
    if checked:
        chain.checked_point(folder)
    return burst_figures(folder)


def level_at(time, signal, at, window=LEVEL_WINDOW):
    """Mean of a signal over a window centred on one time."""
    time, signal = np.asarray(time), np.asarray(signal)
    start, stop = at - window / 2, at + window / 2
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window around {at * 1e3:.3f} ms lies outside the transient")
    grid = np.linspace(start, stop, 201)
    return float(np.mean(np.interp(grid, time, signal)))


def burst_figures(folder):
    """DOUT's delays after the burst's start and end, and ENVF - REFF at mid-burst."""
    table, start, stop = chain.burst_table(folder, ["difference"])
    table = dict(table)
    chain.covers(table, stop + TAIL * (1 - 1e-6), "the end of the tail")
    response = chain.burst_response(chain.logic_edges(table), start, stop, chain.dout_high_at_end(table))
    return {"rise_us": response["rise_ms"] * 1e3, "fall_us": response["fall_ms"] * 1e3,
            "edges": response["edges"],
            "level_mv": level_at(table["time"], table["difference"], (start + stop) / 2) * 1e3}


def comparison(model_side, transistor_side):
    """The model less the transistors on each figure, signed, with both sides kept."""
    figures = {}
    for name, unit in (("rise", "us"), ("fall", "us"), ("level", "mv")):
        key = f"{name}_{unit}"
        figures[f"{name}_error_{unit}"] = model_side[key] - transistor_side[key]
        figures[f"model_{key}"] = model_side[key]
        figures[f"transistor_{key}"] = transistor_side[key]
    figures["model_edges"] = model_side["edges"]
    figures["transistor_edges"] = transistor_side["edges"]
    return figures


def compare(header, netlist, folder):
    folder = Path(folder)
    parameters = fit(header, folder / "fit")
    preamp = model.fit(header, folder / "fit_preamp")
    modelled = run_burst(folder / "model", header, model_receiver(preamp, parameters), checked=False)
    transistors = run_burst(folder / "transistors", header, transistor_receiver(netlist), checked=True)
    figures = {f"fit_{name}": value for name, value in parameters.items()}
    figures.update(comparison(modelled, transistors))
    return figures


if __name__ == "__main__":
    sys.exit(spice.command_bench("chain_model", compare))
