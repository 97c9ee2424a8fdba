lowpass block bench: corner, step response, output common mode and noise
.lib benches/blocks/corners.lib tt
.include circuits/lowpass.spice
.options method=gear reltol=1e-4 sparse


* ENV and REF at the detector's idle level, through the 1.4 mohm of its diode loads
* step is the excursion of ENV above REF, 40 mV at the clamp from 50 us to 1.05 ms
vlevel level 0 0.18
vdiff diff 0 dc 0 ac 1 pwl(0 0 50u 0 50.1u 40m 1.05m 40m 1.0501m 0)
benv envsrc 0 v = v(level) + v(diff)/2
bref refsrc 0 v = v(level) - v(diff)/2
rsrcenv envsrc env 1.4meg
rsrcref refsrc ref 1.4meg
xlp env ref envf reff 0 lowpass

* wire loads and the comparator's inputs
cwireenv env 0 5f
cwireref ref 0 5f
ccompenvf envf 0 50f
ccompreff reff 0 50f

.control
save v(envf) v(reff) v(diff)
op
let envf_cm_v = v(envf)
print envf_cm_v

* corner of ENVF - REFF
ac dec 50 10 1meg
let h = abs(v(envf) - v(reff))/abs(v(diff))
let h3 = h[0]/sqrt(2)
meas ac f_corner when h=h3
let corner_khz = f_corner/1e3
print corner_khz

* 40 mV step, rise to 12 mV and fall below 5 mV
tran 0.2u 2m 0 1u
let out = v(envf) - v(reff)
meas tran t_rise when out=12m rise=1
meas tran t_fall when out=5m fall=1
let rise_ms = (t_rise - 50u)*1e3
let fall_ms = (t_fall - 1.05m)*1e3
print rise_ms fall_ms

* the filter's own noise
save all
noise v(envf, reff) vdiff dec 20 10 1meg
let own_noise_mv = onoise_total*1e3
print own_noise_mv
.endc
.end
