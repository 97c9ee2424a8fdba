por block bench
.lib benches/blocks/corners.lib tt
.include circuits/por.spice
.options method=gear reltol=1e-4

* both supplies together
vdd vdd 0 pwl(0 0 10u 0 20u {vdd})
vddh vddh 0 pwl(0 0 10u 0 20u {vddh})
xpor rst rstb vdd vddh 0 por
xloadrst rst 0 cap_cmim w=8.2u l=8.2u
xloadrstb rstb 0 cap_cmim w=8.2u l=8.2u

* vddh 5 ms after vdd
vdd2 vdd2 0 pwl(0 0 10u 0 20u {vdd})
vddh2 vddh2 0 pwl(0 0 5.01m 0 5.02m {vddh})
xpor2 rst2 rstb2 vdd2 vddh2 0 por
xloadrst2 rst2 0 cap_cmim w=8.2u l=8.2u
xloadrstb2 rstb2 0 cap_cmim w=8.2u l=8.2u

.control
save v(vdd) v(rst) i(vdd) v(vdd2) v(rst2)
tran 1u 7m 0 5u uic
let margin = v(rst) - v(vdd)/2
let margin2 = v(rst2) - v(vdd2)/2
meas tran t_up when v(vdd)=0.5 rise=1
meas tran t_fall when margin=0 td=$&t_up fall=1
meas tran t_fall2 when margin2=0 td=$&t_up fall=1
let t_release_us = (t_fall - 20u)*1e6
let t_release_vddh_late_us = (t_fall2 - 5.02m)*1e6
let t_before = t_fall - 1u
let t_before2 = t_fall2 - 1u
meas tran rst_margin min margin from=$&t_up to=$&t_before
meas tran rst_margin2 min margin2 from=$&t_up to=$&t_before2
let rst_high_during_ramp = 0
if rst_margin > 0
  let rst_high_during_ramp = 1
end
let rst_high_vddh_late = 0
if rst_margin2 > 0
  let rst_high_vddh_late = 1
end
meas tran i_vdd_avg avg i(vdd) from=2.5m to=3m
let i_static_na = -i_vdd_avg*1e9
print t_release_us rst_high_during_ramp i_static_na t_release_vddh_late_us rst_high_vddh_late
.endc
.end
