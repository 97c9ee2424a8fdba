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


def test_pseudo_resistor_term_follows_each_gate():
    low = budget.pseudo_resistor_density(budget.Design())

    class Lower(budget.Design):
        pseudo_resistor_n = budget.Design.pseudo_resistor_n / 4
        pseudo_resistor_p = budget.Design.pseudo_resistor_p / 4

    assert budget.pseudo_resistor_density(Lower()) == pytest.approx(2 * low, rel=1e-9)

    # one 0.044 Gohm and one 0.085 Gohm device at 70 C through 2.5 pF at 200 kHz, each
    # weighted by half the core gm, two channels in quadrature
    def one(resistance):
        return 0.5 * math.sqrt(4 * 1.380649e-23 * 343.15 / resistance) / (2 * math.pi * 200e3 * 2.5e-12)

    assert low == pytest.approx(math.sqrt(2) * math.hypot(one(0.044e9), one(0.085e9)), rel=1e-9)


def test_pseudo_resistor_weight_follows_the_gm_share():
    class NmosHeavy(budget.Design):
        gm_share_n = 0.8
        pseudo_resistor_p = 1e30

    class NmosLight(budget.Design):
        gm_share_n = 0.2
        pseudo_resistor_p = 1e30

    assert budget.pseudo_resistor_density(NmosHeavy()) == pytest.approx(4 * budget.pseudo_resistor_density(NmosLight()),
                                                                        rel=1e-6)


def test_well_gain_is_lower_in_common_mode():
    differential = budget.well_gain()
    common = budget.well_gain(common=True)
    assert 0.8 < differential < 1.6
    assert common < 0.6 * differential
    assert budget.bulk_crossover(common=True) < budget.bulk_crossover()


def test_noise_total_within_the_held_target():
    density, rms = budget.noise_total()
    assert rms == pytest.approx(density * math.sqrt(50e3), rel=1e-9)
    assert rms < budget.noise_target()[1]


def test_feedback_capacitor_meets_the_gain_with_a_finite_loop_gain():
    drawn, gate_drain = budget.feedback_cap()
    assert gate_drain == pytest.approx(0.55e-15 * 70, rel=1e-9)
    assert budget.gain_db() == pytest.approx(20.0, abs=1e-3)
    # an open-loop gain of 50 leaves the loop gain near 3, so Cf lies well below Cin / 10
    assert 0.25e-12 < drawn + gate_drain < 0.45e-12
    gain, beta = budget.closed_loop(drawn + gate_drain)
    assert 2 < budget.Design.open_loop_gain * beta < 4

    class Ideal(budget.Design):
        open_loop_gain = 1e9

    drawn, gate_drain = budget.feedback_cap(Ideal())
    assert drawn + gate_drain == pytest.approx(0.5e-12, rel=1e-6)


def test_power_and_bandwidth_hold_their_rows():
    assert sum(budget.power_terms().values()) < 8.5e-6
    assert budget.power_terms()["cores"] == pytest.approx(4.0e-6, rel=1e-9)
    assert budget.upper_edge() > 350e3
    assert budget.bulk_crossover() < 17.5e3


def test_table_prints_every_term():
    text = budget.table()
    for name in ("noise target, held", "gate pseudo-resistors", "power, total", "bulk-loop crossover, common"):
        assert name in text


def write_raw(path, vectors):
    lines = ["Title: noise terms", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(vectors) + 1}", "No. Points: 1", "Variables:", "\t0\tfrequency\tfrequency"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, (name, _) in enumerate(vectors, 1)]
    lines += ["Values:", " 0\t2.0e5"] + [f"\t{value!r}" for _, value in vectors]
    path.write_text("\n".join(lines) + "\n")


def core_vectors(core=3.0, flicker=4.0, resistor=12.0):
    total = math.hypot(core, flicker)
    rows = [("onoise_n.xdut.xopen.xamp_p.xmn.nsg13_lv_nmos", total),
            ("onoise_n.xdut.xopen.xamp_p.xmn.nsg13_lv_nmos_flicker", flicker),
            ("onoise_n.xdut.xopen.xamp_p.xmn.nsg13_lv_nmos_idid", core),
            ("onoise_n.xdut.xopen.xpor.xtiming1.nr1", resistor),
            ("onoise_n.xdut.xopen.xpor.xtiming1.nr1_body 1/f noise", 1.0),
            ("onoise_n.xdut.xopen.xpor.xtiming1.nr1_body thermal", math.sqrt(resistor ** 2 - 1)),
            ("onoise_r.xfixture.rmotional", 2.0)]
    output = math.sqrt(total ** 2 + resistor ** 2 + 4.0)
    return rows + [("inoise_spectrum", output / 10), ("onoise_spectrum", output)]


def test_noise_groups_split_the_core_flicker_and_refer_to_the_input(tmp_path):
    write_raw(tmp_path / "terms.raw", core_vectors())
    groups = budget.noise_groups(tmp_path / "terms.raw", 10.0)
    assert groups["cores, thermal"] == pytest.approx(0.3, rel=1e-6)
    assert groups["cores, flicker"] == pytest.approx(0.4, rel=1e-6)
    assert groups["transducer Rm"] == pytest.approx(0.2, rel=1e-6)
    assert groups["the rest"] == pytest.approx(1.2, rel=1e-6)
    assert groups["error amplifiers"] == 0.0


def test_noise_groups_refuse_totals_that_do_not_add_up(tmp_path):
    vectors = [(name, value * 2 if name == "onoise_spectrum" else value) for name, value in core_vectors()]
    write_raw(tmp_path / "terms.raw", vectors)
    with pytest.raises(budget.MeasureError):
        budget.noise_groups(tmp_path / "terms.raw", 10.0)


def test_read_raw_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(budget.MeasureError):
        budget.read_raw(tmp_path / "absent.raw")
    write_raw(tmp_path / "terms.raw", core_vectors())
    text = (tmp_path / "terms.raw").read_text()
    (tmp_path / "short.raw").write_text(text.rsplit("\t", 1)[0] + "\n")
    with pytest.raises(budget.MeasureError):
        budget.read_raw(tmp_path / "short.raw")
    (tmp_path / "word.raw").write_text(text.replace(" 0\t2.0e5", " 0\tword"))
    with pytest.raises(budget.MeasureError):
        budget.read_raw(tmp_path / "word.raw")


def test_drawn_feedback_cap_counts_units(tmp_path):
    netlist = tmp_path / "amp.spice"
    netlist.write_text("xcfn gate_n fb cap_cmim w=10u l=10u\nxcfp gate_p fb cap_cmim w=10u l=10u\n"
                       "xcin1 gate_n in cap_cmim w=10u l=10u\n")
    # 100 um2 at 1.5 fF/um2 and 40 um of edge at 40 aF/um, twice
    assert budget.drawn_feedback_cap(netlist=netlist) == pytest.approx(2 * (150e-15 + 1.6e-15), rel=1e-9)
    netlist.write_text("xcin1 gate_n in cap_cmim w=10u l=10u\n")
    with pytest.raises(budget.MeasureError):
        budget.drawn_feedback_cap(netlist=netlist)
