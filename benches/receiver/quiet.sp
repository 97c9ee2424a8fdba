quiet: power-up with no input at the gain code's setting, DOUT after the reset releases
.include benches/fixture.spice
.include benches/chain.spice
.include circuits/receiver.spice
.param stop_time=3.2m
.csparam stop_at={stop_time}

vdd vdd 0 pwl(0 0 1n 0 10u {vdd})
vddh vddh 0 pwl(0 0 1n 0 10u {vddh})
ibias vdd ibias pwl(0 0 1n 0 10u {ibias_value})
cvpr vpr 0 {vpr_cap}
xfixture inp inn outp outn drive fixture
vsig drive inn dc 0
vgain0 gain0 0 pwl(0 0 1n 0 10u {vdd * (gain_code - 2 * floor(gain_code / 2))})
vgain1 gain1 0 pwl(0 0 1n 0 10u {vdd * floor(gain_code / 2)})
xdut inp inn outp outn vdd vddh 0 ibias vpr gain0 gain1 dout receiver coupling_sign={coupling_sign}
xload dout dout_load

.control
set wr_vecnames
set wr_singlescale
save v(vdd) v(dout) v(xdut.xopen.rst)
tran 2u $&stop_at 0 2u uic
let vdd_v = v(vdd)
let dout = v(dout)
let rst = v(xdut.xopen.rst)
wrdata quiet.txt vdd_v dout rst
.endc
.end
