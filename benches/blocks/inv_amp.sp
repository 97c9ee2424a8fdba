inv_amp block bench: well balance, gain, bandwidth, pseudo-resistors and noise
.lib benches/blocks/corners.lib tt
.include circuits/pseudo_res.spice
.include circuits/inv_amp.spice
.include circuits/bias_gen.spice

* supplies, and the biases from the design's own bias_gen
vdd vdd 0 {vdd}
vnw nw 0 {vdd-0.1}
vvddh vddh 0 {vddh}
vref ref 0 {vdd/2}
ibias vdd ibias 100n
xbias ibias vbn vbp vddh vddh ipr vdd vdd vdd vdd ref drain drain vdd vddh 0 bias_gen
xprbias vbn vbp ref vprn vprp vpr ipr vdd 0 pr_bias
vrst rst 0 0
vrstb rstb 0 {vdd}

* source through the transducer capacitance, pad, input pseudo-resistor, load
vin src 0 dc 0 ac 1
csrc src in 1n
cpad in 0 1p
xprin in ref vpr pseudo_res_in
xamp in out out nw gate_n gate_p vbn vbp vprn vprp rst rstb vdd 0 inv_amp
cload out 0 2p

.options pivtol=1e-18 reltol=1e-5
.control
* well voltage for out at mid-rail
dc vnw 0.4 1.2 0.005
meas dc nw_bal_v when v(out)=v(ref)
alter vnw dc = $&nw_bal_v
op
let nw_lo = v(vdd) - 0.3
let nw_hi = v(vddh) - 0.15
let i_core_ua = 1e6*@n.xamp.xmn.nsg13_lv_nmos[ids]
let out_err_mv = 1e3*(v(out) - v(vdd)/2)
let gate_n_err_mv = 1e3*(v(gate_n) - v(vbn))
let gate_p_err_mv = 1e3*(v(gate_p) - v(vbp))
let r_prn_gohm = 1e-9*(1/@n.xamp.xprn.xm1.nsg13_lv_nmos[gds] + 1/@n.xamp.xprn.xm2.nsg13_lv_nmos[gds])
let r_prp_gohm = 1e-9*(1/@n.xamp.xprp.xm1.nsg13_lv_nmos[gds] + 1/@n.xamp.xprp.xm2.nsg13_lv_nmos[gds])
let r_prin_gohm = 1e-9*(1/@n.xprin.xm1.nsg13_lv_pmos[gds] + 1/@n.xprin.xm2.nsg13_lv_pmos[gds])
print nw_lo nw_hi i_core_ua out_err_mv gate_n_err_mv gate_p_err_mv r_prn_gohm r_prp_gohm r_prin_gohm
print v(drain) v(vbn) v(vbp) v(gate_n) v(gate_p) v(vprn) v(vprp)

ac dec 50 1k 10meg
let h = abs(v(out)/v(in))
meas ac gain_200k find h at=200k
let gain_db = db(gain_200k)
let h3 = gain_200k/sqrt(2)
meas ac f_upper when h=h3 fall=last
let f_upper_khz = f_upper/1e3
print gain_db f_upper_khz

* input-referred noise from in, on one grid with the gain
ac lin 201 175k 225k
let hin = abs(v(out)/v(in))
noise v(out) vin lin 201 175k 225k
setplot previous
let vn_density = onoise_spectrum/ac2.hin
let vn_in_uv = 1e6*sqrt(integ(vn_density^2)[200])
print vn_in_uv
.endc
.end
