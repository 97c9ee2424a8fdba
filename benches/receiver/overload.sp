overload: DOUT and the preamplifier outputs after a strong burst, 10 mV at 12 dB or 100 mV at 48 dB
.include benches/fixture.spice
.include benches/chain.spice
.include circuits/receiver.spice
.param pin_amplitude={gain_code > 1.5 ? 100m : 10m} burst_start=100u burst_length=2m tail=2.1m
.include benches/receiver/burst.ctl
.end
