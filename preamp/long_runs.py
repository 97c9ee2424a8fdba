"""The receiver's long runs in noise, outside CI: 50 ms of quiet, and a 10-bit on-off keyed pattern.

Usage: python3 -m preamp.long_runs quiet|pattern   (a signoff command bench, once per corner)

Both run the chain from the VGA input with the noise of the detect bench, sized from .noise of
the receiver at the same corner, on nominal devices.
"""

import sys
from pathlib import Path

import numpy as np

from . import chain, detection, measure, spice
from .measure import MeasureError

DECK = spice.ROOT / "benches/receiver/long_chain.sp"
COLUMNS = ["time", "vdd_v", "rst", "dout", "difference"]

# The quiet part starts 1.3 ms after power-up, as in the detect bench, and lasts 50 ms.
SETTLE_STOP = detection.SETTLE_STOP
QUIET_LENGTH = 50e-3

# 250 b/s on-off keying at 70 uV at the pins: a bit is 4 ms, 800 whole cycles of the carrier, and
# the pattern starts on a whole cycle after the quiet start. It holds single ones and zeros, two
# ones and two zeros in a row, and starts and ends with a one.
BIT_TIME = 4e-3
PATTERN = "1011001101"
PATTERN_START = 1.5e-3
# DOUT falls within 1 ms of a burst's end, so the run ends 1.5 ms after the last bit
PATTERN_TAIL = 1.5e-3


def bursts_of(pattern, start, bit_time):
    """(start, stop) of each run of ones in a bit pattern."""
    if not pattern or set(pattern) - {"0", "1"}:
        raise MeasureError(f"the pattern {pattern!r} is not a string of ones and zeros")
    found, begin = [], None
    for index, bit in enumerate(pattern + "0"):
        if bit == "1" and begin is None:
            begin = index
        elif bit == "0" and begin is not None:
            found.append((start + begin * bit_time, start + index * bit_time))
            begin = None
    return found


def burst_lines(bursts, amplitude):
    """Pairs of sine sources from preamp_noise to source_one, one pair a burst of whole cycles."""
    lines, node = [], "preamp_noise"
    for index, (start, stop) in enumerate(bursts):
        cycles = (stop - start) * detection.CENTRE
        if abs(cycles - round(cycles)) > 1e-6:
            raise MeasureError(f"burst {index} is {cycles:.3f} cycles long, not a whole number")
        on, off = f"burst_{index}_on", ("source_one" if index == len(bursts) - 1 else f"burst_{index}_off")
        lines.append(f"vburst_{index}_on {on} {node} dc 0 sin(0 {amplitude:.9g} 200k {start:.9g})")
        lines.append(f"vburst_{index}_off {off} {on} dc 0 sin(0 {-amplitude:.9g} 200k {stop:.9g})")
        node = off
    if not bursts:
        lines.append("vquiet source_one preamp_noise dc 0")
    return lines


def sources_file(folder, times, records, bursts, amplitude, stop):
    lines = [f".param stop_time={stop:.9g} max_step={detection.NOISE_STEP:.9g}"]
    lines += detection.pwl_lines("bpreamp", "preamp_noise", "0", times, records[0])
    lines += burst_lines(bursts, amplitude)
    lines += detection.pwl_lines("bvga", "vga_in", "source_one", times, records[1])
    (Path(folder) / "long_sources.spice").write_text("\n".join(lines) + "\n")


def settled(table, stop):
    chain.covers(table, stop * (1 - 1e-6), "the end of the run")
    release = chain.release_time(table)
    if release > SETTLE_STOP - 0.3e-3:
        raise MeasureError(f"the reset released at {release * 1e3:.3f} ms, too late for the quiet part")
    return release


def quiet_figures(table, stop):
    """DOUT edges from the quiet start to the end, and the filtered envelope difference's sigma and
    highest excursion over its own mean in that time (this run has no noise-free idle level)."""
    settled(table, stop)
    edges = [at for at, _ in chain.logic_edges(table) if at >= SETTLE_STOP]
    # the transient's last point may fall a rounding step short of the stop time
    end = min(stop, float(table["time"][-1]))
    values = detection.uniform(table["time"], table["difference"], SETTLE_STOP, end)
    return {"quiet_ms": (stop - SETTLE_STOP) * 1e3, "quiet_edges": float(len(edges)),
            "dout_high_at_end": float(chain.dout_high_at_end(table)),
            "floor_sigma_mv": float(np.std(values)) * 1e3, "floor_peak_mv": float(np.max(values) - np.mean(values)) * 1e3}


def read_bits(table, pattern, start, bit_time):
    """DOUT in the middle of each bit, as a string of ones and zeros."""
    return "".join("1" if detection.is_high(table, start + (index + 0.5) * bit_time) else "0"
                   for index in range(len(pattern)))


def pattern_figures(table, pattern, start, bit_time, stop):
    settled(table, stop)
    read = read_bits(table, pattern, start, bit_time)
    found = [at for at, _ in chain.logic_edges(table) if at >= SETTLE_STOP]
    return {"bit_errors": float(sum(a != b for a, b in zip(read, pattern))), "bits": float(len(pattern)),
            "bits_read": float(int(read, 2)), "edges_before": float(len([at for at in found if at < start])),
            "dout_edges": float(len(found)),
            "dout_high_at_end": float(chain.dout_high_at_end(table))}


def run(mode, header, netlist, folder):
    folder = Path(folder)
    sizes = detection.receiver_noise(header, netlist, folder / "noise")
    if mode == "quiet":
        stop, bursts = SETTLE_STOP + QUIET_LENGTH, []
    else:
        stop = PATTERN_START + len(PATTERN) * BIT_TIME + PATTERN_TAIL
        bursts = bursts_of(PATTERN, PATTERN_START, BIT_TIME)
    times, records = detection.sources(sizes["frequency"], sizes["preamp"], sizes["vga"], detection.noise_seed(),
                                       stop=stop)
    run_folder = folder / "chain"
    run_folder.mkdir(parents=True, exist_ok=True)
    sources_file(run_folder, times, records, bursts, sizes["burst_in"], stop)
    body = "\n".join(detection.rooted(detection.deck_body(DECK)))
    detection.timed_simulation(run_folder, "long_chain", header, body, f"long {mode}")
    table = measure.read_table(run_folder / "long.txt", COLUMNS)
    if mode == "quiet":
        return quiet_figures(table, stop)
    return pattern_figures(table, PATTERN, PATTERN_START, BIT_TIME, stop)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in ("quiet", "pattern"):
        print("usage: python3 -m preamp.long_runs quiet|pattern", file=sys.stderr)
        return 2
    mode = argv[0]
    return spice.command_bench(f"long {mode}", lambda header, netlist, folder: run(mode, header, netlist, folder))


if __name__ == "__main__":
    sys.exit(main())
