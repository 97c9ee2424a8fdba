threshold: envelope step that sets and clears DOUT, the detector, filter and comparator alone
.include circuits/envelope.spice
.include circuits/lowpass.spice
.include circuits/comparator.spice
.param vga_common=0.42 vga_resistance=1meg peak=0.3 ramp_start=0.4m ramp_length=3m
.csparam ramp_from={ramp_start}
.csparam stop_at={ramp_start + ramp_length}

* the chain's supplies, its three unit sinks and a released reset
vdd vdd 0 {vdd}
isink_envelope ienv 0 25n
isink_comparator icmp 0 25n
vrst rst 0 0

* the VGA output: a 200 kHz sine whose amplitude rises from zero to its peak and falls back,
* through the output resistance of the last stage
bramp amplitude 0 v = {peak} * max(0, 1 - abs(2 * (time - {ramp_start}) / {ramp_length} - 1))
bdrive_p drive_p 0 v = {vga_common} + v(amplitude) / 2 * sin(2 * pi * 200k * time)
bdrive_n drive_n 0 v = {vga_common} - v(amplitude) / 2 * sin(2 * pi * 200k * time)
rsource_p drive_p vp {vga_resistance}
rsource_n drive_n vn {vga_resistance}
cwire_p vp 0 10f
cwire_n vn 0 10f

xenvelope vp vn env ref ienv vdd 0 envelope
xlowpass env ref envf reff 0 lowpass
vddh vddh 0 {vddh}
xcomparator envf reff dout rst icmp vddh vdd 0 comparator
cload dout 0 20f

.control
set wr_vecnames
set wr_singlescale
save v(vdd) v(dout) v(envf) v(reff)
tran 250n $&stop_at 0 250n
let vdd_v = v(vdd)
let dout = v(dout)
let difference = v(envf) - v(reff)
let ramp_start = vdd_v * 0 + ramp_from
wrdata threshold.txt vdd_v dout difference ramp_start
.endc
.end
