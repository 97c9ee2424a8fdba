Narrowband piezo preamplifier
=============================

The preamplifier takes a floating piezo transducer with a 200 kHz resonance
and gives a differential output with a gain near 19.3 dB from 6.7 kHz to
660 kHz. It is an analog IP block in IHP SG13G2 for an underwater sensor-node
chip, and runs from the node's 0.8 V rail (VDD) with 1.2 V (VDDH) for its
error amplifiers. It draws about 6.1 uW and refers 4.4 uV rms of noise to its
input between 175 and 225 kHz at tt.

Design
------

Each transducer terminal drives its own capacitive-feedback amplifier. The
core of each is a single inverter of sg13_lv devices in weak inversion, with
no series current source. The input capacitor of each core is split in two
halves, so that the NMOS gate and the PMOS gate take their own replica
biases through pseudo-resistors. Thirteen cap_cmim units form each input
half and one unit each feedback capacitor, which with the core's open-loop
gain of about 50 gives a closed-loop gain near 9.3.

The core current is set by a tenfold mirror from the IBIAS pin. An NMOS
replica, whose drain a servo amplifier on VDDH holds at VREF, drives VBN,
so the core NMOS and its replica run at the same drain voltage and the
current is the count of fingers (2.5 uA for each core). A PMOS replica sets
VBP. The output DC level of each side is held at mid-rail by bulk feedback:
a folded-cascode error amplifier on VDDH compares its output with VREF and
integrates the error onto a 5 pF cap_cmim at the core PMOS n-well. No bias
loop loads the input gates, and the bulk loop crosses over near 7 kHz, more
than a decade below the band.

VREF is VDD/2 from two rhigh strings. The gate pseudo-resistors are biased by
replica pairs on the IPR current, near 0.09 Gohm. The input pseudo-resistors
hold each pin at VREF through 0.2 to 0.4 Gohm, biased by a replica pair of
their own on VREF that carries 2.5 nA, and the replica's gate node is the VPR
pin. A power-on reset holds
every gate on its replica and both inputs on VREF until 0.3 to 1 ms after the
later of the two supplies is up.

.. code-block:: text

                  VDD 0.8 V                                      VDDH 1.2 V
                    |                                               |
  INP o---+---------+-- Cin_n -- gate_n --+                         |
          |         +-- Cin_p -- gate_p --+-- inverter core --+---- OUTP (2 pF)
          |             Cf_n, Cf_p from OUTP                  |     |
          |             pseudo-resistors to VBN, VBP, reset   NWP <-- error_amp P <-- OUTP, VREF
    [transducer]        pseudo-resistor (gate VPR) to VREF    |     C_int 5 pF to VDD
          |
  INN o---+---- mirror image: core N, error_amp N, NWN --------------- OUTN (2 pF)

  IBIAS o-- bias_gen: tenfold mirror, PMOS replica, NMOS replica with   --> VBN VBP IEA1 IEA2 IPR
            its drain servo on VDDH (4 pF on VBN), sinks
            pr_bias: replica pairs for the gate pseudo-resistors        --> VPRN VPRP
  VPR   o-- gate node of the input pseudo-resistors' replica (in pr_bias)
  VDD   o-- vref_div: two rhigh strings                                  --> VREF = VDD/2
  VDD, VDDH o-- por: rhigh and cmim delay, inverter chain                 --> RST, RSTB

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 30 46

   * - Pin
     - Direction
     - Level
     - Function
   * - INP, INN
     - in
     - VREF, through the input pseudo-resistors
     - transducer terminals, for a floating source
   * - OUTP, OUTN
     - out
     - VDD/2
     - differential output, each into 2 pF
   * - VDD
     - supply
     - 0.76 to 0.84 V
     - cores, replicas, divider and reset
   * - VDDH
     - supply
     - 1.08 to 1.32 V
     - error amplifiers and the replica drain servo
   * - VSS
     - supply
     - 0 V
     - ground and substrate
   * - IBIAS
     - in
     - 100 nA into the pin
     - reference of the tenfold mirror
   * - VPR
     - in/out
     - 0.03 V (slow_cold) to 0.25 V (fast_hot) when left open
     - gate node of the input pseudo-resistors' replica

IBIAS keeps one value at every corner and every mismatch sample, because
there is no trim.

VPR
---

The VPR pin is the gate node of the replica that biases the input
pseudo-resistors, so it needs no connection. Its impedance is that of the
replica pair at 2.5 nA, about 15 Mohm, and every use other than leaving it
open must respect that.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Use
     - Effect
   * - Left open
     - The pseudo-resistors sit at 0.28, 0.39 and 0.22 Gohm at tt, slow_cold
       and fast_hot (inv_amp block bench, schematic), and a pad leakage of
       1 pA at 0 C to 10 pA at 70 C of either sign moves each input 0.38 to
       2.25 mV from VREF (row input_dc, extracted). Every row of the
       specification is met this way.
   * - Decoupled
     - A capacitor to VSS filters the replica's own noise. With 10 pF and
       100 pF the outputs were within 2.3 and 2.8 mV of mid-rail 2 ms after
       power-up at the worst corner, against 2.3 mV with the 1 pF pad alone
       (startup bench, schematic, nominal devices, ``signoff sim
       signoff/preamp.toml startup --at vpr_cap=10p,100p``).
   * - Observed
     - A probe loads a node that carries only 2.5 nA. A 1 Gohm probe draws
       0.03 to 0.25 nA over the corners, a tenth of the replica's current at
       most, while a 10 Mohm probe would take all of it. These are estimates
       from the VPR levels. No run with a probe was made.
   * - Overdriven
     - A source then sets the gate directly and the replica is bypassed. One
       fixed voltage spreads the resistance by about 5300:1 over the corners
       (0.25 V gives 14 Gohm at tt, 971 Gohm at slow_cold and 0.18 Gohm at
       fast_hot), and at slow_cold a pad leakage of 1 pA then moves an input
       by hundreds of mV (design notes, Fixed VPR against pad leakage). The
       source must sink the replica's 2.5 nA.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Corner names
   * - VDD
     - 0.76 to 0.84 V
     - slow_cold at 0.76 V, fast_hot at 0.84 V
   * - VDDH
     - 1.08 to 1.32 V
     - slow_cold at 1.08 V, fast_hot at 1.32 V
   * - Temperature
     - 0 to 70 C
     - slow_cold at 0 C, fast_hot at 70 C
   * - Devices and passives
     - tt, ss with wcs passives, ff with bcs passives
     - tt, slow_cold, fast_hot
   * - Source
     - series RLC at 200 kHz, Q of 4, with 1 nF across the pins
     -
   * - Load
     - 2 pF on each output
     -

The supplies may come up in either order. Both start-up rows of the
project's own (startup_vdd_first and startup_vddh_first) start the amplifier
with one supply 5 ms after the other.

Performance
-----------

The table below is generated by ``make datasheet`` from the values of the
signoff run named in its first line. The source column says whether a figure
comes from the extracted layout (``preamp_open`` with Magic's junction areas
and C-only wiring, or the drawn top cell ``preamp`` for the row that says
so), the schematic, or the behavioural model. A row with mismatch samples
gives its worst sample at tt and at the corner named. Rows still open are
listed in ``signoff/pending``.

.. include:: results.rst

Under the 20 mV square ripple on VDD each output carries a spur of about
16 mV at 200 kHz, which the floating transducer sees as common mode. The
differential spur of the ripple_spur row is what mismatch turns into signal.

.. figure:: gain.png

   Differential gain from the pins to the outputs, extracted layout.

.. figure:: noise.png

   Input-referred noise density, extracted layout.

.. figure:: startup.png

   Outputs after a 10 us ramp of both supplies, extracted layout, nominal
   devices.

.. figure:: loops.png

   Loop gains of the capacitive loop and of the bulk loop (common and
   differential mode), with their phase margins, extracted layout.

.. figure:: ripple.png

   Outputs under a 20 mV square ripple on VDD at 200 kHz, extracted layout,
   nominal devices.

The plots are generated by ``make datasheet`` from its own runs of the
benches at the three corners (``signoff sim`` on the extracted layout, no
mismatch), at the revision named with the table.

Behavioural model
-----------------

``model/preamp.va`` is a Verilog-A model of the whole amplifier for the node's
system simulation. ``make model`` compiles it with OpenVAF to
``build/model/preamp.osdi``, which ngspice loads with ``osdi`` in its
start-up file. The module ``preamp_model`` has the ports INP, INN, OUTP,
OUTN, VDD and VSS, in that order. The parameters fitted at tt are:

.. code-block:: text

   .model preamp_va preamp_model gain=9.92 f_high_pass=6.64k f_low_pass=780k
   + noise_density=19.1n psrr_db=54.4 supply_gain=1.23
   nmodel inp inn outp outn vdd vss preamp_va

The model is a first-order high-pass at the bulk-loop corner times a
first-order low-pass at the capacitive-loop edge, with white input noise
(white_noise, so it shows in .noise and is silent in a transient) and an
input-referred path from VDD. The outputs rest at mid-rail and move with VDD
by supply_gain in band. Each pin has the drawn input capacitance and its
pseudo-resistor to mid-rail. It is continuous-time only.

The ``model`` bench fits the parameters at each corner from runs of the
schematic and never from the extracted netlist or from the gain at 200 kHz.
The mid-band peak and the two -3 dB edges of the schematic's ac bench set the
gain and both corners. The noise density is the schematic's input-referred
density at 200 kHz from .noise. psrr_db is the worst of five fixed-seed
mismatch samples of the schematic's psrr bench, because the nominal schematic
is symmetric. The same bench then runs the model in the bench fixture and the
extracted amplifier at the same corner, and the row model_gain compares the
two at 200 kHz. The fit at tt and the comparison come from the run named with
the performance table:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - gain at 200 kHz, model (dB)
     - 19.65
     - 19.69
     - 19.54
   * - gain at 200 kHz, extracted (dB)
     - 19.33
     - 19.42
     - 19.21
   * - gain error, row model_gain (dB)
     - 0.32
     - 0.27
     - 0.33
   * - upper -3 dB, model (kHz)
     - 792
     - 848
     - 725
   * - upper -3 dB, extracted (kHz)
     - 664
     - 719
     - 610
   * - noise 175 to 225 kHz, model (uV rms)
     - 4.31
     - 3.97
     - 4.97
   * - noise 175 to 225 kHz, extracted (uV rms)
     - 4.37
     - 4.02
     - 5.06
   * - PSRR, model (dB)
     - 54.4
     - 53.9
     - 53.8
   * - PSRR, extracted, worst of five samples (dB)
     - 53.6
     - 53.4
     - 54.4

The model's upper edge is that of the schematic, so it stands 16 to 19 %
above the extracted layout's. The gain error at 200 kHz is mostly the
layout's own loss.

Packet
------

The ``packet`` bench sends 128 OOK bits at 250 b/s from a fixed-seed pattern
through the model fitted at tt, with a 70 uV peak carrier at 200 kHz across
the pins, driven through the transducer. Noise is added by a seeded Gaussian
trrandom source in series with the model's input, because trnoise can't be
seeded and the model's own noise is silent in a transient. The source holds
each value for 0.5 us, and its sigma, e_n / sqrt(2 x 0.5 us), is raised by
the 0.14 dB droop of the hold at 200 kHz. Its density e_n is the
input-referred density at 200 kHz from .noise on the extracted amplifier at
tt, so the noise in the packet is an estimate from .noise, not a transient
simulation of the transistors. The receiver in Python filters the output to
175 to 225 kHz, takes the envelope, averages it over the middle 80 % of each
bit and decides each bit against a threshold taken from the record alone.

In the run named with the performance table the packet had no bit error, and
the carrier stood 20.9 dB above the noise in the band at the decision,
against the 12 dB that a bit-error rate of 1e-3 needs. The noise density was
19.5 nV/rtHz (sigma 19.8 uV), the carrier 70.2 uV peak at the pins, and the
transient took 208 s on one core. The noise measured in the transient is
about 3 % above its sizing, for a cause not found (design notes).

.. figure:: packet.png

   Envelope of the packet at the output and each bit's decision, model with
   noise sized from the extracted layout, tt.

Layout
------

.. figure:: layout.png

   The drawn amplifier, ``make picture``.

The drawn top cell ``preamp`` holds ``preamp_open`` and the five straps that
close its loops (FBP to OUTP, FBN to OUTN, NWEP to NWP, NWEN to NWN, SENSE to
DRAIN). The cores and replicas of both channels sit in one interdigitated row
on the axis, above a common-centroid array of 56 cap_cmim units with a ring of
34 dummies. The error amplifiers are mirrored on either side, with ABBA input
pairs.

Limitations
-----------

The amplifier was not run with mismatch on the drawn top cell, and antenna
rules were not checked. Leakage at the pins is only what the kit's MOS models
carry, with no well-to-substrate diode and no pad or ESD structure, which
bears on the upper end of the VPR range. The model has one pole and one zero,
so it does not show the second-order roll-off above the band or any
nonlinearity.
