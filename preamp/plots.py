"""Datasheet figures from a signoff sim run of the amplifier benches and from a packet run.

Usage: python3 -m preamp.plots RUNS PACKET OUTDIR
"""

import sys
from pathlib import Path

import numpy as np

from . import measure, packet, post
from .measure import MeasureError

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "black", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
LOOP_SIDES = {"cap_loop": ("p", "n"), "bulk_loop": ("common", "differential")}
LOOP_COLOURS = {("cap_loop", "p"): "tab:blue", ("cap_loop", "n"): "tab:cyan",
                ("bulk_loop", "common"): "tab:red", ("bulk_loop", "differential"): "tab:orange"}
SETTLE_TIME = 2e-3
OFFSET_WINDOW = 15e-3
GAIN_RANGE = (10.0, 100e6)
NOISE_RANGE = (150e3, 250e3)
SIZE = (6.4, 4.0)
DPI = 100


def run_folder(runs, bench, corner):
    folder = Path(runs) / "spec" / bench / corner
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such run")
    return folder


def source_of(folder):
    """'extracted layout' or 'schematic', from the cell netlist that signoff wrote into the run."""
    path = folder / "cells.spice"
    if not path.is_file():
        raise MeasureError(f"{path}: no cell netlist, so the run's source is unknown")
    comments = [line.lower() for line in path.read_text().splitlines()[:20] if line.startswith("*")]
    return "extracted layout" if any("extracted" in line for line in comments) else "schematic"


def corner_runs(runs, bench, corners=CORNERS):
    folders = {corner: run_folder(runs, bench, corner) for corner in corners}
    sources = {source_of(folder) for folder in folders.values()}
    if len(sources) != 1:
        raise MeasureError(f"{bench}: the corners mix the schematic and the extracted layout")
    return folders, sources.pop()


def gain_curve(folder):
    frequency, transfer = post.pin_transfer(folder)
    gain = 20 * np.log10(np.abs(transfer))
    lower, upper = measure.band_edges(frequency, transfer)
    return {"frequency": frequency, "gain_db": gain,
            "centre_db": measure.gain_db_at(frequency, transfer, post.CENTRE),
            "edges": [edge for edge in (lower, upper) if edge is not None],
            "edge_db": float(gain.max()) - 3.0}


def input_noise(folder):
    frequency, density = post.input_density(folder)
    return {"frequency": frequency, "density": density,
            "band_rms": measure.band_rms(frequency, density, *post.BAND)}


def startup_traces(folder):
    table = measure.read_table(folder / "startup.txt", ["time", "vdd_v", "outp", "outn", "settle_from"])
    end = post.settled_end(table, "the later supply ramp")
    mid = table["vdd_v"] / 2
    return {"time": table["time"] - float(table["settle_from"][0]),
            "outp": table["outp"], "outn": table["outn"], "mid": mid,
            "offset_p": table["outp"] - mid, "offset_n": table["outn"] - mid,
            "worst_offset": post.midrail_offset_mv(end) / 1e3}


def loop_curves(folder, sides):
    """Loop gain of each side, with its phase turned so that the margin reads as 180 degrees plus the phase at crossover."""
    frequency, gains = post.loop_gains(folder, "loop.txt", sides)
    curves = {}
    for side, gain in gains.items():
        margin, crossover = measure.phase_margin(frequency, gain)
        phase = np.degrees(np.unwrap(np.angle(gain)))
        at_crossover = np.interp(np.log10(crossover), np.log10(frequency), phase)
        phase += 360 * round((margin - 180 - at_crossover) / 360)
        curves[side] = {"frequency": frequency, "magnitude_db": 20 * np.log10(np.abs(gain)), "phase": phase,
                        "margin": margin, "crossover": crossover}
    return curves


def ripple_traces(folder):
    table = measure.read_table(folder / "ripple.txt", ["time", "vout", "outp", "window_start", "window_stop"])
    time = table["time"]
    start, stop = float(table["window_start"][0]), float(table["window_stop"][0])
    spurs = {name: measure.sine_amplitude(time, table[name], post.CENTRE, start, stop) for name in ("vout", "outp")}
    inside = (time >= start) & (time <= stop)
    return {"time": time[inside] - start,
            **{name: table[name][inside] - table[name][inside].mean() for name in ("vout", "outp")},
            "spurs": spurs}


def packet_decisions(folder):
    """Envelope of the packet and each bit's sample, placed at the middle of the bit that it was averaged over."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such run")
    envelope = measure.read_table(folder / "packet_envelope.txt", ["time", "envelope"])
    bits = measure.read_table(folder / "packet_bits.txt", ["bit", "sent", "decided", "sample", "threshold"])
    time = envelope["time"]
    for name in ("sent", "decided"):
        if not np.all(np.isin(bits[name], (0, 1))):
            raise MeasureError(f"{folder}: a {name} bit is neither 0 nor 1")
    if not np.array_equal(bits["bit"], np.arange(len(bits["bit"]))):
        raise MeasureError(f"{folder}: the bits are not numbered in order from 0")
    if np.any(bits["decided"] != (bits["sample"] > bits["threshold"])):
        raise MeasureError(f"{folder}: a decision does not follow its sample and threshold")
    middle = packet.bit_start(bits["bit"] + 0.5)
    if np.any(np.diff(time) <= 0) or middle[0] < time[0] or middle[-1] > time[-1]:
        raise MeasureError(f"{folder}: the envelope does not rise in time over the whole packet")
    return {"time": time, "envelope": envelope["envelope"], "middle": middle, "sample": bits["sample"],
            "threshold": bits["threshold"], "decided": bits["decided"].astype(int),
            "errors": bits["sent"] != bits["decided"]}


def collect(runs, packet_run):
    """Every figure's data, or the reasons why some can't be drawn."""
    figures, errors = {}, []

    def gather(name, build):
        try:
            figures[name] = build()
        except MeasureError as error:
            errors.append(f"{name}: {error}")

    def per_corner(bench, function, corners=CORNERS):
        folders, source = corner_runs(runs, bench, corners)
        return {"source": source, "corners": {corner: function(folder) for corner, folder in folders.items()}}

    def loops():
        data = {bench: per_corner(bench, lambda folder, sides=sides: loop_curves(folder, sides))
                for bench, sides in LOOP_SIDES.items()}
        sources = {part["source"] for part in data.values()}
        if len(sources) != 1:
            raise MeasureError("the two loops come from different sources")
        return {"source": sources.pop(), "loops": {bench: part["corners"] for bench, part in data.items()}}

    gather("gain", lambda: per_corner("ac", gain_curve))
    gather("noise", lambda: per_corner("noise", input_noise))
    gather("startup", lambda: per_corner("startup", startup_traces))
    gather("loops", loops)
    gather("ripple", lambda: per_corner("ripple", ripple_traces, ("tt",)))
    gather("packet", lambda: {"source": "model", "corners": {"tt": packet_decisions(packet_run)}})
    return figures, errors


def draw_gain(axes, data):
    for corner, curve in data["corners"].items():
        colour = COLOURS[corner]
        axes.semilogx(curve["frequency"], curve["gain_db"], color=colour, lw=1.2,
                      label=f"{corner}: {curve['centre_db']:.2f} dB at 200 kHz, {band_text(curve['edges'])}")
        axes.plot(post.CENTRE, curve["centre_db"], "o", color=colour, ms=4)
        axes.plot(curve["edges"], [curve["edge_db"]] * len(curve["edges"]), "|", color=colour, ms=14, mew=2)
    axes.axvline(post.CENTRE, color="grey", lw=0.6, ls=":")
    axes.set_xlim(*GAIN_RANGE)
    peak = max(curve["gain_db"].max() for curve in data["corners"].values())
    axes.set_ylim(peak - 40, peak + 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("differential gain (dB)")
    axes.legend(loc="lower center", fontsize=7, title="bars mark the -3 dB edges", title_fontsize=7)


def draw_noise(axes, data):
    axes.axvspan(*[edge / 1e3 for edge in post.BAND], color="0.9", label="175 to 225 kHz")
    for corner, curve in data["corners"].items():
        axes.plot(curve["frequency"] / 1e3, curve["density"] * 1e9, color=COLOURS[corner], lw=1.2,
                  label=f"{corner}: {curve['band_rms'] * 1e6:.2f} uV rms in band")
    axes.set_xlim(NOISE_RANGE[0] / 1e3, NOISE_RANGE[1] / 1e3)
    axes.set_ylim(bottom=0)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("input noise (nV/rtHz)")
    axes.legend(loc="lower right", fontsize=7)


def draw_startup(top, bottom, data):
    for corner, trace in data["corners"].items():
        colour, time = COLOURS[corner], trace["time"] * 1e3
        top.plot(time, trace["outp"], color=colour, lw=1.0,
                 label=f"{corner}: {trace['worst_offset'] * 1e3:.1f} mV")
        top.plot(time, trace["outn"], color=colour, lw=1.0, ls="--")
        top.plot(time, trace["mid"], color=colour, lw=0.6, ls=":")
        bottom.plot(time, trace["offset_p"] * 1e3, color=colour, lw=1.0)
        bottom.plot(time, trace["offset_n"] * 1e3, color=colour, lw=1.0, ls="--")
    window = OFFSET_WINDOW * 1e3
    for axes in (top, bottom):
        axes.axvline(SETTLE_TIME * 1e3, color="grey", lw=0.8, ls=":")
    bottom.axhspan(-window, window, color="0.9")
    bottom.text(1.0, window * 0.9, "15 mV window", fontsize=7, va="top", ha="center", color="0.3")
    bottom.set_ylim(-3 * window, 3 * window)
    top.set_ylabel("output (V)")
    bottom.set_ylabel("from mid-rail (mV)")
    bottom.set_xlabel("time after the supply ramp starts (ms)")
    top.legend(loc="lower center", fontsize=7, ncol=3, title_fontsize=7,
               title="from mid-rail at 2 ms (outp solid, outn dashed, mid-rail dotted)")


def draw_loops(top, bottom, data):
    for bench, corners in data["loops"].items():
        for corner, curves in corners.items():
            for side, curve in curves.items():
                colour, frequency = LOOP_COLOURS[bench, side], curve["frequency"]
                faint = corner != "tt"
                style = {"color": colour, "lw": 0.6 if faint else 1.2, "alpha": 0.3 if faint else 1.0,
                         "ls": "--" if side == LOOP_SIDES[bench][1] else "-"}
                label = None if faint else (f"{bench.replace('_', ' ')} {side}: {curve['margin']:.0f}\u00b0 "
                                            f"at {format_frequency(curve['crossover'])}")
                top.semilogx(frequency, curve["magnitude_db"], label=label, **style)
                bottom.semilogx(frequency, curve["phase"], **style)
                if not faint:
                    bottom.plot(curve["crossover"], curve["margin"] - 180, "o", color=colour, ms=4)
    top.axhline(0, color="grey", lw=0.6)
    bottom.axhline(-180, color="grey", lw=0.6)
    top.set_ylim(-60, 90)
    bottom.set_ylim(-360, 180)
    bottom.set_yticks(range(-360, 181, 90))
    top.set_ylabel("loop gain (dB)")
    bottom.set_ylabel("phase (\u00b0)")
    bottom.set_xlabel("frequency (Hz)")
    top.legend(loc="lower left", fontsize=7, title="phase margin at crossover", title_fontsize=7)


def draw_ripple(top, bottom, data):
    trace = data["corners"]["tt"]
    time = trace["time"] * 1e6
    top.plot(time, trace["vout"] * 1e3, color="black", lw=0.8)
    bottom.plot(time, trace["outp"] * 1e3, color="tab:blue", lw=0.8)
    for axes, name, text in ((top, "vout", "differential output"), (bottom, "outp", "outp alone")):
        axes.set_ylabel(f"{name} (mV)")
        reach = np.abs(trace[name]).max() * 1e3
        axes.set_ylim(-1.2 * reach, 1.7 * reach)
        axes.text(0.01, 0.95, f"{text}: 200 kHz spur {trace['spurs'][name] * 1e3:.3g} mV peak",
                  transform=axes.transAxes, fontsize=7, va="top",
                  bbox={"facecolor": "white", "edgecolor": "none", "alpha": 0.8})
    bottom.set_xlabel("time in the window, mean removed (us)")


def draw_packet(axes, data):
    trace = data["corners"]["tt"]
    axes.plot(trace["time"] * 1e3, trace["envelope"] * 1e6, color="0.4", lw=0.6, label="envelope")
    axes.step(trace["middle"] * 1e3, trace["threshold"] * 1e6, where="mid", color="tab:orange", lw=1.0,
              label="threshold")
    right = ~trace["errors"]
    for decided, marker in ((1, "^"), (0, "v")):
        for chosen, colour, text in ((right, "tab:green", "right"), (trace["errors"], "tab:red", "wrong")):
            pick = chosen & (trace["decided"] == decided)
            if np.any(pick):
                axes.plot(trace["middle"][pick] * 1e3, trace["sample"][pick] * 1e6, marker, color=colour, ms=4,
                          ls="none", label=f"decided {decided}, {text}")
    axes.set_xlabel("time (ms)")
    axes.set_ylabel("envelope (uV)")
    axes.set_ylim(0, 1.35 * trace["envelope"].max() * 1e6)
    axes.legend(loc="upper right", fontsize=7, ncol=2, title="bit mean over the middle of each bit", title_fontsize=7)


def format_frequency(value):
    for scale, unit in ((1e6, "MHz"), (1e3, "kHz")):
        if value >= scale:
            return f"{value / scale:.3g} {unit}"
    return f"{value:.3g} Hz"


def band_text(edges):
    if len(edges) == 1:
        return f"up to {format_frequency(edges[0])}"
    return " to ".join(format_frequency(edge) for edge in edges)


def title(name, data):
    errors = ""
    if name == "packet":
        trace = data["corners"]["tt"]
        count = int(trace["errors"].sum())
        errors = f", {count} bit error{'' if count == 1 else 's'} in {len(trace['errors'])}"
    corners = ", ".join(data["corners"]) if "corners" in data else "tt (slow_cold and fast_hot faint)"
    headings = {"gain": "Differential gain", "noise": "Input-referred noise", "startup": "Outputs after power-up",
                "loops": "Loop gains", "ripple": "Output under 20 mV supply ripple at 200 kHz",
                "packet": "OOK packet"}
    return f"{headings[name]}, {data['source']}, {corners}{errors}"


def draw(figures, runs, packet_run, outdir):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    panels = {"gain": (1, draw_gain), "noise": (1, draw_noise), "startup": (2, draw_startup),
              "loops": (2, draw_loops), "ripple": (2, draw_ripple), "packet": (1, draw_packet)}
    written = []
    for name, data in figures.items():
        rows, function = panels[name]
        origin = packet_run if name == "packet" else runs
        note = f"generated by make datasheet from {origin}"
        figure, axes = pyplot.subplots(rows, 1, figsize=SIZE, sharex=True, squeeze=False)
        function(*axes[:, 0], data)
        for each in axes[:, 0]:
            each.grid(True, which="major", lw=0.3, color="0.8")
            each.tick_params(labelsize=7)
            each.xaxis.label.set_size(8)
            each.yaxis.label.set_size(8)
        figure.suptitle(title(name, data), fontsize=9)
        figure.text(0.01, 0.01, note, fontsize=6, color="0.4")
        figure.tight_layout(rect=(0, 0.03, 1, 1))
        path = outdir / f"{name}.png"
        figure.savefig(path, dpi=DPI, metadata={"Description": f"{note} (python3 -m preamp.plots)"})
        pyplot.close(figure)
        written.append(path)
    return written


def main(arguments):
    if len(arguments) != 3:
        print("usage: python3 -m preamp.plots RUNS PACKET OUTDIR", file=sys.stderr)
        return 2
    runs, packet_run, outdir = arguments
    figures, errors = collect(runs, packet_run)
    if errors:
        for error in errors:
            print(f"no plot, {error}", file=sys.stderr)
        return 1
    for path in draw(figures, runs, packet_run, outdir):
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
