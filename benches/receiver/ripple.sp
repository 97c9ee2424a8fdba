ripple: DOUT under a square supply ripple at 200 kHz (20 mV peak to peak unless set), quiet, then a 70 uV burst at the worst phase
.include benches/fixture.spice
.include benches/chain.spice
.include circuits/receiver.spice
.param pin_amplitude=70u burst_phase=0 quiet_length=0.8m burst_length=0.6m ripple_amplitude=20m
.csparam burst_from={quiet_length}
.csparam stop_at={quiet_length + burst_length}
.csparam target_amplitude={pin_amplitude}

* the ripple rises at 0, so its fundamental is a sine of 4/pi times half its amplitude
vdd vdd 0 dc {vdd} ac 0 pulse({vdd - ripple_amplitude / 2} {vdd + ripple_amplitude / 2} 0 2n 2n 2.498u 5u)
vddh vddh 0 {vddh}
ibias vdd ibias {ibias_value}
cvpr vpr 0 {vpr_cap}
xfixture inp inn outp outn drive fixture
xgain gain0 gain1 gain_levels
* a burst of whole cycles from the end of the quiet part to the end of the run
vsig drive inn dc 0 ac 1 sin(0 {pin_amplitude} 200k {quiet_length} 0 {burst_phase})
xdut inp inn outp outn vdd vddh 0 ibias vpr gain0 gain1 dout receiver coupling_sign={coupling_sign}
xload dout dout_load

.include benches/receiver/op.ctl

.control
* signal and supply transfers to the VGA output at 200 kHz, in this sample
ac lin 1 200k 200k
let pin_share = abs(v(inp) - v(inn))
let re_vin = real(v(inp) - v(inn))
let im_vin = imag(v(inp) - v(inn))
let re_vout = real(v(xdut.xopen.vp) - v(xdut.xopen.vn))
let im_vout = imag(v(xdut.xopen.vp) - v(xdut.xopen.vn))
let signal_phase = ph(v(xdut.xopen.vp) - v(xdut.xopen.vn))
wrdata gain.txt re_vin im_vin re_vout im_vout
alter vsig acmag = 0
alter vdd acmag = 1
ac lin 1 200k 200k
let supply_phase = ph(v(xdut.xopen.vp) - v(xdut.xopen.vn))

* a source sine of phase p lags the supply's fundamental by the difference of the transfers, so
* the burst opposes the spur when p = supply phase - signal phase + 180 degrees
let worst = (supply_phase - ac1.signal_phase) * 180 / pi + 180
let amplitude = target_amplitude / ac1.pin_share
alterparam burst_phase = $&worst
alterparam pin_amplitude = $&amplitude
reset
save v(vdd) v(dout) v(xdut.xopen.vp) v(xdut.xopen.vn)
tran 250n $&stop_at 0 250n
let vdd_v = v(vdd)
let dout = v(dout)
let vout = v(xdut.xopen.vp) - v(xdut.xopen.vn)
let window_start = vdd_v * 0 + 0.3m
let window_stop = vdd_v * 0 + burst_from
let burst_start = vdd_v * 0 + burst_from
wrdata ripple.txt vdd_v dout vout window_start window_stop burst_start
.endc
.end
