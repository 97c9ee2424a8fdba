import math

import pytest

from preamp import budget


def test_noise_target_against_a_hand_value():
    derived, held = budget.noise_target()
    # 70 uV peak is 49.50 uV rms; 12 dB of SNR and 6 dB of margin divide it by 7.943
    assert derived == pytest.approx(6.232e-6, rel=1e-3)
    assert held == 6.0e-6


def test_core_density_against_a_hand_value():
    # n Ut sqrt(q / I) with n = 1.4, Ut = 25.85 mV, I = 2.5 uA
    assert budget.core_density(celsius=27.0) == pytest.approx(9.17e-9, rel=5e-3)
    assert budget.core_density(celsius=70.0) > budget.core_density(celsius=27.0)


def test_pseudo_resistor_term_follows_its_floor():
    low = budget.pseudo_resistor_density(budget.Design())

    class Lower(budget.Design):
        pseudo_resistor_floor = budget.Design.pseudo_resistor_floor / 4

    assert budget.pseudo_resistor_density(Lower()) == pytest.approx(2 * low, rel=1e-9)
    # one 0.09 Gohm device at 70 C through 2.5 pF at 200 kHz
    one = math.sqrt(4 * 1.380649e-23 * 343.15 / 0.09e9) / (2 * math.pi * 200e3 * 2.5e-12)
    assert low == pytest.approx(2 * one, rel=1e-9)


def test_noise_total_within_the_held_target():
    density, rms = budget.noise_total()
    assert rms == pytest.approx(density * math.sqrt(50e3), rel=1e-9)
    assert rms < budget.noise_target()[1]


def test_feedback_capacitor_leaves_room_for_the_core():
    drawn, gate_drain = budget.feedback_cap()
    assert gate_drain == pytest.approx(0.55e-15 * 70, rel=1e-9)
    assert drawn + gate_drain == pytest.approx(0.5e-12, rel=1e-9)
    assert budget.gain_db() == pytest.approx(20.0, abs=1e-9)


def test_power_and_bandwidth_hold_their_rows():
    assert sum(budget.power_terms().values()) < 8.5e-6
    assert budget.power_terms()["cores"] == pytest.approx(4.0e-6, rel=1e-9)
    assert budget.upper_edge() > 350e3
    assert budget.bulk_crossover() < 17.5e3


def test_table_prints_every_term():
    text = budget.table()
    for name in ("noise target, held", "gate pseudo-resistors", "power, total", "bulk-loop crossover"):
        assert name in text
