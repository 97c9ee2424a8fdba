* operating point of the preamplifier, written to op.txt for the post script
.control
set wr_vecnames
set wr_singlescale
op
let vdd_v = v(vdd)
let vddh_v = v(vddh)
let vbn = v(xdut.xopen.vbn)
let vbp = v(xdut.xopen.vbp)
let gn_p = v(xdut.xopen.xamp_p.gate_n)
let gp_p = v(xdut.xopen.xamp_p.gate_p)
let gn_n = v(xdut.xopen.xamp_n.gate_n)
let gp_n = v(xdut.xopen.xamp_n.gate_p)
let nw_p = v(xdut.nwp)
let nw_n = v(xdut.nwn)
let icore_p = @n.xdut.xopen.xamp_p.xmn.nsg13_lv_nmos[ids]
let icore_n = @n.xdut.xopen.xamp_n.xmn.nsg13_lv_nmos[ids]
wrdata op.txt vdd_v vddh_v vbn vbp gn_p gp_p gn_n gp_n nw_p nw_n icore_p icore_n
.endc
