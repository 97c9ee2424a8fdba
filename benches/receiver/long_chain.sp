long_chain: the chain from the VGA input in seeded noise for tens of milliseconds, outside CI
.include benches/fixture.spice
.include benches/chain.spice
.include circuits/vga_open.spice
.include circuits/envelope.spice
.include circuits/lowpass.spice
.include circuits/comparator.spice
.include circuits/bias_gen.spice
.include circuits/vref_div.spice
.include circuits/por.spice

* the run's length, both noise sources (bpreamp, bvga) and the signal between them (one pair of
* sine sources a burst, whole cycles each), written by preamp/long_runs.py into the run folder
.include long_sources.spice

.include benches/receiver/chain_bias.spice
.include benches/receiver/chain_in_noise.spice

.csparam stop_at={stop_time}
.csparam step_limit={max_step}

.control
set wr_vecnames
set wr_singlescale
save v(vdd) v(rst) v(dout) v(envf) v(reff)
tran $&step_limit $&stop_at 0 $&step_limit uic
let vdd_v = v(vdd)
let rst = v(rst)
let dout = v(dout)
let difference = v(envf) - v(reff)
wrdata long.txt vdd_v rst dout difference
.endc
.end
