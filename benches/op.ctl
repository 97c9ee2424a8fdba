* operating point of the preamplifier, written to op.txt for the post script
* Device currents come from show and the expanded listing, because an extracted netlist
* renumbers its devices and only its nets keep their names.
.control
set wr_vecnames
set wr_singlescale
set altshow
op
let vdd_v = v(vdd)
let vddh_v = v(vddh)
let vbn = v(xdut.xopen.vbn)
let vbp = v(xdut.xopen.vbp)
let gn_p = v(xdut.gnp)
let gp_p = v(xdut.gpp)
let gn_n = v(xdut.gnn)
let gp_n = v(xdut.gpn)
let nw_p = v(xdut.nwp)
let nw_n = v(xdut.nwn)
let drain = v(xdut.drain)
let vref = v(xdut.xopen.vref)
let inp_v = v(inp)
let inn_v = v(inn)
let vpr_v = v(vpr)
wrdata op.txt vdd_v vddh_v vbn vbp gn_p gp_p gn_n gp_n nw_p nw_n drain vref inp_v inn_v vpr_v
show n : ids > devices.txt
listing > listing.txt
.endc
