ripple: differential spur under a 20 mV square ripple at 200 kHz on VDD
.include benches/fixture.spice
.include circuits/preamp.spice

vdd vdd 0 dc {vdd} pulse({vdd - 10m} {vdd + 10m} 0 2n 2n 2.498u 5u)
vddh vddh 0 {vddh}
ibias vdd ibias {ibias_value}
cvpr vpr 0 {vpr_cap}
xfixture inp inn outp outn drive fixture
vsig drive inn dc 0
xdut inp inn outp outn vdd vddh 0 ibias vpr preamp

.include benches/op.ctl

.control
save v(outp) v(outn)
tran 50n 200u 0 50n
linearize
let vout = v(outp) - v(outn)
let outp = v(outp)
let outn = v(outn)
let window_start = vout * 0 + 100u
let window_stop = vout * 0 + 200u
wrdata ripple.txt vout outp outn window_start window_stop
.endc
.end
