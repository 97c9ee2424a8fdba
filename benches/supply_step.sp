supply_step: VDD falls from 0.84 to 0.76 V after the reset has released
.include benches/fixture.spice
.include circuits/preamp.spice
.param vdd_high=0.84 vdd_low=0.76 step_time=3m
.csparam step_at={step_time}

vdd vdd 0 pwl(0 0 10u {vdd_high} {step_time} {vdd_high} {step_time + 10u} {vdd_low})
vddh vddh 0 pwl(0 0 10u {vddh})
ibias vdd ibias pwl(0 0 10u {ibias_value})
cvpr vpr 0 {vpr_cap}
xfixture inp inn outp outn drive fixture
vsig drive inn dc 0
xdut inp inn outp outn vdd vddh 0 ibias vpr preamp

.control
set wr_vecnames
set wr_singlescale
set altshow
save v(vdd) v(outp) v(outn)
tran 10u 5.01m 0 2u uic
linearize
let vdd_v = v(vdd)
let outp = v(outp)
let outn = v(outn)
let settle_from = vdd_v * 0 + step_at
wrdata step.txt vdd_v outp outn settle_from
* device currents at the end of the run
show n : ids > devices.txt
listing > listing.txt
.endc
.end
