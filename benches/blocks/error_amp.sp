* error_amp block bench
.lib benches/blocks/corners.lib tt
.include circuits/error_amp.spice
.options method=gear reltol=1e-4

* supplies, reference and bias sink
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vref vref 0 {vdd/2}
vdiff out vref dc 0 ac 1
iib ib 0 25n

* well held at dc through the inductor, free at ac
vnw hold 0 {vdd-0.1}
lhold hold nw 1e15
xcint nw vdd cap_cmim w=57u l=57u
cwell nw vdd 0.15p $ core pmos well junction

xea out vref nw ib vddh 0 error_amp

.control
save i(vddh) i(vnw) v(nw) v(vdd) v(vddh)
op
let vdd_v = v(vdd)
let vddh_v = v(vddh)
let nw_mid = vdd_v - 0.1

* required well range, vdd - 0.3 v to vddh - 0.15 v
let nw_low = vdd_v - 0.3
let nw_high = vddh_v - 0.15
set nw_mid = $&nw_mid
set nw_low = $&nw_low
set nw_high = $&nw_high
let nw_stop = vddh_v + 0.1
set nw_stop = $&nw_stop
let ea_current_na = -i(vddh)*1e9

* a failed operating point prints no figure
if (ea_current_na < 20) | (ea_current_na > 100)
  echo "operating point failed, ea_current_na $&ea_current_na"
  quit
end
print ea_current_na

* offset and gm, well held at vdd - 0.1 v
dc vdiff -10m 10m 0.05m
let inw = i(vnw)
meas dc vos when inw=0
let gm_sweep = deriv(inw)
meas dc gm_ea find gm_sweep at=vos
let input_offset_mv = vos*1e3
let gm_ea_us = gm_ea*1e6
print input_offset_mv gm_ea_us
let vlow = vos - 0.5m
let vhigh = vos + 0.5m
set vlow = $&vlow
set vhigh = $&vhigh

* gm and output conductance against the well, at vos -/+ 0.5 mv
alter vdiff dc = $vlow
dc vnw 0 $nw_stop 2m
let ilow = i(vnw)
let glow = deriv(i(vnw))
set low_plot = $curplot
alter vdiff dc = $vhigh
dc vnw 0 $nw_stop 2m
let ihigh = i(vnw)
let ilow = {$low_plot}.ilow
let gm_nw = (ihigh - ilow)/1m
let glow = {$low_plot}.glow
let gout_nw = -(deriv(ihigh) + glow)/2
let gain_nw = gm_nw/(abs(gout_nw) + 1e-18)
meas dc gm_mid find gm_nw at=$nw_mid
let half = gm_mid/2

* range where gm stays within 50 % of its mid value
let vnw = v(nw)
let npts = length(vnw)
let imid = floor(($nw_mid - vnw[0])/(vnw[1] - vnw[0]) + 0.5)
let k = imid
while k > 0
  if abs(gm_nw[k-1] - gm_mid) > half
    break
  end
  let k = k - 1
end
let nw_min_v = vnw[k]
let k = imid
while k < npts - 1
  if abs(gm_nw[k+1] - gm_mid) > half
    break
  end
  let k = k + 1
end
let nw_max_v = vnw[k]

* range where the open-circuit gain stays within 10 db of its mid value
let gain_floor = gain_nw[imid]/sqrt(10)
let k = imid
while k > 0
  if gain_nw[k-1] < gain_floor
    break
  end
  let k = k - 1
end
let hiz_min_v = vnw[k]
let k = imid
while k < npts - 1
  if gain_nw[k+1] < gain_floor
    break
  end
  let k = k + 1
end
let hiz_max_v = vnw[k]

* open-circuit gain is gm over output conductance
meas dc gain_mid find gain_nw at=$nw_mid
meas dc gain_low find gain_nw at=$nw_low
meas dc gain_high find gain_nw at=$nw_high
let dc_gain_db = 20*log10(gain_mid)
let gain_low_db = 20*log10(gain_low)
let gain_high_db = 20*log10(gain_high)
print nw_min_v nw_max_v hiz_min_v hiz_max_v dc_gain_db gain_low_db gain_high_db

* integrator with c_int, phase ideally -90
alter vdiff dc = 0
ac dec 20 10 10meg
let gnw = vdb(nw)
let pnw = 180/pi*cph(v(nw))
meas ac f_int when gnw=0
let f_int_khz = f_int/1e3
meas ac phase_int find pnw at=f_int
meas ac phase_100k find pnw at=100k
let phase_int_deg = phase_int
let phase_100k_deg = phase_100k
print f_int_khz phase_int_deg phase_100k_deg
.endc
.end
