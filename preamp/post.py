"""Figures of one bench run, printed as 'name = number' from the tables in $SIGNOFF_DIR.

Usage: python3 -m preamp.post BENCH [FOLDER]
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from . import measure, spice
from .measure import MeasureError

CENTRE = 200e3
BAND = (175e3, 225e3)
CORE_CURRENT = 2.5e-6
OPERATING_POINT = ["vdd_v", "vddh_v", "vbn", "vbp", "gn_p", "gp_p", "gn_n", "gp_n",
                   "nw_p", "nw_n", "drain", "vref", "inp_v", "inn_v", "vpr_v"]
OUTPUTS = {"p": "outp", "n": "outn"}


def core_currents(folder):
    """Core current of each channel: the nmos devices from its output to ground."""
    return {f"icore_{side}": measure.channel_current(folder / "listing.txt", folder / "devices.txt", node)
            for side, node in OUTPUTS.items()}


def checked_point(folder):
    point = {name: float(column[0]) for name, column in
             measure.read_table(folder / "op.txt", OPERATING_POINT).items()}
    point.update(core_currents(folder))
    faults = measure.operating_point_faults(point, point["vdd_v"], point["vddh_v"], CORE_CURRENT)
    if faults:
        raise MeasureError("operating point: " + "; ".join(faults))
    return point


def pin_transfer(folder, name="ac.txt"):
    table = measure.read_table(folder / name, ["frequency", "re_vin", "im_vin", "re_vout", "im_vout"])
    return table["frequency"], measure.complex_column(table, "vout") / measure.complex_column(table, "vin")


def ac(folder):
    point = checked_point(folder)
    figures = ac_figures(folder)
    figures["input_dc_mv"] = measure.worst((abs(point["inp_v"] - point["vref"]), abs(point["inn_v"] - point["vref"])),
                                           lowest=False) * 1e3
    figures["vpr_v"] = point["vpr_v"]
    return figures


def ac_figures(folder):
    frequency, transfer = pin_transfer(folder)
    lower, upper = measure.band_edges(frequency, transfer)
    figures = {"gain_db": measure.gain_db_at(frequency, transfer, CENTRE), "f_upper_khz": upper / 1e3}
    if lower is not None:
        figures["f_lower_hz"] = lower
    return figures


def noise(folder):
    checked_point(folder)
    return noise_figures(folder)


def input_density(folder):
    """Input-referred noise density: the output noise over the pin-to-output transfer."""
    frequency, transfer = pin_transfer(folder)
    table = measure.read_table(folder / "noise.txt", ["frequency", "onoise_spectrum"])
    if len(table["frequency"]) != len(frequency) or not np.allclose(table["frequency"], frequency, rtol=1e-9):
        raise MeasureError("the noise and ac sweeps are not on one grid")
    return frequency, table["onoise_spectrum"] / np.abs(transfer)


def noise_figures(folder):
    frequency, density = input_density(folder)
    return {"vn_in_uv": measure.band_rms(frequency, density, *BAND) * 1e6,
            "vn_200k_nv": measure.interpolate_log(frequency, density, CENTRE) * 1e9}


def psrr(folder):
    checked_point(folder)
    return psrr_figures(folder)


def psrr_figures(folder):
    table = measure.read_table(folder / "psrr.txt", ["frequency", "re_vin", "im_vin", "re_vout", "im_vout",
                                                     "re_vsup", "im_vsup", "re_vcom", "im_vcom"])
    frequency = table["frequency"]
    signal = measure.complex_column(table, "vout") / measure.complex_column(table, "vin")
    supply = measure.complex_column(table, "vsup")
    at = int(np.argmin(np.abs(frequency - CENTRE)))
    if abs(frequency[at] - CENTRE) > 1e-6 * CENTRE:
        raise MeasureError("the sweep has no point at 200 kHz")
    common = measure.complex_column(table, "vcom")
    return {"psrr_db": measure.psrr_db(signal[at], supply[at]), "supply_gain": float(abs(common[at]))}


def settled_end(table, label):
    """The last row of a transient, which must lie 2 ms or more after the supply event it settles from."""
    event = float(table["settle_from"][0])
    end = {name: float(column[-1]) for name, column in table.items()}
    if end["time"] < event + 2.0e-3:
        raise MeasureError(f"the transient stops at {end['time'] * 1e3:.3f} ms, before 2 ms after {label}")
    return end


def midrail_offset_mv(end):
    mid = end["vdd_v"] / 2
    return measure.worst((abs(end["outp"] - mid), abs(end["outn"] - mid)), lowest=False) * 1e3


def startup(folder):
    names = ["time", "vdd_v", "outp", "outn", "vbn", "vbp", "gn_p", "gp_p", "gn_n", "gp_n",
             "nw_p", "nw_n", "servo", "rst", "settle_from"]
    table = measure.read_table(folder / "startup.txt", names)
    end = settled_end(table, "the later supply ramp")
    end.update(core_currents(folder))
    mid = end["vdd_v"] / 2
    released = np.nonzero((table["rst"][:-1] >= mid) & (table["rst"][1:] < mid))[0]
    if not len(released):
        raise MeasureError("the reset never released")
    release = released[-1] + 1
    figures = {"offset_mv": midrail_offset_mv(end),
               "release_us": float(table["time"][release]) * 1e6,
               "servo_release_mv": abs(float(table["servo"][release])) * 1e3,
               "gate_error_mv": measure.worst((abs(end["gn_p"] - end["vbn"]), abs(end["gp_p"] - end["vbp"]),
                                               abs(end["gn_n"] - end["vbn"]), abs(end["gp_n"] - end["vbp"])),
                                              lowest=False) * 1e3,
               "nw_p_v": end["nw_p"], "nw_n_v": end["nw_n"],
               "icore_p_ua": end["icore_p"] * 1e6, "icore_n_ua": end["icore_n"] * 1e6,
               "servo_mv": end["servo"] * 1e3}
    return figures


def supply_step(folder):
    table = measure.read_table(folder / "step.txt",
                               ["time", "vdd_v", "outp", "outn", "settle_from"])
    end = settled_end(table, "the step")
    end.update(core_currents(folder))
    errors = [abs(end[f"icore_{side}"] - CORE_CURRENT) / CORE_CURRENT * 100 for side in ("p", "n")]
    return {"current_error_pct": measure.worst(errors, lowest=False), "offset_mv": midrail_offset_mv(end)}


def loop_gains(folder, name, sides):
    """Frequency and the loop gain of each side, from a loop bench's double injection."""
    columns = ["frequency"] + [f"{part}_{kind}_{side}" for side in sides
                               for kind in ("vv", "ii") for part in ("re", "im")]
    table = measure.read_table(folder / name, columns)
    return table["frequency"], {side: measure.loop_gain(measure.complex_column(table, f"vv_{side}"),
                                                        measure.complex_column(table, f"ii_{side}"))
                                for side in sides}


def loop_margins(folder, name, sides):
    frequency, gains = loop_gains(folder, name, sides)
    return [measure.phase_margin(frequency, gains[side]) for side in sides]


def cap_loop(folder):
    checked_point(folder)
    margins = loop_margins(folder, "loop.txt", ("p", "n"))
    return {"pm_deg": measure.worst(margin for margin, _ in margins),
            "crossover_mhz": measure.worst((crossover for _, crossover in margins), lowest=False) / 1e6}


def mode_margins(folder, unit, scale):
    """Margins of a loop broken on both sides at once, in phase and in antiphase, and the worse of each."""
    (common, common_crossover), (differential, differential_crossover) = loop_margins(
        folder, "loop.txt", ("common", "differential"))
    return {"pm_deg": measure.worst((common, differential)),
            f"crossover_{unit}": measure.worst((common_crossover, differential_crossover), lowest=False) / scale,
            "pm_common_deg": common, "pm_differential_deg": differential,
            f"crossover_common_{unit}": common_crossover / scale,
            f"crossover_differential_{unit}": differential_crossover / scale}


def bulk_loop(folder):
    checked_point(folder)
    return mode_margins(folder, "khz", 1e3)


def servo_loop(folder):
    checked_point(folder)
    (margin, crossover), = loop_margins(folder, "loop.txt", ("servo",))
    return {"pm_deg": margin, "crossover_mhz": crossover / 1e6}


def power(folder):
    point = checked_point(folder)
    table = measure.read_table(folder / "power.txt", ["time", "vdd_v", "idd", "vddh_v", "iddh"])
    time = table["time"]
    start, stop = time[0] + 0.5 * (time[-1] - time[0]), time[-1]
    vdd = measure.mean_power(time, table["vdd_v"], table["idd"], start, stop)
    vddh = measure.mean_power(time, table["vddh_v"], table["iddh"], start, stop)
    cores = (point["icore_p"] + point["icore_n"]) * point["vdd_v"]
    return {"power_uw": (vdd + vddh) * 1e6, "power_vdd_uw": vdd * 1e6, "power_vddh_uw": vddh * 1e6,
            "power_cores_uw": cores * 1e6}


def burst(folder):
    checked_point(folder)
    frequency, transfer = pin_transfer(folder)
    gain = measure.gain_db_at(frequency, transfer, CENTRE)
    table = measure.read_table(folder / "burst.txt", ["time", "vin", "vout", "window_start", "window_stop"])
    start, stop = float(table["window_start"][0]), float(table["window_stop"][0])
    amplitude_in = measure.sine_amplitude(table["time"], table["vin"], CENTRE, start, stop)
    amplitude_out = measure.sine_amplitude(table["time"], table["vout"], CENTRE, start, stop)
    burst_gain = 20 * math.log10(amplitude_out / amplitude_in)
    return {"gain_error_db": abs(burst_gain - gain), "ac_gain_db": gain, "burst_gain_db": burst_gain,
            "vin_peak_mv": amplitude_in * 1e3}


def ripple(folder):
    checked_point(folder)
    table = measure.read_table(folder / "ripple.txt", ["time", "vout", "outp", "outn", "window_start", "window_stop"])
    start, stop = float(table["window_start"][0]), float(table["window_stop"][0])
    return {f"spur{suffix}_mv": measure.sine_amplitude(table["time"], table[column], CENTRE, start, stop) * 1e3
            for suffix, column in (("", "vout"), ("_p", "outp"), ("_n", "outn"))}


BENCHES = {function.__name__: function for function in
           (ac, noise, psrr, startup, supply_step, cap_loop, bulk_loop, servo_loop, power, burst, ripple)}


def run_post(module, benches, arguments):
    """Run one bench's figures on a run folder ($SIGNOFF_DIR by default) and print them."""
    if not arguments or arguments[0] not in benches:
        print(f"usage: python3 -m {module} {{{'|'.join(benches)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = Path(arguments[1] if len(arguments) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = benches[arguments[0]](folder)
    except MeasureError as error:
        print(f"{arguments[0]}: no figure, {error}", file=sys.stderr)
        return 1
    spice.print_figures(figures)
    return 0


def main(arguments):
    return run_post("preamp.post", BENCHES, arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
