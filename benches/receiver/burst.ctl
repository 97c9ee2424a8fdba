* a burst of whole cycles at the pins, scaled to its pin amplitude at 200 kHz
* The deck sets pin_amplitude, burst_start, burst_length and tail.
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

.include benches/receiver/op.ctl

.control
* source amplitude for the pin amplitude at 200 kHz
ac lin 1 200k 200k
let pin_share = abs(v(inp) - v(inn))
let amplitude = target_amplitude / pin_share
alterparam pin_amplitude = $&amplitude
reset
save v(vdd) v(dout) v(outp) v(outn)
tran 250n $&stop_time 0 250n
let vdd_v = v(vdd)
let dout = v(dout)
let outp = v(outp)
let outn = v(outn)
let burst_start = vdd_v * 0 + burst_from
let burst_stop = vdd_v * 0 + burst_to
wrdata burst.txt vdd_v dout outp outn burst_start burst_stop
.endc
