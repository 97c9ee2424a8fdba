Design review
=============

The plan was reviewed before any circuit work, by reading and hand calculation
with the kit's model cards. No simulation was part of the review. Each finding
below is kept with the failing case, its severity, the fix taken into the
design, and the bench, row or test that covers it. No requirement was eased.
Findings R1 to R11 concern the first circuit. S1 and S2 were found on it
later. L1 to L8 come from a second review, of the replica, the layout, the
model and the packet, made on the circuit as built. V1 to V10 come from a
review of the receiver chain after the preamplifier was drawn, modelled and
signed off. W1 to W10 come from a review of the chain as built, with runs of
the detector, filter and comparator in seeded noise. D1 concerns the
documents.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Startup with uic at slow_cold: a gate must move 0.2 to 0.3 V through a
       pseudo-resistor that passes about 2 Ut/R, which takes 5 to 90 ms for
       2.9 pF, so OUT sits near VDD at 2 ms.
     - serious
     - The ``por`` block holds every gate on its replica and the inputs on
       VREF for 0.3 to 1 ms after the supplies rise, through kit MOS switches.
       Its timing node decays from VDD to VSS and feeds a plain inverter
       chain, because a latching Schmitt trigger, and a timing node that gmin
       stepping held low, stopped ngspice's operating point at slow_cold.
     - Row startup_offset with ten mismatch samples at every corner. The
       startup bench also prints the release time, the gate-to-replica
       distance, both wells and both core currents at 2 ms.
   * - R2
     - One VPR cannot keep every pseudo-resistor between 2 Gohm at fast_hot
       and the leakage limit at slow_cold, because VDD, process and
       temperature move the conductance by 1e3 to 1e4.
     - serious
     - With start-up handled by R1, only the lower bound and leakage remain.
       Each pseudo-resistor is a pair of the device type whose threshold
       tracks its node, biased by a replica pair on that node that carries a
       fixed share of the IPR current, so its resistance hardly moves with
       the corner. The input pseudo-resistors, whose window is wider, take
       their gate from the VPR pin, which holds them between 0.14 Gohm and
       1.4 Tohm over the corners and crossings from 0.24 to 0.26 V.
     - The operating-point check of every bench (gates within 2 mV of their
       replicas) at every corner. The block bench of ``inv_amp`` prints every
       pseudo-resistor's resistance. The range of VPR is in the design notes
       (Input pseudo-resistors on the VPR pin) with the runs at both ends.
   * - R3
     - The floating transducer leaves the common-mode bulk loop with 27 to 34
       degrees of margin, while a probe on one well reads 41 to 55 degrees.
     - serious
     - The bulk_loop bench breaks both wells at once, in phase and in
       antiphase, and prints the worse margin and the higher crossover. Every
       bench carries 1 pF of pad capacitance on INP and INN.
     - Rows pm_bulk_loop and bulk_crossover at every corner.
   * - R4
     - A core sized for 3 nV/rtHz of flicker noise adds 115 fF of gate-drain
       capacitance to Cf, which does not follow the cmim corner, and the gain
       falls to 17.7 dB at fast_hot.
     - serious
     - The core stays near 20 to 50 um wide at 1 um length, Cf is drawn as
       Cin/10 less the core's Cgd, and flicker noise takes 8.5 nV/rtHz of the
       budget.
     - Row gain_200k at every corner.
   * - R5
     - The noise budget left out the gate pseudo-resistors, whose 4kT/R is
       referred through the full Cin (2.5 uV in 50 kHz at 15 to 22 Mohm).
     - serious
     - A pseudo-resistor term in the Python budget at the lowest resistance
       over the corners. The 2 Gohm floor holds at the inputs only: the core
       PMOS gate current (up to 13 pA) forces gate_p down to 0.09 Gohm, and
       gate_n takes the same value to follow a supply step (S2). The noise
       row absorbs both.
     - Row noise_in at every corner, and the budget's test of that term.
   * - R6
     - The kit's PMOS body factor gives gmb/gm of 0.12 to 0.15, so the well
       is worth only +20/-40 mV of threshold at slow_cold against 3.5 to 5 mV
       sigma of core-to-replica mismatch.
     - minor
     - gm_EA/C_int raised about three times, the core PMOS made 1.5 times
       weaker than its replica ratio, replicas sized for under 3 mV sigma.
     - Row startup_offset with mismatch, and the well voltage of each sample
       printed by the startup bench.
   * - R7
     - VDD 0.84 V with VDDH 1.08 V leaves 0.09 V of reverse well range and is
       in no corner.
     - minor
     - That pairing joins the crossing runs of the startup and bulk_loop
       benches at 0 and 70 C.
     - ``make crossings`` (schematic), crossings tt_cold_narrow and
       tt_hot_narrow: the wells settle at 0.763 and 0.753 V, with 0.14 V or
       more left below the top of the error amplifier's range, and every
       judged row is met (table in the design notes).
   * - R8
     - At slow_cold the pseudo-resistor conductance of 1e-14 S is near
       ngspice's pivtol, and a failed operating point becomes a transient one.
     - minor
     - Every bench writes its operating point, and the post script prints no
       figure when a gate is more than 2 mV from its replica, a well is out
       of range or a core current is more than 20 % from 2.5 uA.
     - Every row at slow_cold, and the tests of the operating-point check. The
       check caught exactly this case, which a latching reset caused (see the
       design notes).
   * - R9
     - PSRR depends on core current mismatch and on the input common-mode
       impedance, not on capacitor matching.
     - minor
     - Pad capacitance in every bench and a core NMOS of 24 um2.
     - Rows psrr_vdd and psrr_vdd_stretch with 30 samples at every corner.
   * - R10
     - The derivation gives a little over 6.0 uV, not 6.0 uV.
     - minor
     - The budget derives 6.23 uV (6.19 uV with 12 dB and 6 dB taken as
       factors of 4 and 2) and holds the specification's 6.0 uV.
     - The budget's test against a hand value.
   * - R11
     - A 2 ms start-up transient at a 10 ns step is 2e5 steps, which would
       take most of the CI time over thirty runs.
     - minor
     - The startup deck limits its step to 2 us after the ramp and saves
       only the nodes it measures.
     - The CI time recorded in the README.
   * - S1
     - VDD rises at 0 ms and VDDH at 5 ms. Reset ends while the error
       amplifiers are unpowered, so the outputs sit near a rail when VDDH
       arrives, and the well cannot restore them within 2 ms.
     - serious
     - The reset delay starts only once VDD and VDDH are both present.
     - The project's rows startup_vdd_first and startup_vddh_first at every
       corner, and the block bench of ``por`` with VDDH 5 ms late.
   * - S2
     - After reset at VDD 0.84 V, a rail step to 0.76 V leaves the gates with
       their old charge for milliseconds to seconds, the core current falls
       to about 40 % and the upper band edge to about 230 kHz.
     - serious
     - The case held: 2 ms after the step the core current was 49 % low at
       tt. gate_n now has a 0.09 Gohm pseudo-resistor, like gate_p, and
       follows VBN in about 0.3 ms, so no reset request is needed.
     - The project's rows supply_step_current and supply_step_offset at every
       corner.
   * - L1
     - Holding the replica drain at VDD/2 removes the DIBL that lifted eight
       core fingers on four replica units to 2.5 uA, so the core runs 16 to
       20 % low and 4 to 15 of 30 samples leave the operating-point window.
     - serious
     - Ten core fingers on four replica units, 2.5 uA by count. Every
       capacitor is drawn from one unit, and the gain stays near 19.5 dB
       with the larger core Cgd beside Cf.
     - Row psrr_vdd with 30 samples at every corner, and row noise_in at
       fast_hot.
   * - L2
     - Only an amplifier holds the replica drain at the core's Vds, and it
       makes a new loop with a pole near 5 MHz on the drain.
     - serious
     - A PMOS-input servo on VDDH compares the drain with VREF and drives
       VBN, with 2 pF on VBN as its dominant pole. The drain is brought out
       as DRAIN and SENSE on ``preamp_open``, so the loop can be broken, and
       a fifth strap in ``preamp`` closes it.
     - The project's rows pm_servo_loop (servo_loop bench, at every corner)
       and servo_settled (replica drain within 20 mV of VREF when the reset
       releases, startup bench). The crossings run both.
   * - L3
     - 13 pA of PMOS gate current through 0.3 Gohm leaves gate_p 3.9 mV from
       VBP at fast_hot, over the 2 mV operating-point check.
     - minor
     - The gate pseudo-resistors are held near 0.09 Gohm, inside the
       0.15 Gohm bound.
     - The operating-point check of every bench at fast_hot. The startup
       bench prints the gate-to-replica distance (gate_error_mv), 1.17 mV at
       the ff_hot_low crossing (``make crossings``, schematic).
   * - L4
     - PSRR is set by the core row and the wiring. Every fF from VDD into one
       gate node adds 1 fF / 5 pF of ripple at the input.
     - minor
     - Cores and replicas of both channels sit in one row, interdigitated,
       with the buses mirror-symmetric about VDD and VSS.
     - Row psrr_vdd on the extracted netlist, and ``make coupling``, which
       prints the extracted coupling from VDD, OUTP and OUTN into each gate
       node.
   * - L5
     - The drawn cell had its loops open and fifteen pins.
     - minor
     - The drawn top cell ``preamp`` holds ``preamp_open`` and the five
       straps, and labels only the nine pins of the port table.
     - ``signoff/preamp_drawn.toml``: DRC, LVS and gain_200k_drawn on
       ``preamp``.
   * - L6
     - One unit cell cannot draw Cf_n and Cf_p apart, and forces Cin to a
       whole count.
     - minor
     - Thirteen units for each Cin half and one for each Cf, in the
       schematic as in the array.
     - LVS, and rows gain_200k and gain_200k_drawn.
   * - L7
     - model_gain passes by construction when the model is fitted from the
       run it is compared with.
     - minor
     - The fit reads schematic block runs at the same corner, never the
       extracted netlist and never the 200 kHz gain.
     - Row model_gain on the ``model`` bench at tt, slow_cold and
       fast_hot, which fits on the schematic ac, noise and psrr decks and
       compares with the extracted amplifier, and the fault
       exchanged_model_corners. The fit itself is tested in
       ``tests/test_model.py``.
   * - L8
     - The packet takes about 5 million steps at a 0.5 us noise sample time.
     - minor
     - Sigma is e_n / sqrt(2 x sample time) with the hold droop corrected,
       and the sizing gets a test of its own.
     - The stretch row packet_errors on the ``packet`` bench at tt, whose
       run time is recorded in the datasheet, and the sizing tests in
       ``tests/test_packet.py`` (held Gaussian samples of the computed sigma
       show the wanted density at 200 kHz, and a factor of 2 is caught).
   * - V1
     - No fixed VPR survives a pad's leakage: at 0.25 V the input pseudo-
       resistor is 971 Gohm at slow_cold, and 1 pA out of INP puts it
       0.40 V below VREF.
     - serious
     - The input pseudo-resistors are biased from a replica pair of their
       own on VREF at 2.5 nA, and its gate node is the VPR pin, which may
       be left open.
     - Row input_dc (inputs within 50 mV of VREF under 1 pA at 0 C to 10
       pA at 70 C of either sign) in ``signoff/preamp.toml`` at every
       corner, and the crossings.
   * - V2
     - DOUT cannot fall within 1 ms after an overload, a gain change or
       power-up: the filter slews, a clipping stage rectifies its gate
       swing, and a stage switched off loses its gate bias.
     - serious
     - The detector's excursion is clamped by limiters to 40 to 49 mV,
       the filter is a passive RC near 2.5 kHz, and the VGA holds the
       loads of unused stages and every stage during the reset and for
       about 50 us after a GAIN edge.
     - Rows burst_fall, overload_fall and overload_preamp (10 mV at
       12 dB and 100 mV at 48 dB), quiet_start (5 samples) and gain_change
       at every corner in ``signoff/receiver.toml``. quiet_start and
       gain_change stand in signoff/pending, because ngspice stops with
       timestep too small in one run of each where the VGA's hold timers
       switch; the other runs are met.
   * - V3
     - Under the ripple case a 1 reads only 1.37 times a 0 at the
       detector, and VGA mismatch turns the common-mode spur into signal.
     - serious
     - Every VGA stage is a differential pair with a tail. The chain's
       spur is budgeted at 15 uV referred to the pins.
     - Row vga_common_gain at every setting and corner, and the stretch
       rows ripple_quiet, ripple_burst and ripple_spur at 48 dB (5 samples
       at tt, nominal devices at slow_cold and fast_hot). ``make
       ripple-tolerance`` sweeps the ripple at tt on nominal devices: 40 mV
       is tolerated, and from 50 mV DOUT rises with no input (datasheet,
       Receiver). The other corners and mismatch samples were not swept.
   * - V4
     - A 120 kHz noise bandwidth cannot be reached with first-order
       stages, and it does not set the error rate.
     - serious
     - No noise-bandwidth budget. Each stage's upper edge stays at 500
       kHz or more, and the error rate is left to the packet through the
       chain model.
     - Row vga_stage_edge at every corner. The chain packet is part of
       the chain model, pending (signoff/pending, chain_packet).
   * - V5
     - About 67 dB of gain behind the gate nodes oscillates through a few
       fF of coupling.
     - serious
     - A budget of 0.1 fF from every net of the back end into GNP, GPP,
       GNN, GPN, INP and INN, placed in ``circuits/receiver.spice`` as
       capacitors whose polarity coupling_sign picks, until the chain is
       drawn.
     - Every receiver row runs with the budget in place (coupling_sign of
       1), and gain_change, which spends 2 ms at 48 dB with no input, also
       with the opposite polarity (coupling_sign of -1). The extracted
       coupling and the drawn quiet row belong to the drawn chain, pending
       (signoff/pending, receiver_drawn).
   * - V6
     - A clipping burst at 48 dB takes two to three times the steps of a
       clean one.
     - minor
     - Bursts of 2 ms with a 1.5 ms tail and a 0.25 us step cap.
     - The CI time in the README.
   * - V7
     - The VGA's 1.6 uW is short by 10 to 25 %.
     - minor
     - The VGA's budget is 2.0 uW at 48 dB, and the receiver's 8.5 uW.
     - Row power_48 at tt, with the other settings printed.
   * - V8
     - The VGA's noise belongs in the model.
     - minor
     - The VGA's first stage runs at six times a stage's current and area
       to lower its noise. The chain model carries the VGA's input noise
       density at each setting, fitted from the VGA block bench's .noise.
     - The chain model's fit. Its use in a packet is pending
       (signoff/pending, chain_packet).
   * - V9
     - The detector's output step at 70 uV is 16 to 37 mV and the
       threshold window at 70 C is 7 to 10 mV.
     - minor
     - Threshold, spread and hysteresis are one budget. The comparator
       sets its trips by unit counts in a ratio mirror.
     - Rows threshold, release and hysteresis with 10 mismatch samples at
       every corner.
   * - V10
     - DOUT timing near the threshold moves about 17 us per mV.
     - minor
     - The chain model is compared with the transistors on a strong
       burst, where the filter sets DOUT's delays, and on ENVF - REFF at
       mid-burst.
     - Rows chain_model_fall, chain_model_rise and chain_model_level,
       against the extracted preamplifier with the schematic chain. They
       are met at tt and fast_hot and pending at slow_cold, where the fit
       has no operating point (signoff/pending).

   * - W1
     - The detector rectifies the noise at its input into a floor on
       ENVF - REFF, and the chain had only been judged without noise. The
       comparator's trip and release of the time sat inside that floor.
     - serious
     - The trip and release were raised by an offset resistor in the
       comparator (mean trip 12 to 13 mV at every corner, release 8 to 10
       mV), chosen by the margins of W3.
     - Rows quiet_noise, quiet_noise_end and the burst_noise rows at every
       corner with 3 mismatch samples (detect bench).
   * - W2
     - The VGA added 1.2 to 1.4 dB to the preamplifier's noise, so the
       receiver had no margin on 6.0 uV at fast_hot.
     - serious
     - The first VGA stage runs at six times a stage's current and area.
       The VGA now adds 0.51 to 0.55 dB.
     - Row receiver_noise at every corner (noise bench), and the stretch
       row vga_added_noise at 0.5 dB.
   * - W3
     - A short edge count with fixed noise cannot show a false-alarm rate.
     - serious
     - The floor's mean and sigma come from the quiet part of each run in
       noise, and the trip and release from a noise-free ramp at its end.
     - Rows trip_margin (at least 4.5 sigma) and release_margin (at least
       2 sigma) at every corner with 3 samples, and 50 ms of quiet in noise
       at tt and slow_cold outside CI (make long-runs, no DOUT edge; figures
       in the README).
   * - W4
     - Rows that pass a DOUT stuck high, and an operating point with the
       reset asserted.
     - serious
     - Every quiet, power-up and gain-change row also requires DOUT low at
       its end. Every bench that starts from an operating point checks the
       reset and prints its level (reset_v), and the transient operating
       point starts from power-up.
     - Rows quiet_noise_end, burst_noise_end, gain_change_end, and
       quiet_start (no figure when DOUT ends high).
   * - W5
     - A band-pass at the VGA output on tens of nA slews, and an RC load
       gives no Q near 1.
     - minor
     - No band-pass was built. The trip was raised instead, which gave the
       margins of W3 (design notes, Detection in noise).
     - Row burst_noise_gain: the burst in noise reaches the detector within
       1 dB of the .ac gain.
   * - W6
     - A bench source with the preamplifier's noise alone leaves out the
       VGA's share.
     - serious
     - The detect bench carries two seeded sources, the preamplifier's
       output noise and the VGA's own noise referred to its input, both from
       .noise of the whole receiver in the same run.
     - Row noise_source_check (within 10 % at the detector's gates).
   * - W7
     - The VGA alone takes 1.1 to 1.5 ms to recover from a strong burst.
     - minor
     - The overload rows run on the chain as built.
     - Rows overload_fall and overload_preamp at every corner.
   * - W8
     - A floor-tracking reference that starts low locks DOUT high.
     - minor
     - No floor-tracking reference was built.
     - Nothing to cover.
   * - W9
     - The passive filter terminated a unit sink that it does not use.
     - minor
     - The filter has no bias port. The ILP sink drawn in the
       preamplifier's bias block is left open until the layout is redone.
     - The lowpass block bench and the receiver's benches run without it.
   * - W10
     - A whole-receiver transient in noise costs more than CI can pay.
     - serious
     - The rows in noise run the chain from the VGA's input, with its noise
       sized in the same bench, and the sources set no breakpoints.
     - The CI time in the README.
   * - D1
     - The documents gave a superseded circuit's results, a reset on any
       supply ramp, and noise, loop and threshold figures without their
       conditions.
     - minor
     - Results regenerated, each statement narrowed.
     - The README's Results and the datasheet.
