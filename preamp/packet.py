"""A 128-bit OOK packet through the behavioural model, with seeded input noise sized from .noise.

Usage: python3 -m preamp.packet   (a signoff command bench at tt)
"""

import math
import re
import sys
import time as clock
from pathlib import Path

import numpy as np

from . import measure, model, post, spice
from .measure import MeasureError

CARRIER = post.CENTRE
BAND = post.BAND
BITS = 128
BIT_RATE = 250.0
PATTERN_SEED = 20
PEAK = 70e-6
LEAD_IN = 4e-3
TAIL = 4e-3
EDGE = 5e-6
SAMPLE_TIME = 0.5e-6
PRINT_STEP = 0.5e-6
MAX_STEP = 0.05e-6
GUARD = 0.1
ENVELOPE_STEP = 20e-6


def pattern(count=BITS, seed=PATTERN_SEED):
    return np.random.default_rng(seed).integers(0, 2, count)


def bit_start(index, start=LEAD_IN, bit_rate=BIT_RATE):
    return start + index / bit_rate


def envelope_points(sent, start=LEAD_IN, bit_rate=BIT_RATE, edge=EDGE):
    """Corners of the carrier's on-off envelope, a ramp of one edge at every change of bit."""
    points, level = [(0.0, 0.0)], 0
    for index, bit in enumerate(sent):
        if bit != level:
            at = bit_start(index, start, bit_rate)
            points += [(at, level), (at + edge, int(bit))]
            level = int(bit)
    if level:
        at = bit_start(len(sent), start, bit_rate)
        points += [(at, 1), (at + edge, 0)]
    return points


def noise_sigma(density, sample_time=SAMPLE_TIME, frequency=CARRIER):
    """Sigma of held Gaussian samples whose one-sided density at the frequency is the given one.

    Samples held for a time T have the density sigma sqrt(2 T) sinc(f T), so the sigma
    is raised by the droop of the hold at the carrier (0.14 dB at 0.5 us and 200 kHz).
    ngspice does hold each trrandom value over the whole sample time: the spectrum of a
    trrandom run falls as sinc(f T) squared in power, with no interpolation between samples.
    """
    if density <= 0 or sample_time <= 0:
        raise MeasureError(f"no noise source for a density of {density:g} V/rtHz")
    return density / math.sqrt(2 * sample_time) / float(np.sinc(frequency * sample_time))


def seeded(header):
    text = Path(header).read_text()
    if not re.search(r"(?mi)^\.options?\b.*\bseed=\d+", text):
        raise MeasureError("the header sets no seed, so the noise of the packet would not repeat")
    return text


def fixture(card, drive, noise):
    """The transducer and its pads and loads around the model, with a source in series with INP."""
    return "\n".join([f".include {spice.ROOT}/benches/fixture.spice",
                      card,
                      "vdd vdd 0 {vdd}",
                      "xfixture inp inn outp outn drive fixture",
                      drive,
                      f"vnoise pin inp {noise}",
                      f"nmodel pin inn outp outn vdd 0 {model.MODEL_NAME}"])


def input_noise(header, netlist, folder):
    """Input-referred density at 200 kHz from .noise on the extracted transistors."""
    where = model.run_bench(folder, "packet_noise", "noise", Path(header).read_text(), spice.amplifier(netlist))
    return post.noise_figures(where)["vn_200k_nv"] * 1e-9


def drive_amplitude(header, card, folder, peak=PEAK):
    """Drive that puts the wanted peak across the pins at the carrier, from an ac run of the same fixture."""
    where = Path(folder) / "packet_drive"
    where.mkdir(parents=True, exist_ok=True)
    body = fixture(card, "vsig drive inn dc 0 ac 1", "dc 0") + "\n" + "\n".join([
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        "ac lin 5 190k 210k",
        "let re_vin = real(v(inp) - v(inn))",
        "let im_vin = imag(v(inp) - v(inn))",
        "wrdata drive.txt re_vin im_vin",
        ".endc"])
    spice.simulate(where, "drive", header, body)
    table = measure.read_table(where / "drive.txt", ["frequency", "re_vin", "im_vin"])
    at = np.nonzero(np.isclose(table["frequency"], CARRIER, rtol=1e-6))[0]
    if not len(at):
        raise MeasureError("the drive sweep has no point at 200 kHz")
    transfer = abs(measure.complex_column(table, "vin")[at[0]])
    if transfer == 0:
        raise MeasureError("the drive does not reach the pins")
    return peak / transfer


def random_source(sigma):
    """Held Gaussian samples of one sigma, drawn from the header's seed."""
    return f"dc 0 trrandom(2 {SAMPLE_TIME:g} 0 {sigma:.9g} 0)"


def transient(header, card, drive, sigma, sent, folder, name="packet", circuit=(), record=None):
    """The packet through the model and any circuit lines after it; returns the run's folder and its wall time in seconds."""
    record = record or {"vout": "v(outp) - v(outn)", "vin": "v(inp) - v(inn)"}
    where = Path(folder) / f"{name}_tran"
    where.mkdir(parents=True, exist_ok=True)
    corners = " ".join(f"{at:.9g} {level}" for at, level in envelope_points(sent))
    stop = bit_start(len(sent)) + TAIL
    saved = dict.fromkeys(re.findall(r"v\((\w+)\)", " ".join(record.values())))

    # trrandom is used because trnoise can't be seeded; type 2 is Gaussian (type 1 is uniform)
    # interp draws the record's points linearly between time steps, and between the sample
    # breakpoints the steps grow long enough to misread the carrier by 1 to 3 %, so the step
    # is capped at a tenth of the sample time
    body = fixture(card, f"bcarrier drive inn v = {drive:.9g} * v(bits) * sin({2 * math.pi * CARRIER:.12g} * time)",
                   random_source(sigma)) + "\n" + "\n".join([
        *circuit,
        f"vbits bits 0 pwl({corners})",
        ".options interp",
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        f"save {' '.join(saved)}",
        f"tran {PRINT_STEP:g} {stop:.9g} 0 {MAX_STEP:g}",
        *[f"let {column} = {expression}" for column, expression in record.items()],
        f"wrdata {name}.txt {' '.join(record)}",
        ".endc"])
    began = clock.monotonic()
    spice.simulate(where, name, header, body)
    return where, clock.monotonic() - began


def read_record(path):
    table = measure.read_table(path, ["time", "vout", "vin"])
    step = np.diff(table["time"])
    if len(step) < 2 or step[0] <= 0 or not np.allclose(step, step[0], rtol=1e-6):
        raise MeasureError(f"{path}: the record is not on a uniform time grid")
    return table


def analytic_band(time, signal, low, high):
    """The record's content between two frequencies as an analytic signal, whose magnitude is the envelope."""
    spectrum = np.fft.fft(signal - np.mean(signal))
    frequency = np.fft.fftfreq(len(signal), time[1] - time[0])
    return np.fft.ifft(np.where((frequency >= low) & (frequency <= high), 2 * spectrum, 0))


def bit_means(time, values, count, start=LEAD_IN, bit_rate=BIT_RATE):
    """Mean of a record over the middle of each bit, away from the edges."""
    means = []
    for index in range(count):
        window = slice(*np.searchsorted(time, [bit_start(index + GUARD, start, bit_rate),
                                               bit_start(index + 1 - GUARD, start, bit_rate)]))
        means.append(np.mean(values[window]))
    return np.array(means)


def split_level(samples):
    """Threshold halfway between the means of two groups, moved until the groups stop changing."""
    samples = np.asarray(samples, dtype=float)
    level = (samples.min() + samples.max()) / 2
    for _ in range(100):
        high, low = samples[samples > level], samples[samples <= level]
        if not len(high) or not len(low):
            raise MeasureError("the bit samples do not split into two levels")
        moved = (high.mean() + low.mean()) / 2
        if moved == level:
            break
        level = moved
    return level


def decide(time, signal, sent, start=LEAD_IN, bit_rate=BIT_RATE, band=BAND):
    """Bit decisions from the mean envelope over the middle of each bit.

    The threshold comes from the record alone. The sent pattern is used only to count
    the errors and to tell carrier from noise for the SNR in the band.
    """
    sent = np.asarray(sent)
    stop = bit_start(len(sent), start, bit_rate)
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"the record spans {time[0]:g} to {time[-1]:g} s, not the packet from {start:g} to {stop:g} s")
    if not (np.any(sent == 1) and np.any(sent == 0)):
        raise MeasureError("the sent pattern needs ones and zeros")

    band_signal = analytic_band(time, signal, *band)
    envelope = np.abs(band_signal)
    samples = bit_means(time, envelope, len(sent), start, bit_rate)
    threshold = split_level(samples)
    decided = (samples > threshold).astype(int)

    power = bit_means(time, band_signal.real ** 2, len(sent), start, bit_rate)
    noise = float(np.mean(power[sent == 0]))
    carrier = float(np.mean(power[sent == 1])) - noise
    if noise <= 0 or carrier <= 0:
        raise MeasureError("no carrier stands above the noise in the band")

    block = max(1, int(round(ENVELOPE_STEP / (time[1] - time[0]))))
    count = len(time) // block
    return {"samples": samples, "threshold": threshold, "decided": decided,
            "errors": int(np.sum(decided != sent)), "snr_db": 10 * math.log10(carrier / noise),
            "envelope_time": time[:count * block].reshape(count, block).mean(axis=1),
            "envelope": envelope[:count * block].reshape(count, block).mean(axis=1)}


def write_columns(path, columns):
    names = list(columns)
    rows = zip(*(np.asarray(columns[name]) for name in names))
    with open(path, "w") as table:
        table.write(" " + " ".join(f"{name:<17}" for name in names) + "\n")
        for row in rows:
            table.write(" " + " ".join(f"{value: .10e}" for value in row) + "\n")


def run(header, netlist, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    seeded(header)

    parameters = model.fit(header, folder)
    card = model.model_card(parameters)
    density = input_noise(header, netlist, folder)
    sigma = noise_sigma(density)
    drive = drive_amplitude(header, card, folder)

    sent = pattern()
    where, seconds = transient(header, card, drive, sigma, sent, folder)
    record = read_record(where / "packet.txt")
    result = decide(record["time"], record["vout"], sent)

    pins = bit_means(record["time"], np.abs(analytic_band(record["time"], record["vin"], *BAND)), len(sent))

    write_columns(folder / "packet_envelope.txt", {"time": result["envelope_time"], "envelope": result["envelope"]})
    write_columns(folder / "packet_bits.txt", {"bit": np.arange(len(sent)), "sent": sent, "decided": result["decided"],
                                               "sample": result["samples"],
                                               "threshold": np.full(len(sent), result["threshold"])})
    return {"bit_errors": result["errors"], "snr_db": result["snr_db"], "noise_density_nv": density * 1e9,
            "sigma_uv": sigma * 1e6, "run_seconds": seconds, "carrier_uv": float(np.mean(pins[sent == 1])) * 1e6,
            "drive_uv": drive * 1e6}


if __name__ == "__main__":
    sys.exit(spice.command_bench("packet", run))
