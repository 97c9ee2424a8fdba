ac: differential gain and band edges at the input pins
.include benches/fixture.spice
.include circuits/preamp.spice

xsupplies vdd vddh ibias vpr supplies
xfixture inp inn outp outn drive fixture
vsig drive inn dc 0 ac 1
xdut inp inn outp outn vdd vddh 0 ibias vpr preamp

.include benches/op.ctl

.control
ac dec 40 10m 100meg
let re_vin = real(v(inp) - v(inn))
let im_vin = imag(v(inp) - v(inn))
let re_vout = real(v(outp) - v(outn))
let im_vout = imag(v(outp) - v(outn))
wrdata ac.txt re_vin im_vin re_vout im_vout
.endc
.end
