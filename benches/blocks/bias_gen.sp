bias_gen block bench
.lib benches/blocks/corners.lib tt
.include circuits/bias_gen.spice

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vreference reference 0 {vdd}
ibias reference ibias 25n
viea1 iea1 0 0.6
viea2 iea2 0 0.6
vipr ipr 0 0.6

xbias ibias vbn vbp iea1 iea2 ipr vdd vddh 0 bias_gen

.control
op
let vbn_v = v(vbn)
let vbp_v = v(vbp)
let i_nrep_na = @n.xbias.xnrep.nsg13_lv_nmos[ids]*1e9
let i_prep_na = @n.xbias.xprep.nsg13_lv_pmos[ids]*1e9
let i_iea1_na = -i(viea1)*1e9
let i_ipr_na = -i(vipr)*1e9
let i_vdd_ua = -i(vdd)*1e6
let i_vddh_na = -i(vddh)*1e9
let v_high = v(vddh) - 0.3
print vbn_v vbp_v i_nrep_na i_prep_na i_iea1_na i_ipr_na i_vdd_ua i_vddh_na

* iea1 near the top of its range
alter viea1 dc=$&v_high
op
let i_iea1_high_na = -i(viea1)*1e9
print i_iea1_high_na
.endc
.end
