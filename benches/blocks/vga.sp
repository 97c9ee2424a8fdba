vga block bench: gain steps, band, common mode, power, noise, gain change and overload
.lib benches/blocks/corners.lib tt
.include circuits/vga.spice
.include circuits/envelope.spice
.options method=gear reltol=1e-4
.func bit0(c) {c - 2*floor(c/2)}
.func bit1(c) {floor(c/2)}
.param gain_code=3 step_code=3 t_up=1 t_down=2
.param rst_high=0 t_release=1 supply_ramp=0
.param drive=0 burst_start=1 burst_stop=2

* supplies and the 25 na bias sink
vdd vdd 0 pwl(0 {vdd*(1-supply_ramp)} 10u {vdd})
iib ib 0 pwl(0 {25n*(1-supply_ramp)} 10u 25n)

* gain pins and reset, 20 ns edges
vgain0 gain0 0 pwl(0 {vdd*bit0(gain_code)} {t_up} {vdd*bit0(gain_code)} {t_up+20n} {vdd*bit0(step_code)}
+ {t_down} {vdd*bit0(step_code)} {t_down+20n} {vdd*bit0(gain_code)})
vgain1 gain1 0 pwl(0 {vdd*bit1(gain_code)} {t_up} {vdd*bit1(gain_code)} {t_up+20n} {vdd*bit1(step_code)}
+ {t_down} {vdd*bit1(step_code)} {t_down+20n} {vdd*bit1(gain_code)})
vrst rst 0 pwl(0 {vdd*rst_high} {t_release} {vdd*rst_high} {t_release+20n} 0)

* preamplifier outputs at mid-rail, 20 kohm each with their own 2 pf
* The two sines make a burst of whole cycles, and the inverting copy keeps one source
* for the noise analysis.
vmid mid 0 dc {vdd/2} ac 0
vsig drive_mid mid dc 0 ac 0.5 sin(0 {drive} 200k {burst_start})
vstop sp drive_mid dc 0 sin(0 {-drive} 200k {burst_stop})
einv sn mid sp mid -1
rsp sp inp 20k noisy=0
rsn sn inn 20k noisy=0
cpp inp 0 2p
cpn inn 0 2p
vsensep inp inpv 0
vsensen inn innv 0

xvga inpv innv vp vn gain0 gain1 rst ib vdd 0 vga

* detector and wire as in the receiver
* The detector has its own supply and sink, so the power figures stay the VGA's.
vddenv vddenv 0 pwl(0 {vdd*(1-supply_ramp)} 10u {vdd})
iienv ienv 0 pwl(0 {25n*(1-supply_ramp)} 10u 25n)
xenvelope vp vn env ref ienv vddenv 0 envelope
cwirep vp 0 10f
cwiren vn 0 10f

.control
let code = 0
while code < 4
  let label = 12*(code + 1)
  set label = $&label
  alterparam gain_code = $&code
  alterparam step_code = $&code
  reset

  * operating point
  op
  let vp_v = v(vp)
  let vn_v = v(vn)
  let ib_v = v(ib)
  let power_uw = -i(vdd)*v(vdd)*1e6
  if (vp_v < 0.25) | (vp_v > 0.6)
    echo "operating point failed, vp $&vp_v"
  end
  echo "vp_v_$label = $&vp_v"
  echo "vn_v_$label = $&vn_v"
  echo "power_uw_$label = $&power_uw"
  if code = 3
    echo "ib_v = $&ib_v"
  end

  * differential gain and band
  ac dec 40 100 20meg
  let vin = v(inpv) - v(innv)
  let h = abs((v(vp) - v(vn))/vin)
  meas ac g200 find h at=200k
  let gain_db = db(g200)
  let h3 = g200/sqrt(2)
  meas ac f_up when h=h3 fall=last
  meas ac f_low when h=h3 rise=1
  let f_upper_khz = f_up/1e3
  let f_lower_khz = f_low/1e3
  let cin = imag(i(vsensep)/v(inpv))/(2*pi*frequency)
  meas ac cin200 find cin at=200k
  let cin_ff = cin200*1e15
  echo "gain_db_$label = $&gain_db"
  echo "f_upper_khz_$label = $&f_upper_khz"
  echo "f_lower_khz_$label = $&f_lower_khz"
  echo "cin_ff_$label = $&cin_ff"

  * every stage's own edge at 48 db, each against its real load
  if code = 3
    let s1 = abs((v(xvga.xopen.o1p) - v(xvga.xopen.o1n))/vin)
    let s2 = abs((v(xvga.xopen.o2p) - v(xvga.xopen.o2n))/(v(xvga.xopen.o1p) - v(xvga.xopen.o1n)))
    let s3 = abs((v(xvga.xopen.o3p) - v(xvga.xopen.o3n))/(v(xvga.xopen.o2p) - v(xvga.xopen.o2n)))
    let s4 = abs((v(vp) - v(vn))/(v(xvga.xopen.o3p) - v(xvga.xopen.o3n)))
    meas ac s1m find s1 at=200k
    meas ac s2m find s2 at=200k
    meas ac s3m find s3 at=200k
    meas ac s4m find s4 at=200k
    let s1t = s1m/sqrt(2)
    let s2t = s2m/sqrt(2)
    let s3t = s3m/sqrt(2)
    let s4t = s4m/sqrt(2)
    meas ac fs1 when s1=s1t fall=last
    meas ac fs2 when s2=s2t fall=last
    meas ac fs3 when s3=s3t fall=last
    meas ac fs4 when s4=s4t fall=last
    let stage1_gain_db = db(s1m)
    let stage2_gain_db = db(s2m)
    let stage3_gain_db = db(s3m)
    let stage4_gain_db = db(s4m)
    let stage1_upper_khz = fs1/1e3
    let stage2_upper_khz = fs2/1e3
    let stage3_upper_khz = fs3/1e3
    let stage4_upper_khz = fs4/1e3
    print stage1_gain_db stage2_gain_db stage3_gain_db stage4_gain_db
    print stage1_upper_khz stage2_upper_khz stage3_upper_khz stage4_upper_khz
  end

  * common-mode gain, both inputs driven together
  alter vsig acmag = 0
  alter vmid acmag = 1
  ac lin 1 200k 200k
  let cm_gain = abs((v(vp) + v(vn))/(v(inpv) + v(innv)))
  let cm_gain_db = db(cm_gain)
  echo "cm_gain_db_$label = $&cm_gain_db"
  alter vsig acmag = 0.5
  alter vmid acmag = 0

  * input-referred noise density, differential, at 200 khz
  ac lin 1 200k 200k
  let hn200 = abs((v(vp) - v(vn))/(v(inpv) - v(innv)))
  set hn200 = $&hn200
  noise v(vp,vn) vsig lin 3 190k 210k
  setplot previous
  let noise_nv = onoise_spectrum[1]/$hn200*1e9
  echo "noise_nv_$label = $&noise_nv"

  let code = code + 1
end

* gain 00 to 11 and back with no input, largest excursion from 1 ms after each change
alterparam gain_code = 0
alterparam step_code = 3
alterparam t_up = 0.5m
alterparam t_down = 3m
reset
save v(vp) v(vn)
tran 0.2u 5.5m
let vd = abs(v(vp) - v(vn))
meas tran step_up_peak max vd from=0.5m to=1.5m
meas tran step_up_late max vd from=1.5m to=3m
meas tran step_down_peak max vd from=3m to=4m
meas tran step_down_late max vd from=4m to=5.5m
let step_up_peak_mv = step_up_peak*1e3
let step_up_late_mv = step_up_late*1e3
let step_down_peak_mv = step_down_peak*1e3
let step_down_late_mv = step_down_late*1e3
print step_up_peak_mv step_up_late_mv step_down_peak_mv step_down_late_mv

* overload, a rail-to-rail 2 ms burst at 48 db
* Recovery ends where VP-VN, and then also the output common mode, are last outside
* 10 mV of quiet. The run stops 2.3 ms after the burst.
alterparam gain_code = 3
alterparam step_code = 3
alterparam t_up = 1
alterparam t_down = 2
alterparam drive = {vdd/2}
alterparam burst_start = 0.2m
alterparam burst_stop = 2.2m
reset
save v(vp) v(vn)
tran 0.1u 4.5m
let vd = v(vp) - v(vn)
let cm = (v(vp) + v(vn))/2
meas tran cm_quiet avg cm from=0.1m to=0.2m
let away_diff = abs(vd) gt 10m
let away = away_diff or (abs(cm - cm_quiet) gt 10m)
let t = time
let k = length(t) - 1
while k > 0
  if away_diff[k] > 0
    break
  end
  let k = k - 1
end
let overload_recovery_diff_us = (t[k] - 2.2m)*1e6
let k = length(t) - 1
while k > 0
  if away[k] > 0
    break
  end
  let k = k - 1
end
let overload_recovery_us = (t[k] - 2.2m)*1e6
print overload_recovery_diff_us overload_recovery_us

* power-up with a 10 us supply ramp, reset released at 0.5 ms, read 1 ms later
alterparam drive = 0
alterparam supply_ramp = 1
alterparam rst_high = 1
alterparam t_release = 0.5m
reset
save v(vp) v(vn)
tran 0.5u 1.5m 0 0.5u uic
let vd = v(vp) - v(vn)
meas tran startup_vp find v(vp) at=1.5m
meas tran startup_vd find vd at=1.5m
let startup_vp_v = startup_vp
let startup_vd_mv = startup_vd*1e3
print startup_vp_v startup_vd_mv
.endc
.end
