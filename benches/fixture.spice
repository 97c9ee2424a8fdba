* transducer, pads, loads and the bench supplies

.param ibias_value=100n vpr_value=0.25

* transducer across the pins: motional branch (200 kHz, Q = 4) to the drive, plate capacitance across
.subckt fixture INP INN OUTP OUTN DRIVE
rmotional INP motional_1 500
lmotional motional_1 motional_2 1.59m
cmotional motional_2 DRIVE 398p
cplate INP INN 1n

cpad_p INP 0 1p
cpad_n INN 0 1p

cload_p OUTP 0 2p
cload_n OUTN 0 2p
.ends fixture

* steady supplies and bias
.subckt supplies VDD VDDH IBIAS VPR
vdd VDD 0 {vdd}
vddh VDDH 0 {vddh}
ibias VDD IBIAS {ibias_value}
vpr VPR 0 {vpr_value}
.ends supplies
