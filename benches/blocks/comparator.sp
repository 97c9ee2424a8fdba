comparator block bench
.lib benches/blocks/corners.lib tt
.include circuits/comparator.spice
.options method=gear reltol=1e-4 abstol=1e-15

* supplies ramp in 10 us, and the bias sinks with them
* Each clean comparator has its own supplies for the power figure.
vddh vddh 0 dc {vddh} pwl(0 0 10u {vddh})
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})

* reset from power-up to 300 us, and again at the top of the ramp
vrst rst 0 dc 0 pwl(0 0 10u {vdd} 300u {vdd} 300.02u 0 1450u 0 1450.02u {vdd} 1550u {vdd} 1550.02u 0)

* a 30 mV triangle, and about 1 mV rms of noise limited to 2.5 kHz like the envelope filter's
* The noise samples are offset by 2.5 us, because a sample on the same instant as a pwl
* corner stopped the transient with timestep too small.
vramp ramp 0 dc 0 pwl(0 0 400u 0 1400u 30m 1600u 30m 2600u 0)
vnoise noise 0 dc 0 trrandom(2 5u 352.5u 5m 0)
rnoise noise noisef 1meg
cnoise noisef 0 63.66p

* step shapes for the overdrive runs, scaled by levels set after the trips are known
vpulseup pulseup 0 dc 0 pwl(0 0 400u 0 400.1u 1 600u 1 600.1u 0)
vpulsedown pulsedown 0 dc 0 pwl(0 0 600u 0 600.1u 1)

* common mode 0.10 V
vcm100 cm100 0 0.1
vref100 refsrc100 0 dc 0.1 ac 0
eenv100 envsrc100 cm100 ramp 0 1
enoisy100 noisysrc100 envsrc100 noisef 0 1
vup100 up100 0 0
vdown100 down100 0 0
bstep100 stepsrc100 cm100 v = v(pulseup)*v(up100) + v(pulsedown)*v(down100)
vddhc100 vddhc100 0 dc {vddh} pwl(0 0 10u {vddh})
vddc100 vddc100 0 dc {vdd} pwl(0 0 10u {vdd})
iibc100 ibc100 0 dc 25n pwl(0 0 10u 25n)
iibn100 ibn100 0 dc 25n pwl(0 0 10u 25n)
iibs100 ibs100 0 dc 25n pwl(0 0 10u 25n)

* clean, noisy and step comparators, each input through 20 Mohm
renvc100 envsrc100 envc100 20meg
rrefc100 refsrc100 refc100 20meg
xclean100 envc100 refc100 doutc100 rst ibc100 vddhc100 vddc100 0 comparator
renvn100 noisysrc100 envn100 20meg
rrefn100 refsrc100 refn100 20meg
xnoisy100 envn100 refn100 doutn100 rst ibn100 vddh vdd 0 comparator
renvs100 stepsrc100 envs100 20meg
rrefs100 refsrc100 refs100 20meg
xstep100 envs100 refs100 douts100 rst ibs100 vddh vdd 0 comparator

* next stage input and wire estimates

cdoutc100 doutc100 0 25f
cdoutn100 doutn100 0 25f
cdouts100 douts100 0 25f
cenvc100 envc100 0 5f
crefc100 refc100 0 5f
cenvn100 envn100 0 5f
crefn100 refn100 0 5f
cenvs100 envs100 0 5f
crefs100 refs100 0 5f
ccleanout1100 xclean100.out1 0 5f
ccleandiode100 xclean100.diode 0 5f
ccleansmall100 xclean100.small 0 5f
ccleannbias100 xclean100.nbias 0 5f
cnoisyout1100 xnoisy100.out1 0 5f
cnoisydiode100 xnoisy100.diode 0 5f
cnoisysmall100 xnoisy100.small 0 5f
cnoisynbias100 xnoisy100.nbias 0 5f
cstepout1100 xstep100.out1 0 5f
cstepdiode100 xstep100.diode 0 5f
cstepsmall100 xstep100.small 0 5f
cstepnbias100 xstep100.nbias 0 5f

* common mode 0.22 V
vcm220 cm220 0 0.22
vref220 refsrc220 0 dc 0.22 ac 0
eenv220 envsrc220 cm220 ramp 0 1
enoisy220 noisysrc220 envsrc220 noisef 0 1
vup220 up220 0 0
vdown220 down220 0 0
bstep220 stepsrc220 cm220 v = v(pulseup)*v(up220) + v(pulsedown)*v(down220)
vddhc220 vddhc220 0 dc {vddh} pwl(0 0 10u {vddh})
vddc220 vddc220 0 dc {vdd} pwl(0 0 10u {vdd})
iibc220 ibc220 0 dc 25n pwl(0 0 10u 25n)
iibn220 ibn220 0 dc 25n pwl(0 0 10u 25n)
iibs220 ibs220 0 dc 25n pwl(0 0 10u 25n)

* clean, noisy and step comparators, each input through 20 Mohm
renvc220 envsrc220 envc220 20meg
rrefc220 refsrc220 refc220 20meg
xclean220 envc220 refc220 doutc220 rst ibc220 vddhc220 vddc220 0 comparator
renvn220 noisysrc220 envn220 20meg
rrefn220 refsrc220 refn220 20meg
xnoisy220 envn220 refn220 doutn220 rst ibn220 vddh vdd 0 comparator
renvs220 stepsrc220 envs220 20meg
rrefs220 refsrc220 refs220 20meg
xstep220 envs220 refs220 douts220 rst ibs220 vddh vdd 0 comparator

* next stage input and wire estimates

cdoutc220 doutc220 0 25f
cdoutn220 doutn220 0 25f
cdouts220 douts220 0 25f
cenvc220 envc220 0 5f
crefc220 refc220 0 5f
cenvn220 envn220 0 5f
crefn220 refn220 0 5f
cenvs220 envs220 0 5f
crefs220 refs220 0 5f
ccleanout1220 xclean220.out1 0 5f
ccleandiode220 xclean220.diode 0 5f
ccleansmall220 xclean220.small 0 5f
ccleannbias220 xclean220.nbias 0 5f
cnoisyout1220 xnoisy220.out1 0 5f
cnoisydiode220 xnoisy220.diode 0 5f
cnoisysmall220 xnoisy220.small 0 5f
cnoisynbias220 xnoisy220.nbias 0 5f
cstepout1220 xstep220.out1 0 5f
cstepdiode220 xstep220.diode 0 5f
cstepsmall220 xstep220.small 0 5f
cstepnbias220 xstep220.nbias 0 5f

* common mode 0.35 V
vcm350 cm350 0 0.35
vref350 refsrc350 0 dc 0.35 ac 0
eenv350 envsrc350 cm350 ramp 0 1
enoisy350 noisysrc350 envsrc350 noisef 0 1
vup350 up350 0 0
vdown350 down350 0 0
bstep350 stepsrc350 cm350 v = v(pulseup)*v(up350) + v(pulsedown)*v(down350)
vddhc350 vddhc350 0 dc {vddh} pwl(0 0 10u {vddh})
vddc350 vddc350 0 dc {vdd} pwl(0 0 10u {vdd})
iibc350 ibc350 0 dc 25n pwl(0 0 10u 25n)
iibn350 ibn350 0 dc 25n pwl(0 0 10u 25n)
iibs350 ibs350 0 dc 25n pwl(0 0 10u 25n)

* clean, noisy and step comparators, each input through 20 Mohm
renvc350 envsrc350 envc350 20meg
rrefc350 refsrc350 refc350 20meg
xclean350 envc350 refc350 doutc350 rst ibc350 vddhc350 vddc350 0 comparator
renvn350 noisysrc350 envn350 20meg
rrefn350 refsrc350 refn350 20meg
xnoisy350 envn350 refn350 doutn350 rst ibn350 vddh vdd 0 comparator
renvs350 stepsrc350 envs350 20meg
rrefs350 refsrc350 refs350 20meg
xstep350 envs350 refs350 douts350 rst ibs350 vddh vdd 0 comparator

* next stage input and wire estimates

cdoutc350 doutc350 0 25f
cdoutn350 doutn350 0 25f
cdouts350 douts350 0 25f
cenvc350 envc350 0 5f
crefc350 refc350 0 5f
cenvn350 envn350 0 5f
crefn350 refn350 0 5f
cenvs350 envs350 0 5f
crefs350 refs350 0 5f
ccleanout1350 xclean350.out1 0 5f
ccleandiode350 xclean350.diode 0 5f
ccleansmall350 xclean350.small 0 5f
ccleannbias350 xclean350.nbias 0 5f
cnoisyout1350 xnoisy350.out1 0 5f
cnoisydiode350 xnoisy350.diode 0 5f
cnoisysmall350 xnoisy350.small 0 5f
cnoisynbias350 xnoisy350.nbias 0 5f
cstepout1350 xstep350.out1 0 5f
cstepdiode350 xstep350.diode 0 5f
cstepsmall350 xstep350.small 0 5f
cstepnbias350 xstep350.nbias 0 5f


.control
set rndseed=7

* operating point at full supplies with reset released
op
let ib_v = v(ibc220)
let i_vddh_na = -i(vddhc220)*1e9
let iin_pa = (v(envsrc220) - v(envc220))/20e6*1e12
if (ib_v < 0.25) | (i_vddh_na < 30) | (i_vddh_na > 120) | (v(doutc220) > 0.1)
  echo "operating point failed, ib_v $&ib_v i_vddh_na $&i_vddh_na"
  quit
end
print ib_v i_vddh_na iin_pa

* input capacitance at 1 khz, the other input held through its 20 mohm
alter vramp ac = 1
ac lin 1 1k 1k
let cin_envf_ff = imag((v(envsrc220) - v(envc220))/20e6/v(envc220))/(2*pi*1e3)*1e15
print cin_envf_ff
alter vramp ac = 0
alter vref220 ac = 1
ac lin 1 1k 1k
let cin_reff_ff = imag((v(refsrc220) - v(refc220))/20e6/v(refc220))/(2*pi*1e3)*1e15
print cin_reff_ff

* slow triangle at the three common modes
save v(envc100) v(refc100) v(doutc100) v(doutn100) v(envc220) v(refc220) v(doutc220) v(doutn220) v(envc350) v(refc350) v(doutc350) v(doutn350) v(ibc100) v(ibc220) v(ibc350) i(vddhc100) i(vddc100) i(vddhc220) i(vddc220) i(vddhc350) i(vddc350) v(noisef) v(vddh) v(vdd)
tran 1u 2700u 0 1u uic
set triangle = $curplot
let tt = time
let n = length(tt)
let vddh_v = vddh[n-1]
let vdd_v = vdd[n-1]
meas tran noise_rms rms v(noisef) from=400u to=2600u
let noise_rms_mv = noise_rms*1e3
print noise_rms_mv

set rise_low = 100
set rise_high = 0
set power_idle = 0
set power_high = 0
set ib_low = 10
set edges_bad = 0
set rst_worst = 0
foreach cm 100 220 350
  setplot $triangle
  let vd = v(envc$cm) - v(refc$cm)
  let edge1 = v(doutc$cm) - 0.5*vdd_v
  let edge2 = v(doutn$cm) - 0.5*vdd_v

  * trips of the clean comparator at its dout edges
  meas tran t_rise when edge1=0 rise=1 from=400u to=1400u
  meas tran t_fall when edge1=0 fall=1 from=1600u to=2600u
  meas tran trip_rise find vd at=$&t_rise
  meas tran trip_fall find vd at=$&t_fall

  * edges outside reset, and dout during reset, read from the waveform
  let dout = v(doutc$cm)
  let k = 1
  let rises1 = 0
  let falls1 = 0
  let rises2 = 0
  let falls2 = 0
  let dout_rst_max = 0
  while k < n
    if (tt[k] > 310e-6) & ((tt[k] < 1450e-6) | (tt[k] > 1560e-6))
      if (edge1[k-1] < 0) & (edge1[k] >= 0)
        let rises1 = rises1 + 1
      end
      if (edge1[k-1] > 0) & (edge1[k] <= 0)
        let falls1 = falls1 + 1
      end
      if (edge2[k-1] < 0) & (edge2[k] >= 0)
        let rises2 = rises2 + 1
      end
      if (edge2[k-1] > 0) & (edge2[k] <= 0)
        let falls2 = falls2 + 1
      end
    end
    if ((tt[k] > 10e-6) & (tt[k] < 300e-6)) | ((tt[k] > 1450.1e-6) & (tt[k] < 1550e-6))
      if dout[k] > dout_rst_max
        let dout_rst_max = dout[k]
      end
    end
    let k = k + 1
  end

  * dout levels, idle power with dout low and power with dout high
  meas tran dout_high avg v(doutc$cm) from=1600u to=1640u
  meas tran dout_low avg v(doutc$cm) from=320u to=390u
  meas tran ivddh_idle avg i(vddhc$cm) from=320u to=390u
  meas tran ivdd_idle avg i(vddc$cm) from=320u to=390u
  meas tran ivddh_high avg i(vddhc$cm) from=1600u to=1640u
  meas tran ivdd_high avg i(vddc$cm) from=1600u to=1640u
  meas tran ib_avg avg v(ibc$cm) from=320u to=390u
  let p_idle = -(ivddh_idle*vddh_v + ivdd_idle*vdd_v)*1e6
  let p_high = -(ivddh_high*vddh_v + ivdd_high*vdd_v)*1e6

  let trip_rise_mv = trip_rise*1e3
  let trip_fall_mv = trip_fall*1e3
  let hysteresis_mv = trip_rise_mv - trip_fall_mv
  let edges_clean = rises1 + falls1
  let edges_noisy = rises2 + falls2
  let dout_rst_max_mv = dout_rst_max*1e3
  let dout_high_drop_mv = (vdd_v - dout_high)*1e3
  let dout_low_mv = dout_low*1e3
  let ib_pin_v = ib_avg
  echo "trip_rise_mv_cm$cm = $&trip_rise_mv"
  echo "trip_fall_mv_cm$cm = $&trip_fall_mv"
  echo "hysteresis_mv_cm$cm = $&hysteresis_mv"
  echo "edges_clean_cm$cm = $&edges_clean"
  echo "edges_noisy_cm$cm = $&edges_noisy"
  echo "dout_rst_max_mv_cm$cm = $&dout_rst_max_mv"
  echo "dout_high_drop_mv_cm$cm = $&dout_high_drop_mv"
  echo "dout_low_mv_cm$cm = $&dout_low_mv"
  echo "ib_pin_v_cm$cm = $&ib_pin_v"

  * worst cases over the common modes
  if trip_rise_mv < $rise_low
    set rise_low = $&trip_rise_mv
  end
  if trip_rise_mv > $rise_high
    set rise_high = $&trip_rise_mv
  end
  if p_idle > $power_idle
    set power_idle = $&p_idle
  end
  if p_high > $power_high
    set power_high = $&p_high
  end
  if ib_avg < $ib_low
    set ib_low = $&ib_avg
  end
  if dout_rst_max_mv > $rst_worst
    set rst_worst = $&dout_rst_max_mv
  end
  if (edges_clean <> 2) | (edges_noisy <> 2)
    set edges_bad = 1
  end

  * 5 mV overdrive levels for the step comparator
  let up = trip_rise + 5m
  let down = trip_fall - 5m
  set up = $&up
  set down = $&down
  alter vup$cm dc = $up
  alter vdown$cm dc = $down
end

* 5 mV overdrive steps past each trip, up at 400 us and down at 600 us
save v(douts100) v(douts220) v(douts350) v(vdd)
tran 0.5u 800u 0 0.5u uic
set delay_worst = 0
foreach cm 100 220 350
  let edge = v(douts$cm) - 0.5*v(vdd)
  let t_up = 0
  let t_down = 0
  meas tran t_up when edge=0 rise=1 from=400u to=600u
  meas tran t_down when edge=0 fall=1 from=600u to=800u
  let delay_rise_us = (t_up - 400.1e-6)*1e6
  let delay_fall_us = (t_down - 600.1e-6)*1e6
  if t_up < 400e-6
    let delay_rise_us = 1000
  end
  if t_down < 600e-6
    let delay_fall_us = 1000
  end
  echo "delay_rise_us_cm$cm = $&delay_rise_us"
  echo "delay_fall_us_cm$cm = $&delay_fall_us"
  if delay_rise_us > $delay_worst
    set delay_worst = $&delay_rise_us
  end
  if delay_fall_us > $delay_worst
    set delay_worst = $&delay_fall_us
  end
end

* summary over the three common modes
echo "trip_rise_min_mv = $rise_low"
echo "trip_rise_max_mv = $rise_high"
echo "delay_us = $delay_worst"
echo "power_uw = $power_idle"
echo "power_dout_high_uw = $power_high"
echo "ib_min_v = $ib_low"
echo "dout_rst_max_mv = $rst_worst"
echo "edges_bad = $edges_bad"
.endc
.end
