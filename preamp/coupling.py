"""Wiring capacitance from VDD and the outputs into the four gate nodes of an extracted netlist.

Usage: python3 -m preamp.coupling NETLIST [SUBCIRCUIT]
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

SOURCES = ("vdd", "outp", "outn")
GATES = ("gnp", "gpp", "gnn", "gpn")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?$", re.IGNORECASE)


class CouplingError(Exception):
    pass


def value(word):
    match = NUMBER.match(word)
    if not match:
        raise CouplingError(f"unreadable capacitance {word}")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def net(node):
    """The net of a node: an rc extraction names the pieces of a net NET__piece."""
    return node.lower().split("__")[0]


def capacitors(text, subcircuit=None):
    """Every two-terminal capacitor element (C...) of the netlist, or of one subcircuit, joined into continuation lines."""
    lines, inside = [], subcircuit is None
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = subcircuit is None or (len(words) > 1 and words[1].lower() == subcircuit.lower())
        elif keyword == ".ends":
            inside = subcircuit is None
        elif inside and keyword.startswith("c"):
            if len(words) < 4:
                raise CouplingError(f"capacitor line too short: {line.strip()}")
            found.append((net(words[1]), net(words[2]), value(words[3])))
    return found


def coupling(text, subcircuit=None):
    """{(source, gate): farads} for every source and gate, and the nets that the netlist names."""
    total, seen = defaultdict(float), set()
    for first, second, farads in capacitors(text, subcircuit):
        seen.update((first, second))
        for a, b in ((first, second), (second, first)):
            if a in SOURCES and b in GATES:
                total[a, b] += farads
    missing = [name for name in SOURCES + GATES if name not in seen]
    if missing:
        raise CouplingError(f"no capacitor touches {', '.join(missing)}, so the netlist is not an extraction of the amplifier")
    return {(source, gate): total[source, gate] for source in SOURCES for gate in GATES}


def channel_differences(table):
    """Coupling of channel P less that of channel N, in size: only the difference between the channels
    turns supply or output into a differential error."""
    return {"vdd_gate_n_difference": abs(table["vdd", "gnp"] - table["vdd", "gnn"]),
            "vdd_gate_p_difference": abs(table["vdd", "gpp"] - table["vdd", "gpn"]),
            "output_gate_n_difference": abs(table["outp", "gnp"] - table["outn", "gnn"]),
            "output_gate_p_difference": abs(table["outp", "gpp"] - table["outn", "gpn"])}


def main(arguments):
    if not arguments:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    path = Path(arguments[0])
    try:
        if not path.is_file():
            raise CouplingError(f"{path}: no such netlist")
        table = coupling(path.read_text(), arguments[1] if len(arguments) > 1 else None)
    except CouplingError as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    for (source, gate), farads in table.items():
        print(f"{source}_{gate}_ff = {farads * 1e15:.4g}")
    for name, farads in channel_differences(table).items():
        print(f"{name}_ff = {farads * 1e15:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
