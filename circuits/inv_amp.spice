* capacitive-feedback inverter amplifier, one channel

.subckt inv_amp in out fb nw vbn vbp vprn vprp rst rstb vdd vss

* core, 3 um nmos fingers as in its replica
* Eight replica units carry 2 ua, not 2.5 ua, because the core runs at vds = vdd/2 and the
* diode replica near 0.2 v, which at l = 1 um is worth about 25 % more current.
xmn out gate_n vss vss sg13_lv_nmos w=24u l=1u ng=8
xmp out gate_p vdd nw sg13_lv_pmos w=40u l=1u ng=8

* input halves, 2.5 pf each
xcinn in gate_n cap_cmim w=40.8u l=40.8u
xcinp in gate_p cap_cmim w=40.8u l=40.8u

* feedback, cin/12.5 less the core cgd (9.9 ff nmos, 15.6 ff pmos)
* fb is joined to out at the top level and kept apart for the loop probe
* The core's open-loop gain is only about 50 (nmos gds at l = 1 um), so a drawn ratio of
* 12.5 is needed for a closed-loop gain near 9.5.
xcfn fb gate_n cap_cmim w=11.2u l=11.2u
xcfp fb gate_p cap_cmim w=11.04u l=11.04u

* gate bias, both near 0.09 gohm: gate_p because of the pmos gate current, gate_n to
* follow a supply step
xprn vbn gate_n vprn vss pseudo_res w=0.3u l=3u
xprp vbp gate_p vprp vss pseudo_res w=0.3u l=3u

* reset switches, minimum width to keep injection and leakage small
xrstn gate_n rst vbn vss sg13_lv_nmos w=0.15u l=1u
xrstp gate_p rstb vbp vdd sg13_lv_pmos w=0.15u l=1u

.ends inv_amp
