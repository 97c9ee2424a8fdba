* transducer, pads, loads and the bench supplies

.param ibias_value=100n leak_sign=1 vpr_cap=1p

* transducer across the pins: motional branch (200 kHz, Q = 4) to the drive, plate capacitance across
.subckt fixture INP INN OUTP OUTN DRIVE
rmotional INP motional_1 500
lmotional motional_1 motional_2 1.59m
cmotional motional_2 DRIVE 398p
cplate INP INN 1n

cpad_p INP 0 1p
cpad_n INN 0 1p

* pad leakage, 1 pA at 0 C rising tenfold to 70 C, out of each pin for leak_sign = 1
bleak_p INP 0 i={leak_sign} * 1p * pwr(10, temper / 70)
bleak_n INN 0 i={leak_sign} * 1p * pwr(10, temper / 70)

cload_p OUTP 0 2p
cload_n OUTN 0 2p
.ends fixture

* steady supplies and bias, VPR left open on its pad
.subckt supplies VDD VDDH IBIAS VPR
vdd VDD 0 {vdd}
vddh VDDH 0 {vddh}
ibias VDD IBIAS {ibias_value}
cpad_vpr VPR 0 {vpr_cap}
.ends supplies
