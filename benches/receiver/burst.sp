burst: DOUT on a 200 kHz burst at the pins, at the gain code's setting
.include benches/fixture.spice
.include benches/chain.spice
.include circuits/receiver.spice
.param pin_amplitude=70u burst_start=100u burst_length=2m tail=1.5m
.include benches/receiver/burst.ctl
.end
