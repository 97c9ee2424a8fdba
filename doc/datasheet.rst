Narrowband piezo preamplifier
=============================

The preamplifier takes a floating piezo transducer with a 200 kHz resonance
and gives a differential output with a gain near 19.3 dB from 6.7 kHz to
660 kHz. It is an analog IP block in IHP SG13G2 for an underwater sensor-node
chip, and runs from the node's 0.8 V rail (VDD) with 1.2 V (VDDH) for its
error amplifiers. It draws about 6.1 uW. Its noise between 175 and 225 kHz
is 4.4 uV rms at tt, referred to the differential voltage at the pins, where
the 70 uV sensitivity is also taken, and it includes the transducer's
resistor noise. A ``.noise`` run that takes the transducer model's internal
source as its input refers the noise to that source instead, which the pins
see only in part, so it reads higher.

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
VBP. The output DC level of each side is held at VREF, near mid-rail, by
bulk feedback: a folded-cascode error amplifier on VDDH compares its output
with VREF and integrates the error onto a 5 pF cap_cmim at the core PMOS
n-well. No bias loop loads the input gates, and the bulk loop crosses over
near 7 kHz, more than a decade below the band.

VREF comes from two rhigh strings across VDD. It is VDD/2 with no load, and
the replica of the input pseudo-resistors, which draws its current from VREF,
pulls it below VDD/2. That pull is most of the outputs' distance from VDD/2
in the start-up and supply-step rows on nominal devices (1.75 to 2.29 mV over
the corners). In a copy of the startup bench that also writes VREF out
(``signoff sim`` on the extracted layout at revision 5844b2f, nominal
devices), VREF sat 2.05, 1.75 and 2.13 mV below VDD/2 at tt, slow_cold and
fast_hot 2 ms after the ramp, and both outputs within 0.15 mV of VREF. The
gate pseudo-resistors are biased by replica pairs on the IPR current, near
0.09 Gohm. The input pseudo-resistors hold each pin at
VREF through 0.2 to 0.4 Gohm, biased by a replica pair of their own on VREF
that carries 2.5 nA, and the replica's gate node is the VPR pin.

On a supply ramp that is short against the reset's timing constant (13 pF
and 57 Mohm, about 0.74 ms), a power-on reset holds every gate on its
replica and both inputs on VREF until 0.3 to 1 ms after the later of the two
supplies is up. On a 10 ms ramp of both supplies the reset does not assert,
so this hold does not apply. In that run RST stayed below 0.16 V at the
three corners, and 2 ms after the ramp the outputs were 2.05, 1.89 and
2.22 mV from VDD/2 at tt, slow_cold and fast_hot (the startup bench with its
10 us ramps made 10 ms long, ``signoff sim`` on the extracted layout of the
circuits of revision 5844b2f, nominal devices).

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
  VDD   o-- vref_div: two rhigh strings                                  --> VREF near VDD/2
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
     - VREF, near VDD/2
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
signoff run named in its title, the ``make signoff`` of a CI run on a clean
clone. The source column says whether a figure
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
   differential mode), with their phase margins, extracted layout. The
   capacitive loop is broken in one channel while the other stays closed,
   so its common-mode margin is not in the figure.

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

   .model preamp_va preamp_model gain=9.91 f_high_pass=6.63k f_low_pass=781k
   + noise_density=19.1n psrr_db=56.2 supply_gain=1.22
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
     - 19.64
     - 19.69
     - 19.54
   * - gain at 200 kHz, extracted (dB)
     - 19.32
     - 19.42
     - 19.21
   * - gain error, row model_gain (dB)
     - 0.32
     - 0.28
     - 0.33
   * - upper -3 dB, model (kHz)
     - 792
     - 848
     - 726
   * - upper -3 dB, extracted (kHz)
     - 664
     - 720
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
     - 56.2
     - 55.4
     - 56.6
   * - PSRR, extracted, worst of five samples (dB)
     - 53.5
     - 53.5
     - 53.9

The model's upper edge is that of the schematic, so it stands 18 to 19 %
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
transient took 399 s on one core while other runs shared the machine. The
noise measured in the transient is about 3 % above its sizing, for a cause
not found (design notes).

.. figure:: packet.png

   Envelope of the packet at the output and each bit's decision, model with
   noise sized from the extracted layout, tt.

Receiver
--------

The receiver places a detection chain behind the preamplifier, so that a
200 kHz burst of 70 uV peak at the pins sets DOUT high at every corner
without trim. A VGA of up to four AC-coupled 12 dB stages takes OUTP and
OUTN, each stage an NMOS pair into PMOS loads whose gates see a quarter of
the drain swing through a MIM divider. GAIN1 and GAIN0 select the number of
stages, and unused stages are switched off with their loads held. Every
stage is held during the reset and for 30 to 50 us after a GAIN edge. An
envelope detector with an idle replica turns the VGA output into ENV over
REF, a passive rhigh and cap_cmim filter near 2.1 kHz smooths both, and a
comparator with hysteresis drives DOUT at VDD logic. The chain draws its
bias from unit sinks of the preamplifier's bias block, so IBIAS stays the
one reference.

The chain is on transistors as schematics with estimated wire loads. Its
detector, filter, comparator and one VGA stage are drawn and judged on their
own, but the receiver's top cell is not drawn yet. Every figure of this
section comes from the schematic chain behind the extracted preamplifier,
unless it names the chain model or the drawn blocks.

.. list-table::
   :header-rows: 1
   :widths: 14 10 30 46

   * - Pin
     - Direction
     - Level
     - Function
   * - GAIN1, GAIN0
     - in
     - VDD logic
     - gain code: 00 for 12 dB, 01 for 24 dB, 10 for 36 dB, 11 for 48 dB
   * - DOUT
     - out
     - VDD logic, into 20 fF
     - high while a burst is detected, held low during the reset, which
       a 10 ms supply ramp does not assert

Gain and power at each setting, tt, nominal devices (``signoff sim
signoff/receiver.toml vga power --corner tt --samples 0`` at revision
770ab2e, schematic chain):

.. list-table::
   :header-rows: 1

   * - Code
     - Gain at 200 kHz
     - Upper edge, whole VGA
     - Slowest stage's upper edge
     - Common-mode gain
     - Receiver power
   * - 00
     - 12.63 dB
     - 1050 kHz
     - 1059 kHz
     - -16.7 dB
     - 7.68 uW
   * - 01
     - 24.35 dB
     - 450 kHz
     - 546 kHz
     - -8.7 dB
     - 7.92 uW
   * - 10
     - 36.47 dB
     - 414 kHz
     - 609 kHz
     - -9.1 dB
     - 8.16 uW
   * - 11
     - 48.54 dB
     - 382 kHz
     - 644 kHz
     - -8.9 dB
     - 8.40 uW

The trip of ENVF - REFF is 10.4 to 13.8 mV and the release 6.4 mV or more
over the three corners and 10 mismatch samples, with at least 3.1 mV of
hysteresis (threshold bench, detector, filter and comparator alone). These
figures are read while the carrier's amplitude ramps from 0 to 0.3 V in
1.5 ms and back, so they include the comparator's delay and are not static
thresholds. On the
drawn detector, filter and comparator, extracted, the trip is 13.2 to
13.7 mV and the release 7.7 to 9.2 mV over the three corners on nominal
devices (the same bench in ``signoff/chain_drawn.toml``). The
noise floor of ENVF - REFF with no signal lies 4.5 to 5.5 mV over the idle
level with a sigma of 0.50 to 0.74 mV (detect bench in seeded noise). At
70 uV and 48 dB DOUT rises 40 to 80 us into a burst and falls 0.12 to
0.20 ms after its end, and after an overload of 10 mV at 12 dB or 100 mV at
48 dB it falls for the last time within 0.40 ms of the end. After the
100 mV burst DOUT can drop and rise once more before that last fall, when
the preamplifier's recovery swaps the saturated VGA's outputs (seen at tt
and slow_cold; README, Receiver). The runs behind these figures are named
in the results table of the README.

Supply ripple at 48 dB, tt, nominal devices (``make ripple-tolerance``,
revision 770ab2e, and the same bench at 50 and 60 mV; a square wave at
200 kHz on VDD, then a 70 uV burst at the phase that opposes the spur):

.. list-table::
   :header-rows: 1

   * - Ripple, peak to peak
     - Spur at the VGA output, referred to the pins
     - DOUT with no input
     - Burst detected
   * - 20 mV
     - 12.1 uV
     - low
     - after 65 us
   * - 40 mV
     - 25.1 uV
     - low
     - after 56 us
   * - 50 mV
     - 30.6 uV
     - rises
     - no (already high)
   * - 60 mV
     - 37.7 uV
     - rises
     - no (already high)
   * - 80 mV
     - 52.6 uV
     - rises
     - no (already high)
   * - 160 mV
     - 108.3 uV
     - rises
     - no (already high)

So a nominal chip at tt tolerates 40 mV of square ripple at the carrier's
own frequency, twice the 20 mV of the specification, and the spur grows in
proportion to the ripple. Mismatch lowers this: in one of five mismatch
samples at tt the spur under 20 mV was 31 uV and DOUT rose without input
(``make ripple-samples``, CI run of revision 98194ef). The other corners
were not swept.

Chain model
~~~~~~~~~~~

``model/chain.va`` models the chain after the preamplifier in continuous
time. The module ``chain_model`` has the ports INP, INN (the preamplifier's
outputs), GAIN0, GAIN1, VP, VN, ENVF, REFF, DOUT, VDD and VSS, in that order.
It carries the VGA's gain, band edges and input noise density at each
setting, the detector as the mean square of the VGA output compressed into
its clamp, the filter on ENVF - REFF, and the comparator's trip and release.
The ``chain_model`` bench fits it at each corner from the VGA, envelope and
lowpass block benches and the threshold bench, all on the schematic, and
compares it, behind the preamplifier's model, with the receiver on
transistors (extracted preamplifier, schematic chain) on a 2 ms burst of
0.3 mV at 48 dB, which holds ENVF - REFF on its clamp so that the filter
sets DOUT's delays.

.. list-table::
   :header-rows: 1

   * - Figure, model / transistors
     - tt
     - fast_hot
   * - DOUT rise after the burst's start
     - 30.2 / 46.3 us
     - 19.8 / 35.5 us
   * - DOUT fall after the burst's end
     - 146.8 / 164.0 us
     - 114.3 / 123.1 us
   * - ENVF - REFF at mid-burst
     - 43.0 / 45.5 mV
     - 48.9 / 45.1 mV

The figures come from the clean-clone CI run of revision da566a5, where a run of the bench took 17 minutes. At
slow_cold the VGA block bench finds no operating point at 36 and 48 dB, so
the model is not fitted there. The comparator's speed, the detector's
averaging pole, the VGA's output swing and the comparator's decision width
are not fitted, and the model's lead of about 16 us on both edges is
likely to come from the first two. No run has tested that.

The ``chain_packet`` bench sends the packet of the Packet section through
the preamplifier's model and the chain model at 48 dB and tt, with the
preamplifier's input noise sized from .noise of the extracted preamplifier
and a second seeded source for the VGA's own input noise at its fitted
density (64.9 nV/rtHz), and reads DOUT in the middle of each bit. In the clean-clone CI run of revision bd1c0cb the packet had no bit error, and a run of the same length with no signal gave no DOUT edge after 1 ms. In the records of an earlier ``signoff sim`` run of the bench at tt, DOUT rose 36 to 44 us and fell 133 to 151 us after each bit edge. Both noise sources are white, so
the noise that the chain carries below 40 kHz is left out.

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
