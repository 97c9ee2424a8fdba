* a strong burst at the pins for the chain model's comparison, with ENVF - REFF and DOUT written
* The deck sets pin_amplitude, burst_start, burst_length and tail, and the receiver reaches
* ENVF and REFF as xdut.xopen.envf and xdut.xopen.reff.
.csparam burst_from={burst_start}
.csparam burst_to={burst_start + burst_length}
.csparam stop_time={burst_start + burst_length + tail}
.csparam target_amplitude={pin_amplitude}

* The receiver's reltol of 1e-4 holds Newton's convergence; trtol 70 sets the truncation tolerance
* back to ngspice's own (reltol 1e-3, trtol 7), which the clipped carrier's edges otherwise hold
* to 2.5 times as many time points.
.options trtol=70

xsupplies vdd vddh ibias vpr supplies
xfixture inp inn outp outn drive fixture
xgain gain0 gain1 gain_levels
* two sines of opposite sign make a burst of whole cycles
vsig drive burst_mid dc 0 ac 1 sin(0 {pin_amplitude} 200k {burst_start})
vstop burst_mid inn dc 0 sin(0 {-pin_amplitude} 200k {burst_start + burst_length})
xdut inp inn outp outn vdd vddh 0 ibias vpr gain0 gain1 dout receiver coupling_sign={coupling_sign}
xload dout dout_load

.control
set wr_vecnames
set wr_singlescale

* source amplitude for the pin amplitude at 200 kHz
ac lin 1 200k 200k
let pin_share = abs(v(inp) - v(inn))
let amplitude = target_amplitude / pin_share
alterparam pin_amplitude = $&amplitude
reset

save v(vdd) v(dout) v(xdut.xopen.envf) v(xdut.xopen.reff)
tran 250n $&stop_time 0 250n
let vdd_v = v(vdd)
let dout = v(dout)
let difference = v(xdut.xopen.envf) - v(xdut.xopen.reff)
let burst_start = vdd_v * 0 + burst_from
let burst_stop = vdd_v * 0 + burst_to
wrdata burst.txt vdd_v dout difference burst_start burst_stop
.endc
