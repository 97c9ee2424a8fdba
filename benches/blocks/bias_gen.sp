bias_gen block bench
.lib benches/blocks/corners.lib tt
.include circuits/bias_gen.spice

vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
vref vref 0 {vdd/2}
ibias vdd ibias 100n
viea1 iea1 0 0.6
viea2 iea2 0 0.6
vipr ipr 0 0.6

* servo input joined to the replica drain, as at the top level
xbias ibias vbn vbp iea1 iea2 ipr ivga ienv ilp icmp vref drain drain vdd vddh 0 bias_gen

.control
op
let drain_v = v(drain)
let drain_err_mv = (v(drain) - v(vref))*1e3
let vbn_v = v(vbn)
let vbp_v = v(vbp)
let i_nrep_na = (@n.xbias.xnrep1.nsg13_lv_nmos[ids] + @n.xbias.xnrep2.nsg13_lv_nmos[ids] + @n.xbias.xnrep3.nsg13_lv_nmos[ids] + @n.xbias.xnrep4.nsg13_lv_nmos[ids])*1e9
let i_prep_na = (@n.xbias.xprep1.nsg13_lv_pmos[ids] + @n.xbias.xprep2.nsg13_lv_pmos[ids] + @n.xbias.xprep3.nsg13_lv_pmos[ids] + @n.xbias.xprep4.nsg13_lv_pmos[ids])*1e9
let i_pcopy_na = (@n.xbias.xpcopy1.nsg13_lv_pmos[ids] + @n.xbias.xpcopy2.nsg13_lv_pmos[ids] + @n.xbias.xpcopy3.nsg13_lv_pmos[ids] + @n.xbias.xpcopy4.nsg13_lv_pmos[ids])*1e9
let i_iea1_na = -i(viea1)*1e9
let i_iea2_na = -i(viea2)*1e9
let i_ipr_na = -i(vipr)*1e9
let i_vdd_ua = -i(vdd)*1e6
let i_vddh_na = -i(vddh)*1e9
let v_high = v(vddh) - 0.3
print drain_v drain_err_mv vbn_v vbp_v i_nrep_na i_prep_na i_pcopy_na
print i_iea1_na i_iea2_na i_ipr_na i_vdd_ua i_vddh_na

* iea1 near the top of its range
alter viea1 dc=$&v_high
op
let i_iea1_high_na = -i(viea1)*1e9
print i_iea1_high_na
.endc
.end
