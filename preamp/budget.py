"""Error budget of the preamplifier: noise target, noise terms, power, gain, bandwidth and bulk loop.

Usage: python3 -m preamp.budget
"""

import math
import sys
from dataclasses import dataclass

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + 273.15) / CHARGE


@dataclass(frozen=True)
class Link:
    peak_sensitivity = 70e-6      # smallest peak signal at the pins
    snr_db = 12.0                 # OOK at 250 b/s for a bit-error rate of 1e-3
    margin_db = 6.0
    specified_noise = 6.0e-6      # rms, 175 to 225 kHz


@dataclass(frozen=True)
class Kit:
    cox_n = 15.4e-3               # F/m2
    cox_p = 17.5e-3
    body_factor_p = 0.22          # V^0.5
    gate_drain_per_width = 0.55e-9  # F/m, 0.5 to 0.65 fF/um
    slope_factor = 1.4


@dataclass(frozen=True)
class Design:
    vdd = 0.8
    vddh = 1.2
    ibias = 100e-9
    core_current = 2.5e-6
    replica_current = 1e-6        # four replica units at 250 nA
    divider_current = 0.25e-6
    error_amp_current = 53e-9     # each, its 25 nA reference branch included
    input_cap = 5e-12             # per amplifier, split in halves
    core_width_n = 30e-6
    core_width_p = 40e-6
    gate_parasitic = 0.9e-12      # on gate_p, device and wiring
    output_load = 2e-12
    band = (175e3, 225e3)
    pseudo_resistor_floor = 0.09e9  # gate pseudo-resistors, set low by the pmos gate current
    hot = 70.0
    rm = 500.0                    # transducer motional resistance
    plate = 1e-9
    integrator_cap = 5e-12
    well_gain = 0.6               # well to output, differential mode, above the pseudo-resistor corner
    error_amp_gm = 0.15e-6
    flicker_density = 8.5e-9      # differential, from the kit's coefficients at these sizes
    error_amp_density = 2e-9


def noise_target(link=Link()):
    """Largest input noise that still leaves the SNR and the margin, against the specified figure."""
    rms_signal = link.peak_sensitivity / math.sqrt(2)
    derived = rms_signal / 10 ** ((link.snr_db + link.margin_db) / 20)
    return derived, min(derived, link.specified_noise)


def core_density(design=Design(), kit=Kit(), celsius=27.0):
    """Input noise of one inverter core in weak inversion: both devices add gm and 2qI each."""
    gm = 2 * design.core_current / (kit.slope_factor * thermal_voltage(celsius))
    return math.sqrt(2 * 2 * CHARGE * design.core_current) / gm


def feedback_cap(design=Design(), kit=Kit()):
    """Drawn feedback capacitance: Cin / 10 less the core's own gate-drain capacitance."""
    gate_drain = kit.gate_drain_per_width * (design.core_width_n + design.core_width_p)
    return design.input_cap / 10 - gate_drain, gate_drain


def capacitive_division(design=Design()):
    """Input-referred growth of the core noise from the capacitors at the gates."""
    drawn, gate_drain = feedback_cap(design)
    return (design.input_cap + drawn + gate_drain + design.gate_parasitic) / design.input_cap


def pseudo_resistor_density(design=Design()):
    """Four gate pseudo-resistors at their lowest value, each referred through its half input capacitor at 200 kHz.

    Two per channel add in quadrature, and the two channels again, so the sum is twice one of them.
    """
    current = math.sqrt(4 * BOLTZMANN * (design.hot + 273.15) / design.pseudo_resistor_floor)
    one = current / (2 * math.pi * 200e3 * design.input_cap / 2)
    return 2 * one


def noise_terms(design=Design(), kit=Kit()):
    """Differential input noise densities (V per root hertz) at 70 C."""
    core = core_density(design, kit, design.hot) * capacitive_division(design) * math.sqrt(2)
    motional = math.sqrt(4 * BOLTZMANN * (design.hot + 273.15) * design.rm)
    return {"cores, thermal": core, "cores, flicker": design.flicker_density,
            "gate pseudo-resistors": pseudo_resistor_density(design),
            "transducer Rm": motional, "error amplifiers": design.error_amp_density}


def noise_total(design=Design(), kit=Kit()):
    density = math.sqrt(sum(term ** 2 for term in noise_terms(design, kit).values()))
    return density, density * math.sqrt(design.band[1] - design.band[0])


def power_terms(design=Design()):
    return {"cores": 2 * design.core_current * design.vdd,
            "replicas and IBIAS": (2 * design.replica_current + design.ibias) * design.vdd,
            "pseudo-resistor bias": 30e-9 * design.vdd,
            "divider": design.divider_current * design.vdd,
            "error amplifiers and their bias": 2 * design.error_amp_current * design.vddh}


def gain_db(design=Design()):
    drawn, gate_drain = feedback_cap(design)
    return 20 * math.log10(design.input_cap / (drawn + gate_drain))


def upper_edge(design=Design(), kit=Kit(), celsius=70.0):
    """Closed-loop bandwidth: gm times the feedback factor over the effective load."""
    drawn, gate_drain = feedback_cap(design)
    feedback = drawn + gate_drain
    beta = feedback / (design.input_cap + feedback + design.gate_parasitic)
    load = design.output_load + feedback * (1 - beta) + 0.5e-12
    gm = 2 * design.core_current / (kit.slope_factor * thermal_voltage(celsius))
    return gm * beta / (2 * math.pi * load)


def bulk_crossover(design=Design()):
    return design.error_amp_gm * design.well_gain / (2 * math.pi * design.integrator_cap)


def table():
    derived, held = noise_target()
    density, rms = noise_total()
    rows = [("noise target, derived", f"{derived * 1e6:.2f} uV rms"),
            ("noise target, held", f"{held * 1e6:.2f} uV rms")]
    rows += [(f"noise, {name}", f"{value * 1e9:.2f} nV/rtHz") for name, value in noise_terms().items()]
    rows += [("noise, total", f"{density * 1e9:.2f} nV/rtHz, {rms * 1e6:.2f} uV rms")]
    rows += [(f"power, {name}", f"{value * 1e6:.2f} uW") for name, value in power_terms().items()]
    rows += [("power, total", f"{sum(power_terms().values()) * 1e6:.2f} uW"),
             ("feedback capacitor, drawn", f"{feedback_cap()[0] * 1e15:.0f} fF"),
             ("gain at 200 kHz", f"{gain_db():.2f} dB"),
             ("upper -3 dB at 70 C", f"{upper_edge() / 1e3:.0f} kHz"),
             ("bulk-loop crossover", f"{bulk_crossover() / 1e3:.1f} kHz")]
    width = max(len(name) for name, _ in rows)
    return "\n".join(f"{name:<{width}}  {value}" for name, value in rows)


if __name__ == "__main__":
    print(table())
    sys.exit(0)
