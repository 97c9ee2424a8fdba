"""Noise of the whole receiver referred to the pins, and how much the VGA adds to the preamplifier's.

Usage: python3 -m preamp.input_noise noise [FOLDER]
"""

import math
import sys

import numpy as np

from . import chain, measure, post
from .measure import MeasureError

TRANSFER = ["frequency", "re_vin", "im_vin", "re_vout", "im_vout", "re_vdet", "im_vdet", "re_vgate", "im_vgate"]
DETECTOR_BANDS = {"low": (None, 40e3), "mid": (40e3, 1e6), "high": (1e6, None)}


def transfers(folder):
    """Frequency and the transfer from the pins to the preamplifier output, the detector input and its gates."""
    table = measure.read_table(folder / "transfer.txt", TRANSFER)
    pins = measure.complex_column(table, "vin")
    if np.any(pins == 0):
        raise MeasureError("transfer.txt: the pin voltage is zero at some frequency")
    return table["frequency"], {name: measure.complex_column(table, name) / pins
                                for name in ("vout", "vdet", "vgate")}


def output_density(folder, name, frequency):
    """An output noise spectrum on the grid of the transfer.

    ngspice steps a noise sweep by decades a little differently from an ac sweep (0.24 % apart at
    20 MHz for 40 points a decade), so the spectrum is interpolated onto the transfer's points.
    """
    table = measure.read_table(folder / name, ["frequency", "onoise_spectrum"])
    if len(table["frequency"]) != len(frequency) or not np.allclose(table["frequency"], frequency, rtol=1e-2):
        raise MeasureError(f"{name} and transfer.txt are not on one grid")
    return np.interp(np.log10(frequency), np.log10(table["frequency"]), table["onoise_spectrum"])


def band_spread(frequency, density):
    """RMS in each of DETECTOR_BANDS and over the whole sweep, each band on its own grid."""
    bands = {label: measure.band_rms(frequency, density, frequency[0] if low is None else low,
                                     frequency[-1] if high is None else high)
             for label, (low, high) in DETECTOR_BANDS.items()}
    return bands, math.sqrt(sum(value ** 2 for value in bands.values()))


def noise(folder):
    point = chain.checked_point(folder)
    frequency, gains = transfers(folder)
    detector = output_density(folder, "noise_detector.txt", frequency)
    gates = output_density(folder, "noise_gates.txt", frequency)
    preamp = output_density(folder, "noise_preamp.txt", frequency)

    # referred to the pins as preamp.post does for the preamplifier alone
    receiver_uv = measure.band_rms(frequency, detector / np.abs(gains["vdet"]), *post.BAND) * 1e6
    preamp_uv = measure.band_rms(frequency, preamp / np.abs(gains["vout"]), *post.BAND) * 1e6
    figures = {"receiver_noise_uv": receiver_uv, "preamp_noise_uv": preamp_uv,
               "vga_added_db": 20 * math.log10(receiver_uv / preamp_uv), "reset_v": point["rst"]}

    # spread of the noise that the detector sees
    bands, total = band_spread(frequency, detector)
    figures["detector_noise_mv"] = total * 1e3
    figures.update({f"detector_{label}_mv": value * 1e3 for label, value in bands.items()})
    figures["gate_noise_mv"] = band_spread(frequency, gates)[1] * 1e3
    return figures


BENCHES = {"noise": noise}


def main(arguments):
    return post.run_post("preamp.input_noise", BENCHES, arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
