burst: a 1 mV peak burst at 200 kHz at the pins against the ac gain
.include benches/fixture.spice
.include circuits/preamp.spice
.param burst_amplitude=1m burst_start=20u burst_cycles=80

xsupplies vdd vddh ibias vpr supplies
xfixture inp inn outp outn drive fixture
* two sines of opposite sign make a burst of whole cycles
vsig drive burst_mid dc 0 ac 1 sin(0 {burst_amplitude} 200k {burst_start})
vstop burst_mid inn dc 0 sin(0 {-burst_amplitude} 200k {burst_start + burst_cycles / 200k})
xdut inp inn outp outn vdd vddh 0 ibias vpr preamp

.include benches/op.ctl

.control
ac dec 40 10m 100meg
let re_vin = real(v(inp) - v(inn))
let im_vin = imag(v(inp) - v(inn))
let re_vout = real(v(outp) - v(outn))
let im_vout = imag(v(outp) - v(outn))
wrdata ac.txt re_vin im_vin re_vout im_vout
* source amplitude for 1 mV peak at the pins
let pin_magnitude = abs(v(inp) - v(inn))
meas ac pin_share find pin_magnitude at=200k
let amplitude = 1m / pin_share
alterparam burst_amplitude = $&amplitude
reset
save v(inp) v(inn) v(outp) v(outn)
tran 50n 440u 0 50n
linearize
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let window_start = vin * 0 + 270u
let window_stop = vin * 0 + 420u
wrdata burst.txt vin vout window_start window_stop
.endc
.end
