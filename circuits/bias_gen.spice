.subckt bias_gen IBIAS VBN VBP IEA1 IEA2 IPR IVGA IENV ILP ICMP VREF SENSE DRAIN VDD VDDH VSS

* input stack
* the upper diode sets the cascode gate at IBIAS, so every cascoded copy
* holds its mirror drain at the input diode's own vgs
* 1 pf on the cascode gate line, which is otherwise held only by the 100 na diode stack
xdecouple IBIAS VSS cap_cmim w=26u l=26u
xcascin IBIAS IBIAS gate VSS sg13_lv_nmos w=4u l=4u ng=4   ; four cascode units at 25 na each
xdiode1 gate gate VSS VSS sg13_lv_nmos w=2u l=8u   ; long unit for matching, weak inversion at 25 na
xdiode2 gate gate VSS VSS sg13_lv_nmos w=2u l=8u
xdiode3 gate gate VSS VSS sg13_lv_nmos w=2u l=8u
xdiode4 gate gate VSS VSS sg13_lv_nmos w=2u l=8u

* tenfold mirror into the pmos replicas, 1 ua from 100 na
xmirror1 mid gate VSS VSS sg13_lv_nmos w=2u l=8u
xmirror2 mid gate VSS VSS sg13_lv_nmos w=2u l=8u
xmirror3 mid gate VSS VSS sg13_lv_nmos w=2u l=8u
xmirror4 mid gate VSS VSS sg13_lv_nmos w=2u l=8u
xmirror5 mid gate VSS VSS sg13_lv_nmos w=2u l=8u
xmirror6 mid gate VSS VSS sg13_lv_nmos w=2u l=8u
xmirror7 mid gate VSS VSS sg13_lv_nmos w=2u l=8u
xmirror8 mid gate VSS VSS sg13_lv_nmos w=2u l=8u
xmirror9 mid gate VSS VSS sg13_lv_nmos w=2u l=8u
xmirror10 mid gate VSS VSS sg13_lv_nmos w=2u l=8u
xmirror11 mid gate VSS VSS sg13_lv_nmos w=2u l=8u
xmirror12 mid gate VSS VSS sg13_lv_nmos w=2u l=8u
xmirror13 mid gate VSS VSS sg13_lv_nmos w=2u l=8u
xmirror14 mid gate VSS VSS sg13_lv_nmos w=2u l=8u
xmirror15 mid gate VSS VSS sg13_lv_nmos w=2u l=8u
xmirror16 mid gate VSS VSS sg13_lv_nmos w=2u l=8u
xmirror17 mid gate VSS VSS sg13_lv_nmos w=2u l=8u
xmirror18 mid gate VSS VSS sg13_lv_nmos w=2u l=8u
xmirror19 mid gate VSS VSS sg13_lv_nmos w=2u l=8u
xmirror20 mid gate VSS VSS sg13_lv_nmos w=2u l=8u
xmirror21 mid gate VSS VSS sg13_lv_nmos w=2u l=8u
xmirror22 mid gate VSS VSS sg13_lv_nmos w=2u l=8u
xmirror23 mid gate VSS VSS sg13_lv_nmos w=2u l=8u
xmirror24 mid gate VSS VSS sg13_lv_nmos w=2u l=8u
xmirror25 mid gate VSS VSS sg13_lv_nmos w=2u l=8u
xmirror26 mid gate VSS VSS sg13_lv_nmos w=2u l=8u
xmirror27 mid gate VSS VSS sg13_lv_nmos w=2u l=8u
xmirror28 mid gate VSS VSS sg13_lv_nmos w=2u l=8u
xmirror29 mid gate VSS VSS sg13_lv_nmos w=2u l=8u
xmirror30 mid gate VSS VSS sg13_lv_nmos w=2u l=8u
xmirror31 mid gate VSS VSS sg13_lv_nmos w=2u l=8u
xmirror32 mid gate VSS VSS sg13_lv_nmos w=2u l=8u
xmirror33 mid gate VSS VSS sg13_lv_nmos w=2u l=8u
xmirror34 mid gate VSS VSS sg13_lv_nmos w=2u l=8u
xmirror35 mid gate VSS VSS sg13_lv_nmos w=2u l=8u
xmirror36 mid gate VSS VSS sg13_lv_nmos w=2u l=8u
xmirror37 mid gate VSS VSS sg13_lv_nmos w=2u l=8u
xmirror38 mid gate VSS VSS sg13_lv_nmos w=2u l=8u
xmirror39 mid gate VSS VSS sg13_lv_nmos w=2u l=8u
xmirror40 mid gate VSS VSS sg13_lv_nmos w=2u l=8u
xcascmirror VBP IBIAS mid VSS sg13_lv_nmos w=40u l=4u ng=40   ; one cascode finger per unit, same vgs as the input cascode

* replicas, four units each at 250 na
* Four units, not one, keep the core-to-replica current spread near 5 % sigma, so that
* every mismatch sample stays within 20 % of the core target.
xprep1 VBP VBP VDD VDD sg13_lv_pmos w=6u l=1u   ; sets vbp only, the well trims the core pmos current
xprep2 VBP VBP VDD VDD sg13_lv_pmos w=6u l=1u
xprep3 VBP VBP VDD VDD sg13_lv_pmos w=6u l=1u
xprep4 VBP VBP VDD VDD sg13_lv_pmos w=6u l=1u
xpcopy1 DRAIN VBP VDD VDD sg13_lv_pmos w=6u l=1u   ; matched to xprep
xpcopy2 DRAIN VBP VDD VDD sg13_lv_pmos w=6u l=1u
xpcopy3 DRAIN VBP VDD VDD sg13_lv_pmos w=6u l=1u
xpcopy4 DRAIN VBP VDD VDD sg13_lv_pmos w=6u l=1u
xnrep1 DRAIN VBN VSS VSS sg13_lv_nmos w=3u l=1u   ; one 3 um finger of the core
xnrep2 DRAIN VBN VSS VSS sg13_lv_nmos w=3u l=1u
xnrep3 DRAIN VBN VSS VSS sg13_lv_nmos w=3u l=1u
xnrep4 DRAIN VBN VSS VSS sg13_lv_nmos w=3u l=1u

* replica drain servo
* The nmos replica must run at the core's vds, because at l = 1 um dibl moves a diode
* replica 15 to 30 % away from the core over the corners. The servo holds DRAIN at vref
* and drives VBN. SENSE is DRAIN, joined at the top level and kept apart for the loop probe.
* It runs from vddh, where a pmos pair at 0.4 V has headroom at every corner.
xsvdiode svbias svbias VDDH VDDH sg13_lv_pmos w=1u l=10u   ; 25 na from sink 4
xsvtail svtail svbias VDDH VDDH sg13_lv_pmos w=1u l=10u
xsvin svmirror SENSE svtail svtail sg13_lv_pmos w=2u l=2u
xsvref VBN VREF svtail svtail sg13_lv_pmos w=2u l=2u
xsvload1 svmirror svmirror VSS VSS sg13_lv_nmos w=1u l=4u
xsvload2 VBN svmirror VSS VSS sg13_lv_nmos w=1u l=4u
* 4 pf on vbn sets the servo's dominant pole well below the drain pole, whose wire
* to the servo input loads it
xsvcap VBN VSS cap_cmim w=51.6u l=51.6u

* error amplifier, pseudo-resistor bias and servo sinks
xsink1 drain1 gate VSS VSS sg13_lv_nmos w=2u l=8u
xcasc1 IEA1 IBIAS drain1 VSS sg13_lv_nmos w=1u l=4u
xsink2 drain2 gate VSS VSS sg13_lv_nmos w=2u l=8u
xcasc2 IEA2 IBIAS drain2 VSS sg13_lv_nmos w=1u l=4u
xsink3 drain3 gate VSS VSS sg13_lv_nmos w=2u l=8u
xcasc3 IPR IBIAS drain3 VSS sg13_lv_nmos w=1u l=4u
xsink4 drain4 gate VSS VSS sg13_lv_nmos w=2u l=8u
xcasc4 svbias IBIAS drain4 VSS sg13_lv_nmos w=1u l=4u

* receiver chain sinks, one unit each
xsink5 drain5 gate VSS VSS sg13_lv_nmos w=2u l=8u
xcasc5 IVGA IBIAS drain5 VSS sg13_lv_nmos w=1u l=4u
xsink6 drain6 gate VSS VSS sg13_lv_nmos w=2u l=8u
xcasc6 IENV IBIAS drain6 VSS sg13_lv_nmos w=1u l=4u
xsink7 drain7 gate VSS VSS sg13_lv_nmos w=2u l=8u
xcasc7 ILP IBIAS drain7 VSS sg13_lv_nmos w=1u l=4u
xsink8 drain8 gate VSS VSS sg13_lv_nmos w=2u l=8u
xcasc8 ICMP IBIAS drain8 VSS sg13_lv_nmos w=1u l=4u

.ends bias_gen
