"""Error budget of the preamplifier: noise target, noise terms, power, gain, bandwidth and bulk loop.

Usage: python3 -m preamp.budget [RUNS]   (RUNS: the folder that make budget fills, for the as-built figures)
"""

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import post
from .measure import MeasureError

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
    gate_drain_per_width = 0.55e-9  # F/m, 0.5 to 0.65 fF/um
    slope_factor = 1.4
    body_share_p = 0.2            # gmb / gm of the core pmos at its bias, from the kit's model at tt
    cmim_area = 1.5e-3            # F/m2
    cmim_edge = 40e-12            # F/m


@dataclass(frozen=True)
class Design:
    vdd = 0.8
    vddh = 1.2
    ibias = 100e-9
    core_current = 2.5e-6
    open_loop_gain = 50.0         # core gm over its output conductance, at 1 um length
    replica_current = 1e-6        # four replica units at 250 nA
    divider_current = 0.25e-6
    error_amp_current = 53e-9     # each, its 25 nA reference branch included
    error_amp_tail = 12.5e-9
    # pair, folding sinks, mirror and both cascodes, each to the well at unity. At 200 kHz the
    # fold nodes' capacitance bypasses the sinks, so the cascodes' own noise is not suppressed.
    error_amp_noise_current = 48e-9
    servo_current = 50e-9         # replica drain servo on vddh, diode and tail
    input_cap = 5e-12             # per amplifier, split in halves
    core_width_n = 30e-6
    core_width_p = 40e-6
    gate_parasitic = 0.9e-12      # on the gate nodes of one amplifier, devices and wiring
    output_load = 2e-12
    output_wiring = 0.5e-12
    gm_share_n = 0.5              # gm_n over gm_n + gm_p, equal currents
    band = (175e3, 225e3)
    pseudo_resistor_n = 0.044e9   # gate_n pseudo-resistor at fast_hot, following its replica
    pseudo_resistor_p = 0.085e9   # gate_p, set low by the pmos gate current
    hot = 70.0
    rm = 500.0                    # transducer motional resistance
    plate = 1e-9
    pad = 1e-12
    integrator_cap = 5e-12
    flicker_density = 8.5e-9      # differential, from the kit's coefficients at these sizes


def noise_target(link=Link()):
    """Largest input noise that still leaves the SNR and the margin, against the specified figure."""
    rms_signal = link.peak_sensitivity / math.sqrt(2)
    derived = rms_signal / 10 ** ((link.snr_db + link.margin_db) / 20)
    return derived, min(derived, link.specified_noise)


def core_density(design=Design(), kit=Kit(), celsius=27.0):
    """Input noise of one inverter core in weak inversion: both devices add gm and 2qI each."""
    gm = 2 * design.core_current / (kit.slope_factor * thermal_voltage(celsius))
    return math.sqrt(2 * 2 * CHARGE * design.core_current) / gm


def closed_loop(feedback, design=Design(), kit=Kit()):
    """Gain and feedback factor of one amplifier for a total feedback capacitance (drawn and gate-drain).

    The core's open-loop gain is only about 50, so the loop gain A beta is near 3 and the gain
    falls short of Cin / Cf by the factor 1 + 1 / (A beta).
    """
    beta = feedback / (design.input_cap + feedback + design.gate_parasitic)
    return design.input_cap / feedback / (1 + 1 / (design.open_loop_gain * beta)), beta


def feedback_cap(design=Design(), kit=Kit(), gain=10.0):
    """Drawn feedback capacitance for a closed-loop gain of 10, less the core's own gate-drain capacitance."""
    gate_drain = kit.gate_drain_per_width * (design.core_width_n + design.core_width_p)
    low, high = 1e-15, design.input_cap / gain
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if closed_loop(middle, design, kit)[0] > gain else (low, middle)
    return (low + high) / 2 - gate_drain, gate_drain


def capacitive_division(design=Design()):
    """Input-referred growth of the core noise from the capacitors at the gates."""
    drawn, gate_drain = feedback_cap(design)
    return (design.input_cap + drawn + gate_drain + design.gate_parasitic) / design.input_cap


def pseudo_resistor_density(design=Design()):
    """Four gate pseudo-resistors, each referred through its half input capacitor at 200 kHz.

    A gate moves only its own device, so its noise reaches the output weighted by that device's
    share of the core gm. Two gates per channel add in quadrature, and the two channels again.
    """
    def referred(resistance, share):
        current = math.sqrt(4 * BOLTZMANN * (design.hot + 273.15) / resistance)
        return share * current / (2 * math.pi * 200e3 * design.input_cap / 2)

    channel = math.hypot(referred(design.pseudo_resistor_n, design.gm_share_n),
                         referred(design.pseudo_resistor_p, 1 - design.gm_share_n))
    return math.sqrt(2) * channel


def well_gain(design=Design(), kit=Kit(), common=False):
    """Output per volt on the n-well above the gate pseudo-resistor corner.

    The well drives the pmos through its body share of the pmos share of the core gm, and the
    capacitive loop multiplies it by 1 / beta of one gate node, less the finite loop gain. The
    card's gamma gives a body share of only 0.12 (gamma / 2 sqrt(2 phi_F)), so the share is
    read from the model's operating point. In common mode the pins float on their pads, so each
    input half reaches ground only in series with half a pad.
    """
    drawn, gate_drain = feedback_cap(design, kit)
    half_feedback = (drawn + gate_drain) / 2
    half_input = design.input_cap / 2
    if common:
        half_input = half_input * (design.pad / 2) / (half_input + design.pad / 2)
    inverse_beta = (half_input + half_feedback + design.gate_parasitic / 2) / half_feedback
    loop = design.open_loop_gain / inverse_beta
    return kit.body_share_p * (1 - design.gm_share_n) * inverse_beta * loop / (1 + loop)


def error_amp_gm(design=Design(), kit=Kit(), celsius=27.0):
    return design.error_amp_tail / 2 / (kit.slope_factor * thermal_voltage(celsius))


def error_amp_density(design=Design(), kit=Kit()):
    """Each error amplifier's output current noise on its integrator, through the well, at 200 kHz.

    The two channels add in quadrature, and the sum is referred to the input by the gain.
    """
    current = math.sqrt(2 * CHARGE * design.error_amp_noise_current)
    well = current / (2 * math.pi * 200e3 * design.integrator_cap)
    gain = 10 ** (gain_db(design) / 20)
    return math.sqrt(2) * well * well_gain(design) / gain


def noise_terms(design=Design(), kit=Kit()):
    """Differential input noise densities (V per root hertz) at 70 C."""
    core = core_density(design, kit, design.hot) * capacitive_division(design) * math.sqrt(2)
    motional = math.sqrt(4 * BOLTZMANN * (design.hot + 273.15) * design.rm)
    return {"cores, thermal": core, "cores, flicker": design.flicker_density,
            "gate pseudo-resistors": pseudo_resistor_density(design),
            "transducer Rm": motional, "error amplifiers": error_amp_density(design, kit)}


def noise_total(design=Design(), kit=Kit()):
    density = math.sqrt(sum(term ** 2 for term in noise_terms(design, kit).values()))
    return density, density * math.sqrt(design.band[1] - design.band[0])


def power_terms(design=Design()):
    return {"cores": 2 * design.core_current * design.vdd,
            "replicas and IBIAS": (2 * design.replica_current + design.ibias) * design.vdd,
            "pseudo-resistor bias": 30e-9 * design.vdd,
            "divider": design.divider_current * design.vdd,
            "error amplifiers, servo and their bias": (2 * design.error_amp_current + design.servo_current) * design.vddh}


def gain_db(design=Design()):
    drawn, gate_drain = feedback_cap(design)
    return 20 * math.log10(closed_loop(drawn + gate_drain, design)[0])


def upper_edge(design=Design(), kit=Kit(), celsius=70.0):
    """Closed-loop bandwidth: gm beta plus the core's own output conductance, over the effective load."""
    drawn, gate_drain = feedback_cap(design)
    feedback = drawn + gate_drain
    beta = closed_loop(feedback, design, kit)[1]
    load = design.output_load + feedback * (1 - beta) + design.output_wiring
    gm = 2 * design.core_current / (kit.slope_factor * thermal_voltage(celsius))
    return gm * (beta + 1 / design.open_loop_gain) / (2 * math.pi * load)


def bulk_crossover(design=Design(), common=False):
    return error_amp_gm(design) * well_gain(design, common=common) / (2 * math.pi * design.integrator_cap)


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
             ("bulk-loop crossover, differential", f"{bulk_crossover() / 1e3:.1f} kHz"),
             ("bulk-loop crossover, common", f"{bulk_crossover(common=True) / 1e3:.1f} kHz")]
    width = max(len(name) for name, _ in rows)
    return "\n".join(f"{name:<{width}}  {value}" for name, value in rows)


GROUPS = (("cores, thermal", r"\.xamp_[pn]\.xm[np]\."), ("gate pseudo-resistors", r"\.xamp_[pn]\.xpr[np]\."),
          ("input pseudo-resistors", r"\.xprin_[pn]\."), ("transducer Rm", r"\.rmotional$"),
          ("error amplifiers", r"\.xea_[pn]\."))


def read_raw(path):
    """Vectors of a one-point ascii rawfile, by name in file order; names may hold spaces."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such rawfile")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split("\t")[2] for k in range(count)]
        values = " ".join(lines[lines.index("Values:") + 1:]).split()
        numbers = [float(word) for word in values]
    except (StopIteration, ValueError, IndexError) as error:
        raise MeasureError(f"{path}: not a readable rawfile ({error})") from None
    if points != 1 or len(numbers) != count + 1:
        raise MeasureError(f"{path}: expected one point of {count} values")
    return list(zip(names, numbers[1:]))


def noise_groups(raw_path, gain):
    """Input-referred density of each device group, in quadrature, from a noise run's per-device summary.

    A device's total sits beside its generators, which carry its name and a suffix, so only the
    totals are summed. The cores' flicker generators are split out of their total.
    """
    vectors = read_raw(raw_path)
    names = {name for name, _ in vectors}
    output = dict(vectors).get("onoise_spectrum")
    if output is None:
        raise MeasureError(f"{raw_path}: no onoise_spectrum")
    totals = [(name, value) for name, value in vectors if name.startswith("onoise_") and name != "onoise_spectrum"
              and not any(name.startswith(other + "_") for other in names if other != name and other.startswith("onoise_"))]
    if not math.isclose(math.sqrt(sum(value ** 2 for _, value in totals)), output, rel_tol=0.01):
        raise MeasureError(f"{raw_path}: the device totals do not add up to the output noise")
    power = {group: 0.0 for group, _ in GROUPS}
    power["cores, flicker"] = 0.0
    power["the rest"] = 0.0
    for name, value in totals:
        group = next((group for group, pattern in GROUPS if re.search(pattern, name)), "the rest")
        power[group] += value ** 2
        if group == "cores, thermal":
            flicker = sum(other ** 2 for other_name, other in vectors if other_name.startswith(name + "_flicker"))
            power["cores, flicker"] += flicker
            power[group] -= flicker
    return {group: math.sqrt(max(total, 0.0)) / gain for group, total in power.items()}


def drawn_feedback_cap(kit=Kit(), netlist=Path(__file__).resolve().parent.parent / "circuits/inv_amp.spice"):
    """Feedback capacitance of one amplifier as drawn: its cmim units, area and edge."""
    units = re.findall(r"(?m)^xcf\w*\s+\S+\s+fb\s+cap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u", Path(netlist).read_text())
    if not units:
        raise MeasureError(f"{netlist}: no feedback capacitor")
    return sum(kit.cmim_area * float(w) * float(l) * 1e-12 + kit.cmim_edge * 2 * (float(w) + float(l)) * 1e-6
               for w, l in units)


def comparison(folder):
    """Each budget figure beside the simulated one, from the runs that make budget leaves in folder."""
    runs = folder / "runs" / "spec"
    typical = {bench: getattr(post, bench)(runs / bench / "tt") for bench in ("ac", "power", "bulk_loop")}
    hot = {bench: getattr(post, bench)(runs / bench / "fast_hot") for bench in ("ac", "noise")}
    _, gain = post.pin_transfer(folder / "terms")
    terms = noise_groups(folder / "terms" / "noise_terms.raw", abs(gain[0]))
    budget_terms = noise_terms()
    density, rms = noise_total()
    powers = power_terms()
    rest = sum(value for name, value in powers.items() if name not in ("cores", "error amplifiers, servo and their bias"))

    rows = [("gain at 200 kHz", 10 ** (gain_db() / 20), 10 ** (typical["ac"]["gain_db"] / 20), "V/V", "ac, tt, extracted"),
            ("feedback capacitor", feedback_cap()[0] * 1e15, drawn_feedback_cap() * 1e15, "fF", "drawn units"),
            ("upper -3 dB at 70 C", upper_edge() / 1e3, hot["ac"]["f_upper_khz"], "kHz", "ac, fast_hot, extracted"),
            ("bulk-loop crossover, differential", bulk_crossover() / 1e3, typical["bulk_loop"]["crossover_differential_khz"],
             "kHz", "bulk_loop, tt, extracted"),
            ("bulk-loop crossover, common", bulk_crossover(common=True) / 1e3, typical["bulk_loop"]["crossover_common_khz"],
             "kHz", "bulk_loop, tt, extracted")]
    rows += [(f"noise, {name}", budget_terms[name] * 1e9 if name in budget_terms else None, terms[name] * 1e9, "nV/rtHz", "noise terms, fast_hot, schematic")
             for name in terms]
    rows += [("noise, total", density * 1e9, hot["noise"]["vn_200k_nv"], "nV/rtHz", "noise, fast_hot, extracted"),
             ("noise, 175 to 225 kHz", rms * 1e6, hot["noise"]["vn_in_uv"], "uV rms", "noise, fast_hot, extracted"),
             ("power, cores", powers["cores"] * 1e6, typical["power"]["power_cores_uw"], "uW", "power, tt, extracted"),
             ("power, rest of VDD", rest * 1e6, typical["power"]["power_vdd_uw"] - typical["power"]["power_cores_uw"],
              "uW", "power, tt, extracted"),
             ("power, VDDH", powers["error amplifiers, servo and their bias"] * 1e6, typical["power"]["power_vddh_uw"],
              "uW", "power, tt, extracted"),
             ("power, total", sum(powers.values()) * 1e6, typical["power"]["power_uw"], "uW", "power, tt, extracted")]

    lines = [f"{'figure':<36}{'budget':>10}{'as built':>10}  {'unit':<8}{'ratio':>7}  source"]
    for name, planned, built, unit, source in rows:
        if planned is None:
            lines.append(f"{name:<36}{'none':>10}{built:>10.3g}  {unit:<8}{'':>7}  {source}, no budget term")
            continue
        ratio = built / planned
        flag = "  off by over 20 %" if not 0.8 <= ratio <= 1.2 else ""
        lines.append(f"{name:<36}{planned:>10.3g}{built:>10.3g}  {unit:<8}{ratio:>7.2f}  {source}{flag}")
    return "\n".join(lines)


def main(arguments):
    if not arguments:
        print(table())
        return 0
    try:
        print(comparison(Path(arguments[0])))
    except MeasureError as error:
        print(f"budget: no comparison, {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
