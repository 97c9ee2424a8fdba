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

* supplies at power-up
vdd vdd 0 pwl(0 0 1n 0 10u {vdd})
vddh vddh 0 pwl(0 0 1n 0 10u {vddh})
ibias vdd ibias pwl(0 0 1n 0 10u {ibias_value})

* bias and reset from the preamplifier's blocks
* The error amplifiers and the pseudo-resistor bias are not in this deck, so their three sinks
* draw from VDD. SENSE is joined to DRAIN as in the top cell.
xbias ibias vbn vbp vdd vdd vdd ivga ienv ilp icmp vref drain drain vdd vddh 0 bias_gen
xref vref vdd 0 vref_div
xpor rst rstb vdd vddh 0 por

* source one, the preamplifier's output: its noise, a burst of whole cycles and the final ramp
* The signal is not put into the PWL, whose 0.4 us lines would cut the carrier's amplitude by 2 %.
vburst_on burst_on preamp_noise dc 0 sin(0 {burst_amplitude} 200k {burst_start})
vburst_off burst_off burst_on dc 0 sin(0 {-burst_amplitude} 200k {burst_stop})
bramp source_one burst_off v = {ramp_peak} * max(0, 1 - abs(2 * (time - {ramp_start}) / {ramp_length} - 1))
+ * sin(2 * pi * 200k * time)

* both sources across the VGA input around mid-rail, with the preamplifier's 2 pF loads
bdrive_p outp 0 v = v(vdd) / 2 + v(vga_in) / 2
bdrive_n outn 0 v = v(vdd) / 2 - v(vga_in) / 2
cload_p outp 0 2p
cload_n outn 0 2p

* chain as in receiver_open, the output stage's loop closed
xgain gain0 gain1 gain_levels
xvga outp outn vp vn gain0 gain1 rst ivga vdd 0 divp divn divp divn vga_open
xenvelope vp vn env ref ienv vdd 0 envelope
xlowpass env ref envf reff 0 lowpass
xcomparator envf reff dout rst icmp vddh vdd 0 comparator
xload dout dout_load

* wire loads of the chain
xwire_vp vp 0 cparasitic c=10f
xwire_vn vn 0 cparasitic c=10f
xwire_envf envf 0 cparasitic c=5f
xwire_reff reff 0 cparasitic c=5f
xwire_dout dout 0 cparasitic c=10f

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
