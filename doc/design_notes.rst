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
   At slow_cold ngspice's newton solve, its gmin stepping and its source
   stepping all failed, and the transient operating point that followed
   stopped in the middle of a reset, with gate_p 50 mV low and both cores
   near 3.5 uA. The operating-point check refused those runs, as intended.
   A run given node sets for every node (taken from a temperature sweep from
   27 to 0 C, which converges step by step) settled at once, and so did a run
   whose gate switches were driven by fixed levels. Two causes were found in
   the reset block. First, the fold of its Schmitt trigger's hysteresis,
   which both steppings must pass. Second, with the timing node charged from
   VDD through 57 Mohm, gmin stepping held it low, so the reset released only
   once gmin fell near 1e-8 S, where gmin still outweighed the gigaohm gate
   nodes, and the gates jumped. The reset now has no latch, its timing
   capacitor returns to VDD and its resistor to VSS, so the released state
   has the timing node at 0 V whatever gmin is. A PMOS whose gate is VDDH
   holds the node at VDD while VDDH is missing. The release comes at 421,
   576 and 753 us (fast_hot, tt, slow_cold, block bench), and every
   operating point now converges, with all 30 psrr samples at slow_cold.
   Attempts before the causes were found, each run on the ac bench at
   slow_cold:

   1. itl1=1000, gminsteps and srcsteps of 100, gminfactor of 2 and 1.2,
      rshunt of 1e12 to 1e14 ohm, gshunt, gmin=1e-15, KLU, and pivtol from
      1e-13 to 1e-21: the newton solve still failed.
   2. Node sets on the reset outputs and timing chain, both wells and both
      outputs, a temperature or VDDH sweep before the operating point, and a
      stronger or longer reset output stage: still failed.
   3. A 50 ms transient operating point (``optran 1 1 1 10u 50m 0``): close,
      but the differential input across the 1 nF plate settles over seconds,
      so gate_n still sat 2.5 mV from VBN and the check refused it.
   4. The Schmitt trigger without its feedback devices and a kick capacitor
      in their place: the nominal operating point converged, but 20 of 30
      mismatch samples did not, which led to the second cause.

Device currents on the extracted netlist
   The extraction renumbers the devices, so the probes of the core current
   (@n...xmn...[ids]) found nothing there, and signoff renames node probes
   only for an instance in the deck itself, not for nets inside the
   subcircuits of preamp_open. The gate nets are now named at the level of
   preamp_open (GNP, GPP, GNN, GPN), and the core current is the sum over the
   NMOS devices whose channel joins an output to ground, read from ngspice's
   show and its logical listing. An expanded listing served first, but it
   wrote 17 MB of model cards in every run.

Timestep too small at the reset release
   With the new reset, one startup or supply-step run in thirty stopped with
   'timestep too small' at the release, each time at a different sample and
   corner. Tighter abstol or chgtol, the trapezoidal method, a 1 pF
   capacitor on the IBIAS line and a shorter time step each cured one case
   and exposed another. A 150 fF capacitor on RST and on RSTB slows their
   edges to about 100 ns, which also keeps the switch charge injection small,
   and no run has failed since (signoff run of this revision). The IBIAS
   capacitor was kept, because the cascode gate line is otherwise only the
   100 nA diode stack.

Layout
------

Junction area lumped onto a dummy
   Magic's extraction puts the diffusion area of a net that it cannot place
   on one device. A dummy tied to VDD inside the NWN well took 172 um2 of VDD
   junction into NWN, on one channel only. The dummies of the core wells are
   now tied to their own well, and both wells extract alike.

Gate bar too close on narrow fingers
   On the 0.15 um fingers of the pseudo-resistors the PCell's contact pads
   stand out beyond the channel, and a gate bar placed from the channel's own
   Activ left its Metal1 0.145 um from the stripe's Metal1 (M1.b needs
   0.18 um, kit DRC on the pr_bias cell). The bar is now placed clear of all
   the device's Activ.

Two channel nets on one row
   IEA1 and IEA2 shorted while they shared a row of the wiring channel. Every
   net now has a row of its own, and the script stops when two nets overlap
   on a row.

Timing capacitor over the MIM area limit
   The kit allows at most 5625 um2 of MIM in one device (MIM.g), and the reset
   timing capacitor is 93 um square. It is drawn as two halves in parallel,
   which LVS merges into the one device of the schematic.

Two layouts drawn at once
   The kit's PCell library writes its preprocessed modules into the temporary
   folder under fixed names and deletes them after loading. When signoff
   built the layouts of two planted faults at once, one build deleted the
   other's file and failed. The layout script now gives the library a
   temporary folder of its own for each run.

One layout script of 1790 lines
   The whole amplifier was drawn by one script, which no reader could take in
   as a whole. It is now split as the schematics are: a file for each drawn
   block (core row, capacitor array, error amplifier, bias and pseudo-resistor
   bias, divider, reset, the small pseudo-resistor ladders), one for the
   kit's layers, rule values and PCell helpers, one for the device rows of the
   periphery, one for the schematic sizes, and `preamp.py` for the top cells.
   No file is above 420 lines. The split moved code and changed no shape: an
   XOR in KLayout of every layer and label of the cells preamp and
   preamp_open, flattened, between the GDS of revision 73529d4 and the split,
   gave no difference on any of the 35 layers, and the three faults that
   patch the layout give the same GDS before and after the split (their
   patches were rewritten for the new files).

Model and packet
----------------

The model fits its gain on the peak, not on one frequency
   The fit takes the mid-band peak and the two -3 dB edges of the
   schematic's ac bench, and solves the product of a first-order high-pass
   and low-pass for its gain and corners, so that the model's own peak and
   edges match. With close corners the product's peak falls below the gain
   and its edges move outwards, so taking the edges as the corners would be
   wrong by a few percent. At 200 kHz the model stands about 0.1 dB above the
   schematic, which rolls off faster than one pole below its edge, and the
   extracted layout is another 0.2 dB lower. The first runs of the ``model``
   bench, before VPR took the input pseudo-resistors, gave a gain error of
   0.32, 0.27 and 0.33 dB at tt, slow_cold and fast_hot.

PSRR of a symmetric schematic
   The nominal schematic rejects VDD by 124 dB, which only measures the
   numerical symmetry of the two channels. The model's psrr_db is the worst
   of five fixed-seed mismatch samples of the schematic's psrr bench instead
   (mismatch sections of the kit's libraries, seeds 1 to 5), and the bench
   prints the worst of the same seeds on the extracted layout beside it.
   Device numbering differs between the schematic and the extraction, so the
   same seed does not draw the same mismatch on both.

Inner nets of the extracted netlist in a command bench
   The first model bench on the extracted netlist failed its operating-point
   check, because the nets of ``preamp_open`` came with Magic's names
   (such as ``net_n86_47_n165_62``) in place of VBN and the gate nets. The run was made while
   the schematic and layout disagreed over the VPR change. With both in step
   the nets keep their names and the check runs on the extracted amplifier
   as on the schematic.

trrandom type 1 is uniform
   ``trrandom(1 TS 0 SIGMA 0)`` draws uniformly from -SIGMA to SIGMA, with a
   spread of 0.577 SIGMA, which would have put the packet's noise 4.8 dB low.
   Type 2 is Gaussian (spread 1.003, kurtosis 2.98). A run at 10 ns
   resolution showed that ngspice holds each sample for the whole sample
   time and does not interpolate, so the droop correction is that of a hold
   (1 / sinc(0.1), 0.143 dB).

Record step misread the carrier
   With ``.options interp`` ngspice draws the record's points linearly
   between its own time steps, which grow long between the noise sample
   breakpoints. A 0.5 us record read the 70 uV carrier 1 to 3 % off, against
   70.01 uV at 10 ns resolution. The time step is capped at 0.05 us, which
   brings it within 0.3 % for about 10 % more run time.

Packet noise 3 % above its sizing
   The input-referred density measured in the packet's transient is about
   20.1 nV/rtHz against the 19.52 nV/rtHz that sized it, in every band
   checked, which puts the SNR 0.25 dB under the expected 21.1 dB. The
   sizing itself holds within 0.6 % on a numpy record of held Gaussian
   samples. The cause was not found.

Budget against the as-built amplifier
-------------------------------------

``make budget`` prints each figure of the budget beside the as-built one. The
first comparison (extracted benches at tt and fast_hot, and the noise of
every schematic device at fast_hot, on the circuit before VPR took the input
pseudo-resistors) found five figures more than 20 % off: the upper edge, the
bulk-loop crossover, the noise of the gate pseudo-resistors and of the error
amplifiers, and the VDDH power. Each was mended with what it had missed, and
the feedback capacitor with them, because the edge and the well gain depend
on it:

Feedback capacitor and gain
   The budget drew Cf at Cin / 10. The core's open-loop gain is only about
   50, so the loop gain is near 3 and the closed-loop gain falls short of
   Cin / Cf by 1 + 1 / (A beta). Cf is now solved for a gain of 10 with that
   factor (336 fF against 380 fF drawn).

Upper edge
   The budget's edge left out the core's own output conductance, which adds
   gm / A to gm beta. It gave 507 kHz at 70 C against 610 kHz extracted at
   fast_hot, and now gives 537 kHz.

Gate pseudo-resistor noise
   The budget took four pseudo-resistors at the 0.09 Gohm floor, each referred
   through its half input capacitor in full (9.24 nV/rtHz against 6.68
   simulated). Two things were missing. The gate_n pseudo-resistor follows its
   replica down to 0.044 Gohm at fast_hot. Each gate moves only its own
   device, so its noise reaches the output weighted by that device's share of
   the core gm, about one half. The term is now 5.75 nV/rtHz.

Bulk-loop crossover
   The budget used a well gain of 0.6 and an error amplifier gm of 0.15 uS,
   which gave 2.9 kHz against 6.8 kHz (differential) and 3.1 kHz (common
   mode). The well gain is now derived: the body share of the PMOS gm (0.2,
   from the kit's operating point, where the card's gamma gives only 0.12),
   times the PMOS share of the core gm, times 1 / beta of one gate node, less
   the finite loop gain. In common mode the pins float on their pads, so each
   input half reaches ground in series with half a pad and the well gain is
   about 0.4 times lower. The gm comes from the 12.5 nA tail. The budget now
   gives 6.9 and 2.8 kHz.

Error amplifier noise
   The budget carried a guessed 2 nV/rtHz (3.98 simulated). It is now the
   shot noise of the pair, folding sinks, mirror and both cascodes (48 nA in
   all), each reaching the well at unity, on the 5 pF integrator at 200 kHz
   and through the well gain: 3.5 nV/rtHz. The cascodes count because at
   200 kHz the fold nodes' capacitance bypasses the sinks' output resistance.

VDDH power
   The budget left out the replica drain servo, 50 nA on VDDH, and gave
   0.13 uW against 0.19 uW.

The reset switches on the gate nodes (about 1.4 nV/rtHz per channel at
fast_hot) and the input pseudo-resistors have no term in the budget. After the
mends every figure with a term lies within 20 % of the as-built one. ``make
budget`` at revision 7059607 printed:

.. code-block:: text

   figure                                  budget  as built  unit      ratio  source
   gain at 200 kHz                             10      9.26  V/V        0.93  ac, tt, extracted
   feedback capacitor                         336       380  fF         1.13  drawn units
   upper -3 dB at 70 C                        537       610  kHz        1.14  ac, fast_hot, extracted
   bulk-loop crossover, differential         6.89      6.78  kHz        0.98  bulk_loop, tt, extracted
   bulk-loop crossover, common               2.78      3.11  kHz        1.12  bulk_loop, tt, extracted
   noise, cores, thermal                     18.6      18.9  nV/rtHz    1.02  noise terms, fast_hot, schematic
   noise, gate pseudo-resistors              5.75      6.68  nV/rtHz    1.16  noise terms, fast_hot, schematic
   noise, input pseudo-resistors             none   0.00445  nV/rtHz          noise terms, fast_hot, schematic, no budget term
   noise, transducer Rm                      3.08       2.6  nV/rtHz    0.84  noise terms, fast_hot, schematic
   noise, error amplifiers                    3.5      3.98  nV/rtHz    1.14  noise terms, fast_hot, schematic
   noise, cores, flicker                      8.5      7.69  nV/rtHz    0.90  noise terms, fast_hot, schematic
   noise, the rest                           none      1.98  nV/rtHz          noise terms, fast_hot, schematic, no budget term
   noise, total                              21.7      22.6  nV/rtHz    1.04  noise, fast_hot, extracted
   noise, 175 to 225 kHz                     4.86      5.06  uV rms     1.04  noise, fast_hot, extracted
   power, cores                                 4      4.04  uW         1.01  power, tt, extracted
   power, rest of VDD                         1.9      1.91  uW         1.00  power, tt, extracted
   power, VDDH                              0.187     0.186  uW         0.99  power, tt, extracted
   power, total                              6.09      6.13  uW         1.01  power, tt, extracted

Crossings
---------

The locked corners pair slow devices with cold and fast devices with hot, each
with its own supplies and passives. ``make crossings`` runs, once and outside
CI, the other combinations that the specification's ranges allow. The whole
amplifier runs its ac, noise, startup, bulk_loop and servo_loop benches through
signoff with ``benches/crossings.toml``, whose rows carry the limits of
``signoff/preamp.limits.toml`` and, for the two servo rows, of
``signoff/preamp.toml``. Every block bench runs from the crossing sections of
``benches/blocks/corners.lib``. The target exits non-zero when a run fails,
prints no figure or misses a row.

The table below is from the input pseudo-resistors on their own replica,
with VPR left open and the pad leakage of the fixture, whose sign is 1
(out of each pin) except in ``input_dc_mv``, the worse of both signs.

==============  =======  ======  ======  ===========  ========
Crossing        Devices  VDD     VDDH    Temperature  Passives
==============  =======  ======  ======  ===========  ========
ss_hot          ss       0.76 V  1.08 V  70 C         wcs
ff_hot_low      ff       0.76 V  1.32 V  70 C         bcs
tt_cold_narrow  tt       0.84 V  1.08 V  0 C          typical
tt_hot_narrow   tt       0.84 V  1.08 V  70 C         typical
ss_bcs          ss       0.76 V  1.08 V  0 C          bcs
ff_wcs          ff       0.84 V  1.32 V  70 C         wcs
==============  =======  ======  ======  ===========  ========

The passive corner applies to rhigh and cap_cmim together. Every figure below
is from the schematic with nominal devices. The startup bench takes one
nominal run at each crossing and no mismatch samples, so its offset here does
not stand in for the 10-sample startup_offset row. The psrr, cap_loop, power,
burst, ripple and supply_step benches were not run at the crossings. The
inv_amp block bench takes its biases from bias_gen, servo included. Limits
are shown for the rows that signoff judged. The measure lines that only repeat a figure of the table in other
units are left out (vos, gm_ea, gm_mid, gain_mid, gain_low, gain_high, f_int,
phase_int and phase_100k of error_amp, t_fall, t_fall2 and i_vdd_avg of por,
gain_200k and f_upper of inv_amp), and so is t_up of por, the time at which
VDD passes 0.5 V.

==========  ==========================  =======  ============  =========  ==========  ==============  =============  =========  =========
Bench       Figure                      Unit     Limit         ss_hot     ff_hot_low  tt_cold_narrow  tt_hot_narrow  ss_bcs     ff_wcs
==========  ==========================  =======  ============  =========  ==========  ==============  =============  =========  =========
ac          ``gain_db``                 dB       18.0 to 21.0  19.24      19.32       19.72           19.39          19.54      19.49
ac          ``f_upper_khz``             kHz      min 350       713.2      731.9       849.6           712.9          869.6      711.2
ac          ``f_lower_hz``              Hz                     5199       6617        7038            5947           7676       5388
ac          ``input_dc_mv``             mV       max 50        3.611      2.307       0.2762          2.918          0.4019     2.259
ac          ``vpr_v``                   V                      0.08006    0.2152      0.1249          0.1806         0.03036    0.2529
noise       ``vn_in_uv``                uV       max 6.0       4.794      4.967       3.947           4.812          4.038      4.797
noise       ``vn_200k_nv``              nV/rtHz                21.4       22.16       17.61           21.48          18.01      21.41
startup     ``offset_mv``               mV       max 15        2.227      2.306       2.126           2.167          1.056      3.706
startup     ``release_us``              us                     700        420         610             580            380        880
startup     ``servo_release_mv``        mV       max 20        5.587      4.567       5.048           6.012          4.852      4.679
startup     ``gate_error_mv``           mV                     0.2504     1.052       0.5526          0.4442         0.3474     0.8369
startup     ``nw_p_v``                  V                      0.6765     0.6731      0.7636          0.7553         0.6833     0.7541
startup     ``nw_n_v``                  V                      0.6765     0.6731      0.7636          0.7553         0.6833     0.7541
startup     ``icore_p_ua``              uA                     2.504      2.571       2.52            2.535          2.505      2.584
startup     ``icore_n_ua``              uA                     2.504      2.571       2.52            2.535          2.505      2.584
startup     ``servo_mv``                mV                     -6.092     -4.587      -5.043          -6.095         -4.849     -4.697
bulk_loop   ``pm_deg``                  deg      min 50        60.86      56.78       62.33           61.6           65.47      52.21
bulk_loop   ``crossover_khz``           kHz      max 17.5      5.454      7.299       7.396           6.267          8.041      5.979
bulk_loop   ``pm_common_deg``           deg                    60.86      56.78       62.33           61.6           65.47      52.21
bulk_loop   ``pm_differential_deg``     deg                    84.69      81.42       84.15           84.2           84.11      81.61
servo_loop  ``pm_deg``                  deg      min 50        82.79      80.74       78.47           81.08          78.86      81.68
servo_loop  ``crossover_mhz``           MHz                    0.2717     0.354       0.4644          0.3226         0.4722     0.3095
error_amp   ``ea_current_na``           nA                     51.95      56.32       51.54           53.04          51.43      56.32
error_amp   ``input_offset_mv``         mV                     -0.0493    -0.2438     0.004805        -0.02097       -0.01263   -0.1886
error_amp   ``gm_ea_us``                uS                     0.1658     0.1663      0.2127          0.1659         0.2129     0.1663
error_amp   ``nw_min_v``                V                      0          0           0               0              0          0
error_amp   ``nw_max_v``                V                      1.08       1.32        1.08            1.08           1.08       1.32
error_amp   ``hiz_min_v``               V                      0.296      0.242       0.302           0.27           0.326      0.246
error_amp   ``hiz_max_v``               V                      0.898      1.134       0.926           0.894          0.928      1.132
error_amp   ``dc_gain_db``              dB                     64.27      62.97       68.45           64.7           67.38      63.54
error_amp   ``gain_low_db``             dB                     62.72      61.02       67.09           63.64          65.81      61.89
error_amp   ``gain_high_db``            dB                     43.7       40.97       57.54           43             57.31      40.98
error_amp   ``f_int_khz``               kHz                    4.78       5.821       6.728           5.245          7.453      4.794
error_amp   ``phase_int_deg``           deg                    -91.14     -91.3       -91.48          -91.23         -91.62     -91.06
error_amp   ``phase_100k_deg``          deg                    -112.3     -110.9      -110.4          -111.8         -110.2     -110.9
bias_gen    ``drain_v``                 V                      0.3814     0.3833      0.4209          0.4215         0.3811     0.4233
bias_gen    ``drain_err_mv``            mV                     1.416      3.342       0.9231          1.533          1.086      3.263
bias_gen    ``vbn_v``                   V                      0.1968     0.1074      0.2137          0.149          0.261      0.1063
bias_gen    ``vbp_v``                   V                      0.4247     0.52        0.497           0.5516         0.3707     0.5999
bias_gen    ``i_nrep_na``               nA                     1004       1027        1007            1015           997.1      1032
bias_gen    ``i_prep_na``               nA                     1001       1017        1001            1006           997.9      1019
bias_gen    ``i_pcopy_na``              nA                     1004       1027        1007            1015           997.1      1032
bias_gen    ``i_iea1_na``               nA                     25.1       25.49       25.06           25.18          25.04      25.49
bias_gen    ``i_iea2_na``               nA                     25.1       25.49       25.06           25.18          25.04      25.49
bias_gen    ``i_ipr_na``                nA                     25.1       25.49       25.06           25.18          25.04      25.49
bias_gen    ``i_vdd_ua``                uA                     2.105      2.143       2.108           2.121          2.095      2.152
bias_gen    ``i_vddh_na``               nA                     50.26      51.7        50.14           50.49          50.04      51.69
bias_gen    ``i_iea1_high_na``          nA                     25.16      25.76       25.11           25.25          25.1       25.76
vref_div    ``vref_v``                  V                      0.38       0.38        0.42            0.42           0.38       0.42
vref_div    ``vref_err_mv``             mV                     -2.287e-4  -2.285e-4   -2.792e-4       -2.792e-4      -2.285e-4  -2.793e-4
vref_div    ``i_div_ua``                uA                     0.2089     0.3478      0.2455          0.2885         0.296      0.2309
por         ``rst_margin``              V                      0.2506     0.256       0.248           0.276          0.2475     0.2714
por         ``rst_margin2``             V                      0.2506     0.256       0.248           0.276          0.2475     0.2714
por         ``t_release_us``            us                     689.8      404.6       597.8           568.4          366.9      862.6
por         ``rst_high_during_ramp``    flag                   1          1           1               1              1          1
por         ``i_static_na``             nA                     0.6699     0.6923      0.5182          0.4791         0.1316     1.837
por         ``t_release_vddh_late_us``  us                     723.7      424.3       630.9           596.3          389.9      897.6
por         ``rst_high_vddh_late``      flag                   1          1           1               1              1          1
inv_amp     ``nw_bal_v``                V                      0.674      0.6721      0.7633          0.7534         0.6842     0.7525
inv_amp     ``nw_lo``                   V                      0.46       0.46        0.54            0.54           0.46       0.54
inv_amp     ``nw_hi``                   V                      0.93       1.17        0.93            0.93           0.93       1.17
inv_amp     ``i_core_ua``               uA                     2.519      2.575       2.522           2.545          2.499      2.591
inv_amp     ``out_err_mv``              mV                     -0.04853   -0.038      -0.01691        -0.07724       -0.04045   -0.01521
inv_amp     ``gate_n_err_mv``           mV                     -0.01642   0.03535     -0.03192        -0.003497      -0.01829   0.07192
inv_amp     ``gate_p_err_mv``           mV                     0.3231     1.184       0.5792          0.6534         0.2656     1.068
inv_amp     ``r_prn_gohm``              Gohm                   0.09799    0.04379     0.08071         0.0837         0.08319    0.04365
inv_amp     ``r_prp_gohm``              Gohm                   0.1015     0.07978     0.08408         0.09823        0.0848     0.08332
inv_amp     ``r_prin_gohm``             Gohm                   0.3418     0.2205      0.2611          0.279          0.3863     0.2157
inv_amp     ``gain_db``                 dB                     19.14      19.18       19.58           19.27          19.37      19.38
inv_amp     ``f_upper_khz``             kHz                    804.8      830.8       949.1           808            972.7      803.4
inv_amp     ``vn_in_uv``                uV                     3.326      3.424       2.721           3.331          2.778      3.32
==========  ==========================  =======  ============  =========  ==========  ==============  =============  =========  =========

No run failed, and every row was met at every crossing. The closest cases are
these:

Bulk loop at ff_wcs
   The common-mode margin is 52.2 degrees, 2.2 degrees above the row (53.3
   degrees with the input pseudo-resistors near 2 Gohm, before VPR). With ff
   devices at 70 C, wcs passives give 4.6 degrees less than bcs passives
   (56.8 degrees at ff_hot_low), while VDD moved it by less than 0.1 degree
   in an earlier run at both VDD values. The larger
   cap_cmim lowers the crossover from 7.3 to 6.0 kHz. The likely cause of the
   lost margin is that the crossover then lies nearer the corner of the gate
   pseudo-resistors, which no separate run has checked.

Gate error at ff_hot_low
   gate_p sits 1.18 mV from VBP in the inv_amp block bench and the gates are
   within 1.05 mV of their replicas at the end of the startup run, against the
   2 mV of the operating-point check. This is consistent with the PMOS gate
   current at ff and 70 C through the 0.081 Gohm pseudo-resistor on gate_p.
   The one on gate_n falls to 0.044 Gohm there, still above the 20 Mohm noise
   bound.

Input DC at ss_hot
   The inputs sit 3.6 mV from VREF with 10 pA out of each pin, the largest
   offset of the crossings, because at ss and 70 C the input pseudo-resistor
   keeps 0.34 Gohm while the leakage is at its highest. VPR sits at 80 mV
   there.

Reset release
   The release spans 367 us (ss_bcs) to 863 us (ff_wcs), and 898 us with VDDH
   5 ms late, inside the 0.3 to 1 ms window. The passive corner sets the
   spread, because the delay is the product of an rhigh string and a cap_cmim.

Wells at VDD 0.84 V with VDDH 1.08 V
   The wells settle at 0.763 V (0 C) and 0.753 V (70 C), while the error
   amplifier keeps its high output impedance up to 0.926 and 0.894 V. At
   least 0.14 V of well range is left above the operating point.

The table is from ``make crossings`` with the input replica, on the
schematic. It took 2 min 3 s on 8 cores: 27 s for the 30 block runs, one at a
time, and 97 s for the 36 amplifier runs, two at a time.

Receiver chain
--------------

The chain was first run as a whole with ``signoff run signoff/receiver.toml``
on a copy of this revision (spec check 636 s on 8 cores). The rows threshold,
hysteresis, release, burst_tt, quiet_start and power_48 were met. The figures
of the block entries below are from each block's own bench on the schematic.

Output common mode of a diode-loaded VGA stage
   A weak-inversion PMOS diode load put the stage output at 0.39 V at
   slow_cold and 0.63 V at fast_hot, and an NMOS diode load at 0.09 to
   0.28 V, so neither fits the detector's 0.30 to 0.55 V window. The loads
   now run from a rail held by a follower of the same unit density on a rhigh
   divider at 5/12 of VDD, which gives 0.32 to 0.37 V (vga block bench).

VGA mirror diode out of saturation
   A 2.5 nA finger as the NMOS mirror diode sat at 23 mV at fast_hot, the
   tails ran 20 % above the load rail and the gain at 48 dB fell to -52 dB.
   Every NMOS unit is one long 0.3/10 um device at 25 nA.

Clamped gates of an off VGA stage
   Clamping the input gates of every stage that is off put the whole
   coupling capacitor of the next stage on the selected output, and the
   12 dB setting gave 10.46 dB with a 407 kHz edge (tt). The gates of an off
   stage stay on their pseudo-resistors and are clamped only during the
   reset and the hold after a GAIN edge.

VGA common-mode gain at fast_hot
   With the tail at 0.09 V at fast_hot the 12 dB setting had -2.0 dB of
   common-mode gain. A third of each load divider now goes to the other
   drain, so the load gate sees half of a common-mode swing and a quarter of
   a differential one (-4.2 dB in the block bench, -11.8 dB in the receiver
   at fast_hot).

VGA gain at fast_hot
   Attempt 1: in the receiver the VGA gave 1.59 dB below 24 dB and 1.55 dB
   below 36 dB at fast_hot, against 1.5 dB (vga bench, ``signoff run`` on a
   copy of 18d756b, preamplifier extracted). The cause was first taken to be
   the NMOS and PMOS slope factors, which move apart at ff and 70 C. Per-stage
   gains at fast_hot (12.07, 10.35, 12.00 and 10.38 dB) showed instead that
   the stage driving VP and VN loses 1.0 to 1.7 dB into the detector's input
   (about 0.1 pF and 0.1 uS a side at 200 kHz), the doubled first stage about
   half of that, and that stages driving the next stage stay within 0.1 dB of
   12 dB. The block bench had hidden this with a plain 0.1 pF load, and now
   drives the real detector.

   Attempt 2: one larger rail capacitor in every stage (9.2 and 9.4 um
   sides). A fixed rise in each stage cannot fit a loss that occurs once per
   setting, and the errors spread over -1.11 to +0.42 dB and -0.85 to
   +1.00 dB, 0.93 dB at best.

   Attempt 3, kept: the rail capacitor of stages 1 and 2 is 9.7 um and that
   of stages 3 and 4 8.7 um, so the first two stages give about 0.65 dB more
   each. The error is now 0.12 to 0.47 dB over the four settings and three
   corners, above the setting at tt and below it at fast_hot (vga bench,
   ``signoff sim`` on the schematic chain behind the extracted preamplifier).
   The gain now depends on the detector's input as drawn, so a change of the
   detector's coupling or gate bias must be followed by the vga bench.

Receiver operating point at slow_cold
   At slow_cold with all four stages on, ngspice's plain newton solve, both
   gmin steppings and source stepping failed, and the transient operating
   point that followed (10 us by default) ended inside the reset with both
   preamplifier outputs 378 mV from mid-rail, which the bench's check
   refused. Each part converges alone (preamplifier, VGA, back end), and so
   does the receiver with the schematic preamplifier. Node sets on the reset,
   the outputs and the comparator's decision nodes did not help, nor did
   itl1, gminsteps, srcsteps or vntol, nor an ideal bias current or a
   grounded reset for the chain. Skipping the plain newton solve
   (``noopiter``) let gmin stepping converge for the vga, burst and
   gain_step benches, but it stayed fragile: wire loads of a few fF on the
   VGA's timer, which change nothing at DC, or the zero-volt probes of the
   loop bench broke it again. Gmin stepping that divides gmin by 2 at each
   step instead of 10 (``gminfactor=2``) converges in the vga, vga_loop and
   power benches at the three corners and every gain setting, with no
   transient operating point (``signoff sim``). As a
   fallback the shared operating-point block sets the transient operating
   point to 3 ms, past the reset's release, and the bench's check still
   refuses any point with the reset asserted or an output more than 20 mV
   from mid-rail.

Timestep too small on IBIAS
   The burst transient at slow_cold (at 2.3 ms) and the gain-step transient
   at tt (at 246 us) stopped with timestep too small on node ibias. The
   slow_cold burst had started from the transient operating point inside the
   reset, and with the operating point above it runs to its end (DOUT rises
   56 us into the burst and falls 0.21 ms after it). The gain-step stop is
   where the two hold timers of the VGA end the hold: each long first
   inverter switches, and within nanoseconds the hold net and the three
   load-short nets release the clamps of all five stages. Without
   ``noopiter`` it stopped at tt, and with it the same stop came back at
   fast_hot with the coupling budget of the opposite sign (2.229 ms, 29 us
   after GAIN fell). IBIAS is only where the solver gave up: the bias lines
   of the VGA hang on the IVGA sink, whose cascode gate is IBIAS.

   Attempt 1: estimated wire loads of 2 to 10 fF on the timer, decode and
   hold nets, which the schematic lacked. The fast_hot stop stayed, 0.3 us
   earlier.

   Attempt 2: a 10 um cap_cmim on the hold net and on each load-short net,
   which slows those edges to about 100 ns, as on the reset lines of the
   preamplifier. The fast_hot stop with the opposite sign went, but the
   runs at slow_cold (at 250 us) and at fast_hot with the budget's own sign
   stopped instead, and raising the transient iteration limit changed none
   of those stops. The capacitors were removed.

   Attempt 3: the wire loads of attempt 1 with a transient iteration limit
   of 100 (``itl4``, 10 by default) in the gain-step deck. Tolerances are
   unchanged. The six gain-step runs reached their end, but in the next
   check the fast_hot run with the opposite sign stopped at 2.229 ms again,
   once the comparator had its wire loads (below), and the quiet bench
   stopped in samples 1 and 4 at slow_cold about 170 us after power-up,
   where the same timers switch while the reset still holds every stage.

   Attempt 4, kept: a shunt of 1 fS from every node to ground
   (``rshunt=1e15``, a thousandth of the gmin that the solver puts across
   each junction), for nodes left between two off devices in the timer's
   gates, and the iteration limit of 100 for every receiver bench. Run by
   hand, the two stopped cases above then reached their end. In the check
   that followed, quiet sample 5 at slow_cold stopped at 168.8 us and the
   gain-step run at slow_cold with the budget's own sign at 249.6 us, while
   the other 14 quiet runs and 5 gain-step runs were met.

   Every stop moved with changes that do nothing at DC or add a negligible
   conductance, and in every run that reaches its end the VGA switches and
   holds as intended, so the stops are taken as the solver's. The cause was
   not found, and a circuit cause is not excluded. quiet_start and
   gain_change stand in signoff/pending, with the runs that reach their end
   printed.

   With the first VGA stage at six times a stage's current, both slow_cold
   gain-step runs stop at 249.6 us, and quiet sample 4 at slow_cold at
   173 us. Widening the first stage's hold and short switches to 0.9 um let
   the run with the opposite sign through, but not the other, and took the
   vga bench's operating point at slow_cold and 12 dB away, so it was
   reverted. A pad capacitance of 1 pF on IBIAS (run by hand on quiet sample
   4) moved the stop to 0.776 ms. The detect bench's chain transient, which
   has the schematic bias blocks and no preamplifier, stopped the same way in
   fast_hot sample 2 at 7.71 ms, on the noise-free ramp (CI run of revision
   04654f7), so its rows stand in signoff/pending as well. In that CI run all
   15 quiet runs and both slow_cold gain-step runs reached their end, and
   the gain-step run at tt with the budget's own sign stopped at 245.9 us.

Threshold samples stopped at the comparator's release
   With ``noopiter`` and ``gminfactor=2`` for the whole configuration, the
   threshold bench (detector, filter and comparator alone) stopped with
   timestep too small at the comparator's release in samples 6 and 9 at
   tt (3.22 ms, node ienv), in a CI run on a clean clone that was then
   stopped, and again with the default transient iteration limit. Run by
   hand, sample 6 reaches its end with either option alone or with
   neither. Attempt 1: the deck set gminfactor back to 10, and sample 2 at
   fast_hot stopped instead (3.10 ms). Attempt 2, kept: the comparator's
   regenerative nodes (decision, decisionb, the Schmitt trigger's inner
   nodes, the latch, the steering node, out1 and the output gate's inner
   node) carry estimated wire loads of 1 to 2 fF, which the schematic
   lacked, so they no longer switch within one solver step. All 30
   threshold runs then reach their end: trip 5.75 to 10.56 mV, release
   3.02 mV or more, hysteresis 2.73 mV or more (``signoff sim``, 10 samples
   at each corner).

Load-divider loop of a VGA stage
   Each VGA stage is a feedback amplifier: the load's gate takes a quarter of
   the drain swing through the MIM divider, which sets the gain. The loop of
   the output stage is broken at both load gates (``vga_open`` brings out
   DIVP, DIVN and LOADP, LOADN) and measured in phase and in antiphase at
   48 dB. It has 96.9 degrees of margin in common mode and 113.9 degrees
   differentially at tt, crossing over at 0.38 and 0.55 MHz, and 105.9
   degrees at fast_hot (vga_loop bench, ``signoff sim``). The loop gain is
   only 1.5 to 1.7 at 200 kHz, which is why the stage gain follows the
   slope factors and the load and not the divider alone.

Overload
   After 2 ms of 10 mV at 12 dB or 100 mV at 48 dB, DOUT falls 0.14 to
   0.46 ms after the burst, latest at slow_cold and 48 dB, and the
   preamplifier's outputs are 1.7 to 2.3 mV from mid-rail 2 ms later
   (overload bench, ``signoff sim`` at the three corners). The VGA itself
   takes 1.1 to 1.5 ms to settle after a rail-to-rail burst (block bench),
   but what remains is slow and lies below the detector's 40 kHz coupling
   corner, so it does not hold DOUT. The 100 mV run takes about twice the
   steps of a 70 uV burst, 28 to 30 minutes on one core under full load.

Supply ripple
   At tt on nominal devices the 20 mV square ripple leaves a differential
   spur of 24.6 mV at the VGA output, 12.1 uV referred to the pins, DOUT
   makes no edge without input and a 70 uV burst at the phase opposing the
   spur sets DOUT 51 us after it starts (ripple bench, ``signoff sim``). A
   ripple run behind the extracted preamplifier took 15 minutes on one core
   under full load, so its five mismatch samples run at tt alone and the
   other corners run nominal devices, and the burst part is 0.6 ms long.
   In the CI run of revision 98194ef the five tt samples gave a spur of 6.2
   to 31.1 uV at the pins, over the 15 uV budget in three of them, and in
   sample 3 (31.1 uV) DOUT rose without input and stayed high, so the burst
   was not seen as a new edge. The spur is the preamplifier's differential
   spur (31 uV worst on its own) carried through the VGA, so the chain adds
   little, and meeting the budget needs a smaller spur in the preamplifier
   or a trip above it. Not mended in this revision; the rows are stretch
   rows and gate nothing. To save about 50 CPU-minutes of CI, the rows now
   run nominal devices at every corner, and the five samples at tt run
   outside CI (``make ripple-samples``).

Planted fault with no figure
   The first chain fault drove the third VGA stage's enable from GAIN0
   instead of GAIN1. At 36 dB the stage is then off while the output is
   taken behind it, and the VGA's output common mode fell to 0.08 V, so the
   vga bench's operating-point check refused the run and vga_gain gave no
   figure instead of a failed one, which the fault check does not count as
   a catch (CI run of revision 98194ef). The fault is now the cross
   capacitor of each stage's load divider tied to its own drain, a wiring
   slip that keeps the operating point and lowers every stage's gain.

Envelope gate bias and limiter
   A first detector biased its gates through 8 Mohm of rhigh under one shared
   limiter and gave an 11.2 mV step at tt. The resistor's own capacitance cut
   the coupling to 0.65 and the shared limiter degenerated the pair. PMOS
   gate resistors on a current replica and one limiter of three units per
   input unit give 25.5 to 29.1 mV over the corners and clamp at 40 to 49 mV
   (envelope block bench).

Noise shifts the idle envelope
   A seeded 45 mV rms of white noise on VP - VN raises ENVF - REFF by 4.8 to
   6.7 mV with no signal (envelope block bench), because the detector
   rectifies noise as it rectifies the carrier. The comparator releases at
   3.0 to 6.7 mV over the corners and samples (threshold bench), so in noise
   DOUT may not fall after a burst. Transients carry no device noise, so no
   row showed it until the detect bench (Detection in noise, below).

Replica of the detector
   The detector is AC coupled, so its replica is an identical pair whose
   gates sit on the same bias as the detector's gates, not a pair fed by the
   common mode of VP and VN. Coupling a replica to both inputs would have
   added about 0.5 pF to each, against 0.1 pF.

Detection in noise
------------------

The figures of this section come from ``signoff sim`` on the schematic chain
behind the extracted preamplifier, at 48 dB, unless they say otherwise.

Noise that the VGA adds
   The noise bench (``.noise`` of the whole receiver at the detector's input
   over the pin transfer, 175 to 225 kHz) gave 5.05, 4.61 and 5.96 uV at tt,
   slow_cold and fast_hot with the first stage built as two stage instances,
   where the preamplifier alone gives 4.38, 4.02 and 5.06 uV: the VGA added
   1.19 to 1.41 dB. By device at tt, the first stage held 22.5 % of the
   noise power at VP - VN at 200 kHz, its PMOS loads 13.9 % and its pair
   7.6 %. The loads run in weak inversion, where the noise current is set by
   the current alone, and the kit's PMOS model scales its thermal noise by 1.85
   (``fnto``), where the NMOS model has 1.0.

   Attempt 1: four and five stage instances in parallel. Five gave 0.61,
   0.59 and 0.71 dB for about 8.39 uW in all, since each instance carries its
   own follower. Attempt 2: four times the gate area on the pair and loads
   of five instances, against flicker noise. The noise share stayed the
   same and the gain fell by 0.6 dB, because the larger gates load the
   coupling capacitors. Attempt 3: rhigh degeneration of the loads (7 and
   27 um). The first stage's noise fell by 13 to 33 %, but its gain follows
   I R / Ut and rose by 1.5 to 3.2 dB over the corners. Loads in strong
   inversion need 50 to 100 mV more on the load rail, which has about 50 mV
   to spare at tt and none at slow_cold, so they were not simulated.

   Kept: the first stage is one stage with six times the current, width and
   capacitor area and a single follower (``scale=6``). The VGA adds 0.52,
   0.51 and 0.55 dB, the receiver's noise is 4.65, 4.26 and 5.40 uV, and the
   whole receiver takes 8.42 uW at tt and 48 dB. The fast_hot figure stays
   0.05 dB over the 0.5 dB aim, and the stretch row prints it, since a
   seventh share (0.2 uW) would break the 8.5 uW.

Operating point with the six-fold first stage
   At slow_cold the burst bench's operating point then failed again: gmin
   stepping, source stepping and the 3 ms transient operating point in 1 us
   steps, which stopped with timestep too small on node ibias. Node sets on
   the reset and the preamplifier's outputs moved the stop to node vpr, and a
   supply ramp of 10 or 100 us in the transient operating point did not
   help. With steps of 100 ns the transient operating point comes up with
   the reset released, both outputs 0.378 V and DOUT low (run by hand from
   the bench's deck), but it took 8 to 12 minutes on a loaded machine, and
   ngspice finds each analysis's operating point anew, so the vga bench at
   slow_cold and 24 dB ran past its 30 minutes in a CI run that was then
   stopped. Steps of 500 ns over 1.5 ms, past the reset's release at 0.43 to
   0.8 ms, give the same point (outputs 0.378 V, reset low) in about two
   minutes for the burst bench and for that vga run (run by hand). Gmin
   stepping with a factor of 1.5 or 5 instead of 2 converged for the burst
   bench's deck, and 3 or 10 did not, so the factor was left at 2.

Trip and release in the noise floor
   The detect bench (below) with the comparator as built before gave, on
   nominal devices, a floor of 6.83, 5.84 and 5.89 mV over the idle level
   at tt, slow_cold and fast_hot with a sigma of 0.70 to 0.83 mV, higher
   than the 3.5 to 4.9 mV estimated from the back end alone. The release
   sat below the floor at every corner (margins -2.4 to -0.4 sigma), and at
   tt and slow_cold DOUT rose twice in the quiet part. A band-pass before
   the detector was not built: at the signal level where it could sit it
   needs a resonator of its own, and the higher trip alone reaches the
   margins.

   The trip and release are raised by an rhigh resistor of 0.39 Mohm between
   the reference follower and the pair's reference gate, which carries the
   reference shifter's 9.4 nA and adds 3.7 mV at tt and 5.5 mV at slow_cold.
   The ratio part of the trip rises with n Ut while rhigh falls with
   temperature (about -2300 ppm/K) and its slow corner is high, so the mean
   trip is 12.4 to 12.8 mV at every corner (threshold bench, 10 samples):
   trip 10.97 to 14.27 mV, release 6.98 mV or more, hysteresis 3.07 mV or
   more, with a sigma near 0.85 mV. The threshold row's window moved from 4
   to 12 mV to 9 to 17 mV, the same width, and the release row from 3 to
   6 mV. With rhigh at its low end at slow_cold and at its high end at
   fast_hot (run by hand, samples 1 and 2), the trip stays between 9.3 and
   15.8 mV.

   Attempt 1: the steered hysteresis unit joined the reference gate above
   the resistor, so its current also crossed it and moved the trip by one
   unit's drop more than the release, and tt sample 7 stopped with timestep
   too small at the release (3.137 ms, node ienv). The unit now joins below
   the resistor, and all 30 threshold runs reach their end. Attempt 2: the
   first value gave 5.5 mV of offset at slow_cold instead of the 4.9 mV
   planned, since the small source units run about 10 % high there. It was
   kept, so that slow_cold with rhigh at its low end still passes.

Bench in noise
   The detect bench runs the noise deck of the whole receiver first, then the
   chain alone from the VGA's input, biased by the schematic bias_gen,
   vref_div and por, with two seeded sources from that deck: the
   preamplifier's output noise with the burst and the ramp, and the VGA's own
   noise referred to its input (the noise at the detector input less the
   preamplifier's share, over the VGA's gain). Each is Gaussian noise shaped
   with numpy in 0.4 us steps and raised against the droop of straight lines
   between samples. One 8 ms run holds settling (1.3 ms), a quiet part in
   noise (1.7 ms), a 2 ms burst and 1 ms after it, 0.5 ms of idle without
   noise and a 1.5 ms triangle ramp of the carrier, from which the sample's
   trip and release are read.

   Attempt 1: the ``.noise`` and ``.ac`` sweeps by decades drift 0.24 %
   apart by 20 MHz, and the grid check refused the run. The spectra are
   interpolated onto the ac points. Attempt 2: a first timeline with 0.3 ms
   of idle left about 0.3 mV of the floor in the idle level. Attempt 3: PWL
   voltage sources put a breakpoint at every noise step, where the solver
   restarts with a small step, and the chain transient took 15.4
   CPU-minutes at tt. B sources with the pwl function set no breakpoints and
   took 11.7 to 12.8 CPU-minutes, but they extend their last segment beyond
   the table, and in tt and slow_cold sample 2 the noise that ended on a
   steep segment ramped the VGA's input to its rails after the noise part,
   so the ramp set no edge. Both ends of each table are now flat.

   The quiet part holds about 11 independent values of the filtered floor,
   so each sigma, and both margins, carry about 20 % of uncertainty.

Long runs
   ``make long-runs`` runs the chain of the detect bench for 51.3 ms with no
   signal, and for 43 ms with the bits 1011001101 at 250 b/s, at tt and
   slow_cold on nominal devices, through a configuration that includes the
   receiver's and adds two command benches that no row judges. The bursts
   are pairs of sine sources of whole cycles, one pair a run of ones. The
   records of both noise sources are as long as the run, about 128000 points
   a source for the quiet run. Each run took 45 to 55 CPU-minutes.

   Attempt 1: the quiet runs gave no figure, since the window of the floor
   ended at the stop time and the transient's last point fell a rounding
   step short of it. The window now ends at the last point, with a test, and
   both tables were read again (README).

Filter bias
   The passive filter terminated the ILP unit sink with two PMOS diodes that
   served nothing. The filter has no bias port now, and the ILP sink in the
   preamplifier's bias block is left open, where it draws no current, until
   the layout is redone.

Operating point of the faulty VGA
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
   (r3_cmc) is the likeliest cause, but these runs do not show it, and
   the chain keeps the kit's resistors.

   The shunt stays at 1 fS, where only the fault's run and the two kinds of
   stop already in signoff/pending fail, and the fault's row in
   signoff/pending is a tool row with an own check standing in: the VGA
   alone at slow_cold and 48 dB with and without the patch
   (tests/test_fault_stand_in.py), 49.7 against 26.8 dB.

Drawn chain and chain model
---------------------------

The envelope detector, the filter and the comparator are drawn, one
klayout.db file each, and judged alone in ``signoff/chain_drawn.toml``
(DRC, LVS and the threshold bench with the drawn blocks extracted). The
figures of this section come from ``signoff sim`` and from that
configuration's checks run with ``--only drc,lvs``.

Folded filter resistors a percent long
   Each 560 um rhigh segment of the filter is folded into six legs. With legs
   of exactly a sixth of the length, the extraction reported each segment
   about 1.05 % long, outside LVS's 1 %. The legs are now 92.77 um, which the
   kit's rhigh model takes as 560 um with its bends, and the extraction
   reports 562.5 um, within the tolerance. The schematic keeps b=0.

Comparator delayed by the wiring of out1
   On the first drawing of the comparator the extracted trip was 17.25 mV
   and the release 4.40 mV at tt, against 12.69 and 9.10 mV on the
   schematic. Trip and release moved apart by the same amount, so the
   decision was late, not offset: near the trip the comparator's
   differential current is tiny, and out1 carried 239 fF of wiring (the
   schematic's estimate was 2 fF), much of it a track beside diode along
   300 um rows. Removing out1's wiring from that extracted netlist put the
   trip at 12.83 mV, and scaling it showed about 0.028 mV for each fF.
   Attempts, each on the extracted blocks at tt:

   1. The ratio mirror in twelve narrow rows over the input pair, whose
      drains (now BAAB) meet on the axis, with out1 on a Metal2 spine at
      device level and no channel track, and the decision sink and steered
      unit beside the logic: out1 34.0 fF, trip 13.70 mV, release 8.16 mV.
   2. The mirror in six rows: out1 31.5 fF, 13.63 and 8.10 mV.
   3. out1's runs over the devices on Metal4: out1 23.3 fF, 13.40 and
      8.30 mV, and 13.69 and 9.19 mV at slow_cold, 13.21 and 7.68 mV at
      fast_hot. This drawing is kept.

   The remaining 0.7 mV at tt matches out1's 23 fF. The logic nodes, DOUT
   and RST carry more wiring than before (20 to 33 fF and about 95 fF),
   and the rows still pass.

VGA block bench without an operating point at slow_cold
   The chain model's fit takes the VGA's gain, edges and noise from the VGA
   block bench. At slow_cold that bench finds no operating point at 36 and
   48 dB with the receiver's solver settings, and none at 48 dB without
   them; a transient operating point as a fallback stopped with timestep too
   small. So the chain model's rows have no figure at slow_cold and stand in
   signoff/pending. The receiver's own vga bench, behind the extracted
   preamplifier, converges there and could serve the fit instead, at about
   two minutes for each gain code.

Comparator block bench on a false operating point
   The comparator's own bench (``make blocks``) ends its operating point at
   tt with IB at -0.18 V and 0.53 nA drawn from VDDH, so its check refuses
   the point and it prints no figure. The cause is not found. The chain
   model therefore takes the trip and release from the threshold bench,
   which finds the right point, and the block bench stands in
   signoff/pending.


CI time
-------

The figures of this section come from the clean-clone CI runs named in each
entry, timed by the files of each run's folder, and from ngspice's own
accounting (``.options acct``) of runs copied out of those folders.

CI past its 120 minutes
   The clean-clone CI run of revision 5844b2f took 179 min 56 s and 1020
   CPU-minutes on 8 cores, and a CI run of the same revision on a machine
   of the same kind stopped at its 120-minute limit inside the receiver's
   spec check. In the 5844b2f run the receiver's spec check used its 8
   cores for 100 min (733 CPU-minutes), but it started its longest runs
   last: the overload runs at 100 mV and 48 dB (41 to 53 min) after 45 min,
   the chain model (21 to 30 min a corner) and the chain packet (31 min)
   after 65 to 69 min. Its faults check (48 min) gives each of its three
   faults two cores; the chain model's fault ran tt and slow_cold first,
   and the slow_cold fit, which fails, took 19 min before fast_hot could
   start. The other three configurations (about 31 min) ran before it.
   ngspice's accounting of the first 0.3 ms of the overload run at tt and
   48 dB: 209 of its transient's 238 s went to loading the devices, over
   6434 time points (1924 rejected), where the 250 ns step needs 1200. The
   truncation tolerance, which the receiver's reltol of 1e-4 makes ten
   times tighter than ngspice's own, set the step. Fixes:

   1. The receiver's rows stand with the benches of the longest runs first,
      because signoff starts the runs in the order of the rows.
   2. The burst, overload and chain model's strong-burst decks set trtol
      70, which brings the truncation tolerance back to ngspice's own
      (reltol 1e-3, trtol 7) while Newton keeps reltol 1e-4. The same
      0.3 ms then took 2541 time points and 153 s. In the clean-clone CI
      run of revision c3580c8, stopped after 40 minutes, the overload runs
      took 10 to 28 min, the chain model 17 min at tt and fast_hot and the
      burst 8.6 and 9.3 min at tt and fast_hot. Against the 5844b2f run, the overload's fall
      moved by at most 8 us (0.389 to 0.397 ms at slow_cold and 48 dB) and
      its preamplifier offset by at most 5 uV, the burst's rise and fall at
      tt and fast_hot by at most 3 us, and the chain model's errors by at most 0.4 us and
      0.33 mV.
   3. The chain model's block fits stop at their first ngspice error, which
      fails the fit in any case: the slow_cold run then failed in 2.1 min
      instead of 20.7.
   4. ``make signoff`` starts the receiver's configuration first and the
      others once its faults check has begun, beside its fault copies.

   The clean-clone CI run of revision da566a5, with these fixes, passed in
   114 min 12 s and 807 CPU-minutes on the same machine as the 5844b2f run:
   the receiver's spec check took 4040 s (534 CPU-minutes on 8 cores), and
   its faults check 2692 s beside the other configurations, which ran one
   after another (the preamplifier's spec check 1930 s). The faults check
   ended with the faulty VGA at slow_cold and 48 dB, which started 15 min
   in, after the runs at 12 and 36 dB (14 and 15 min), and reached the
   bench's 30-minute limit. This revision runs vga_gain's settings from
   48 dB down, so that this run starts first, and starts the other
   configurations all at once; that change was tried with a stub in place
   of signoff, and not in a whole CI run.

   Two attempts failed. ``.options klu`` ran the first 0.8 ms of the
   overload run in 902 s, against 842 s with ngspice's Sparse 1.3. And
   trtol 70 in the detect bench's chain transient let the noise at the
   detector's gates fall 8 to 12 % below .noise (source_error_pct -8.1 to
   -12.1 %, against -0.5 to -4.2 % before, in a row of 10 %), and of the
   eight runs that had ended when that CI run was stopped, three stopped
   with timestep too small, so that bench keeps trtol 7.

DOUT drops once after the strong burst at 48 dB
   In the c3580c8 run, the overload run at tt and 48 dB gave four DOUT
   edges: DOUT fell 0.186 ms after the end of the 100 mV burst, rose 10 us
   later and fell for good at 0.300 ms; the 5844b2f run, with trtol 7,
   fell once there, at 0.294 ms, but at slow_cold and 48 dB it fell 0.225
   ms after the burst, rose 31 us later and fell for good at 0.389 ms, as
   the runs with trtol 70 do there. A copy of that run with ENV, REF, ENVF, REFF, VP
   and VN written (trtol 70) shows the cause, a circuit one: the
   preamplifier's outputs come out of the burst 50 mV apart, which holds
   the VGA saturated one way, and as that difference crosses zero, 0.17 ms
   after the burst, the VGA's outputs swap rails. The detector sees the
   swap as a step, ENV - REF pulses to 42 mV for about 40 us, and ENVF -
   REFF, then 8.7 mV and near the release, rises to 20.8 mV. Whether DOUT
   has fallen before the swap is a race of a few microseconds, which the
   tolerance decides. No row counts the overload's edges, and overload_fall
   reads the last fall, so no row moves; a user should expect DOUT to drop
   and rise once more within 0.3 ms after a burst that saturates the chain.

CI past its 120 minutes, a second time
   The CI run of revision 5269176 on the CI machine stopped at its 120-minute
   limit. It had printed nothing of signoff, because ``make signoff`` kept
   every report until all configurations had ended, so the record does not
   say how far it got; the clean-clone run of da566a5 here took 114 min 12 s
   and 807 CPU-minutes, against a floor of about 101 min on 8 cores. Fix:
   ``make signoff`` prints each report as soon as its run has ended, after a
   line with the minutes since the start, and ``make check`` runs the Python
   tests (110 s on one core) beside the signoff runs instead of before them.
   The clean-clone CI run of revision 35dc906, with these two changes,
   passed in 119 min 52 s and 914 CPU-minutes on the same 8-core machine six
   hours after the da566a5 run, with the same simulation work: the receiver's
   spec check was over after 76 min (67 in the da566a5 run), the receiver
   ended after 118 min and the preamplifier after 119 min, so the CI stands
   at its limit.

   Attempts to make the receiver's transients cheaper, none kept. Unless
   said otherwise, each was run on a copy of a signoff sim deck of this
   revision, at tt on nominal devices, with ngspice's ``rusage all``. The first 2 ms of the detect
   bench's chain transient, as it stands (gear, trtol 7, steps up to
   0.4 us), took 292 s: 12720 time points, 3904 of them rejected, and 34290
   iterations. Without its two noise sources the same 2 ms took 99 s and 5236
   time points, so the noise sets the step.

   1. The noise as a sum of its 7495 tones (a random-phase multisine of the
      same spectrum, no PWL corners) took 12863 time points and 408 s: the
      noise's content, not the corners of the PWL, sets the step, and the
      tones cost time of their own.
   2. Trapezoidal integration: trtol 10 took 142 s with the gates' rms
      0.7 % under gear's at trtol 7, trtol 20 96 s and 2.3 % under; plain
      trtol 7 stopped with timestep too small on node ibias at 0.586 ms.
      In signoff sim runs of the bench at every corner and sample, stopped
      once a run had failed, fast_hot sample 3 stopped the same way at
      0.42 ms with trtol 10, and with xmu 0.45 added, which carried that run
      past the point, slow_cold sample 2 stopped at 0.80 ms. The overload run
      at tt and 48 dB stopped on node ibias at 0.10 to 0.12 ms under
      trapezoidal integration with xmu 0.5, 0.45 or 0.40, and with 1 pF from
      IBIAS to ground as well.
   3. Gear with trtol 14 took 154 s, but the gates' rms fell 4.8 % under
      trtol 7's (7.2 % under .noise over 1.3 to 2 ms, in a row of 10 %).
      Gear with steps up to 0.2 us took 32581 iterations, 5 % fewer, and
      0.25 us 33052.

   The first 1.2 ms of the overload run at tt and 48 dB (trtol 70) took
   662 s: 11516 time points, 2721 of them rejected, 49899 iterations, and
   585 s of loading 3841 equations; the extracted preamplifier alone has
   476 transistors, each finger a device. So the receiver's CI time stays
   set by its transients behind the extracted preamplifier, and the
   receiver_ci_time row in signoff/pending stays open.
