"""ngspice runs for the project's command benches (model fit, packet)."""

import os
import re
import subprocess
import sys
from pathlib import Path

from .measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|^\s*error:|simulation\(s\) aborted|[Tt]imestep too small|"
                   r"no such command|Unable to open|^Too (few|many) parameters|^Undefined parameter|"
                   r"operating point failed|is not a valid .* line", re.M)


def signoff_paths():
    """Header and netlist that signoff gives a command bench."""
    paths = {}
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        value = os.environ.get(key)
        if not value:
            raise MeasureError(f"${key} is not set; run this as a signoff command bench")
        paths[key] = Path(value)
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not paths[key].is_file():
            raise MeasureError(f"{paths[key]}: no such file")
    return paths["SIGNOFF_HEADER"], paths["SIGNOFF_NETLIST"], paths["SIGNOFF_DIR"]


def amplifier(netlist=None):
    """Lines that define the subcircuit preamp: the schematic, or an extracted preamp_open with the straps."""
    if netlist is None:
        return f".include {ROOT}/circuits/preamp.spice\n"
    straps = [line for line in (ROOT / "circuits/preamp.spice").read_text().splitlines()
              if line.strip() and not line.startswith(("*", ".include"))]
    return f".include {netlist}\n" + "\n".join(straps) + "\n"


def simulate(folder, name, header, body):
    """Run one deck in folder and return its log, or raise MeasureError on any ngspice error."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(f"{name}\n{Path(header).read_text()}\n{body}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    found = ERROR.search(log)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit code {done.returncode}"
        raise MeasureError(f"{name}: ngspice failed ({reason}), see {folder / (name + '.log')}")
    return log


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def command_bench(label, work):
    """Run a command bench's work on signoff's header, netlist and folder, and print its figures."""
    try:
        figures = work(*signoff_paths())
    except MeasureError as error:
        print(f"{label}: no figure, {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0
