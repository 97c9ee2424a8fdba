vga: VGA gain at 200 kHz at the gain code's setting, the edge of each stage, common mode from VDD
.include benches/fixture.spice
.include benches/chain.spice
.include circuits/receiver.spice
.csparam code={gain_code}

vdd vdd 0 dc {vdd} ac 0
vddh vddh 0 {vddh}
ibias vdd ibias {ibias_value}
cvpr vpr 0 {vpr_cap}
xfixture inp inn outp outn drive fixture
xgain gain0 gain1 gain_levels
vsig drive inn dc 0 ac 1
xdut inp inn outp outn vdd vddh 0 ibias vpr gain0 gain1 dout receiver coupling_sign={coupling_sign}
xload dout dout_load

.include benches/receiver/op.ctl

.control
ac dec 40 100 100meg
let re_vin = real(v(outp) - v(outn))
let im_vin = imag(v(outp) - v(outn))
let re_vout = real(v(xdut.xopen.vp) - v(xdut.xopen.vn))
let im_vout = imag(v(xdut.xopen.vp) - v(xdut.xopen.vn))
let gain_code = re_vin * 0 + code
wrdata vga.txt re_vin im_vin re_vout im_vout gain_code
let re_node0 = re_vin
let im_node0 = im_vin
let re_node1 = real(v(xdut.xopen.xvga.o1p) - v(xdut.xopen.xvga.o1n))
let im_node1 = imag(v(xdut.xopen.xvga.o1p) - v(xdut.xopen.xvga.o1n))
let re_node2 = real(v(xdut.xopen.xvga.o2p) - v(xdut.xopen.xvga.o2n))
let im_node2 = imag(v(xdut.xopen.xvga.o2p) - v(xdut.xopen.xvga.o2n))
let re_node3 = real(v(xdut.xopen.xvga.o3p) - v(xdut.xopen.xvga.o3n))
let im_node3 = imag(v(xdut.xopen.xvga.o3p) - v(xdut.xopen.xvga.o3n))
let re_node4 = real(v(xdut.xopen.xvga.o4p) - v(xdut.xopen.xvga.o4n))
let im_node4 = imag(v(xdut.xopen.xvga.o4p) - v(xdut.xopen.xvga.o4n))
wrdata stages.txt re_node0 im_node0 re_node1 im_node1 re_node2 im_node2 re_node3 im_node3 re_node4 im_node4

* common mode into and out of the VGA, from VDD
alter vsig acmag = 0
alter vdd acmag = 1
ac lin 3 100k 300k
let re_cin = real((v(outp) + v(outn)) / 2)
let im_cin = imag((v(outp) + v(outn)) / 2)
let re_cout = real((v(xdut.xopen.vp) + v(xdut.xopen.vn)) / 2)
let im_cout = imag((v(xdut.xopen.vp) + v(xdut.xopen.vn)) / 2)
wrdata common.txt re_cin im_cin re_cout im_cout
.endc
.end
