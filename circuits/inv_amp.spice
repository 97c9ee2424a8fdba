* capacitive-feedback inverter amplifier, one channel

.subckt inv_amp in out fb nw gate_n gate_p vbn vbp vprn vprp rst rstb vdd vss

* core, ten nmos fingers on four replica units
* The replica drain is held at vref, so the count alone sets 2.5 uA.
xmn out gate_n vss vss sg13_lv_nmos w=30u l=1u ng=10
xmp out gate_p vdd nw sg13_lv_pmos w=40u l=1u ng=8

* capacitors, one 192 fF unit throughout
* Every capacitor is drawn from one unit, so Cf_n equals Cf_p and Cin is a whole count.
* Thirteen units against one, with the core's Cgd beside Cf, give a closed-loop ratio near 9.5.
* The top plate is the gate side, because the bottom plate carries most of the parasitics.
* input half, gate_n
xcinn1 gate_n in cap_cmim w=11.2u l=11.2u
xcinn2 gate_n in cap_cmim w=11.2u l=11.2u
xcinn3 gate_n in cap_cmim w=11.2u l=11.2u
xcinn4 gate_n in cap_cmim w=11.2u l=11.2u
xcinn5 gate_n in cap_cmim w=11.2u l=11.2u
xcinn6 gate_n in cap_cmim w=11.2u l=11.2u
xcinn7 gate_n in cap_cmim w=11.2u l=11.2u
xcinn8 gate_n in cap_cmim w=11.2u l=11.2u
xcinn9 gate_n in cap_cmim w=11.2u l=11.2u
xcinn10 gate_n in cap_cmim w=11.2u l=11.2u
xcinn11 gate_n in cap_cmim w=11.2u l=11.2u
xcinn12 gate_n in cap_cmim w=11.2u l=11.2u
xcinn13 gate_n in cap_cmim w=11.2u l=11.2u

* input half, gate_p
xcinp1 gate_p in cap_cmim w=11.2u l=11.2u
xcinp2 gate_p in cap_cmim w=11.2u l=11.2u
xcinp3 gate_p in cap_cmim w=11.2u l=11.2u
xcinp4 gate_p in cap_cmim w=11.2u l=11.2u
xcinp5 gate_p in cap_cmim w=11.2u l=11.2u
xcinp6 gate_p in cap_cmim w=11.2u l=11.2u
xcinp7 gate_p in cap_cmim w=11.2u l=11.2u
xcinp8 gate_p in cap_cmim w=11.2u l=11.2u
xcinp9 gate_p in cap_cmim w=11.2u l=11.2u
xcinp10 gate_p in cap_cmim w=11.2u l=11.2u
xcinp11 gate_p in cap_cmim w=11.2u l=11.2u
xcinp12 gate_p in cap_cmim w=11.2u l=11.2u
xcinp13 gate_p in cap_cmim w=11.2u l=11.2u

* feedback
* fb is joined to out at the top level and kept apart for the loop probe
xcfn gate_n fb cap_cmim w=11.2u l=11.2u
xcfp gate_p fb cap_cmim w=11.2u l=11.2u

* gate bias, both near 0.09 gohm: gate_p because of the pmos gate current, gate_n to
* follow a supply step
xprn vbn gate_n vprn vss pseudo_res w=0.3u l=3u
xprp vbp gate_p vprp vss pseudo_res w=0.3u l=3u

* reset switches, minimum width to keep injection and leakage small
xrstn gate_n rst vbn vss sg13_lv_nmos w=0.15u l=1u
xrstp gate_p rstb vbp vdd sg13_lv_pmos w=0.15u l=1u

.ends inv_amp
