psrr: input-referred rejection of VDD at 200 kHz
.include benches/fixture.spice
.include circuits/preamp.spice

vdd vdd 0 dc {vdd} ac 0
vddh vddh 0 {vddh}
ibias vdd ibias {ibias_value}
cvpr vpr 0 {vpr_cap}
xfixture inp inn outp outn drive fixture
vsig drive inn dc 0 ac 1
xdut inp inn outp outn vdd vddh 0 ibias vpr preamp

.include benches/op.ctl

.control
ac lin 1 200k 200k
let re_vin = real(v(inp) - v(inn))
let im_vin = imag(v(inp) - v(inn))
let re_vout = real(v(outp) - v(outn))
let im_vout = imag(v(outp) - v(outn))
alter vsig acmag = 0
alter vdd acmag = 1
ac lin 1 200k 200k
let re_vsup = real(v(outp) - v(outn))
let im_vsup = imag(v(outp) - v(outn))
let re_vcom = real((v(outp) + v(outn)) / 2)
let im_vcom = imag((v(outp) + v(outn)) / 2)
let re_vin = ac1.re_vin
let im_vin = ac1.im_vin
let re_vout = ac1.re_vout
let im_vout = ac1.im_vout
wrdata psrr.txt re_vin im_vin re_vout im_vout re_vsup im_vsup re_vcom im_vcom
.endc
.end
