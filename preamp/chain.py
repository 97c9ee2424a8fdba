"""Figures of one receiver bench run, printed as 'name = number' from the tables in $SIGNOFF_DIR.

Usage: python3 -m preamp.chain BENCH [FOLDER]
"""

import math
import sys
from pathlib import Path

import numpy as np

from . import measure, post
from .measure import MeasureError

CENTRE = 200e3
STAGE_GAIN_DB = 12.0
QUIET_AFTER = 1e-3
SETTLE_AFTER = 2e-3
DETECT_WITHIN = 0.5e-3
OUTPUT_WINDOW = 20e-3
STAGE_BAND = 10e6
VGA_COMMON = (0.25, 0.6)


def checked_point(folder):
    """The receiver's operating point, refused when the preamplifier or the chain sits off its bias."""
    point = {name: float(column[0]) for name, column in
             measure.read_table(folder / "chain_op.txt", ["vdd_v", "outp", "outn", "vp", "vn", "rst", "dout_v"]).items()}
    mid, faults = point["vdd_v"] / 2, []
    for name in ("outp", "outn"):
        if abs(point[name] - mid) > OUTPUT_WINDOW:
            faults.append(f"{name} is {(point[name] - mid) * 1e3:.1f} mV from mid-rail")
    common = (point["vp"] + point["vn"]) / 2
    if not VGA_COMMON[0] <= common <= VGA_COMMON[1]:
        faults.append(f"the VGA output common mode is {common:.3f} V")
    if point["rst"] > mid:
        faults.append("the reset is asserted")
    if point["dout_v"] > mid:
        faults.append("DOUT is high with no input")
    if faults:
        raise MeasureError("operating point: " + "; ".join(faults))
    return point


def stating_reset(bench):
    """A bench that starts from the receiver's operating point: checked first, its reset level printed."""
    def measured(folder):
        point = checked_point(folder)
        figures = bench(folder)
        figures["reset_v"] = point["rst"]
        return figures
    measured.__name__ = bench.__name__
    return measured


def edges(time, signal, level):
    """Times of every crossing of a level, each with +1 for a rise and -1 for a fall."""
    time, signal = np.asarray(time), np.asarray(signal)
    above = signal > level
    found = []
    for k in np.nonzero(above[1:] != above[:-1])[0]:
        share = (level - signal[k]) / (signal[k + 1] - signal[k])
        found.append((float(time[k] + share * (time[k + 1] - time[k])), 1 if above[k + 1] else -1))
    return found


def logic_edges(table, name="dout"):
    """Edges of a logic output at half of VDD."""
    return edges(table["time"], table[name], float(np.median(table["vdd_v"])) / 2)


def covers(table, until, label):
    if table["time"][-1] < until:
        raise MeasureError(f"the transient stops at {table['time'][-1] * 1e3:.3f} ms, before {label}")


def burst_response(found, start, stop, high_at_end):
    """Delay of the first rise after a burst's start and of the last fall after its end."""
    rises = [at for at, sense in found if sense > 0 and at >= start]
    if not rises:
        raise MeasureError("DOUT never rose after the burst began")
    if high_at_end:
        raise MeasureError("DOUT is still high at the end of the run")
    falls = [at for at, sense in found if sense < 0 and at > rises[0]]
    return {"rise_ms": (rises[0] - start) * 1e3, "fall_ms": (falls[-1] - stop) * 1e3,
            "edges": float(len([at for at, _ in found if at >= start]))}


def dout_high_at_end(table):
    return float(table["dout"][-1]) > float(table["vdd_v"][-1]) / 2


def burst_table(folder, extra=()):
    names = ["time", "vdd_v", "dout", "burst_start", "burst_stop"] + list(extra)
    table = measure.read_table(folder / "burst.txt", names)
    start, stop = float(table["burst_start"][0]), float(table["burst_stop"][0])
    if not table["time"][0] <= start < stop:
        raise MeasureError("the burst does not lie inside the transient")
    return table, start, stop


def burst(folder):
    table, start, stop = burst_table(folder)
    covers(table, stop + QUIET_AFTER, "1 ms after the burst")
    return burst_response(logic_edges(table), start, stop, dout_high_at_end(table))


def overload(folder):
    table, start, stop = burst_table(folder, ["outp", "outn"])
    covers(table, stop + SETTLE_AFTER, "2 ms after the burst")
    figures = burst_response(logic_edges(table), start, stop, dout_high_at_end(table))
    at = int(np.searchsorted(table["time"], stop + SETTLE_AFTER))
    mid = float(table["vdd_v"][at]) / 2
    figures["preamp_offset_mv"] = measure.worst((abs(float(table["outp"][at]) - mid),
                                                 abs(float(table["outn"][at]) - mid)), lowest=False) * 1e3
    return figures


def release_time(table):
    """Time of the last fall of the power-on reset through half of VDD."""
    falls = [at for at, sense in edges(table["time"], table["rst"], float(table["vdd_v"][-1]) / 2) if sense < 0]
    if not falls:
        raise MeasureError("the reset never released")
    return falls[-1]


def quiet_start(folder):
    table = measure.read_table(folder / "quiet.txt", ["time", "vdd_v", "dout", "rst"])
    release = release_time(table)
    covers(table, release + 2 * QUIET_AFTER, "2 ms after the reset release")
    if dout_high_at_end(table):
        raise MeasureError("DOUT is high at the end of the run")
    late = [at for at, _ in logic_edges(table) if at > release]
    return {"release_us": release * 1e6, "quiet_after_ms": (late[-1] - release) * 1e3 if late else 0.0,
            "edges_after_release": float(len(late))}


def gain_step(folder):
    table = measure.read_table(folder / "gain.txt", ["time", "vdd_v", "dout", "first_change", "second_change"])
    changes = sorted({float(table["time"][0]), float(table["first_change"][0]), float(table["second_change"][0])})
    covers(table, changes[-1] + QUIET_AFTER, "1 ms after the last GAIN change")
    found = logic_edges(table)
    late = [at for at, _ in found if at - max(change for change in changes if change <= at) > QUIET_AFTER]
    return {"late_edges": float(len(late)), "edges": float(len(found)),
            "dout_high_at_end": float(dout_high_at_end(table))}


def power(folder):
    table = measure.read_table(folder / "power.txt", ["time", "vdd_v", "idd", "vddh_v", "iddh"])
    time = table["time"]
    start, stop = time[0] + 0.5 * (time[-1] - time[0]), time[-1]
    vdd = measure.mean_power(time, table["vdd_v"], table["idd"], start, stop)
    vddh = measure.mean_power(time, table["vddh_v"], table["iddh"], start, stop)
    return {"power_uw": (vdd + vddh) * 1e6, "power_vdd_uw": vdd * 1e6, "power_vddh_uw": vddh * 1e6}


def stage_responses(path):
    """Responses of the VGA input (node0) and of each stage output (node1, node2, ...) in a table."""
    path = Path(path)
    header = path.read_text().split("\n", 1)[0].split() if path.is_file() else []
    table = measure.read_table(path, ["frequency"] + [name for name in header if name != "frequency"])
    nodes, count = [], 0
    while f"re_node{count}" in table:
        nodes.append(measure.complex_column(table, f"node{count}"))
        count += 1
    if len(nodes) < 2:
        raise MeasureError(f"{path}: fewer than two nodes of the stage chain")
    return table["frequency"], nodes


def vga_ac(folder):
    """VGA gain at 200 kHz against its setting, each stage's upper edge, and the common-mode gain."""
    table = measure.read_table(folder / "vga.txt", ["frequency", "re_vin", "im_vin", "re_vout", "im_vout", "gain_code"])
    code = float(table["gain_code"][0])
    if code not in (0, 1, 2, 3):
        raise MeasureError(f"gain code {code:g} is not one of 0 to 3")
    frequency = table["frequency"]
    transfer = measure.complex_column(table, "vout") / measure.complex_column(table, "vin")
    gain = measure.gain_db_at(frequency, transfer, CENTRE)
    figures = {"gain_db": gain, "gain_error_db": abs(gain - STAGE_GAIN_DB * (code + 1)),
               "f_upper_khz": measure.band_edges(frequency, transfer)[1] / 1e3}

    # above 10 MHz the stage inputs are so small that feedthrough makes peaks of no meaning
    # only the stages that the setting switches on
    frequency, nodes = stage_responses(folder / "stages.txt")
    nodes = nodes[:int(code) + 2]
    if len(nodes) < int(code) + 2:
        raise MeasureError(f"stages.txt holds {len(nodes) - 1} stage outputs, fewer than setting {code:g} uses")
    band = frequency <= STAGE_BAND
    uppers = [measure.band_edges(frequency[band], (after / before)[band])[1] / 1e3
              for before, after in zip(nodes, nodes[1:])]
    figures.update({f"stage{count}_upper_khz": upper for count, upper in enumerate(uppers, 1)})
    figures["stage_upper_khz"] = measure.worst(uppers)

    common = measure.read_table(folder / "common.txt", ["frequency", "re_cin", "im_cin", "re_cout", "im_cout"])
    at = int(np.argmin(np.abs(common["frequency"] - CENTRE)))
    if abs(common["frequency"][at] - CENTRE) > 1e-6 * CENTRE:
        raise MeasureError("the common-mode sweep has no point at 200 kHz")
    figures["cm_gain_db"] = 20 * math.log10(abs(measure.complex_column(common, "cout")[at]) /
                                            abs(measure.complex_column(common, "cin")[at]))
    return figures


def vga_loop(folder):
    """Margin of the load-divider loop of one VGA stage, broken at both load gates at once."""
    return post.mode_margins(folder, "mhz", 1e6)


def threshold(folder):
    """The envelope step that sets DOUT and the one that clears it, from a slow amplitude ramp."""
    table = measure.read_table(folder / "threshold.txt", ["time", "vdd_v", "dout", "difference", "ramp_start"])
    start = float(table["ramp_start"][0])
    before = table["time"] < start
    if np.count_nonzero(before) < 2:
        raise MeasureError("the run holds no idle record before the ramp")
    idle = float(np.mean(table["difference"][before]))
    found = logic_edges(table)
    rises = [at for at, sense in found if sense > 0]
    falls = [at for at, sense in found if sense < 0]
    if len(rises) != 1 or len(falls) != 1 or not rises[0] < falls[0]:
        raise MeasureError(f"DOUT gave {len(rises)} rises and {len(falls)} falls, not one of each in order")
    at_rise = float(np.interp(rises[0], table["time"], table["difference"]))
    at_fall = float(np.interp(falls[0], table["time"], table["difference"]))
    return {"threshold_mv": (at_rise - idle) * 1e3, "release_mv": (at_fall - idle) * 1e3,
            "hysteresis_mv": (at_rise - at_fall) * 1e3, "idle_mv": idle * 1e3}


def ripple(folder):
    """DOUT under the supply ripple, quiet and then on a burst, and the spur referred to the pins."""
    frequency, transfer = post.pin_transfer(folder, "gain.txt")
    gain = 10 ** (measure.gain_db_at(frequency, transfer, CENTRE) / 20)
    table = measure.read_table(folder / "ripple.txt", ["time", "vdd_v", "dout", "vout", "window_start", "window_stop",
                                                       "burst_start"])
    start, stop = float(table["window_start"][0]), float(table["window_stop"][0])
    burst_start = float(table["burst_start"][0])
    covers(table, burst_start + DETECT_WITHIN, "0.5 ms into the burst")
    spur = measure.sine_amplitude(table["time"], table["vout"], CENTRE, start, stop)
    found = logic_edges(table)
    rises = [at for at, sense in found if sense > 0 and burst_start <= at <= burst_start + DETECT_WITHIN]
    return {"spur_in_uv": spur / gain * 1e6, "spur_mv": spur * 1e3,
            "quiet_edges": float(len([at for at, _ in found if at < burst_start])),
            "detected": 1.0 if rises else 0.0,
            "detect_ms": (rises[0] - burst_start) * 1e3 if rises else -1.0}


BENCHES = {function.__name__: function for function in
           [stating_reset(bench) for bench in (burst, overload, gain_step, power, vga_ac, vga_loop, ripple)] +
           [quiet_start, threshold]}


def main(arguments):
    return post.run_post("preamp.chain", BENCHES, arguments)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
