from pathlib import Path

import pytest

from preamp import coupling
from preamp.coupling import CouplingError

CASES = Path(__file__).parent / "cases"


def test_coupling_of_a_known_extraction():
    table = coupling.coupling((CASES / "extracted_coupling.spice").read_text(), "preamp_open")
    assert table["vdd", "gnp"] == pytest.approx(4.0e-15)
    assert table["vdd", "gpp"] == pytest.approx(4.0e-15)
    assert table["vdd", "gnn"] == pytest.approx(1.0e-15)
    assert table["vdd", "gpn"] == pytest.approx(3.0e-15)
    assert table["outp", "gnp"] == pytest.approx(0.8e-15)
    assert table["outn", "gnn"] == pytest.approx(0.6e-15)
    assert table["outp", "gpn"] == pytest.approx(0.2e-15)
    assert table["outn", "gpp"] == pytest.approx(1e-17)
    assert table["outn", "gnp"] == 0.0


def test_device_capacitors_are_not_wiring():
    table = coupling.coupling((CASES / "extracted_coupling.spice").read_text())
    assert table["outp", "gnp"] == pytest.approx(0.8e-15)


def test_printed_figures_and_spread(capsys):
    assert coupling.main([str(CASES / "extracted_coupling.spice")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["vdd_gnp_ff"]) == pytest.approx(4.0)
    assert float(printed["vdd_gate_n_difference_ff"]) == pytest.approx(3.0)
    assert float(printed["vdd_gate_p_difference_ff"]) == pytest.approx(1.0)
    assert float(printed["output_gate_n_difference_ff"]) == pytest.approx(0.2)
    assert float(printed["output_gate_p_difference_ff"]) == 0.0


def test_channel_differences_in_both_orders():
    table = {(source, gate): 0.0 for source in coupling.SOURCES for gate in coupling.GATES}
    first = {**table, ("vdd", "gnp"): 5e-15, ("vdd", "gnn"): 2e-15}
    second = {**table, ("vdd", "gnp"): 2e-15, ("vdd", "gnn"): 5e-15}
    assert coupling.channel_differences(first)["vdd_gate_n_difference"] == pytest.approx(3e-15)
    assert coupling.channel_differences(second)["vdd_gate_n_difference"] == pytest.approx(3e-15)


@pytest.mark.parametrize("text, message", [
    ("C1 vdd gnp 2x\n", "unreadable capacitance"),
    ("C1 vdd gnp\n", "too short"),
    ("C1 vdd gnp 1f\nC2 outp gpp 1f\n", "no capacitor touches outn"),
])
def test_garbled_or_partial_netlists_fail(text, message):
    with pytest.raises(CouplingError, match=message):
        coupling.coupling(text)


def test_missing_netlist_fails(tmp_path, capsys):
    assert coupling.main([str(tmp_path / "none.spice")]) == 1
    assert "no such netlist" in capsys.readouterr().err
