.subckt por RST RSTB VDD VDDH VSS

* vddh detector
* an inverter on vdd with vddh as input, so clear is high only while vddh is
* missing, and it draws no current once vddh sits above vdd
xdetectp clear VDDH VDD VDD sg13_lv_pmos w=0.3u l=1u
xdetectn clear VDDH VSS VSS sg13_lv_nmos w=0.3u l=0.5u   ; small gate, it tunnels at vddh

* clear the timing node while vddh is missing
* short nmos devices here and wherever an nmos sits off across vdd, because
* the halo raises their threshold and an lv nmos of 1 um length leaks a few
* na at ff and 70 c
xclear1 timing clear stack VSS sg13_lv_nmos w=0.3u l=0.13u
xclear2 stack clear VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* timing resistor, about 57 mohm
xtiming1 VDD timing1 VSS rhigh w=0.5u l=136u b=9
xtiming2 timing1 timing2 VSS rhigh w=0.5u l=136u b=9
xtiming3 timing2 timing3 VSS rhigh w=0.5u l=136u b=9
xtiming4 timing3 timing4 VSS rhigh w=0.5u l=136u b=9
xtiming5 timing4 timing5 VSS rhigh w=0.5u l=136u b=9
xtiming6 timing5 timing6 VSS rhigh w=0.5u l=136u b=9
xtiming7 timing6 timing7 VSS rhigh w=0.5u l=136u b=9
xtiming8 timing7 timing8 VSS rhigh w=0.5u l=136u b=9
xtiming9 timing8 timing9 VSS rhigh w=0.5u l=136u b=9
xtiming10 timing9 timing10 VSS rhigh w=0.5u l=136u b=9
xtiming11 timing10 timing11 VSS rhigh w=0.5u l=136u b=9
xtiming12 timing11 timing12 VSS rhigh w=0.5u l=136u b=9
xtiming13 timing12 timing VSS rhigh w=0.5u l=136u b=9

* timing capacitor, about 13 pf
xtimingcap timing VSS cap_cmim w=93u l=93u

* discharge into vdd when it drops
xdischarge VDD VDD timing VDD sg13_lv_pmos w=1u l=1u

* input inverter, stacked so that it draws little while the timing node crosses
* A latching schmitt trigger gave the operating point a fold that ngspice's gmin and source
* stepping could not pass at slow_cold, so the edge is sharpened by a kick capacitor instead.
xschmittp1 upper timing VDD VDD sg13_lv_pmos w=2u l=1u
xschmittp2 sharp timing upper VDD sg13_lv_pmos w=2u l=1u
xschmittn2 sharp timing lower VSS sg13_lv_nmos w=0.3u l=4u
xschmittn1 lower timing VSS VSS sg13_lv_nmos w=0.3u l=4u

* kick: rstb rises as the timing node crosses and lifts it by about 40 mV
xkick RSTB timing cap_cmim w=20u l=20u

* output buffers
xbufferp1 RSTB sharp VDD VDD sg13_lv_pmos w=0.5u l=1u
xbuffern1 RSTB sharp VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xbufferp2 RST RSTB VDD VDD sg13_lv_pmos w=1u l=1u
xbuffern2 RST RSTB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

.ends por
