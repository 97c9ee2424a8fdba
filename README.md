# narrowband-piezo-preamp

A 200 kHz preamplifier IP for a floating piezo transducer on an underwater
sensor-node chip in IHP SG13G2. Two capacitive-feedback amplifiers, one on each
transducer terminal, give a differential gain near 19.7 dB. Each amplifier core
is a single inverter of sg13_lv devices in weak inversion, with split input
capacitors so that the NMOS and PMOS gates take their own replica biases
through pseudo-resistors. The output DC level of each side is held at mid-rail
by bulk feedback: a folded-cascode error amplifier on the 1.2 V supply
integrates the output error onto a cap_cmim at the core PMOS n-well. A
power-on reset holds every gate on its replica and both inputs on VREF until
0.3 to 1 ms after both supplies are up.

```
                 VDD 0.8 V                                      VDDH 1.2 V
                   |                                               |
 INP o---+---------+-- Cin_n -- gate_n --+                         |
         |         +-- Cin_p -- gate_p --+-- inverter core --+---- OUTP (2 pF)
         |             Cf_n, Cf_p from OUTP                  |     |
         |             pseudo-resistors to VBN, VBP, reset   NWP <-- error_amp P <-- OUTP, VREF
   [transducer]        pseudo-resistor and reset to VREF     |     C_int 5 pF to VDD
         |
 INN o---+---- mirror image: core N, error_amp N, NWN --------------- OUTN (2 pF)

 IBIAS o-- bias_gen: tenfold mirror, NMOS and PMOS replicas, sinks --> VBN VBP IEA1 IEA2 IPR
           pr_bias: replica pairs that bias every pseudo-resistor  --> VPRN VPRP VPRI
 VDD   o-- vref_div: two rhigh strings                              --> VREF = VDD/2
 VDD, VDDH o-- por: rhigh and cmim delay, inverter chain             --> RST, RSTB
```

## Results

Every figure below comes from the schematic (transistors with estimated wire
loads, no layout yet), from the run `signoff run signoff/preamp.toml` of this
revision, the one that CI repeats. The corners are tt (0.8 V, 1.2 V, 27 C),
slow_cold (ss, 0.76 V, 1.08 V, 0 C, passives wcs) and fast_hot (ff, 0.84 V,
1.32 V, 70 C, passives bcs). Rows still open are listed in `signoff/pending`,
which CI prints.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| gain_200k | 18.0 to 21.0 dB | 19.76 dB | 19.67 dB, fast_hot | met |
| f_upper | at least 350 kHz | 766 kHz | 756 kHz, slow_cold | met |
| noise_in | at most 6.0 uV rms | 4.31 uV | 4.83 uV, fast_hot | met |
| psrr_vdd (30 samples) | at least 30 dB | 50.2 dB | 49.3 dB, slow_cold | open: 8 samples refused at fast_hot |
| psrr_vdd_stretch | at least 40 dB | 50.2 dB | as psrr_vdd | stretch |
| startup_offset (10 samples) | at most 15 mV | 3.8 mV | 4.4 mV, fast_hot | met |
| pm_cap_loop | at least 50 deg | 113.1 deg | 113.0 deg, fast_hot | met |
| pm_bulk_loop | at least 50 deg | 64.4 deg | 58.8 deg, fast_hot | met |
| bulk_crossover | at most 17.5 kHz | 7.0 kHz | 7.6 kHz, fast_hot | met |
| power_total | at most 8.5 uW at tt | 6.09 uW | tt only | met |
| burst_tt | at most 1 dB | 0.001 dB | tt only | met |
| burst | at most 1 dB | 0.001 dB | 0.001 dB, slow_cold | met |
| ripple_spur | reported | 1.3e-6 mV | nominal devices only | stretch |
| model_gain | at most 0.5 dB | | | open: the model is not built |
| packet_errors | at most 1 bit | | | stretch, not built |
| startup_vdd_first (own row) | at most 15 mV | 1.8 mV | 2.1 mV, fast_hot | met |
| startup_vddh_first (own row) | at most 15 mV | 1.8 mV | 2.1 mV, fast_hot | met |
| supply_step_current (own row) | at most 20 % | 1.3 % | 9.8 %, fast_hot | met |
| supply_step_offset (own row) | at most 15 mV | 1.8 mV | 2.1 mV, fast_hot | met |

The psrr row is open because the operating-point check refuses 8 of the 30
mismatch samples at fast_hot, whose core current is 20 to 29 % over its
2.5 uA target. The figures above are the worst of the samples that gave one.
The cause is in `doc/design_notes.rst`.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| INP, INN | in | VREF through pseudo-resistors | transducer terminals, floating source |
| OUTP, OUTN | out | VDD/2 | differential output, each into 2 pF |
| VDD | supply | 0.76 to 0.84 V | cores, replicas, divider, reset |
| VDDH | supply | 1.08 to 1.32 V | error amplifiers |
| VSS | supply | 0 V | ground and substrate |
| IBIAS | in | 100 nA into the pin | reference for the tenfold mirror |
| VPR | in | fixed voltage | no load inside in this revision (see signoff/pending) |

IBIAS keeps one value at every corner and sample, because there is no trim.

## Use

`make check` is the test command: it runs the Python tests, then
`signoff run` on every configuration in `signoff/`, then prints
`signoff/pending`. `make sim` runs the main function alone, a 1 mV peak burst
at 200 kHz through the whole amplifier at tt, and prints the AC gain and the
burst's error against it. `make budget` prints the error budget, and
`make blocks` runs each block's own bench at the three corners.

`signoff` is a tool that this project needs and does not contain; it is
installed on the machines that build the project. Only its last line,
`SIGNOFF PASS`, means signed off. While rows stand in `signoff/pending` its
verdict is `SIGNOFF OPEN`, and CI passes on that.

CI installs numpy and pytest from PyPI, and `make` and `patch` from Debian
where they are missing. A whole CI run took about 4 minutes on 8 cores (3 min 50 s on a clean clone).

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit per block, `preamp` at the top |
| benches/ | the signoff benches, the shared fixture and operating-point block |
| benches/blocks/ | each block's own bench, run outside CI |
| preamp/ | the Python budget and the measurements behind every bench |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | tests of the budget and the measurements, cases and planted faults |
| doc/ | design review and design notes |
