"""The smallest own check that stands in for the fault check of cross_divider_on_own_drain,
which signoff/pending lists as a tool row: the VGA alone at slow_cold and 48 dB, with and
without the fault's patch on a copy of circuits/."""

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests/cases/vga_gain_slow_cold.sp"
PATCH = ROOT / "tests/faults/cross_divider_on_own_drain.patch"
ROW_WIDTH_DB = 1.5


def gain_db(folder, fault):
    """gain_db of the deck on a copy of circuits/, with the kit's models and OSDI devices from the
    project's ngspice init file (make test writes it)."""
    init = ROOT / "build/spice/.spiceinit"
    if not init.is_file():
        raise FileNotFoundError(f"{init}: no ngspice init file; run this through make test")
    shutil.copytree(ROOT / "circuits", folder / "circuits")
    shutil.copy(DECK, folder / DECK.name)
    if fault:
        subprocess.run(["patch", "-p1", "-s", "-i", str(PATCH)], cwd=folder, check=True)
    done = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(init.parent)), timeout=600)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and not re.search(r"^Error|[Tt]imestep too small", log, re.M), log[-2000:]
    found = re.findall(r"^gain_db\s*=\s*(\S+)", log, re.M)
    assert len(found) == 1, log[-2000:]
    return float(found[0])


def test_the_cross_divider_fault_moves_the_gain_beyond_the_row(tmp_path):
    good = gain_db(tmp_path / "good", False)
    bad = gain_db(tmp_path / "bad", True)
    # about 5.4 dB a stage, four stages at 48 dB
    assert good - bad > ROW_WIDTH_DB
    assert 45 < good < 52
