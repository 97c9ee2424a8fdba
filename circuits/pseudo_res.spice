* pseudo-resistors and their gate bias

* nmos pair for the core gates, bulk on vss
.subckt pseudo_res a b gate vss w=0.15u l=10u
xm1 a gate mid vss sg13_lv_nmos w={w} l={l}
xm2 mid gate b vss sg13_lv_nmos w={w} l={l}
.ends pseudo_res

* pmos pair for the inputs at vref, own well on the middle node
.subckt pseudo_res_in a b gate
xm1 a gate mid mid sg13_lv_pmos w=0.15u l=10u
xm2 mid gate b mid sg13_lv_pmos w=0.15u l=10u
.ends pseudo_res_in

* gate bias of the core pseudo-resistors
* Each replica pair sits on the node that its pseudo-resistors hold (vbn or vbp) with the
* same finger width and length, so their saturation current is a fixed fraction of the
* replica current at every corner.
.subckt pr_bias vbn vbp vref vprn vprp vpr ipr vdd vss
xin ipr ipr vdd vdd sg13_lv_pmos w=15u l=1u ng=50   ; 0.5 na a finger from the 25 na sink
xsrcn vprn ipr vdd vdd sg13_lv_pmos w=1.5u l=1u ng=5   ; five fingers, 2.5 na
xsrcp vprp ipr vdd vdd sg13_lv_pmos w=1.5u l=1u ng=5   ; five fingers, 2.5 na
xsrci sinki ipr vdd vdd sg13_lv_pmos w=1.5u l=1u ng=5   ; five fingers, 2.5 na

* gate_n side, the same 0.09 gohm as gate_p
* A gate that settles in about 0.3 ms follows its replica through a VDD step, where a
* 2.5 gohm one left the core current 50 % low for several ms.
xrepn1 vprn vprn midn vss sg13_lv_nmos w=2.4u l=3u ng=8   ; eight pseudo-resistor fingers, near 0.09 gohm
xrepn2 midn vprn vbn vss sg13_lv_nmos w=2.4u l=3u ng=8

* gate_p side
xrepp1 vprp vprp midp vss sg13_lv_nmos w=2.4u l=3u ng=8   ; as on gate_n
xrepp2 midp vprp vbp vss sg13_lv_nmos w=2.4u l=3u ng=8

* input side, the VPR pin
* 2.5 nA drawn from vref through 24 fingers of the input pseudo-resistor's own size puts
* those near 0.3 gohm at every corner.
xrepi1 midi vpr vref midi sg13_lv_pmos w=3.6u l=10u ng=24
xrepi2 vpr vpr midi midi sg13_lv_pmos w=3.6u l=10u ng=24
* At slow_cold VPR sits near 30 mV, so the sink runs below saturation and passes less.
xdiodei sinki sinki vss vss sg13_lv_nmos w=1u l=10u
xsinki vpr sinki vss vss sg13_lv_nmos w=1u l=10u
.ends pr_bias
