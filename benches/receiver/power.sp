power: mean power of the receiver from both supplies, at the gain code's setting
.include benches/fixture.spice
.include benches/chain.spice
.include circuits/receiver.spice

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
ibias vdd ibias {ibias_value}
cvpr vpr 0 {vpr_cap}
xfixture inp inn outp outn drive fixture
vsig drive inn dc 0
xgain gain0 gain1 gain_levels
xdut inp inn outp outn vdd vddh 0 ibias vpr gain0 gain1 dout receiver coupling_sign={coupling_sign}
xload dout dout_load

.include benches/receiver/op.ctl

.control
save v(vdd) v(vddh) i(vdd) i(vddh)
tran 1u 200u 0 1u
linearize
let vdd_v = v(vdd)
let vddh_v = v(vddh)
let idd = -i(vdd)
let iddh = -i(vddh)
wrdata power.txt vdd_v idd vddh_v iddh
.endc
.end
