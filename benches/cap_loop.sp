cap_loop: capacitive feedback loop of each channel, broken between core output and feedback capacitors
.include benches/fixture.spice
.param vac_p=0 iac_p=0 vac_n=0 iac_n=0

* probes: zero-volt source from the core output, current into the feedback side
.subckt loop_dut INP INN OUTP OUTN VDD VDDH VSS IBIAS VPR
xopen INP INN OUTP OUTN FBP FBN NWP NWN NWP NWN DRAIN DRAIN VDD VDDH VSS IBIAS VPR RST IVGA IENV ILP ICMP GNP GPP GNN GPN preamp_open
vprobe_p OUTP FBP dc 0 ac {vac_p}
iprobe_p 0 FBP dc 0 ac {iac_p}
vprobe_n OUTN FBN dc 0 ac {vac_n}
iprobe_n 0 FBN dc 0 ac {iac_n}
.ends loop_dut

xsupplies vdd vddh ibias vpr supplies
xfixture inp inn outp outn drive fixture
vsig drive inn dc 0
xdut inp inn outp outn vdd vddh 0 ibias vpr loop_dut

.include benches/op.ctl

.control
alterparam vac_p = 1
reset
ac dec 40 1k 1g
let vv_p = v(xdut.fbp)
alterparam vac_p = 0
alterparam iac_p = 1
reset
ac dec 40 1k 1g
let ii_p = i(v.xdut.vprobe_p)
alterparam iac_p = 0
alterparam vac_n = 1
reset
ac dec 40 1k 1g
let vv_n = v(xdut.fbn)
alterparam vac_n = 0
alterparam iac_n = 1
reset
ac dec 40 1k 1g
let ii_n = i(v.xdut.vprobe_n)
let re_vv_p = real(ac1.vv_p)
let im_vv_p = imag(ac1.vv_p)
let re_ii_p = real(ac2.ii_p)
let im_ii_p = imag(ac2.ii_p)
let re_vv_n = real(ac3.vv_n)
let im_vv_n = imag(ac3.vv_n)
let re_ii_n = real(ii_n)
let im_ii_n = imag(ii_n)
wrdata loop.txt re_vv_p im_vv_p re_ii_p im_ii_p re_vv_n im_vv_n re_ii_n im_ii_n
.endc
.end
