vref_div block bench
.lib benches/blocks/corners.lib tt
.include circuits/vref_div.spice

vdd vdd 0 {vdd}
xdiv vref vdd 0 vref_div

.control
op
let vref_v = v(vref)
let vref_err_mv = (v(vref) - v(vdd)/2)*1e3
let i_div_ua = -i(vdd)*1e6
print vref_v vref_err_mv i_div_ua
.endc
.end
