detect_chain: the chain from the VGA input in seeded noise, biased by the IP's own blocks
.include benches/fixture.spice
.include benches/chain.spice
.include circuits/vga_open.spice
.include circuits/envelope.spice
.include circuits/lowpass.spice
.include circuits/comparator.spice
.include circuits/bias_gen.spice
.include circuits/vref_div.spice
.include circuits/por.spice

* timeline, signal sizes and both noise sources (bpreamp, bvga), written by preamp/detection.py
* into the run folder
.include detect_sources.spice

.include benches/receiver/chain_bias.spice

* source one, the preamplifier's output: its noise, a burst of whole cycles and the final ramp
* The signal is not put into the PWL, whose 0.4 us lines would cut the carrier's amplitude by 2 %.
vburst_on burst_on preamp_noise dc 0 sin(0 {burst_amplitude} 200k {burst_start})
vburst_off burst_off burst_on dc 0 sin(0 {-burst_amplitude} 200k {burst_stop})
bramp source_one burst_off v = {ramp_peak} * max(0, 1 - abs(2 * (time - {ramp_start}) / {ramp_length} - 1))
+ * sin(2 * pi * 200k * time)

.include benches/receiver/chain_in_noise.spice

.csparam stop_at={stop_time}
.csparam step_limit={max_step}

.control
set wr_vecnames
set wr_singlescale
save v(vdd) v(rst) v(dout) v(envf) v(reff) v(vp) v(vn) v(xenvelope.gatep) v(xenvelope.gaten)
tran $&step_limit $&stop_at 0 $&step_limit uic
let vdd_v = v(vdd)
let rst = v(rst)
let dout = v(dout)
let difference = v(envf) - v(reff)
let vdet = v(vp) - v(vn)
let vgate = v(xenvelope.gatep) - v(xenvelope.gaten)
wrdata detect.txt vdd_v rst dout difference vdet vgate
.endc
.end
