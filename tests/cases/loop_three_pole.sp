three-pole loop with a known loop gain for the double-injection probe
* T(s) = 5 * 10k / (10k + 1k + 1) / (1 + s/w1)^3 with w1 = 2 pi 10 kHz
.param gmain=1m rload=10k cpole=1.5915494e-9 vac=1 iac=0

gstage1 a 0 in 0 {gmain}
r1 a 0 {rload}
c1 a 0 {cpole}
e2 b2 0 a 0 1
r2 b2 b 1k
c2 b 0 {cpole*10}
e3 c2 0 b 0 1
r3 c2 c 1k
c3 c 0 {cpole*10}
e4 source 0 c 0 0.5
rout source drive 1k

vprobe drive load dc 0 ac {vac}
iprobe 0 load dc 0 ac {iac}
rin load in 1
rinput in 0 10k

.control
set wr_vecnames
set wr_singlescale
ac dec 40 100 10meg
let re_vv = real(v(load))
let im_vv = imag(v(load))
alterparam vac=0
alterparam iac=1
reset
ac dec 40 100 10meg
let re_ii = real(i(vprobe))
let im_ii = imag(i(vprobe))
let re_vv = ac1.re_vv
let im_vv = ac1.im_vv
wrdata loop.txt re_vv im_vv re_ii im_ii
.endc
.end
