vga_loop: load-divider loop of the VGA's output stage at 48 dB, broken at both load gates, in phase and in antiphase
.include benches/fixture.spice
.include benches/chain.spice
.include circuits/receiver.spice
.param vac=0 iac=0 sense=1

* probes: zero-volt source from the divider tap, current into the load gate
.subckt loop_dut INP INN OUTP OUTN VDD VDDH VSS IBIAS VPR GAIN0 GAIN1 DOUT
xopen INP INN OUTP OUTN VDD VDDH VSS IBIAS VPR GAIN0 GAIN1 DOUT DIVP DIVN LOADP LOADN receiver_open
+ coupling_sign={coupling_sign}
vprobe_p DIVP LOADP dc 0 ac {vac}
iprobe_p 0 LOADP dc 0 ac {iac}
vprobe_n DIVN LOADN dc 0 ac {vac * sense}
iprobe_n 0 LOADN dc 0 ac {iac * sense}
.ends loop_dut

xsupplies vdd vddh ibias vpr supplies
xfixture inp inn outp outn drive fixture
xgain gain0 gain1 gain_levels
vsig drive inn dc 0
xdut inp inn outp outn vdd vddh 0 ibias vpr gain0 gain1 dout loop_dut
xload dout dout_load

.include benches/receiver/op.ctl

.control
alterparam vac = 1
reset
ac dec 40 10 1g
let vv = v(xdut.loadp)
alterparam vac = 0
alterparam iac = 1
reset
ac dec 40 10 1g
let ii = i(v.xdut.vprobe_p)
alterparam sense = -1
alterparam iac = 0
alterparam vac = 1
reset
ac dec 40 10 1g
let vv = v(xdut.loadp)
alterparam vac = 0
alterparam iac = 1
reset
ac dec 40 10 1g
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
