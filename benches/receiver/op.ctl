* operating point of the receiver, written to chain_op.txt for the post script
.control
* Where gmin stepping fails, the operating point comes from 1.5 ms after power-up, past the
* reset's release (0.43 to 0.8 ms), and not from the default 10 us that ends inside the reset.
* Steps of 1 us stopped with timestep too small at slow_cold once the first VGA stage ran six
* times a stage's current, and steps of 500 ns pass in about two minutes.
optran 0 1 1 500n 1.5m 0
set wr_vecnames
set wr_singlescale
op
let vdd_v = v(vdd)
let outp = v(outp)
let outn = v(outn)
let vp = v(xdut.xopen.vp)
let vn = v(xdut.xopen.vn)
let rst = v(xdut.xopen.rst)
let dout_v = v(dout)
wrdata chain_op.txt vdd_v outp outn vp vn rst dout_v
.endc
