"""Figures computed from the tables that the benches write with wrdata."""

import math
import re
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_table(path, columns):
    """Columns of a wrdata table (set wr_vecnames, wr_singlescale) as float arrays."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")
    header, rows = lines[0], lines[1:]
    missing = [name for name in columns if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    return {name: data[:, header.index(name)] for name in columns}


def complex_column(table, name):
    return table[f"re_{name}"] + 1j * table[f"im_{name}"]


def interpolate_log(frequency, values, at):
    """Value at one frequency, interpolated on a log frequency axis."""
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the swept range")
    return float(np.interp(math.log10(at), np.log10(frequency), values))


def gain_db_at(frequency, transfer, at):
    return interpolate_log(frequency, 20 * np.log10(np.abs(transfer)), at)


def band_edges(frequency, transfer):
    """Lower and upper frequencies where the response is 3 dB below its peak.

    The lower edge is None when the sweep does not reach it.
    """
    magnitude = 20 * np.log10(np.abs(transfer))
    peak = int(np.argmax(magnitude))
    below = magnitude - (magnitude[peak] - 3.0)
    logf = np.log10(frequency)

    def crossing(indices):
        for first, second in indices:
            if below[first] >= 0 > below[second]:
                share = below[first] / (below[first] - below[second])
                return 10 ** (logf[first] + share * (logf[second] - logf[first]))
        return None

    upper = crossing((k, k + 1) for k in range(peak, len(frequency) - 1))
    lower = crossing((k, k - 1) for k in range(peak, 0, -1))
    if upper is None:
        raise MeasureError("the response does not fall 3 dB above its peak")
    return lower, upper


def band_rms(frequency, density, low, high, points=2001):
    """RMS of a noise density (per root hertz) between two frequencies."""
    if low >= high:
        raise MeasureError("the band is empty")
    grid = np.linspace(low, high, points)
    power = np.interp(grid, frequency, np.asarray(density) ** 2, left=np.nan, right=np.nan)
    if np.any(np.isnan(power)):
        raise MeasureError("the noise sweep does not span the band")
    return math.sqrt(np.trapezoid(power, grid))


def psrr_db(signal_transfer, supply_transfer):
    """Input-referred rejection: signal gain over supply gain, in dB."""
    supply = abs(supply_transfer)
    if supply == 0:
        raise MeasureError("the supply transfer is exactly zero, so the run did not excite the supply")
    return 20 * math.log10(abs(signal_transfer) / supply)


def loop_gain(voltage_run_load, current_run_probe):
    """Loop gain by Middlebrook's double injection at one break.

    The probe is a zero-volt source from the driving side to the loaded side of
    the break and a current source into the loaded side. The first run drives the
    source at ac 1 and gives the loaded side's voltage v; the second drives the
    current source at ac 1 and gives the current i through the zero-volt source.
    With Tv = -(v + 1) / v and Ti = -i / (i + 1), T = (Tv Ti - 1) / (Tv + Ti + 2),
    which reduces to the form below and stays finite for an ideal driver (i = -1).
    """
    return (current_run_probe - voltage_run_load) / (voltage_run_load - current_run_probe - 1)


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees and unity-gain frequency of a loop gain T (negative feedback when T > 0).

    The phase at the last fall through unity is taken in (-360, 0] degrees, so that a loop whose
    low end leads (a zero from a coupling capacitor) reads the same as one that starts at 0, and
    positive feedback, which adds 180 degrees, reads as no margin.
    """
    magnitude = np.abs(loop_gain)
    crossings = [k for k in range(len(frequency) - 1) if magnitude[k] >= 1 > magnitude[k + 1]]
    if not crossings:
        raise MeasureError("the loop gain never falls through unity")
    k = crossings[-1]
    share = math.log(magnitude[k]) / (math.log(magnitude[k]) - math.log(magnitude[k + 1]))
    logf = math.log10(frequency[k]) + share * (math.log10(frequency[k + 1]) - math.log10(frequency[k]))
    phase = np.degrees(np.unwrap(np.angle(loop_gain[k:k + 2])))
    at_unity = phase[0] + share * (phase[1] - phase[0])
    at_unity -= 360 * math.ceil(at_unity / 360)
    return 180 + at_unity, 10 ** logf


def worst(values, lowest=True):
    """The worst of several figures: the lowest for a margin, the highest for an error."""
    values = list(values)
    if not values:
        raise MeasureError("nothing to pick a worst from")
    return min(values) if lowest else max(values)


def sine_amplitude(time, signal, frequency, start, stop):
    """Amplitude of one frequency in a window, by least squares on a uniform resampling."""
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError("the window lies outside the transient")
    cycles = (stop - start) * frequency
    if cycles < 2:
        raise MeasureError("the window holds fewer than two cycles")
    grid = np.linspace(start, stop, max(200, int(cycles * 100)))
    values = np.interp(grid, time, signal)
    omega = 2 * math.pi * frequency
    basis = np.column_stack([np.sin(omega * grid), np.cos(omega * grid), np.ones_like(grid)])
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return math.hypot(coefficients[0], coefficients[1])


def mean_power(time, volts, amps, start, stop):
    """Mean power drawn from one supply over a window (amps flowing out of the supply)."""
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError("the window lies outside the transient")
    grid = np.linspace(start, stop, 2001)
    power = np.interp(grid, time, volts) * np.interp(grid, time, amps)
    return float(np.trapezoid(power, grid) / (stop - start))


def device_currents(path):
    """Drain current of every MOS device, from ngspice's 'show n : ids' with altshow set.

    The OSDI resistors print there too, with no current, and are passed over by their model.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such device list")
    currents, name, model = {}, None, ""
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 1 and words[0].endswith(":"):
            name, model = words[0][:-1].lower(), ""
        elif len(words) == 3 and words[:2] == ["model", "="]:
            model = words[2].lower()
        elif len(words) == 2 and words[0] == "ids" and name is not None and "mos" in model:
            try:
                currents[name] = float(words[1])
            except ValueError:
                raise MeasureError(f"{path}: unreadable current of {name}") from None
            name = None
    if not currents:
        raise MeasureError(f"{path}: no device currents")
    return currents


def circuit_of(path):
    """Subcircuits of ngspice's logical listing: {name: (ports, {instance: (nodes, subcircuit)})}, top level under ''."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such listing")
    lines, ports, current = {"": []}, {"": []}, ""
    for line in path.read_text().lower().splitlines():
        words = line.split(":", 1)[1].split() if re.match(r"^\s*\d+\s*:", line) else []
        if not words:
            continue
        if words[0] == ".subckt" and len(words) > 1:
            current = words[1]
            names = words[2:words.index("params:")] if "params:" in words else words[2:]
            ports[current], lines[current] = [word for word in names if "=" not in word], []
        elif words[0] == ".ends":
            current = ""
        elif words[0].startswith("x"):
            lines[current].append(words)
    circuit = {}
    for name, instances in lines.items():
        placed = {}
        for words in instances:
            for count, word in enumerate(words[1:]):
                if word in ports and len(ports[word]) == count:
                    placed[words[0]] = (words[1:count + 1], word)
                    break
            else:
                placed[words[0]] = None
        circuit[name] = (ports[name], placed)
    return circuit


def device_nodes(circuit, device):
    """Top-level names of the nodes of a device named as in ngspice's show (n.xdut.xopen.x76.nsg13_lv_nmos)."""
    path = device.lower().split(".")[1:-1]
    scope, names = "", {}
    for depth, instance in enumerate(path):
        placed = circuit[scope][1]
        if placed.get(instance) is None:
            raise MeasureError(f"no instance {'.'.join(path[:depth + 1])} of a known subcircuit in the listing")
        nodes, inner = placed[instance]
        outer = [names.get(node, node if not depth else ".".join(path[:depth] + [node])) for node in nodes]
        names, scope = dict(zip(circuit[inner][0], outer)), inner
    return scope, [names[port] for port in circuit[scope][0]]


def nmos_between(listing, devices, drain, source):
    """Devices of the list that are NMOS subcircuits with their channel between two top-level nodes, either way round."""
    circuit, found = circuit_of(listing), []
    for device in devices:
        kind, nodes = device_nodes(circuit, device)
        if "nmos" in kind and {nodes[0], nodes[2]} == {drain, source}:
            found.append(device)
    return found


def channel_current(listing, devices, drain, source="0"):
    """Total current of the NMOS devices between two nodes, which works on a schematic and on an extraction alike."""
    currents = device_currents(devices)
    names = nmos_between(listing, currents, drain, source)
    if not names:
        raise MeasureError(f"{listing}: no nmos device between {drain} and {source}")
    return sum(abs(currents[name]) for name in names)


SERVO_WINDOW = 20e-3


def operating_point_faults(point, vdd, vddh, core_target):
    """Reasons why an operating point is not the intended one; empty when it is."""
    faults = []
    for side in ("p", "n"):
        for gate, replica in (("gn", "vbn"), ("gp", "vbp")):
            distance = point[f"{gate}_{side}"] - point[replica]
            if abs(distance) > 2e-3:
                faults.append(f"{gate}_{side} is {distance * 1e3:.1f} mV from {replica}")
        well = point[f"nw_{side}"]
        if not vdd - 0.3 <= well <= vddh - 0.15:
            faults.append(f"nw_{side} at {well:.3f} V is outside {vdd - 0.3:.2f} to {vddh - 0.15:.2f} V")
        current = point[f"icore_{side}"]
        if abs(current - core_target) > 0.2 * core_target:
            faults.append(f"icore_{side} is {current * 1e6:.2f} uA against {core_target * 1e6:.2f} uA")
    servo = point["drain"] - point["vref"]
    if abs(servo) > SERVO_WINDOW:
        faults.append(f"replica drain is {servo * 1e3:.1f} mV from vref")
    return faults
