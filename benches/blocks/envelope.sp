envelope and lowpass block bench: detector step, offset, clamp, filter timing and noise
.lib benches/blocks/corners.lib tt
.include circuits/envelope.spice
.include circuits/lowpass.spice
.options method=gear reltol=1e-4 sparse
.param vcm=0.42

* supplies kept apart for the power of each block, bias sinks
vddenv vddenv 0 {vdd}
vsupply vsupply 0 {vdd}
ibenv ibenv 0 25n

* VGA output, differential around vcm through 1 mohm a side
* sine is half of VP - VN, 0.16 V peak differential at 200 khz
* clipping is a rail-to-rail square, noise is 45 mV rms on VP - VN, white to about 600 khz
vcmsrc cm 0 {vcm}
voffset offset 0 0
vsine sine 0 sin(0 0.08 200k)
vacin acin 0 dc 0 ac 0.5
vsquare square 0 pulse(0 {vdd} 0 20n 20n 2.48u 5u)
vnoise noise 0 dc 0 trrandom(2 0.83u 0 0.045)
vstepgate stepgate 0 pwl(0 0 50u 0 50.02u 1)
vclipgate clipgate 0 pwl(0 0 50u 0 50.02u 1 2.05m 1 2.05002m 0)
venstep enstep 0 0
venclip enclip 0 0
vennoise ennoise 0 0
bsrcp srcp 0 v = (1 - v(enclip)*v(clipgate))*(v(cm) + v(offset) + v(acin) + v(enstep)*v(stepgate)*v(sine) + v(ennoise)*v(noise)/2) + v(enclip)*v(clipgate)*v(square)
bsrcn srcn 0 v = (1 - v(enclip)*v(clipgate))*(v(cm) - v(offset) - v(acin) - v(enstep)*v(stepgate)*v(sine) - v(ennoise)*v(noise)/2) + v(enclip)*v(clipgate)*(v(vsupply) - v(square))
rsrcp srcp vp 1meg
rsrcn srcn vn 1meg

xenv vp vn env ref ibenv vddenv 0 envelope
xlp env ref envf reff 0 lowpass

* wire loads and the comparator's inputs
cwirep xenv.gatep 0 5f
cwiren xenv.gaten 0 5f
cwireenv env 0 5f
cwireref ref 0 5f
ccompenvf envf 0 50f
ccompreff reff 0 50f

.control
save v(env) v(ref) v(envf) v(reff) v(vp) v(srcp) v(ibenv) v(vddenv) i(vddenv)
set worst_step = 1000
set worst_envf_step = 1000
set worst_idle = 0
set worst_offset = 0
set worst_clamp = 0
set worst_fall = 0
set worst_rise = 0
set worst_cin = 0
foreach code 30 42 55
  let cm_now = $code/100
  set suffix = cm0$code
  alter vcmsrc dc = $&cm_now

  * idle operating point, power and bias pins
  alter voffset dc = 0
  op
  let idle = (v(env) - v(ref))*1e3
  let idle_$suffix = idle
  let idlef = (v(envf) - v(reff))*1e3
  let env_cm_v_$suffix = v(envf)
  let ib_env_v = v(ibenv)
  let power_env_uw = -i(vddenv)*v(vddenv)*1e6
  print idle_$suffix idlef env_cm_v_$suffix ib_env_v power_env_uw
  if abs(idle_$suffix) > abs($worst_idle)
    set worst_idle = $&idle
  end

  * 20 mV of differential dc
  alter voffset dc = 0.01
  op
  let offset_20mv = (v(envf) - v(reff))*1e3
  let offset_20mv_$suffix = offset_20mv
  print offset_20mv_$suffix
  if abs(offset_20mv_$suffix) > abs($worst_offset)
    set worst_offset = $&offset_20mv
  end
  alter voffset dc = 0

  * input capacitance per side at 200 khz
  ac lin 1 200k 200k
  let cin_ff = 1e15*imag((v(srcp) - v(vp))/1e6/v(vp))/(2*pi*200e3)
  let cin_ff_$suffix = cin_ff
  print cin_ff_$suffix
  if cin_ff_$suffix > $worst_cin
    set worst_cin = $&cin_ff
  end

  * 0.16 V peak from 50 us, settled step and rise time
  alter venstep dc = 1
  tran 50n 1m 0 100n
  let step = v(env) - v(ref)
  let stepf = v(envf) - v(reff)
  let t_rise = 1
  meas tran env_step avg step from=0.9m to=1m
  meas tran envf_step avg stepf from=0.9m to=1m
  meas tran t_rise when stepf=12m rise=1
  let env_step_mv = env_step*1e3
  let env_step_mv_$suffix = env_step_mv
  let envf_step_mv = envf_step*1e3
  let envf_step_mv_$suffix = envf_step_mv
  let rise_ms = (t_rise - 50u)*1e3
  let rise_ms_$suffix = rise_ms
  print env_step_mv_$suffix envf_step_mv_$suffix rise_ms_$suffix
  if env_step_mv_$suffix < $worst_step
    set worst_step = $&env_step_mv
  end
  if envf_step_mv_$suffix < $worst_envf_step
    set worst_envf_step = $&envf_step_mv
  end
  if rise_ms_$suffix > $worst_rise
    set worst_rise = $&rise_ms
  end
  alter venstep dc = 0

  * 2 ms clipping burst, clamp and fall time
  alter venclip dc = 1
  tran 50n 3m 0 100n
  let step = v(env) - v(ref)
  let stepf = v(envf) - v(reff)
  let t_fall = 1
  meas tran clamp avg step from=1.95m to=2.05m
  meas tran clampf avg stepf from=1.95m to=2.05m
  meas tran t_fall when stepf=5m td=2.05m fall=1
  let clamp_mv = clamp*1e3
  let clamp_mv_$suffix = clamp_mv
  let clampf_mv = clampf*1e3
  let clampf_mv_$suffix = clampf_mv
  let fall_ms = (t_fall - 2.05m)*1e3
  let fall_ms_$suffix = fall_ms
  print clamp_mv_$suffix clampf_mv_$suffix fall_ms_$suffix
  if clamp_mv_$suffix > $worst_clamp
    set worst_clamp = $&clamp_mv
  end
  if fall_ms_$suffix > $worst_fall
    set worst_fall = $&fall_ms
  end
  alter venclip dc = 0
end

* noise through both blocks at vcm 0.42 V
* The detector is square-law at idle, so .noise sees none of the input noise. The input
* noise is run as a seeded transient instead, with and without the 0.16 V carrier, and
* .noise gives the blocks' own noise.
alter vcmsrc dc = 0.42
alter vennoise dc = 1
alter venstep dc = 1
tran 50n 6m 0 100n
let stepf = v(envf) - v(reff)
meas tran noisy_mean avg stepf from=0.5m to=6m
meas tran noisy_rms rms stepf from=0.5m to=6m
let noise_mv = sqrt(noisy_rms^2 - noisy_mean^2)*1e3
let noisy_step_mv = noisy_mean*1e3
print noisy_step_mv noise_mv
alter venstep dc = 0
tran 50n 6m 0 100n
let stepf = v(envf) - v(reff)
meas tran idle_mean avg stepf from=0.5m to=6m
meas tran idle_rms rms stepf from=0.5m to=6m
let noise_idle_mv = sqrt(idle_rms^2 - idle_mean^2)*1e3
let noise_idle_mean_mv = idle_mean*1e3
alter vennoise dc = 0
print noise_idle_mean_mv noise_idle_mv
save all
noise v(envf, reff) vacin dec 20 10 1meg
let own_noise_mv = onoise_total*1e3
print own_noise_mv

let env_step_mv = $worst_step
let envf_step_mv = $worst_envf_step
let idle_mv = $worst_idle
let offset_20mv_mv = $worst_offset
let clamp_mv = $worst_clamp
let fall_ms = $worst_fall
let rise_ms = $worst_rise
let cin_ff = $worst_cin
print env_step_mv envf_step_mv idle_mv offset_20mv_mv clamp_mv fall_ms rise_ms cin_ff
print ib_env_v ib_lp_v power_env_uw power_lp_uw
.endc
.end
