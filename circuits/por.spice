.subckt por RST RSTB VDD VDDH VSS

* hold the timing node at vdd while vddh is missing
* The gate sits on vddh, at least 0.24 v above vdd once it is up, so the pmos is then off.
xhold timing VDDH VDD VDD sg13_lv_pmos w=0.3u l=1u

* timing capacitor from vdd, about 13 pf
* The node rises with vdd and decays to vss, so the released state leaves the resistor at
* 0 v, and the operating point has no reset edge for gmin stepping to cross.
xtimingcap VDD timing cap_cmim w=93u l=93u

* timing resistor to vss, about 57 mohm
xtiming1 timing timing1 VSS rhigh w=0.5u l=136u b=9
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
xtiming13 timing12 VSS VSS rhigh w=0.5u l=136u b=9

* input inverter, stacked so that it draws little while the timing node crosses
xinputp1 upper timing VDD VDD sg13_lv_pmos w=0.5u l=2u
xinputp2 sharp timing upper VDD sg13_lv_pmos w=0.5u l=2u
xinputn2 sharp timing lower VSS sg13_lv_nmos w=1u l=0.13u
xinputn1 lower timing VSS VSS sg13_lv_nmos w=1u l=0.13u

* output buffers
xbufferp1 RST sharp VDD VDD sg13_lv_pmos w=0.5u l=1u
xbuffern1 RST sharp VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xbufferp2 RSTB RST VDD VDD sg13_lv_pmos w=1u l=1u
xbuffern2 RSTB RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* slow the reset edges to about 100 ns, which keeps the switch charge injection small and
* the release smooth enough for the transient solver
xslowrst RST VSS cap_cmim w=10u l=10u
xslowrstb RSTB VSS cap_cmim w=10u l=10u

.ends por
