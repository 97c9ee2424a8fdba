* envelope detector with its idle replica

.subckt envelope VP VN ENV REF IB VDD VSS

* One pmos unit (w=4u l=6u, 24 um2) throughout, 12.5 na each at idle. Every input unit
* sits below its own limiter of three units, and the reference diode pair below six, so
* the detector, the replica and the reference all run at the same limiter drop.

* reference diode on the IB sink
xreflim1 reftop IB VDD VDD sg13_lv_pmos w=4u l=6u
xreflim2 reftop IB VDD VDD sg13_lv_pmos w=4u l=6u
xreflim3 reftop IB VDD VDD sg13_lv_pmos w=4u l=6u
xreflim4 reftop IB VDD VDD sg13_lv_pmos w=4u l=6u
xreflim5 reftop IB VDD VDD sg13_lv_pmos w=4u l=6u
xreflim6 reftop IB VDD VDD sg13_lv_pmos w=4u l=6u
xrefdiode1 IB IB reftop VDD sg13_lv_pmos w=4u l=6u
xrefdiode2 IB IB reftop VDD sg13_lv_pmos w=4u l=6u

* input coupling, 0.49 pF against about 0.1 pF on the gate
* The coupling removes the input common mode and any dc offset of VP - VN.
* The top plate is the gate side, because the bottom plate carries most of the parasitics.
xcouplep gatep VP cap_cmim w=18u l=18u
xcouplen gaten VN cap_cmim w=18u l=18u

* gate bias, about 7 mohm from IB for a high-pass corner near 40 khz
* The pmos resistors take their gate from a replica at one sixth of a unit (3 to 5 na),
* so their conductance at zero bias tracks that current over ut. They conduct freely
* above IB and only at the replica current below it, so each gate is pulled toward its
* positive peak. That shift about doubles the step, and after an overload the gates
* recover at that current into 0.6 pF, within about 70 us. An rhigh resistor of the
* same value put 0.1 pF on each gate.
xgatebiasp gatep biasgate IB IB sg13_lv_pmos w=3u l=3u
xgatebiasn gaten biasgate IB IB sg13_lv_pmos w=3u l=3u
xbiasrep biasgate biasgate IB IB sg13_lv_pmos w=3u l=3u

* replica current, one unit divided by six
xsinkfeed sinkgate IB VDD VDD sg13_lv_pmos w=4u l=6u
xsinkdiode1 sinkgate sinkgate VSS VSS sg13_lv_nmos w=1u l=8u
xsinkdiode2 sinkgate sinkgate VSS VSS sg13_lv_nmos w=1u l=8u
xsinkdiode3 sinkgate sinkgate VSS VSS sg13_lv_nmos w=1u l=8u
xsinkdiode4 sinkgate sinkgate VSS VSS sg13_lv_nmos w=1u l=8u
xsinkdiode5 sinkgate sinkgate VSS VSS sg13_lv_nmos w=1u l=8u
xsinkdiode6 sinkgate sinkgate VSS VSS sg13_lv_nmos w=1u l=8u
xbiassink biasgate sinkgate VSS VSS sg13_lv_nmos w=1u l=8u

* detector pair
* Each limiter holds its unit below about three units of current, which clamps ENV - REF
* however hard the input clips. A fourth unit raises the step and the clamp together.
xdetlimp1 dettopp IB VDD VDD sg13_lv_pmos w=4u l=6u
xdetlimp2 dettopp IB VDD VDD sg13_lv_pmos w=4u l=6u
xdetlimp3 dettopp IB VDD VDD sg13_lv_pmos w=4u l=6u
xdetlimn1 dettopn IB VDD VDD sg13_lv_pmos w=4u l=6u
xdetlimn2 dettopn IB VDD VDD sg13_lv_pmos w=4u l=6u
xdetlimn3 dettopn IB VDD VDD sg13_lv_pmos w=4u l=6u
xdetp ENV gatep dettopp VDD sg13_lv_pmos w=4u l=6u
xdetn ENV gaten dettopn VDD sg13_lv_pmos w=4u l=6u

* replica pair, gates on the idle bias
xreplimp1 reptopp IB VDD VDD sg13_lv_pmos w=4u l=6u
xreplimp2 reptopp IB VDD VDD sg13_lv_pmos w=4u l=6u
xreplimp3 reptopp IB VDD VDD sg13_lv_pmos w=4u l=6u
xreplimn1 reptopn IB VDD VDD sg13_lv_pmos w=4u l=6u
xreplimn2 reptopn IB VDD VDD sg13_lv_pmos w=4u l=6u
xreplimn3 reptopn IB VDD VDD sg13_lv_pmos w=4u l=6u
xrepp REF IB reptopp VDD sg13_lv_pmos w=4u l=6u
xrepn REF IB reptopn VDD sg13_lv_pmos w=4u l=6u

* logarithmic loads, 504 um2 a side for matching
* Long narrow units hold ENV and REF between 0.13 and 0.22 V over the corners.
xenvload1 ENV ENV VSS VSS sg13_lv_nmos w=1.4u l=90u
xenvload2 ENV ENV VSS VSS sg13_lv_nmos w=1.4u l=90u
xenvload3 ENV ENV VSS VSS sg13_lv_nmos w=1.4u l=90u
xenvload4 ENV ENV VSS VSS sg13_lv_nmos w=1.4u l=90u
xrefload1 REF REF VSS VSS sg13_lv_nmos w=1.4u l=90u
xrefload2 REF REF VSS VSS sg13_lv_nmos w=1.4u l=90u
xrefload3 REF REF VSS VSS sg13_lv_nmos w=1.4u l=90u
xrefload4 REF REF VSS VSS sg13_lv_nmos w=1.4u l=90u

.ends envelope
