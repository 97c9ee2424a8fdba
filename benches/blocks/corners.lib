* corners for block benches run outside signoff
* usage: .lib benches/blocks/corners.lib tt

.lib tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=0.8 vddh=1.2
.endl tt

.lib slow_cold
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.temp 0
.param vdd=0.76 vddh=1.08
.endl slow_cold

.lib fast_hot
.lib cornerMOSlv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.temp 70
.param vdd=0.84 vddh=1.32
.endl fast_hot
