servo_loop: replica drain servo, broken between the replica drain and the servo input
.include benches/fixture.spice
.param vac=0 iac=0

* probes: zero-volt source from the replica drain, current into the servo input
.subckt loop_dut INP INN OUTP OUTN VDD VDDH VSS IBIAS VPR
xopen INP INN OUTP OUTN OUTP OUTN NWP NWN NWP NWN DRAIN SENSE VDD VDDH VSS IBIAS VPR RST IVGA IENV ILP ICMP GNP GPP GNN GPN preamp_open
vprobe DRAIN SENSE dc 0 ac {vac}
iprobe 0 SENSE dc 0 ac {iac}
.ends loop_dut

xsupplies vdd vddh ibias vpr supplies
xfixture inp inn outp outn drive fixture
vsig drive inn dc 0
xdut inp inn outp outn vdd vddh 0 ibias vpr loop_dut

.include benches/op.ctl

.control
alterparam vac = 1
reset
ac dec 40 1k 1g
let vv = v(xdut.sense)
alterparam vac = 0
alterparam iac = 1
reset
ac dec 40 1k 1g
let ii = i(v.xdut.vprobe)
let re_vv_servo = real(ac1.vv)
let im_vv_servo = imag(ac1.vv)
let re_ii_servo = real(ii)
let im_ii_servo = imag(ii)
wrdata loop.txt re_vv_servo im_vv_servo re_ii_servo im_ii_servo
.endc
.end
