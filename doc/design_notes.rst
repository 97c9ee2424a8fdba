Design notes
============

Each entry gives a failure met while the circuit was designed, its cause and
the fix. Figures name the run that gave them and are from the schematic.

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
   the corners, and at 2e14 ohm the operating point failed silently. Each
   pseudo-resistor is now biased by a replica pair of the same finger size that
   sits on the node it holds and carries a fixed share of the IPR current, so
   its resistance is Ut over that share at every corner. The VPR pin is left
   without a load, which departs from the specification and is listed in
   signoff/pending.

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
