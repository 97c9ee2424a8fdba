gain_step: GAIN from 12 to 48 dB and back with no input
.include benches/fixture.spice
.include benches/chain.spice
.include circuits/receiver.spice
.param first_change=200u second_change=2.2m settle=1.2m
.csparam first_at={first_change}
.csparam second_at={second_change}
.csparam stop_at={second_change + settle}

xsupplies vdd vddh ibias vpr supplies
xfixture inp inn outp outn drive fixture
vsig drive inn dc 0
* both bits together, 20 ns edges
vgain0 gain0 0 pwl(0 0 {first_change} 0 {first_change + 20n} {vdd} {second_change} {vdd} {second_change + 20n} 0)
vgain1 gain1 0 pwl(0 0 {first_change} 0 {first_change + 20n} {vdd} {second_change} {vdd} {second_change + 20n} 0)
xdut inp inn outp outn vdd vddh 0 ibias vpr gain0 gain1 dout receiver coupling_sign={coupling_sign}
xload dout dout_load

.include benches/receiver/op.ctl

.control
save v(vdd) v(dout)
tran 1u $&stop_at 0 1u
let vdd_v = v(vdd)
let dout = v(dout)
let first_change = vdd_v * 0 + first_at
let second_change = vdd_v * 0 + second_at
wrdata gain.txt vdd_v dout first_change second_change
.endc
.end
