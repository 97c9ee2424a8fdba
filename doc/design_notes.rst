Design notes
============

Each entry gives a failure met while the circuit was designed, its cause and
the fix. Figures name the run that gave them and say whether they come from
the schematic or the extracted layout.

Devices
-------

Finger width sets the current
   The kit's PSP models scale current with finger width far from linearly: a
   single 30 um NMOS finger passed 12.4 uA where ten 3 um fingers passed
   3.3 uA, and a single 40 um PMOS finger passed 0.23 uA where eight 5 um
   fingers passed 9.9 uA. Every replica, mirror and core pair therefore uses
   the same finger width, and every ratio is a count of unit instances.

Core current above its target
   The NMOS replica is a diode near 0.2 V while the core NMOS runs at VDD/2,
   and at 1 um length that is worth 20 to 40 % more current (3.17, 2.86 and
   3.58 uA at tt, slow_cold and fast_hot with a tenfold core). The core NMOS is
   now eight replica units (24 um), which gives 2.46 uA at tt and 2.87 uA at
   fast_hot in the ac bench. The spread over the corners stays, because the
   replica's drain moves with VBN (0.27 V at slow_cold, 0.12 V at fast_hot).

Core current spread with mismatch
   With one replica unit on each side, the core current varied by 10 % sigma
   over the mismatch samples, and the operating-point check refused one psrr
   sample at tt with 3.16 uA. Each replica is now four units at 250 nA, fed by
   a tenfold mirror from IBIAS, which therefore rises from 25 nA to 100 nA
   (four input units). The spread fell to 3.4 % sigma at tt, but fast_hot sits
   15 % high before mismatch, and 4 of 30 psrr samples there are still refused
   with 3.00 to 3.09 uA. A replica whose drain sits at VDD/2 would remove the
   corner term, and is the next step.

Replica drain held at VREF
   With the diode replica, DIBL put the core 15 % high at fast_hot, and the
   operating-point check refused 8 of 30 psrr samples there. The NMOS
   replica's drain is now held at VREF by a servo amplifier on VDDH that
   drives VBN, and the core has ten fingers on four replica units, 2.5 uA by
   count. The ac bench gave 2.52, 2.50 and 2.59 uA at tt, slow_cold and
   fast_hot, and every psrr sample at every corner gave a figure, 48.2 dB at
   worst (signoff sim of psrr with 30 samples at each corner, schematic). The
   servo runs from VDDH, because a PMOS pair whose gates sit at 0.38 to 0.42 V
   has no headroom under a 0.76 V VDD.

Servo margin on the extracted netlist
   With 2 pF on VBN the servo loop had 72 to 73 degrees of margin on the
   schematic but 57 to 58 degrees on the extracted netlist, where DRAIN runs
   from the core row to the servo input in the bias block (signoff sim of
   servo_loop at the three corners). VBN now carries 4 pF, which gives 68
   degrees at tt and fast_hot on the extracted netlist.

Pseudo-resistors
----------------

Gate current against the 2 Gohm floor
   The core PMOS gate tunnels 3.3, 7.5 and 13 pA at slow_cold, tt and
   fast_hot, so a 2 Gohm pseudo-resistor would leave gate_p 26 mV or more from
   VBP. The gate_p pseudo-resistor is held near 0.09 Gohm instead, which adds
   about 4 nV/rtHz per channel and puts a corner near 600 Hz inside the bulk
   loop. The noise and bulk-loop rows carry the consequence.

VDD step leaves the core current low
   With gate_n on a 2.5 Gohm pseudo-resistor, a VDD step from 0.84 to 0.76 V
   after release moved gate_n through the common-mode coupling of Cf and held
   it there for several ms: 2 ms after the step the core current was 49 %
   below 2.5 uA at tt (supply_step bench). gate_n now has the same 0.09 Gohm
   pair as gate_p, biased by the same kind of replica pair, and follows VBN
   in about 0.3 ms. The error 2 ms after the step fell to 1.3 % at tt. The
   input noise rose from 4.29 to 4.31 uV at tt, and the common-mode margin of
   the bulk loop fell from 77 to 64 degrees at tt (59 at fast_hot).

One fixed gate voltage spreads the resistance by 1e6
   A PMOS pseudo-resistor on a fixed gate measured 1e10 to 2e14 ohm between
   the corners, and at 2e14 ohm the operating point failed silently. Each gate
   pseudo-resistor of the cores is therefore biased by a replica pair of the
   same finger size that sits on the node it holds and carries a fixed share
   of the IPR current, so its resistance is Ut over that share at every
   corner. The input pseudo-resistors have a window wide enough for one fixed
   gate voltage, so they take the VPR pin (next entry).

Input pseudo-resistors on a fixed VPR
   Before their own replica (next entry), the input pseudo-resistors
   (pseudo_res_in, a PMOS pair on its own well from each input to VREF) took
   their gate from the VPR pin, referred to VSS and held at one fixed voltage.
   The replica pair and its four-unit sink that biased them near 2 Gohm had
   been removed from pr_bias.

   The lower bound of their window comes from the common-mode bulk loop, not
   from noise or loading. Below 1 Gohm their thermal noise into the
   transducer, which presents well under 1 kohm between the pins in band,
   adds far less than 1 nV/rtHz (4.947 uV at fast_hot with the
   pseudo-resistors at 6.9 and at 14 Mohm). In common mode each input returns
   to VREF only through its pseudo-resistor and about 6 pF, and a corner
   within a decade of the bulk-loop crossover takes phase margin. The
   common-mode margin at the ff_wcs crossing was 50.7, 51.6, 51.9 and 53.1
   degrees at VPR of 0.22, 0.24, 0.25 and 0.3 V, so the range starts at
   0.24 V, where the pseudo-resistor is 0.14 Gohm at ff and 70 C.

   The upper bound comes from leakage at cold corners, where the resistance
   rises faster than the leakage falls. At slow_cold the inputs sit 2.4, 3.2,
   4.4, 5.9 and 8.0 mV below VREF at 0.24, 0.25, 0.26, 0.27 and 0.28 V, so a
   5 mV limit ends the range at 0.26 V. Hot corners set no bound (under
   0.6 mV at fast_hot even at 0.4 V), and start-up sets none, because the
   reset holds both inputs on VREF until release. Leakage here is only what
   the kit's MOS models carry, with no well-to-substrate diode and no pad or
   ESD structure.

   Resistance of one pseudo_res_in with its source side at VREF, in Gohm, from
   an ac run at 1 mHz on the schematic (scratch decks, not kept):

   ==============  ======  ======  ======  ======  ======  ======  ======  ======
   Corner          0 V     0.1 V   0.2 V   0.24 V  0.25 V  0.26 V  0.3 V   0.4 V
   ==============  ======  ======  ======  ======  ======  ======  ======  ======
   tt              0.0172  0.123   2.69    9.88    13.7    18.9    69.3    1570
   slow_cold       0.140   4.45    164     682     971     1380    5350    57100
   fast_hot        0.0069  0.0144  0.0598  0.144   0.184   0.237   0.684   11.0
   ss_hot          0.0520  0.553   9.08    28.0    37.1    49.0    148     1760
   ff_hot_low      0.0088  0.0227  0.144   0.399   0.521   0.684   2.06    33.1
   tt_cold_narrow  0.0142  0.111   3.38    14.3    20.4    29.3    123     3500
   tt_hot_narrow   0.0125  0.0442  0.441   1.32    1.75    2.31    7.11    114
   ==============  ======  ======  ======  ======  ======  ======  ======  ======

   ss_bcs equals slow_cold and ff_wcs equals fast_hot, because the passives do
   not enter. VPR is held between 0.24 and 0.26 V, and the benches use
   0.25 V. At both ends, ``signoff sim signoff/preamp.toml startup psrr ac
   --corner tt,slow_cold,fast_hot --schematic --samples 10 --at
   vpr_value=0.24,0.26`` met every row that it judged, with the same gain,
   edge, PSRR (53.8 to 54.4 dB worst) and start-up offsets (2.6 to 3.2 mV
   worst) at 0.24 and 0.26 V within 0.01. The bulk-loop margin at fast_hot
   was 52.4, 54.3, 56.5 and 57.6 degrees at 0.15, 0.2, 0.25 and 0.3 V
   (schematic). In a scratch sweep that changed VPR by alterparam and reset,
   slow_cold at 0.2 V landed in a wrong operating point (OUTP 490 mV from
   VREF). Every signoff bench at 0.24 and 0.26 V passed its operating-point
   check.

Fixed VPR against pad leakage
   No fixed VPR survives a pad's leakage. At 0.25 V the pair was 971 Gohm at
   slow_cold, so 1 pA drawn out of INP put it 0.40 V below VREF there (ac
   bench, schematic), and holding 50 mV would have needed VPR at or below
   0.16 V, below the 0.24 V that the common-mode bulk loop needs at ff_wcs.
   The input pseudo-resistors now take their gate from a replica pair of
   their own in pr_bias, 24 fingers of the same 0.15/10 um device on VREF,
   which carries 2.5 nA from a fifth five-finger source of the IPR mirror
   through an NMOS diode and sink. Its gate node is the VPR pin, left open on
   a 1 pF pad in the benches. The pseudo-resistor then sits at 0.28, 0.39 and
   0.22 Gohm at tt, slow_cold and fast_hot (inv_amp block bench, schematic),
   with VPR at 0.127, 0.030 and 0.254 V (ac bench, schematic). At slow_cold
   VPR is only 30 mV above VSS, so the sink runs below saturation and passes
   less than 2.5 nA, which is why the resistance is highest there. The
   replica draws its current from VREF, which moves VREF about 2 mV below
   VDD/2.

   Every bench now carries 1 pA at 0 C rising tenfold to 70 C out of or into
   each input (leak_sign of 1 or -1 in the fixture). The row input_dc holds
   each input within 50 mV of VREF with either sign, and the extracted
   amplifier gave 0.38 mV (slow_cold) to 2.25 mV (fast_hot), with every
   other row of ``signoff/preamp.toml`` met (signoff run of this revision).
   The bulk-loop margin at fast_hot is 57.3 degrees extracted, against 57.0
   degrees with VPR at 0.25 V.

gate_n replica in triode at fast_hot
   At ff and 70 C a 48-finger replica on 2.5 nA needed almost no gate voltage,
   so its drain sat a few mV above its source, and a follower had to lift it.
   The lower gate_n resistance above needs a replica on 8 fingers at 2.5 nA,
   which is diode-connected like the gate_p one, so the follower is gone.

Gain
----

Closed-loop gain short of 20 dB
   With Cin/Cf drawn at 10 the gain was 18.0 to 18.15 dB, because the core's
   open-loop gain is only about 50 (NMOS gds at 1 um length) against a loop
   factor near 1/12. Cf is drawn at Cin/12.5 less the core's gate-drain
   capacitance (9.9 fF NMOS, 15.6 fF PMOS, measured at the operating point),
   so the closed-loop ratio is near 9.6 (19.6 to 19.8 dB over the corners in
   the block bench). A longer core (2 um) gave only 0.06 dB.

One capacitor unit
   The layout draws every capacitor of both channels from one 11.2 um unit,
   so Cf_n and Cf_p can no longer differ by the core's Cgd, and Cin must be a
   whole count. Each Cin half is thirteen units and each Cf one unit, in the
   schematic as in the array. With ten core fingers the gain is 19.54 dB at
   tt on the schematic and 19.33 dB on the extracted netlist (signoff sim of
   ac).

Error amplifier
---------------

Mirror ratios set by width
   Ratios drawn by width gave 19 nA sinks and 71 nA in all. Every ratio is now
   a count of identical 1u/20u units, and the amplifier draws 51 to 56 nA.

Mirror pole near 18 kHz
   Long mirror devices on 1.5 nA of folded current added 9 degrees of lag at
   the integrator's unity frequency. The folded current was raised to about
   4 nA and the mirror shortened to 1u/10u, leaving 1.3 degrees.

Gain at fast_hot
   The NMOS bias diode sits at only 2 Ut at ff and 70 C, which pushed the
   folding sinks out of saturation and left 57 dB. A four-device stack above
   the diode and 10 um cascodes restore 63.5 dB.

Top of the well range
   Two weak-inversion devices cannot both be saturated in 5 Ut, so the gain
   at NW = VDDH - 0.15 V falls to 41 to 57 dB. At the nominal well (near
   VDD - 0.1 V) there is at least 0.34 V of headroom. Not fixed.

Slow start of the error amplifier
   About 1 pF of cascode gate charged by 2.5 nA delays start-up by 44 to
   113 us. Halving the NMOS unit length helped a little. It stays well inside
   the 0.3 ms minimum reset.

Bias and reset
--------------

Mirror copies high at fast_hot
   With a 2u/4u unit the mirror's Vgs was 74 mV, below 4 Ut. A 2u/8u unit and
   a stacked input cascode hold every copy's drain at the input diode's Vds.

IPR sink 27 % high
   Long weak-inversion devices have a low output resistance in this model. IPR
   is cascoded like the other sinks.

Reset static current 19 nA at fast_hot
   A 1 um NMOS off across VDD leaked 3.3 nA, which held the timing node 125 mV
   below VDD and left the Schmitt trigger half on. Off devices across VDD are
   stacked 0.13 um NMOS, which leak less because of the halo. That version
   drew about 1 nA at fast_hot once released.

Reset watches VDD only
   A late VDDH would leave the outputs near a rail after release. The timing
   node is held in its reset state while VDDH is missing, and the rows startup_vdd_first
   and startup_vddh_first start the whole amplifier with either supply 5 ms
   late.

Benches
-------

A sourced control file replaced the circuit
   ``source`` in an ngspice control block loads the file as a new circuit, so
   every device lookup after it failed. The shared operating-point block is
   now an included file with its own ``.control`` section.

Loop benches saw no cell
   signoff writes only the listed cells that a deck reaches, so a bench that
   instantiated the open-loop subcircuit got none. The open-loop amplifier is
   its own file and a listed cell.

Positive feedback read as a good margin
   A loop gain that starts at 180 degrees was normalised to 180 and read as
   a large margin. The phase is now taken at the crossover itself, in
   (-360, 0] degrees, so positive feedback reads as no margin, while the
   capacitive loop, whose low end leads through the input coupling, keeps its
   113 degrees. Tests hold both cases.

Operating point at slow_cold
   The CI run of revision a6ccd0d failed on the chain's circuit fault
   cross_divider_on_own_drain: with the patch, the vga bench at slow_cold and
   48 dB gave no value, since gmin stepping failed and the transient
   fallback stopped with timestep too small, every node at NaN. A capacitor
   changes nothing in the DC equations, so the faulty VGA has the same
   operating point as the good one; only the solver's path differs. Run by
   hand on a patched copy (signoff sim, vga, slow_cold):

   1. Supplies ramped over 20 us in the transient fallback: gmin stepping
      still failed and the fallback stopped again.
   2. The first plain Newton solve switched on (optran 1 1 1): 48 dB passed,
      but 24 and 36 dB at slow_cold then failed gmin stepping and fell back.
   3. The fallback alone, without gmin or source stepping, in steps of
      500 ns: tt at 48 dB stopped with timestep too small; in steps of
      100 ns it passed, but each operating point took 170 CPU-seconds, and
      with gmin stepping before it the fallback stopped from the NaN state.
   4. rshunt raised from 1 fS to 1 pS a node, the gmin across each junction:
      all 12 vga runs of the faulty VGA gave a value (5.4 to 22.2 dB below
      each setting), and the good VGA's vga and vga_loop figures differed
      from the README's by at most 0.01 dB, 1 kHz and 0.1 degree. But in a
      clean-clone CI run with it, stopped once the result was clear, the
      quiet bench at slow_cold (sample 4, 165.5 us) and the threshold bench
      at tt (sample 5, 3.09 ms, node ienv) stopped with timestep too small,
      as did the gain-step runs at slow_cold (249.6 and 250.2 us) and a
      detect run at slow_cold, where the 1 fS shunt had carried them
      through.

   Each of these stops moves when anything in the run changes. On the
   gain-step run at slow_cold that stopped at 249.6 us (run to 320 us,
   19 CPU-seconds, signoff sim's deck run by hand), reltol 1e-3, trtol 1, a
   shunt of 0.1 or 10 pS, ideal resistors in place of the VGA's rhigh bias
   dividers, or in place of either half of them, all passed the point;
   pivtol at its default, or ideal resistors in place of the rhigh of the
   preamplifier, the filter or the comparator alone, stopped within 0.6 us
   of it again.
   With ideal resistors in place of every rhigh, the quiet and threshold
   runs that had stopped also reached their end. The kit's rhigh model
   (r3_cmc) is the lead for the cause, but these runs do not show it, and
   the chain keeps the kit's resistors.

   The shunt stays at 1 fS, where only the fault's run and the two kinds of
   stop already in signoff/pending fail, and the fault's row in
   signoff/pending is a tool row with an own check standing in: the VGA
   alone at slow_cold and 48 dB with and without the patch
   (tests/test_fault_stand_in.py), 49.7 against 26.8 dB.
