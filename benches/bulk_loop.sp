bulk_loop: both wells broken together, in phase and in antiphase
.include benches/fixture.spice
.param vac=0 iac=0 sense=1

* probes: zero-volt source from the error amplifier side, current into the core well
.subckt loop_dut INP INN OUTP OUTN VDD VDDH VSS IBIAS VPR
xopen INP INN OUTP OUTN OUTP OUTN NWP NWN NWEP NWEN DRAIN DRAIN VDD VDDH VSS IBIAS VPR RST IVGA IENV ILP ICMP GNP GPP GNN GPN preamp_open
vprobe_p NWEP NWP dc 0 ac {vac}
iprobe_p 0 NWP dc 0 ac {iac}
vprobe_n NWEN NWN dc 0 ac {vac * sense}
iprobe_n 0 NWN dc 0 ac {iac * sense}
.ends loop_dut

xsupplies vdd vddh ibias vpr supplies
xfixture inp inn outp outn drive fixture
vsig drive inn dc 0
xdut inp inn outp outn vdd vddh 0 ibias vpr loop_dut

.include benches/op.ctl

.control
alterparam vac = 1
reset
ac dec 40 1m 10meg
let vv = v(xdut.nwp)
alterparam vac = 0
alterparam iac = 1
reset
ac dec 40 1m 10meg
let ii = i(v.xdut.vprobe_p)
alterparam sense = -1
alterparam iac = 0
alterparam vac = 1
reset
ac dec 40 1m 10meg
let vv = v(xdut.nwp)
alterparam vac = 0
alterparam iac = 1
reset
ac dec 40 1m 10meg
let ii = i(v.xdut.vprobe_p)
let re_vv_common = real(ac1.vv)
let im_vv_common = imag(ac1.vv)
let re_ii_common = real(ac2.ii)
let im_ii_common = imag(ac2.ii)
let re_vv_differential = real(ac3.vv)
let im_vv_differential = imag(ac3.vv)
let re_ii_differential = real(ii)
let im_ii_differential = imag(ii)
wrdata loop.txt re_vv_common im_vv_common re_ii_common im_ii_common re_vv_differential im_vv_differential re_ii_differential im_ii_differential
.endc
.end
