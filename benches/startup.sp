startup: outputs 2 ms after a 10 us ramp of every supply and bias, the later supply last
.include benches/fixture.spice
.include circuits/preamp.spice
.param vdd_delay=0 vddh_delay=0
.csparam last_ramp={max(vdd_delay, vddh_delay)}
.csparam stop_time={max(vdd_delay, vddh_delay) + 2.01m}

vdd vdd 0 pwl(0 0 {vdd_delay + 1n} 0 {vdd_delay + 10u} {vdd})
vddh vddh 0 pwl(0 0 {vddh_delay + 1n} 0 {vddh_delay + 10u} {vddh})
ibias vdd ibias pwl(0 0 {vdd_delay + 1n} 0 {vdd_delay + 10u} {ibias_value})
cvpr vpr 0 {vpr_cap}
xfixture inp inn outp outn drive fixture
vsig drive inn dc 0
xdut inp inn outp outn vdd vddh 0 ibias vpr preamp

.control
set wr_vecnames
set wr_singlescale
set altshow
save v(vdd) v(outp) v(outn) v(xdut.xopen.vbn) v(xdut.xopen.vbp) v(xdut.rst)
save v(xdut.gnp) v(xdut.gpp) v(xdut.gnn) v(xdut.gpn) v(xdut.drain) v(xdut.xopen.vref)
save v(xdut.nwp) v(xdut.nwn)
tran 10u $&stop_time 0 2u uic
linearize
let vdd_v = v(vdd)
let outp = v(outp)
let outn = v(outn)
let vbn = v(xdut.xopen.vbn)
let vbp = v(xdut.xopen.vbp)
let gn_p = v(xdut.gnp)
let gp_p = v(xdut.gpp)
let gn_n = v(xdut.gnn)
let gp_n = v(xdut.gpn)
let nw_p = v(xdut.nwp)
let nw_n = v(xdut.nwn)
let servo = v(xdut.drain) - v(xdut.xopen.vref)
let rst = v(xdut.rst)
let settle_from = vdd_v * 0 + last_ramp
wrdata startup.txt vdd_v outp outn vbn vbp gn_p gp_p gn_n gp_n nw_p nw_n servo rst settle_from
* device currents at the end of the run
show n : ids > devices.txt
listing > listing.txt
.endc
.end
