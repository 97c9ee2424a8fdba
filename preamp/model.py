"""Behavioural model: its parameters from schematic runs, and the model against the extracted transistors.

Usage: python3 -m preamp.model   (a signoff command bench, one corner a run)
"""

import math
import re
import sys
from pathlib import Path

import numpy as np

from . import measure, post, spice
from .measure import MeasureError

CENTRE = post.CENTRE
PSRR_SEEDS = (1, 2, 3, 4, 5)
MODEL_NAME = "preamp_va"


def band_pass(peak, lower, upper):
    """Gain and corners of a first-order high-pass times a first-order low-pass.

    With r = f_high / f_low the shape peaks at 1 / (1 + r), at the geometric mean of the
    corners, and its -3 dB edges are f_high sqrt(u) for the two roots u of
    r^2 u^2 - (1 + 4 r + r^2) u + 1 = 0. So f_high f_low = lower upper, and r follows
    from upper / lower alone.
    """
    if not 0 < lower < upper or peak <= 0:
        raise MeasureError(f"no band-pass fits the edges {lower:g} and {upper:g} Hz")

    def ratio_of_edges(r):
        b = 1 + 4 * r + r * r
        root = math.sqrt(b * b - 4 * r * r)
        return math.sqrt((b + root) / (b - root))

    wanted = upper / lower
    low, high = 1e-12, 1.0
    if ratio_of_edges(high) > wanted:
        raise MeasureError(f"the edges {lower:g} and {upper:g} Hz are too close for two first-order corners")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if ratio_of_edges(middle) > wanted:
            low = middle
        else:
            high = middle
    r = math.sqrt(low * high)
    f_high = math.sqrt(lower * upper * r)
    return peak * (1 + r), f_high, f_high / r


def band_pass_response(frequency, gain, f_high, f_low):
    frequency = np.asarray(frequency, dtype=float)
    return gain * (1j * frequency / f_high) / (1 + 1j * frequency / f_high) / (1 + 1j * frequency / f_low)


def mismatch_header(text, seed):
    """The header with the kit's mismatch sections and another seed."""
    text, count = re.subn(r"(?m)^(\.lib \S+/corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib \w+?)(?:_mismatch)?$",
                          r"\1_mismatch", text)
    if count != 5:
        raise MeasureError(f"the header names {count} of the five model sections that have mismatch")
    text, count = re.subn(r"(?m)^(\.option seed=)\d+", rf"\g<1>{seed}", text)
    if count != 1:
        raise MeasureError("the header has no seed option")
    return text


def bench_body(name, amplifier):
    """A bench deck of benches/ without its title and end, on the given amplifier lines."""
    lines = (spice.ROOT / "benches" / f"{name}.sp").read_text().splitlines()[1:]
    include = ".include circuits/preamp.spice"
    if include not in lines:
        raise MeasureError(f"bench {name} does not include the amplifier as expected")
    body = [amplifier if line == include else line for line in lines if line.strip().lower() != ".end"]
    return "\n".join(line.replace(".include benches/", f".include {spice.ROOT}/benches/") for line in body)


def model_card(parameters):
    return f".model {MODEL_NAME} preamp_model " + " ".join(f"{name}={value:.6g}" for name, value in parameters.items())


def model_amplifier(parameters):
    """The model in the place of the subcircuit preamp, with its pins."""
    return "\n".join([model_card(parameters),
                      ".subckt preamp INP INN OUTP OUTN VDD VDDH VSS IBIAS VPR",
                      f"nmodel INP INN OUTP OUTN VDD VSS {MODEL_NAME}",
                      ".ends preamp"])


def run_bench(folder, label, name, header, amplifier, checked=True):
    """One bench deck in a folder of its own; the model has no operating point to check."""
    where = Path(folder) / label
    where.mkdir(parents=True, exist_ok=True)
    body = bench_body(name, amplifier)
    if not checked:
        body = body.replace(f".include {spice.ROOT}/benches/op.ctl", ".control\nset wr_vecnames\nset wr_singlescale\n.endc")
    header_path = where / "header.spice"
    header_path.write_text(header)
    spice.simulate(where, name, header_path, body)
    if checked:
        post.checked_point(where)
    return where


def fit(header, folder):
    """Model parameters at the header's corner, from runs of the schematic alone.

    The 200 kHz gain is never taken: the mid-band peak and the two -3 dB edges set the
    gain and corners, so the comparison at 200 kHz tests the shape and the layout.
    """
    header = Path(header).read_text()
    folder = Path(folder)
    schematic = spice.amplifier()

    ac = run_bench(folder, "fit_ac", "ac", header, schematic)
    frequency, transfer = post.pin_transfer(ac)
    lower, upper = measure.band_edges(frequency, transfer)
    if lower is None:
        raise MeasureError("the schematic sweep does not reach the lower band edge")
    gain, f_high_pass, f_low_pass = band_pass(float(np.max(np.abs(transfer))), lower, upper)

    noise = post.noise_figures(run_bench(folder, "fit_noise", "noise", header, schematic))

    supply = [post.psrr_figures(run_bench(folder, f"fit_psrr_{seed}", "psrr", mismatch_header(header, seed), schematic))
              for seed in PSRR_SEEDS]

    return {"gain": gain, "f_high_pass": f_high_pass, "f_low_pass": f_low_pass,
            "noise_density": noise["vn_200k_nv"] * 1e-9,
            "psrr_db": measure.worst(figures["psrr_db"] for figures in supply),
            "supply_gain": float(np.median([figures["supply_gain"] for figures in supply]))}


def compare(header, netlist, folder):
    """The fitted model and the extracted transistors, side by side at the header's corner."""
    folder = Path(folder)
    parameters = fit(header, folder)
    text = Path(header).read_text()
    model = model_amplifier(parameters)
    transistors = spice.amplifier(netlist)

    figures = {f"fit_{name}": value for name, value in parameters.items()}
    model_ac = post.ac_figures(run_bench(folder, "model_ac", "ac", text, model, checked=False))
    model_noise = post.noise_figures(run_bench(folder, "model_noise", "noise", text, model, checked=False))
    model_psrr = post.psrr_figures(run_bench(folder, "model_psrr", "psrr", text, model, checked=False))
    extracted_ac = post.ac_figures(run_bench(folder, "extracted_ac", "ac", text, transistors))
    extracted_noise = post.noise_figures(run_bench(folder, "extracted_noise", "noise", text, transistors))
    extracted_psrr = [post.psrr_figures(run_bench(folder, f"extracted_psrr_{seed}", "psrr", mismatch_header(text, seed),
                                                  transistors))["psrr_db"] for seed in PSRR_SEEDS]

    figures.update({
        "gain_error_db": abs(model_ac["gain_db"] - extracted_ac["gain_db"]),
        "model_gain_db": model_ac["gain_db"], "extracted_gain_db": extracted_ac["gain_db"],
        "model_f_upper_khz": model_ac["f_upper_khz"], "extracted_f_upper_khz": extracted_ac["f_upper_khz"],
        "model_vn_in_uv": model_noise["vn_in_uv"], "extracted_vn_in_uv": extracted_noise["vn_in_uv"],
        "model_psrr_db": model_psrr["psrr_db"], "extracted_psrr_db": measure.worst(extracted_psrr)})
    return figures


if __name__ == "__main__":
    sys.exit(spice.command_bench("model", compare))
