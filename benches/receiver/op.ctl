* operating point of the receiver, written to chain_op.txt for the post script
.control
set wr_vecnames
set wr_singlescale
op
let vdd_v = v(vdd)
let outp = v(outp)
let outn = v(outn)
let vp = v(xdut.vp)
let vn = v(xdut.vn)
let rst = v(xdut.rst)
let dout_v = v(dout)
wrdata chain_op.txt vdd_v outp outn vp vn rst dout_v
.endc
