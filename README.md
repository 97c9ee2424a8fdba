# narrowband-piezo-preamp

A 200 kHz receiver IP for a floating piezo transducer on an underwater
sensor-node chip in IHP SG13G2. A preamplifier with a gain near 19.3 dB reads
the transducer, and a chain behind it (a gain-switched VGA, an envelope
detector with its filter and a hysteresis comparator) turns a 70 uV burst at
the pins into one bit stream on DOUT for the node's controller, with no trim.
The preamplifier is drawn, extracted and signed off. The chain is on
transistors as schematics. Its envelope detector, filter and comparator are
drawn and judged on their own, while the VGA and the receiver's top cell are
not drawn yet, so the receiver's rows simulate the chain as schematics.

```
 INP, INN o--[preamp]--OUTP, OUTN--+--[vga: 1 to 4 stages of 12 dB]--VP, VN--[envelope + replica]--ENV, REF--[lowpass]--ENVF, REFF--[comparator]--o DOUT
                                   |        ^ GAIN1..0, RST                                                                          (VDD logic, 20 fF)
                                   +--o OUTP, OUTN (2 pF each, kept as pins)
 IBIAS o--[bias_gen: tenfold mirror, unit sinks IVGA, IENV, ICMP for the chain (ILP left open)]
 VPR   o--[replica of the input pseudo-resistors]
```

## Receiver

| Block | File | Contents |
|---|---|---|
| `vga_open` | circuits/vga_open.spice | four AC-coupled stages, each an NMOS pair into PMOS loads whose gates see a quarter of the drain swing through a MIM divider, so the gain is a capacitor ratio; the first stage runs at six times a stage's current and area for low noise; the first two stages carry a larger divider capacitor to make up what the output stage loses into the detector; unused stages switched off, their loads held, every stage held during the reset and for 30 to 50 us after a GAIN edge; the output stage's divider loop brought out (DIVP, DIVN to LOADP, LOADN) for its loop bench |
| `vga` | circuits/vga.spice | `vga_open` with that loop closed, for the block bench |
| `envelope` | circuits/envelope.spice | AC-coupled PMOS detector pair into logarithmic NMOS loads, an identical idle replica, limiters that clamp ENV - REF to 40 to 49 mV |
| `lowpass` | circuits/lowpass.spice | passive rhigh and cap_cmim filter near 2.1 kHz on both ENV and REF, with no bias |
| `comparator` | circuits/comparator.spice | NMOS pair behind PMOS level shifters on VDDH, trips set by unit counts in a ratio mirror plus an rhigh offset on the reference side that holds the mean trip at 12 to 13 mV over temperature, a steered unit for the hysteresis, DOUT at VDD held low during the reset (which a slow supply ramp does not assert, see Preamplifier) |
| `receiver` | circuits/receiver.spice | `preamp_open` with its straps and the chain, with the chain's estimated wire loads and the 0.1 fF coupling budget into the gate nodes and inputs (`receiver_open` leaves the VGA's output-stage loop open) |

Rows of `signoff/receiver.toml`: the chain as schematics with estimated
wire loads, behind the extracted preamplifier. The rows marked (A) come from
the receiver runs of a CI run on a clean clone of revision a98a639 that was
stopped after the vga bench at slow_cold and 24 dB ran past its time limit
(its circuits are those of this revision, which changed only the transient
operating point). The other rows name the CI run they come from; the
burst, overload and chain model rows come from the clean-clone CI run of
revision da566a5, where their strong-burst decks first set trtol 70 (design
notes, CI past its 120 minutes). The detect bench runs the chain from the VGA's
input in seeded noise, and the threshold bench the detector, filter and
comparator alone. The threshold bench ramps the carrier's amplitude from 0 to
0.3 V in 1.5 ms and back, so its trip, release and hysteresis include the
comparator's delay and are not static thresholds. Gain-setting rows give the
worst setting.

| Row | Limit | tt | Worst, where | Status |
|---|---|---|---|---|
| vga_gain (each setting) (A) | within 1.5 dB | 0.63 dB, 12 dB | 0.63 dB, tt, 12 dB; slow_cold at 24 dB not reached | met in 11 of 12 |
| vga_stage_edge (48 dB) (A) | at least 500 kHz | 644 kHz | 596 kHz, fast_hot | met |
| vga_common_gain (each setting) (A) | at most 0 dB | -8.7 dB | -3.7 dB, fast_hot, 12 dB | met |
| pm_vga_loop (output stage, 48 dB) (A) | at least 50 deg | 96.6 deg | 96.6 deg, tt (97.2 slow_cold, 105.6 fast_hot) | met |
| receiver_noise (48 dB) (A) | at most 6.0 uV | 4.65 uV | 5.40 uV, fast_hot (4.26 slow_cold) | met |
| vga_added_noise (A) | at most 0.5 dB | 0.52 dB | 0.55 dB, fast_hot (0.50 slow_cold) | stretch, missed |
| threshold (10 samples) (A) | 9 to 17 mV | 10.47 to 13.45 mV | 10.38 to 13.81 mV | met |
| release (10 samples) (A) | at least 6 mV | 6.81 mV | 6.37 mV, fast_hot | met |
| hysteresis (10 samples) (A) | at least 1 mV | 3.61 mV | 3.08 mV, slow_cold | met |
| noise_source_check (3 samples, CI of 04654f7) | within 10 % | -1.5 to -0.5 % | -4.2 %, slow_cold | met in 8 of 9 runs; pending (tool), fast_hot sample 2 stops in ngspice |
| trip_margin (3 samples, CI of 04654f7) | at least 4.5 sigma | 10.3 to 12.0 | 10.3, tt (14.8 slow_cold, 11.6 fast_hot) | met in 8 of 9 runs; pending (tool), fast_hot sample 2 stops in ngspice |
| release_margin (3 samples, CI of 04654f7) | at least 2 sigma | 4.47 to 6.94 | 4.47, tt (8.6 slow_cold, 5.0 fast_hot) | met in 8 of 9 runs; pending (tool), fast_hot sample 2 stops in ngspice |
| quiet_noise, quiet_noise_end (3 samples, CI of 04654f7) | no DOUT edge after settling, low at the end | no edge, low | no edge, low | met in 8 of 9 runs; pending (tool), fast_hot sample 2 stops in ngspice |
| burst_noise rows (3 samples, CI of 04654f7) | rise within the burst, high through its last ms, fall within 1 ms, no other edge, low at the end | rise 0.040 to 0.053 ms, fall 0.13 to 0.18 ms | rise 0.073 ms, fall 0.20 ms, slow_cold | met in 8 of 9 runs; pending (tool), fast_hot sample 2 stops in ngspice |
| burst_noise_gain (3 samples, CI of 04654f7) | within 1 dB of the .ac gain | 0.00 to 0.09 dB | 0.27 dB, slow_cold | met in 8 of 9 runs; pending (tool), fast_hot sample 2 stops in ngspice |
| burst_rise (70 uV, 48 dB, CI of da566a5) | within the 2 ms burst | 0.059 ms | 0.078 ms, slow_cold | met |
| burst_fall (CI of da566a5) | within 1 ms of the end | 0.13 ms | 0.15 ms, slow_cold | met |
| burst_edges (CI of da566a5) | 2 edges | 2 | 2 | met |
| overload_fall (CI of da566a5) | within 1 ms of the end | 0.16 ms (12 dB), 0.30 ms (48 dB) | 0.40 ms at 48 dB, slow_cold; 0.20 ms at 12 dB, slow_cold | met |
| overload_preamp, 2 ms after the end (CI of da566a5) | at most 15 mV from mid-rail | 2.11 mV (12 dB), 2.06 mV (48 dB) | 2.27 mV, fast_hot, 12 dB | met |
| quiet_start (5 samples) | DOUT quiet 1 ms after release, low at the end | no edge | no edge in all 15 runs (CI of 04654f7) | met |
| gain_change, gain_change_end (either coupling sign) | no DOUT edge after 1 ms, low at the end | no edge, low (one sign) | tt with the budget's own sign stops in ngspice at 245.9 us; the other 5 runs met (CI of 04654f7) | pending (tool) |
| power_48 (CI of 04654f7) | at most 8.5 uW at tt | 8.40 uW | tt only | met |
| ripple rows (nominal devices, CI of 04654f7) | no DOUT edge, burst seen within 0.5 ms, spur at most 15 uV | no edge, seen after 65 us, 12.1 uV | 13.1 uV, fast_hot | stretch, met |
| chain_model_fall, chain_model_rise, chain_model_level (model against extracted preamplifier and schematic chain, CI of da566a5) | within 50 us, 40 us, 5 mV | -17.2 us, -16.0 us, -2.6 mV | -17.2 us, tt; -16.0 us, tt; +3.8 mV, fast_hot; slow_cold not fitted | met at tt and fast_hot; pending |
| chain_packet_errors, chain_packet_quiet (model, tt, CI of bd1c0cb) | at most 1 bit, no DOUT edge | 0 bits, no edge | tt only | met |
| threshold_drawn, release_drawn, hysteresis_drawn (extracted envelope, lowpass and comparator, nominal devices, CI of bd1c0cb) | 9 to 17 mV, at least 6 mV, at least 1 mV | 13.40, 8.30, 5.10 mV | 13.69 mV, slow_cold; 7.68 mV, fast_hot; 4.49 mV, slow_cold | met |

The threshold bench's spread (10 samples at each corner, (A), on its 1.5 ms
amplitude ramp) puts the 3-sigma range of the trip at 9.8 to 15.3 mV at tt, 10.1 to 15.8 mV at
slow_cold and 9.7 to 15.1 mV at fast_hot, and the release 3 sigma below its
mean at 6.2, 7.0 and 5.8 mV. The noise floor of ENVF - REFF with no signal
(detect bench, CI of 04654f7) lies 4.5 to 5.5 mV over the idle level with a
sigma of 0.50 to 0.74 mV, so a chip at the release's 3-sigma edge at fast_hot keeps
about 1.7 floor sigmas of release margin.

After the 100 mV burst at 48 dB, DOUT can drop and rise once more before its
last fall: the preamplifier's outputs leave the burst about 50 mV apart,
which holds the VGA saturated one way, and as that difference crosses zero,
0.17 ms after the burst at tt, the VGA's outputs swap rails and the detector
sees a step. In the overload run at tt of the CI run of revision c3580c8
(stopped after 40 minutes; trtol 70), DOUT fell 0.186 ms after the burst, rose
10 us later and fell for good at 0.300 ms; with ngspice's trtol of 7 the CI run
of revision 5844b2f showed the same at slow_cold (a fall 0.225 ms after the
burst, a rise 31 us later, the last fall at 0.389 ms). The overload_fall row
reads the last fall, and no row counts the overload's edges (design notes, DOUT drops once
after the strong burst at 48 dB).

The ripple rows are stretch rows: they are printed and gate nothing, and in
CI they run nominal devices at every corner. In the CI run of 98194ef, with
five mismatch samples at tt (now `make ripple-samples`), the chain's spur
under the 20 mV square ripple exceeded its 15 uV budget in three of them,
and in the worst one (31 uV at the pins, as much as the preamplifier's own
worst spur) DOUT rose without input and stayed high. On nominal devices the
spur was 12.1 uV at tt, 11.0 uV at slow_cold and 13.2 uV at fast_hot.
Swept on nominal devices at tt (`make ripple-tolerance`), the chain
tolerates 40 mV of square ripple at 200 kHz, and from 50 mV DOUT rises with
no input (datasheet, Receiver). The packet through the chain model, the
drawn VGA and the receiver's top cell are not built yet and stand in
`signoff/pending` with their reasons, and the attempts are in
`doc/design_notes.rst`.

The chain model (`model/chain.va`, module `chain_model`) carries the VGA's
gain, band edges and input noise density at each setting, the detector as a
mean square compressed into its clamp, the filter, and the comparator's trip
and release. The `chain_model` bench fits it at each corner from the block
benches and the threshold bench on the schematic, then runs it behind the
preamplifier's model and the receiver on transistors (extracted
preamplifier, schematic chain) on a 2 ms burst of 0.3 mV at 48 dB. In the clean-clone CI run of revision da566a5, the model's DOUT led the transistors' by 16.0 and 15.8 us on the rise and 17.2
and 8.8 us on the fall, and its ENVF - REFF at mid-burst was 2.6 mV low and
3.8 mV high, at tt and fast_hot (rows of 40 us, 50 us and 5 mV). Each run took 17 minutes in that CI run. At slow_cold the VGA block bench finds no
operating point at 36 and 48 dB, so the fit stops and the rows stand in
`signoff/pending`. The planted fault filter_corner_in_radians (the filter
corner handed to the model as 2 pi times its value) moved the model's fall
109.7 and 76.3 us ahead at tt and fast_hot.

The `chain_packet` bench runs the preamplifier's 128-bit packet at 70 uV
and 250 b/s through the preamplifier's model and the chain model at 48 dB,
with two seeded noise sources at their inputs: the preamplifier's noise
sized from .noise of the extracted preamplifier (19.5 nV/rtHz), and the
VGA's own sized from the VGA block bench's .noise as fitted (64.9 nV/rtHz at
48 dB). DOUT is read in the middle of each bit. In the clean-clone CI run of revision bd1c0cb (model, tt; a run takes about 16 min on one core) the packet had 0 bit errors, and a run of the
same length with the same noise and no signal gave no DOUT edge after 1 ms,
with the filtered floor's mean 3.70 mV and its highest point 5.94 mV over
the idle level against a trip of 12.75 mV. Both noise sources are white
and sized at 200 kHz, so the chain's noise below 40 kHz is not in the run.
The sensitivity sweep (`make sensitivity`, run on revision bd1c0cb with two
runs at a time) gave 0 bit errors of 128 at 40, 50, 70 and 100 uV at the
pins, each packet with its 60 DOUT edges and DOUT low at the end, so the
model with white noise does not find the chain's limit above 40 uV.

Long runs in noise (`make long-runs`, outside CI, run on a clean clone of
revision f950a96, schematic chain from the VGA's input with the noise of the
detect bench sized from .noise of the receiver with the extracted
preamplifier at the same corner, nominal devices, seed 1):

| Run | tt | slow_cold |
|---|---|---|
| 50 ms of quiet in noise at 48 dB after 1.3 ms of settling: DOUT edges | 0, DOUT low at the end | 0, DOUT low at the end |
| the same run: sigma of ENVF - REFF, and its highest excursion over its mean | 0.63 mV, 2.84 mV | 0.50 mV, 2.22 mV |
| 10 bits 1011001101 at 70 uV at the pins and 250 b/s, DOUT read in the middle of each bit: bit errors | 0 of 10 (8 edges) | 0 of 10 (8 edges) |
| the same run: DOUT's rise after each run of ones begins, its fall after it ends | 42 to 47 us, 147 to 179 us | 58 to 63 us, 169 to 192 us |
| CPU time of the chain's transient (quiet, pattern) | 50.7, 44.9 min | 54.5, 51.1 min |

The quiet runs' figures were read again from their tables with the fixed
measurement of revision 4d4f790, since the first one refused a window that
ended on the run's last point; the rise and fall times were read from the
pattern runs' tables. In 50 ms the filtered floor holds about 300
independent values, and its highest excursion lies 4.5 sigma over its mean,
while the detect bench puts the trip 10.3 or more of its floor sigmas over
the floor's mean (CI of 04654f7).

The receiver's configuration plants two faults in copies of the project.
short_trip_offset (the trip and release at the unit counts before the
offset resistor) is caught by the release row. cross_divider_on_own_drain
(each VGA stage's cross capacitor on its own drain) takes 5.4 dB from each
stage, but with it ngspice finds no operating point for the vga bench at
slow_cold and 48 dB, so the fault check cannot judge the row: it stands in
`signoff/pending` as a tool row, and `tests/test_fault_stand_in.py` runs the
VGA alone at slow_cold and 48 dB with and without the patch in its place
(49.7 against 26.8 dB, schematic VGA, from that test's run by hand
with pytest at revision cbc0aee).

## Preamplifier

A 200 kHz preamplifier IP for a floating piezo transducer on an underwater
sensor-node chip in IHP SG13G2. Two capacitive-feedback amplifiers, one on each
transducer terminal, give a differential gain near 19.3 dB. Each amplifier core
is a single inverter of sg13_lv devices in weak inversion, with split input
capacitors so that the NMOS and PMOS gates take their own replica biases
through pseudo-resistors. The NMOS replica runs at the core's own drain
voltage, held at VREF by a servo amplifier that drives VBN, so the core current
is set by the count of fingers (ten core fingers on four replica units). The
output DC level of each side is held at VREF, near mid-rail, by bulk feedback: a
folded-cascode error amplifier on the 1.2 V supply integrates the output error
onto a cap_cmim at the core PMOS n-well. On a supply ramp that is short
against the reset's timing constant (13 pF and 57 Mohm, about 0.74 ms), a
power-on reset holds every gate on its replica and both inputs on VREF until
0.3 to 1 ms after both supplies are up, and DOUT low with them. On a 10 ms
ramp of both supplies the reset does not assert, so neither hold applies.

```
                 VDD 0.8 V                                      VDDH 1.2 V
                   |                                               |
 INP o---+---------+-- Cin_n -- gate_n --+                         |
         |         +-- Cin_p -- gate_p --+-- inverter core --+---- OUTP (2 pF)
         |             Cf_n, Cf_p from OUTP                  |     |
         |             pseudo-resistors to VBN, VBP, reset   NWP <-- error_amp P <-- OUTP, VREF
   [transducer]        pseudo-resistor (gate VPR) and reset  |     C_int 5 pF to VDD
         |             to VREF
         |
 INN o---+---- mirror image: core N, error_amp N, NWN --------------- OUTN (2 pF)

 IBIAS o-- bias_gen: tenfold mirror, PMOS replica, NMOS replica with   --> VBN VBP IEA1 IEA2 IPR
           its drain servo on VDDH (4 pF on VBN), sinks
           pr_bias: replica pairs for the gate pseudo-resistors        --> VPRN VPRP
 VPR   o-- gate node of the input pseudo-resistors' replica (in pr_bias)
 VDD   o-- vref_div: two rhigh strings                                  --> VREF near VDD/2
 VDD, VDDH o-- por: rhigh and cmim delay, inverter chain                 --> RST, RSTB
```

Every capacitor of both channels is one 11.2 um cap_cmim unit: thirteen for
each input half and one for each feedback capacitor, in a common-centroid
array with a ring of dummies. The whole amplifier is drawn on the kit's
PCells by klayout.db scripts in `layout/`, one a block, with the kit's layers,
rule values and PCell helpers in `layout/kit.py`; `layout/preamp.py` places
the blocks and writes the GDS:

![Layout of the preamplifier](doc/layout.png)

The cores and replicas of both channels sit in one interdigitated row on the
axis, above the capacitor array, with the error amplifiers mirrored on either
side and the bias, pseudo-resistor bias, divider and reset on the far side of
the supply rails. The drawn top cell `preamp` holds `preamp_open` and the five
straps that close its loops (FBP to OUTP, FBN to OUTN, NWEP to NWP, NWEN to
NWN, SENSE to DRAIN). The picture is generated by `make picture`.

The envelope detector, the filter, the comparator and one VGA stage are
drawn as cells of their own (`layout/envelope.py`, `lowpass.py`,
`comparator.py` and `vga_stage.py`) and judged alone in
`signoff/chain_drawn.toml`: DRC, LVS against each schematic less its
estimated wire loads, and the threshold rows on the extracted detector,
filter and comparator at the three corners. On the extracted blocks the trip,
release and hysteresis are 13.40, 8.30 and 5.10 mV at tt, 13.69, 9.19 and
4.49 mV at slow_cold and 13.21, 7.68 and 5.53 mV at fast_hot, against 12.69,
9.10 and 3.59 mV on the schematic at tt (threshold bench of `signoff/chain_drawn.toml`, extracted, nominal devices, clean-clone CI run of revision bd1c0cb). They are read on the bench's 1.5 ms amplitude ramp and include the comparator's delay, so they are not static thresholds. These rows run without noise, as the schematic's threshold rows do, so they place the trip and release but say nothing of the floor that the detector rectifies from noise; the rows in noise (detect bench) still run the schematic chain. A layout fault, replica_unit_on_env (the n-side unit of the detector's replica drained into ENV), is caught by LVS. The VGA's bias, decode and hold
logic, its other stage sizes and the receiver's top cell are not drawn yet.

| Cell | Size | Area | Matching |
|---|---|---|---|
| `envelope` | 141.0 x 57.6 um | 8,121 um2 | detector and replica units mirrored in one row (ABBA for the input devices and for their limiters), ENV and REF loads interleaved in one column, the two input couplers mirrored about the pair |
| `lowpass` | 108.8 x 112.6 um | 12,254 um2 | ENV and REF capacitors in mirrored columns on one Metal5 plate, the eight folded rhigh segments under them in the order E R R E E R R E |
| `comparator` | 309.5 x 118.6 um | 36,712 um2 | input pair BAAB with dummies so that its drains meet on the axis, the two level shifters' source units interleaved in mirrored rows, the ratio mirror's 21 diode and 26 output units in six rows over the pair, centroids within 0.06 row and 0.17 finger pitch |
| `vga_stage` (scale 1) | 78.1 x 83.7 um | 6,537 um2 | input pair and loads as single fingers in ABBA order with dummies, the two load dividers and the two couplers mirrored |

The areas are those of signoff's LVS check. At the VGA's sizes the four
stages come to about 41,100 um2 (6,537 and 6,621 um2 for stages 3, 4 and 2,
21,377 um2 for the sixfold first stage). Those two variants passed DRC and
LVS in signoff runs on a configuration of their own outside CI, and `make
layout` draws only the first.

## Results

Every figure below comes from the extracted layout of `preamp_open`
(transistors with Magic's junction areas and C-only wiring parasitics), from
`.ci/run` on a clean clone of revision 5844b2f, whose `signoff run
signoff/preamp.toml` ended in SIGNOFF PASS. gain_200k_drawn comes from
`signoff run signoff/preamp_drawn.toml` in the same run, on the extracted top
cell `preamp`. model_gain compares the behavioural model, fitted on the
schematic, with the extracted amplifier, and packet_errors runs through the
model with noise sized from the extracted amplifier's .noise. The datasheet
(`doc/datasheet.rst`) gives the same rows with their plots. The corners are
tt (0.8 V, 1.2 V, 27 C), slow_cold (ss, 0.76 V, 1.08 V, 0 C, passives wcs) and
fast_hot (ff, 0.84 V, 1.32 V, 70 C, passives bcs). For a row with samples, tt
gives the worst sample at tt. `signoff/pending`, which CI prints, holds no
row of the preamplifier: every row of the specification is met.

| Row | Limit | tt | Worst, where | Source | Status |
|---|---|---|---|---|---|
| gain_200k | 18.0 to 21.0 dB | 19.32 dB | 19.21 dB, fast_hot | extracted | met |
| gain_200k_drawn | 18.0 to 21.0 dB | 19.32 dB | 19.21 dB, fast_hot | extracted, top cell | met |
| f_upper | at least 350 kHz | 664 kHz | 610 kHz, fast_hot | extracted | met |
| noise_in (referred to the differential voltage at the pins, where the 70 uV sensitivity is taken, with the transducer's resistor noise) | at most 6.0 uV rms | 4.37 uV | 5.06 uV, fast_hot | extracted | met |
| psrr_vdd (30 samples a corner) | at least 30 dB | 50.39 dB | 50.01 dB, slow_cold | extracted | met |
| psrr_vdd_stretch | at least 40 dB | 50.39 dB | 50.01 dB, slow_cold | extracted | stretch, met |
| startup_offset (10 samples a corner) | at most 15 mV | 4.52 mV | 5.05 mV, fast_hot | extracted | met |
| pm_cap_loop (one channel broken while the other stays closed, so the capacitive loop's common-mode margin is not in the figure) | at least 50 deg | 113.9 deg | 113.9 deg, tt | extracted | met |
| pm_bulk_loop | at least 50 deg | 63.6 deg | 57.3 deg, fast_hot | extracted | met |
| bulk_crossover | at most 17.5 kHz | 6.77 kHz | 7.28 kHz, fast_hot | extracted | met |
| power_total | at most 8.5 uW at tt | 6.13 uW | tt only | extracted | met |
| burst_tt | at most 1 dB | 0.0015 dB | tt only | extracted | met |
| burst | at most 1 dB | 0.0015 dB | 0.0016 dB, fast_hot | extracted | met |
| ripple_spur (10 samples a corner) | reported | 0.28 mV | 0.29 mV, slow_cold | extracted | stretch |
| model_gain | at most 0.5 dB | 0.32 dB | 0.33 dB, fast_hot | model against extracted | met |
| packet_errors | at most 1 bit | 0 bits | tt only | model, noise from extracted | stretch, met |
| startup_vdd_first (own row) | at most 15 mV | 2.12 mV | 2.27 mV, fast_hot | extracted | met |
| startup_vddh_first (own row) | at most 15 mV | 2.12 mV | 2.27 mV, fast_hot | extracted | met |
| supply_step_current (own row) | at most 20 % | 0.15 % | 2.75 %, fast_hot | extracted | met |
| supply_step_offset (own row) | at most 15 mV | 2.12 mV | 2.29 mV, fast_hot | extracted | met |
| pm_servo_loop (own row) | at least 50 deg | 65.7 deg | 65.7 deg, tt | extracted | met |
| servo_settled (own row) | at most 20 mV | 5.64 mV | 5.64 mV, tt | extracted | met |
| input_dc (own row, either leakage sign) | at most 50 mV | 0.70 mV | 2.25 mV, fast_hot | extracted | met |

The bulk loop holds each output at VREF, and the replica of the input
pseudo-resistors, which draws its current from VREF, pulls the divider's tap
below VDD/2. The rows that read an output's distance from VDD/2 on nominal
devices (startup_vdd_first, startup_vddh_first, supply_step_offset) therefore
read mostly that pull, 1.75 to 2.29 mV over the corners (datasheet,
Design). Under the 20 mV
square ripple each output carries a 15.4 to 17.6 mV spur at 200 kHz, which
the floating transducer leaves as common mode. The differential spur of the
ripple_spur row is what mismatch turns into signal.

The drawn top cell `preamp` is 774.6 x 386.9 um (299,697 um2), with zero DRC
errors, an LVS match and 6.16 pF of wiring capacitance in all (`signoff run
signoff/preamp_drawn.toml` in the same run).
`make coupling`, run on the same layout at revision 5844b2f, prints the
wiring capacitance into the gate nodes from the extraction of `preamp_open`:

| Gate node | from VDD | from OUTP | from OUTN |
|---|---|---|---|
| GNP (channel P, NMOS gate) | 0.24 fF | 1.91 fF | 0.01 fF |
| GPP (channel P, PMOS gate) | 2.85 fF | 1.39 fF | 0.00 fF |
| GNN (channel N, NMOS gate) | 0.23 fF | 0.02 fF | 1.79 fF |
| GPN (channel N, PMOS gate) | 2.85 fF | 0.00 fF | 1.39 fF |

The two channels see the same VDD coupling within 0.01 fF, because the
core row and its buses are mirror images about the axis.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| INP, INN | in | VREF through pseudo-resistors | transducer terminals, floating source |
| OUTP, OUTN | out | VREF, near VDD/2 | differential output, each into 2 pF |
| VDD | supply | 0.76 to 0.84 V | cores, replicas, divider, reset |
| VDDH | supply | 1.08 to 1.32 V | error amplifiers |
| VSS | supply | 0 V | ground and substrate |
| IBIAS | in | 100 nA into the pin | reference for the tenfold mirror |
| VPR | in/out | 0.03 to 0.25 V over the corners when left open | gate node of the input pseudo-resistors' own replica |
| GAIN0, GAIN1 | in | VDD logic, static | 00 = 12 dB, 01 = 24 dB, 10 = 36 dB, 11 = 48 dB |
| DOUT | out | VDD logic, into 20 fF | high while a burst is detected, low during the reset after a fast supply ramp |

IBIAS keeps one value at every corner and sample, because there is no trim.
VPR is best left open or decoupled, and the datasheet says what observing or
overdriving it does.

## Use

`make check` is the test command: it runs the Python tests on one core
beside the rest, draws the layout (`make layout`, which writes
`build/gds/preamp.gds`), then runs `signoff run` on every configuration in
`signoff/` and prints `signoff/pending`, then the tests' report. The
receiver's configuration starts first; once its spec check has ended and its
fault copies run on two cores each, the other configurations all start beside
them. Each report is kept in `build/logs/` and printed as soon as its run has
ended, after a line with the minutes since the start, so that a CI run stopped
from outside still shows which configurations had ended.
`signoff/preamp.toml` holds every row of the specification and the project's
own, judged on the extracted `preamp_open`. `signoff/preamp_drawn.toml` holds
DRC, LVS and the gain of the drawn top cell `preamp`.

| Target | What it does |
|---|---|
| `make sim` | a 1 mV peak burst at 200 kHz through the whole amplifier at tt, with the AC gain and the burst's error against it |
| `make layout` | draws `preamp_open` and `preamp` into `build/gds/preamp.gds`, and each drawn chain block into `build/gds/BLOCK.gds` with its schematic less the wire loads in `build/lvs/` |
| `make picture` | redraws `doc/layout.png` from the layout |
| `make coupling` | extracts `preamp_open` and prints the wiring capacitance from VDD, OUTP and OUTN into each gate node |
| `make budget` | runs the extracted ac, noise, power and bulk_loop benches at tt and fast_hot and the noise of every schematic device, and prints each budget figure beside the as-built one |
| `make model` | compiles `model/preamp.va` and `model/chain.va` with OpenVAF into `build/model/` |
| `make ripple-tolerance` | runs the receiver's ripple bench at tt on nominal devices at 20, 40, 80 and 160 mV of square ripple, outside CI |
| `make packet` | runs the 128-bit packet through the model at tt and prints its bit errors, SNR and run time, then the same packet through the preamplifier's and the chain's models with DOUT read in the middle of each bit |
| `make sensitivity` | runs the chain packet at 40, 50, 70 and 100 uV at the pins at tt, outside CI |
| `make datasheet` | runs the datasheet's benches and the packet, draws its plots into `doc/` and writes `doc/results.rst` from the last `make signoff` (needs matplotlib, which it installs from PyPI) |
| `make blocks` | runs each block's own bench at the three corners |
| `make crossings` | runs the block benches and the whole amplifier's ac, noise, startup, bulk_loop and servo_loop benches at the six crossings of the ranges, outside CI |
| `make ripple-samples` | runs the receiver's ripple bench on five mismatch samples at tt, outside CI |
| `make long-runs` | runs 50 ms of quiet in noise and a 10-bit on-off keyed pattern at 70 uV and 250 b/s through the chain at tt and slow_cold on nominal devices, outside CI (`signoff/long/receiver_long.toml`), about 45 to 55 CPU-minutes a run |

`signoff` is a tool that this project needs and does not contain; it is
installed on the machines that build the project. Only its last line,
`SIGNOFF PASS`, means signed off. While rows stand in `signoff/pending` its
verdict is `SIGNOFF OPEN`, and CI passes on that. The preamplifier's two
configurations and `signoff/chain_drawn.toml` end in `SIGNOFF PASS`, and the
receiver's in `SIGNOFF OPEN`.

CI installs numpy, pytest, klayout and matplotlib from PyPI, and `make` and `patch` from
Debian where they are missing, and needs ngspice, OpenVAF and signoff on the
machine. The last whole CI run, on a clean clone of revision 35dc906 with 8
cores and an empty HOME, passed (exit 0) in 119 min 52 s of wall time and 914
CPU-minutes (user and system time of its runs), at CI's 120-minute limit.
The receiver's spec check was over after 76 min; its faults check then ran
beside the other configurations, all started at once, and the receiver and
the preamplifier ended after 118 and 119 min. pytest (127 s) ran beside them.
In that run the overload runs at 100 mV and 48 dB took 24 to 32 min, the
chain model's comparison 19 to 20 min at tt and fast_hot, the chain packet
34 min and each detect run 17 to 37 min. The clean-clone run of revision
da566a5 on the same machine six hours before, with the same simulation work
and the same figures, took 114 min 12 s and 807 CPU-minutes, and a CI run of
revision 5269176 on the CI machine stopped at its 120-minute limit. The
receiver's transients behind the extracted preamplifier dominate, and CI
stays above the 200 CPU-minutes that fit a 2-core machine in 120 minutes,
which stands in `signoff/pending`; the design notes (CI past its 120
minutes, a second time) give the attempts to make those transients cheaper.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit per block, `preamp` at the top |
| layout/ | the klayout.db scripts: one a drawn block, `kit.py` for the kit's layers, rules and PCell helpers, `rows.py` for the device rows of the periphery, `preamp.py` for the top cells |
| benches/ | the signoff benches, the shared fixture and operating-point block |
| benches/blocks/ | each block's own bench, run outside CI |
| preamp/ | the Python budget, the measurements behind every bench, the model fit, the packet and the datasheet's plots |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | tests of the budget and the measurements, cases and planted faults |
| model/ | `preamp.va`, the Verilog-A model of the whole amplifier, and `chain.va`, the model of the chain after it |
| doc/ | datasheet with its plots, design review, design notes and the layout picture |
