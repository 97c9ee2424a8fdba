noise: receiver noise referred to the pins, at the detector input, its gates and the preamplifier output
.include benches/fixture.spice
.include benches/chain.spice
.include circuits/receiver.spice

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
ibias vdd ibias {ibias_value}
cvpr vpr 0 {vpr_cap}
xfixture inp inn outp outn drive fixture
xgain gain0 gain1 gain_levels
vsig drive inn dc 0 ac 1
xdut inp inn outp outn vdd vddh 0 ibias vpr gain0 gain1 dout receiver coupling_sign={coupling_sign}
xload dout dout_load

.include benches/receiver/op.ctl

.control
set wr_vecnames
set wr_singlescale

* transfer from the pins
ac dec 40 1k 20meg
let re_vin = real(v(inp) - v(inn))
let im_vin = imag(v(inp) - v(inn))
let re_vout = real(v(outp) - v(outn))
let im_vout = imag(v(outp) - v(outn))
let re_vdet = real(v(xdut.xopen.vp) - v(xdut.xopen.vn))
let im_vdet = imag(v(xdut.xopen.vp) - v(xdut.xopen.vn))
let re_vgate = real(v(xdut.xopen.xenvelope.gatep) - v(xdut.xopen.xenvelope.gaten))
let im_vgate = imag(v(xdut.xopen.xenvelope.gatep) - v(xdut.xopen.xenvelope.gaten))
wrdata transfer.txt re_vin im_vin re_vout im_vout re_vdet im_vdet re_vgate im_vgate

* output noise spectra
* Each noise run leaves its totals plot current, and the spectra are in the plot before it.
noise v(xdut.xopen.vp, xdut.xopen.vn) vsig dec 40 1k 20meg
setplot previous
wrdata noise_detector.txt onoise_spectrum

noise v(xdut.xopen.xenvelope.gatep, xdut.xopen.xenvelope.gaten) vsig dec 40 1k 20meg
setplot previous
wrdata noise_gates.txt onoise_spectrum

noise v(outp, outn) vsig dec 40 1k 20meg
setplot previous
wrdata noise_preamp.txt onoise_spectrum
.endc
.end
