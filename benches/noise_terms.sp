noise terms: output noise of every device at 200 kHz, for the budget
.lib benches/blocks/corners.lib tt
.include benches/fixture.spice
.include circuits/preamp.spice

xsupplies vdd vddh ibias vpr supplies
xfixture inp inn outp outn drive fixture
vsig drive inn dc 0 ac 1
xdut inp inn outp outn vdd vddh 0 ibias vpr preamp

.control
set wr_vecnames
set wr_singlescale
ac lin 1 200k 200k
let re_vin = real(v(inp) - v(inn))
let im_vin = imag(v(inp) - v(inn))
let re_vout = real(v(outp) - v(outn))
let im_vout = imag(v(outp) - v(outn))
wrdata ac.txt re_vin im_vin re_vout im_vout
noise v(outp, outn) vsig lin 1 200k 200k 1
setplot noise1
set filetype=ascii
write noise_terms.raw
.endc
.end
