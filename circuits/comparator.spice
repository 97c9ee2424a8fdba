* hysteresis comparator for the filtered envelope

.subckt comparator ENVF REFF DOUT RST IB VDDH VDD VSS

* bias reference, four units of 6.25 na
xref1 IB IB VDDH VDDH sg13_lv_pmos w=2u l=40u
xref2 IB IB VDDH VDDH sg13_lv_pmos w=2u l=40u
xref3 IB IB VDDH VDDH sg13_lv_pmos w=2u l=40u
xref4 IB IB VDDH VDDH sg13_lv_pmos w=2u l=40u

* nmos bias line
xnfeed nbias IB VDDH VDDH sg13_lv_pmos w=2u l=40u
xndiode nbias nbias VSS VSS sg13_lv_nmos w=0.5u l=40u

* small units of 0.28 na, 6.25 na shared by twenty-two
xsmall1 small small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsmall2 small small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsmall3 small small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsmall4 small small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsmall5 small small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsmall6 small small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsmall7 small small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsmall8 small small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsmall9 small small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsmall10 small small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsmall11 small small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsmall12 small small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsmall13 small small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsmall14 small small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsmall15 small small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsmall16 small small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsmall17 small small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsmall18 small small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsmall19 small small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsmall20 small small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsmall21 small small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsmall22 small small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsmallsink small nbias VSS VSS sg13_lv_nmos w=0.5u l=40u

* input level shifters, thirty-three small units each
* Each follower sits in its own well tied to its source, which bootstraps the gate
* capacitance and keeps the shift free of body effect.
xfollowe VSS ENVF shifte shifte sg13_lv_pmos w=10u l=10u ng=2
xfollowr VSS REFF follower follower sg13_lv_pmos w=10u l=10u ng=2
xsourcee1 shifte small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsourcee2 shifte small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsourcee3 shifte small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsourcee4 shifte small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsourcee5 shifte small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsourcee6 shifte small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsourcee7 shifte small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsourcee8 shifte small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsourcee9 shifte small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsourcee10 shifte small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsourcee11 shifte small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsourcee12 shifte small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsourcee13 shifte small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsourcee14 shifte small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsourcee15 shifte small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsourcee16 shifte small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsourcee17 shifte small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsourcee18 shifte small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsourcee19 shifte small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsourcee20 shifte small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsourcee21 shifte small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsourcee22 shifte small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsourcee23 shifte small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsourcee24 shifte small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsourcee25 shifte small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsourcee26 shifte small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsourcee27 shifte small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsourcee28 shifte small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsourcee29 shifte small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsourcee30 shifte small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsourcee31 shifte small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsourcee32 shifte small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsourcee33 shifte small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsourcer1 shiftr small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsourcer2 shiftr small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsourcer3 shiftr small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsourcer4 shiftr small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsourcer5 shiftr small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsourcer6 shiftr small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsourcer7 shiftr small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsourcer8 shiftr small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsourcer9 shiftr small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsourcer10 shiftr small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsourcer11 shiftr small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsourcer12 shiftr small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsourcer13 shiftr small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsourcer14 shiftr small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsourcer15 shiftr small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsourcer16 shiftr small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsourcer17 shiftr small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsourcer18 shiftr small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsourcer19 shiftr small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsourcer20 shiftr small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsourcer21 shiftr small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsourcer22 shiftr small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsourcer23 shiftr small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsourcer24 shiftr small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsourcer25 shiftr small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsourcer26 shiftr small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsourcer27 shiftr small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsourcer28 shiftr small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsourcer29 shiftr small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsourcer30 shiftr small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsourcer31 shiftr small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsourcer32 shiftr small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xsourcer33 shiftr small VDDH VDDH sg13_lv_pmos w=0.5u l=20u

* trip offset, the 9.4 na of the reference sources through 0.39 mohm
* The pair's ratio gives a trip that rises with n ut, lowest at slow_cold where the noise
* floor is highest. This offset falls with temperature (rhigh, -2300 ppm/K) and holds the
* mean trip at 12 to 13 mV at every corner. It carries a third of the trip, so the sheet
* spread of rhigh (1020 to 1700 ohm) moves the trip by about 1 mV either way. The steered
* unit below joins under the resistor, which keeps the offset the same in both states.
xoffset shiftr follower VSS rhigh w=0.5u l=120u b=0

* hysteresis, one small unit steered between the shifters
* It feeds the REFF side while the decision is low, which raises the trip by
* n ut ln(34/33), and the ENVF side while it is high, which lowers it by as much. Both
* shifter outputs carry about 1 pf and sit within a few mV of each other, so the
* steering disturbs nothing, and both switches on at once only pulls the decision low.
xsteer steer small VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xtoref follower latch steer VDDH sg13_lv_pmos w=0.3u l=0.13u
xtoenv shifte decisionb steer VDDH sg13_lv_pmos w=0.3u l=0.13u

* input pair, deep weak inversion, 12.5 na tail
xpaire out1 shifte tail VSS sg13_lv_nmos w=10u l=40u
xpairr diode shiftr tail VSS sg13_lv_nmos w=10u l=40u
xtail1 tail nbias VSS VSS sg13_lv_nmos w=0.5u l=40u
xtail2 tail nbias VSS VSS sg13_lv_nmos w=0.5u l=40u

* ratio mirror, twenty-one diode units against twenty-six output units
* The centre trip is n ut ln(26/21). Long pmos units are used because long lv nmos
* leak several na at vgs = 0 at fast_hot.
xdiode1 diode diode VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xdiode2 diode diode VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xdiode3 diode diode VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xdiode4 diode diode VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xdiode5 diode diode VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xdiode6 diode diode VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xdiode7 diode diode VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xdiode8 diode diode VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xdiode9 diode diode VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xdiode10 diode diode VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xdiode11 diode diode VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xdiode12 diode diode VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xdiode13 diode diode VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xdiode14 diode diode VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xdiode15 diode diode VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xdiode16 diode diode VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xdiode17 diode diode VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xdiode18 diode diode VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xdiode19 diode diode VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xdiode20 diode diode VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xdiode21 diode diode VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xout1 out1 diode VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xout2 out1 diode VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xout3 out1 diode VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xout4 out1 diode VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xout5 out1 diode VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xout6 out1 diode VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xout7 out1 diode VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xout8 out1 diode VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xout9 out1 diode VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xout10 out1 diode VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xout11 out1 diode VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xout12 out1 diode VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xout13 out1 diode VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xout14 out1 diode VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xout15 out1 diode VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xout16 out1 diode VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xout17 out1 diode VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xout18 out1 diode VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xout19 out1 diode VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xout20 out1 diode VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xout21 out1 diode VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xout22 out1 diode VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xout23 out1 diode VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xout24 out1 diode VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xout25 out1 diode VDDH VDDH sg13_lv_pmos w=0.5u l=20u
xout26 out1 diode VDDH VDDH sg13_lv_pmos w=0.5u l=20u

* second stage
* The gain device runs at about the density of a mirror unit, so out1 trips near the
* diode voltage and the pair's drain-induced shift, about 0.45 per volt, nearly cancels.
xgain decision out1 VDDH VDDH sg13_lv_pmos w=1u l=2u
xsink decision nbias VSS VSS sg13_lv_nmos w=0.5u l=40u

* schmitt trigger on vddh for the steering switches
xschmittp1 schmittp decision VDDH VDDH sg13_lv_pmos w=0.3u l=0.5u
xschmittp2 decisionb decision schmittp VDDH sg13_lv_pmos w=0.3u l=0.5u
xschmittp3 schmittp decisionb VSS VDDH sg13_lv_pmos w=0.3u l=0.13u
xschmittn1 schmittn decision VSS VSS sg13_lv_nmos w=0.3u l=0.5u
xschmittn2 decisionb decision schmittn VSS sg13_lv_nmos w=0.3u l=0.5u
xschmittn3 schmittn decisionb VDDH VSS sg13_lv_nmos w=0.3u l=0.13u
xlatchp latch decisionb VDDH VDDH sg13_lv_pmos w=0.3u l=0.13u
xlatchn latch decisionb VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* output gate on vdd
* Its decisionb input reaches vddh, which only turns the pmos off harder.
xnorp1 nor_mid RST VDD VDD sg13_lv_pmos w=1u l=0.13u
xnorp2 DOUT decisionb nor_mid VDD sg13_lv_pmos w=1u l=0.13u
xnorn1 DOUT decisionb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xnorn2 DOUT RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* wire loads
* The decision, the schmitt trigger and the steering regenerate, and without the
* capacitance of their wiring they switch in one time step of the solver.
xwire_out1 out1 VSS cparasitic c=2f
xwire_decision decision VSS cparasitic c=2f
xwire_decisionb decisionb VSS cparasitic c=2f
xwire_schmittp schmittp VSS cparasitic c=1f
xwire_schmittn schmittn VSS cparasitic c=1f
xwire_latch latch VSS cparasitic c=1f
xwire_steer steer VSS cparasitic c=1f
xwire_nor_mid nor_mid VSS cparasitic c=1f

.ends comparator
