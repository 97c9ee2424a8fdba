vga_gain_slow_cold: the VGA alone at slow_cold and 48 dB, gain at 200 kHz, for the stand-in check of a fault
* The test copies circuits/ beside this deck, applies a fault's patch to the copy or not,
* and reads gain_db from the log.
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.temp 0
.param vdd=0.76
.include circuits/vga.spice
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
iib ib 0 25n
vgain0 gain0 0 {vdd}
vgain1 gain1 0 {vdd}
vrst rst 0 0
vmid mid 0 dc {vdd/2}
vsp inp mid dc 0 ac 0.5
vsn inn mid dc 0 ac -0.5
cpp inp 0 2p
cpn inn 0 2p
xvga inp inn vp vn gain0 gain1 rst ib vdd 0 vga
cwirep vp 0 10f
cwiren vn 0 10f

.control
* the VGA's hold timers end about 50 us after power-up, so the transient operating point runs
* past them, as in the receiver's benches
optran 0 1 1 500n 1.5m 0
ac lin 1 200k 200k
let gain_db = db(abs((v(vp) - v(vn)) / (v(inp) - v(inn))))
print gain_db
.endc
.end
