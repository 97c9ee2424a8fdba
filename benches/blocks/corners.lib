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

* crossings, run by make crossings
.lib ss_hot
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.temp 70
.param vdd=0.76 vddh=1.08
.endl ss_hot

.lib ff_hot_low
.lib cornerMOSlv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.temp 70
.param vdd=0.76 vddh=1.32
.endl ff_hot_low

.lib tt_cold_narrow
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 0
.param vdd=0.84 vddh=1.08
.endl tt_cold_narrow

.lib tt_hot_narrow
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 70
.param vdd=0.84 vddh=1.08
.endl tt_hot_narrow

.lib ss_bcs
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.temp 0
.param vdd=0.76 vddh=1.08
.endl ss_bcs

.lib ff_wcs
.lib cornerMOSlv.lib mos_ff
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.temp 70
.param vdd=0.84 vddh=1.32
.endl ff_wcs
