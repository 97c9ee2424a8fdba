"""The receiver chain in seeded noise sized from .noise of the whole receiver at the same corner.

Usage: python3 -m preamp.detection   (a signoff command bench, once per corner and sample)
"""

import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

from . import chain, input_noise, measure, spice
from .measure import MeasureError

CENTRE = 200e3
PIN_AMPLITUDE = 70e-6
RAMP_PEAK = 0.15
# The noise steps every 0.4 us (Nyquist at 1.25 MHz, above the detector input's noise bandwidth
# of about 0.55 MHz), and its corners lie 0.37 of a step after the signal's breakpoints, which
# fall on whole steps, because a PWL corner on a breakpoint can stop the transient.
NOISE_STEP = 0.4e-6
NOISE_OFFSET = 0.37
DEFAULT_SEED = 1

# Timeline of the transient, 8.0 ms in all
# The reset releases 0.43 to 0.8 ms after power-up over the corners and samples, and the VGA's hold and the
# filter settle within 0.3 ms after it, so the quiet part starts at 1.3 ms. Noise runs from
# power-up to the end of the burst's tail. The filter then settles 0.5 ms, 6.5 of its time
# constants, on the noise-free idle level, which is the reference of the floor and of the trip
# and release. A 1.5 ms triangle of 0.15 V peak at the detector's input follows, the slope of
# the threshold bench. On a loaded 8-core machine the chain's transient took 12 to 13
# CPU-minutes, and the noise deck 3 more, or about 10 where its operating point falls back to
# the transient one.
SETTLE_STOP = 1.3e-3
BURST_START = 3.0e-3
BURST_LENGTH = 2e-3
TAIL = 1e-3
IDLE = 0.5e-3
RAMP_LENGTH = 1.5e-3
IDLE_WINDOW = 0.1e-3
GAIN_WINDOW = (0.3e-3, 0.1e-3)
HIGH_THROUGH = 1e-3

TIMELINE = {"settle_stop": SETTLE_STOP, "burst_start": BURST_START, "burst_stop": BURST_START + BURST_LENGTH,
            "noise_stop": BURST_START + BURST_LENGTH + TAIL,
            "ramp_start": BURST_START + BURST_LENGTH + TAIL + IDLE, "ramp_length": RAMP_LENGTH,
            "stop_time": BURST_START + BURST_LENGTH + TAIL + IDLE + RAMP_LENGTH}

NOISE_DECK = spice.ROOT / "benches/receiver/noise.sp"
CHAIN_DECK = spice.ROOT / "benches/receiver/detect_chain.sp"
RECEIVER = spice.ROOT / "circuits/receiver.spice"
DETECT = ["time", "vdd_v", "rst", "dout", "difference", "vdet", "vgate"]


def rooted(lines):
    """Deck lines with their includes of benches/ and circuits/ taken from the project's root."""
    pattern = re.compile(r"^(\.include\s+)((?:benches|circuits)/\S+)", re.I)
    return [pattern.sub(lambda found: f"{found.group(1)}{spice.ROOT / found.group(2)}", line) for line in lines]


def deck_body(path):
    """A deck without its title line and its .end."""
    if not path.is_file():
        raise MeasureError(f"{path}: no such deck")
    lines = path.read_text().splitlines()[1:]
    return [line for line in lines if line.strip().lower() != ".end"]


def noise_body(netlist):
    """The receiver's noise deck on the extracted preamplifier and the schematic chain."""
    include = ".include circuits/receiver.spice"
    body = deck_body(NOISE_DECK)
    if include not in body:
        raise MeasureError(f"{NOISE_DECK} does not include the receiver as expected")
    receiver = [line for line in RECEIVER.read_text().splitlines()
                if line.strip() != ".include circuits/preamp_open.spice"]
    at = body.index(include)
    return "\n".join(rooted(body[:at] + [f".include {netlist}"] + receiver + body[at + 1:]))


def spectra(folder):
    """Frequency, transfers from the pins and the three output noise densities of the noise deck."""
    table = measure.read_table(folder / "transfer.txt", input_noise.TRANSFER)
    frequency = table["frequency"]
    transfer = {name: measure.complex_column(table, name) for name in ("vin", "vout", "vdet", "vgate")}
    if np.any(np.abs(transfer["vin"]) == 0) or np.any(np.abs(transfer["vout"]) == 0):
        raise MeasureError("transfer.txt: the source does not reach the pins or the VGA input")
    density = {name: input_noise.output_density(folder, f"noise_{name}.txt", frequency)
               for name in ("detector", "gates", "preamp")}
    return frequency, transfer, density


def vga_input_noise(detector, preamp, gain):
    """The VGA's own noise referred to its input: what the detector input carries beyond the preamplifier's share."""
    power = np.abs(np.asarray(gain)) ** 2
    if np.any(power == 0):
        raise MeasureError("the VGA's transfer is zero at some frequency")
    own = np.asarray(detector) ** 2 - np.asarray(preamp) ** 2 * power
    return np.sqrt(np.clip(own, 0, None) / power)


def interpolation_droop(frequency, step):
    """Amplitude response of samples joined by straight lines, as a PWL source joins them."""
    return np.sinc(np.asarray(frequency) * step) ** 2


def shaped_noise(frequency, density, step, count, seed):
    """Gaussian samples at a fixed step with the one-sided density of a table, none outside its range.

    White samples of unit variance have a density of sqrt(2 step), and each bin is scaled by the
    wanted density over that.
    """
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise MeasureError("the noise spectrum is not a rising grid of densities")
    grid = np.fft.rfftfreq(count, step)
    inside = (grid >= frequency[0]) & (grid <= frequency[-1])
    power = np.zeros_like(grid)
    power[inside] = np.interp(np.log10(grid[inside]), np.log10(frequency), density ** 2)
    white = np.random.default_rng(seed).standard_normal(count)
    return np.fft.irfft(np.fft.rfft(white) * np.sqrt(power / (2 * step)), n=count)


def source_spectrum(frequency, density, step):
    """A density up to the Nyquist frequency of the step, raised against the droop of the PWL's lines."""
    band = frequency <= 0.5 / step
    if np.count_nonzero(band) < 2:
        raise MeasureError("the noise sweep has fewer than two points below the Nyquist frequency")
    return frequency[band], np.asarray(density)[band] / interpolation_droop(frequency[band], step)


def pwl_lines(name, plus, minus, times, values):
    """A behavioural source through the samples.

    A voltage source's PWL puts a breakpoint at every corner, where the solver restarts with a
    tenth of the step, and the run took about a quarter longer. The pwl function of a B source
    sets none, but it extends its first and last segments beyond the table, so both ends are made
    flat.
    """
    times = [0.0] + list(times) + [float(times[-1]) + 1.0]
    values = [values[0]] + list(values) + [values[-1]]
    pairs = [f"{at:.9g}, {value:.6g}" for at, value in zip(times, values)]
    lines = [f"{name} {plus} {minus} v = pwl(time,"]
    lines += ["+ " + ", ".join(pairs[k:k + 8]) + ("," if k + 8 < len(pairs) else "")
              for k in range(0, len(pairs), 8)]
    return lines + ["+ )"]


def noise_seed():
    text = os.environ.get("SIGNOFF_SEED", "").strip()
    if not text:
        return DEFAULT_SEED
    if not text.isdigit():
        raise MeasureError(f"SIGNOFF_SEED is {text!r}, not a whole number")
    return int(text)


def sources(frequency, preamp, vga, seed, step=NOISE_STEP, stop=TIMELINE["noise_stop"]):
    """Both noise records on one grid, offset from the signal's breakpoints, and zero from the noise's end."""
    count = int(math.ceil(stop / step))
    times = (np.arange(count + 1) + NOISE_OFFSET) * step
    records = []
    for label, density in enumerate((preamp, vga), 1):
        band, raised = source_spectrum(frequency, density, step)
        values = shaped_noise(band, raised, step, count, [seed, label])
        records.append(np.append(values, 0.0))
    return times, records


def sources_file(folder, times, records, burst_amplitude, ramp_peak):
    parameters = dict(TIMELINE, burst_amplitude=burst_amplitude, ramp_peak=ramp_peak, max_step=NOISE_STEP)
    lines = [".param " + " ".join(f"{name}={value:.9g}" for name, value in parameters.items())]
    lines += pwl_lines("bpreamp", "preamp_noise", "0", times, records[0])
    lines += pwl_lines("bvga", "vga_in", "source_one", times, records[1])
    (folder / "detect_sources.spice").write_text("\n".join(lines) + "\n")


def uniform(time, signal, start, stop, step=0.1e-6):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start * 1e3:.3f} to {stop * 1e3:.3f} ms lies outside the transient")
    grid = start + step * np.arange(round((stop - start) / step))
    return np.interp(grid, time, signal)


def window_rms(time, signal, start, stop):
    values = uniform(time, signal, start, stop)
    return float(np.std(values))


def floor_statistics(time, difference, start, stop, idle):
    """Mean over the idle level and sigma of the filtered envelope difference in a window, in volts."""
    values = uniform(time, difference, start, stop)
    sigma = float(np.std(values))
    if sigma < 1e-9:
        raise MeasureError("the floor does not move, so the run carries no noise")
    return float(np.mean(values)) - idle, sigma


def margins(trip, release, mean, sigma):
    return {"trip_margin": (trip - mean) / sigma, "release_margin": (release - mean) / sigma}


def ramp_levels(time, difference, found, start, idle):
    """Envelope difference over its idle level at DOUT's rise and fall on the ramp."""
    rises = [at for at, sense in found if sense > 0 and at >= start]
    falls = [at for at, sense in found if sense < 0 and at >= start]
    if len(rises) != 1 or len(falls) != 1 or not rises[0] < falls[0]:
        raise MeasureError(f"on the ramp DOUT gave {len(rises)} rises and {len(falls)} falls, not one of each in order")
    return (float(np.interp(rises[0], time, difference)) - idle,
            float(np.interp(falls[0], time, difference)) - idle)


def is_high(table, at):
    level = float(np.interp(at, table["time"], table["dout"]))
    return level > float(np.interp(at, table["time"], table["vdd_v"])) / 2


def burst_figures(table, found, start, stop, noise_stop):
    """DOUT around the burst: one rise inside it, high through its last millisecond, one fall after it."""
    inside = [(at, sense) for at, sense in found if start <= at <= noise_stop]
    rises = [at for at, sense in inside if sense > 0 and at <= stop]
    low_at_end = not is_high(table, noise_stop)
    falls = [at for at, sense in inside if sense < 0 and at > stop]
    last_fall = falls[-1] if falls and low_at_end else None
    window = (table["time"] >= stop - HIGH_THROUGH) & (table["time"] <= stop)
    high = is_high(table, stop - HIGH_THROUGH) and bool(np.all(table["dout"][window] > table["vdd_v"][window] / 2))
    return {"burst_rise_ms": (rises[0] - start) * 1e3 if rises else -1.0,
            "burst_fall_ms": (last_fall - stop) * 1e3 if last_fall is not None else -1.0,
            "burst_edges": float(len(inside) - bool(rises) - (last_fall is not None)),
            "high_through_end": float(high), "dout_end": float(low_at_end)}


def figures_of(table, expected_gate_rms, burst_in, vga_gain):
    """Every figure of the transient, from its table and the sizes taken from the noise deck."""
    time, timeline = table["time"], TIMELINE
    chain.covers(table, timeline["stop_time"] * (1 - 1e-6), "the end of the ramp")
    release = chain.release_time(table)
    if release > timeline["settle_stop"] - 0.3e-3:
        raise MeasureError(f"the reset released at {release * 1e3:.3f} ms, too late for the quiet part")
    found = chain.logic_edges(table)

    idle = float(np.mean(uniform(time, table["difference"], timeline["ramp_start"] - IDLE_WINDOW,
                                 timeline["ramp_start"])))
    mean, sigma = floor_statistics(time, table["difference"], timeline["settle_stop"], timeline["burst_start"], idle)
    trip, release_level = ramp_levels(time, table["difference"], found, timeline["ramp_start"], idle)

    # the gates, not VP - VN: the coupling removes the noise below 40 kHz, which a 2 ms window
    # cannot average, and the gates carry what the detector rectifies
    gate_rms = window_rms(time, table["vgate"], timeline["settle_stop"], timeline["burst_start"])
    amplitude = measure.sine_amplitude(time, table["vdet"], CENTRE, timeline["burst_start"] + GAIN_WINDOW[0],
                                       timeline["burst_stop"] - GAIN_WINDOW[1])
    burst_gain = 20 * math.log10(amplitude / burst_in)

    figures = {"source_error_pct": (gate_rms / expected_gate_rms - 1) * 100,
               "gate_rms_mv": gate_rms * 1e3, "gate_noise_mv": expected_gate_rms * 1e3,
               "floor_mean_mv": mean * 1e3, "floor_sigma_mv": sigma * 1e3,
               "trip_mv": trip * 1e3, "release_mv": release_level * 1e3}
    figures.update(margins(trip, release_level, mean, sigma))
    quiet = [at for at, _ in found if timeline["settle_stop"] <= at < timeline["burst_start"]]
    figures["quiet_edges"] = float(len(quiet))
    figures["quiet_low_at_end"] = float(not is_high(table, timeline["burst_start"]))
    figures.update(burst_figures(table, found, timeline["burst_start"], timeline["burst_stop"], timeline["noise_stop"]))
    figures.update({"burst_gain_error_db": abs(burst_gain - vga_gain), "burst_gain_db": burst_gain,
                    "vga_gain_db": vga_gain, "release_ms": release * 1e3})
    return figures


def receiver_noise(header, netlist, folder):
    """Sizes from the receiver's noise deck at this corner: both noise densities referred to the VGA
    input, the burst at the VGA input for 70 uV at the pins, the VGA gain and the gates' rms."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice.simulate(folder, "noise", header, noise_body(netlist))
    chain.checked_point(folder)
    frequency, transfer, density = spectra(folder)
    pin_gain = abs(transfer["vout"] / transfer["vin"])
    vga = transfer["vdet"] / transfer["vout"]
    # both records from the Nyquist frequency of the step down to the sweep's start
    band = (frequency[0], 0.5 / NOISE_STEP)
    return {"frequency": frequency, "preamp": density["preamp"],
            "vga": vga_input_noise(density["detector"], density["preamp"], vga),
            "burst_in": PIN_AMPLITUDE * 10 ** (measure.gain_db_at(frequency, pin_gain, CENTRE) / 20),
            "vga_gain": measure.gain_db_at(frequency, vga, CENTRE),
            "gate_rms": measure.band_rms(frequency, density["gates"], *band, points=100001)}


def timed_simulation(folder, name, header, body, label):
    """One ngspice run, with the CPU time that it took printed."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    spice.simulate(folder, name, header, body)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    print(f"{label}: the chain transient took {cpu / 60:.1f} CPU-minutes", file=sys.stderr)


def run(header, netlist, folder):
    folder = Path(folder)
    chain_folder = folder / "chain"
    chain_folder.mkdir(parents=True, exist_ok=True)
    sizes = receiver_noise(header, netlist, folder / "noise")
    times, records = sources(sizes["frequency"], sizes["preamp"], sizes["vga"], noise_seed())
    sources_file(chain_folder, times, records, sizes["burst_in"], RAMP_PEAK / 10 ** (sizes["vga_gain"] / 20))

    # the chain in noise
    timed_simulation(chain_folder, "detect_chain", header, "\n".join(rooted(deck_body(CHAIN_DECK))), "detect")
    table = measure.read_table(chain_folder / "detect.txt", DETECT)
    return figures_of(table, sizes["gate_rms"], sizes["burst_in"], sizes["vga_gain"])


def main():
    return spice.command_bench("detect", lambda header, netlist, folder: run(header, netlist, folder))


if __name__ == "__main__":
    sys.exit(main())
