* folded-cascode error amplifier for the n-well bulk loop

.subckt error_amp OUT VREF NW IB VDDH VSS

* reference diode, ten units of 2.5 na
* current ratios are set by unit counts because lv currents do not scale with width at these sizes
xref0 IB IB VDDH VDDH sg13_lv_pmos w=1u l=20u $ long unit keeps the diode above 7 ut at fast_hot
xref1 IB IB VDDH VDDH sg13_lv_pmos w=1u l=20u $ same unit
xref2 IB IB VDDH VDDH sg13_lv_pmos w=1u l=20u $ same unit
xref3 IB IB VDDH VDDH sg13_lv_pmos w=1u l=20u $ same unit
xref4 IB IB VDDH VDDH sg13_lv_pmos w=1u l=20u $ same unit
xref5 IB IB VDDH VDDH sg13_lv_pmos w=1u l=20u $ same unit
xref6 IB IB VDDH VDDH sg13_lv_pmos w=1u l=20u $ same unit
xref7 IB IB VDDH VDDH sg13_lv_pmos w=1u l=20u $ same unit
xref8 IB IB VDDH VDDH sg13_lv_pmos w=1u l=20u $ same unit
xref9 IB IB VDDH VDDH sg13_lv_pmos w=1u l=20u $ same unit

* tail
xtail0 tail IB VDDH VDDH sg13_lv_pmos w=1u l=20u $ 12.5 na tail for gm near 0.2 us
xtail1 tail IB VDDH VDDH sg13_lv_pmos w=1u l=20u $ same unit
xtail2 tail IB VDDH VDDH sg13_lv_pmos w=1u l=20u $ same unit
xtail3 tail IB VDDH VDDH sg13_lv_pmos w=1u l=20u $ same unit
xtail4 tail IB VDDH VDDH sg13_lv_pmos w=1u l=20u $ same unit

* input pair in its own well
xin fold_a OUT tail tail sg13_lv_pmos w=10u l=2u $ weak inversion, 0.5 mv sigma, 40 ff on out
xinref fold_b VREF tail tail sg13_lv_pmos w=10u l=2u $ matches xin

* folding sinks
xsinka0 fold_a vbn VSS VSS sg13_lv_nmos w=1u l=20u $ 10 na per side, 4 na left to fold
xsinka1 fold_a vbn VSS VSS sg13_lv_nmos w=1u l=20u $ same unit
xsinka2 fold_a vbn VSS VSS sg13_lv_nmos w=1u l=20u $ same unit
xsinka3 fold_a vbn VSS VSS sg13_lv_nmos w=1u l=20u $ same unit
xsinkb0 fold_b vbn VSS VSS sg13_lv_nmos w=1u l=20u $ matches xsinka
xsinkb1 fold_b vbn VSS VSS sg13_lv_nmos w=1u l=20u $ same unit
xsinkb2 fold_b vbn VSS VSS sg13_lv_nmos w=1u l=20u $ same unit
xsinkb3 fold_b vbn VSS VSS sg13_lv_nmos w=1u l=20u $ same unit

* nmos cascodes
xcasna mirror vcn fold_a VSS sg13_lv_nmos w=2u l=10u $ long for cascode gain
xcasnb NW vcn fold_b VSS sg13_lv_nmos w=2u l=10u $ matches xcasna

* cascoded pmos mirror
xmira top_a mirror VDDH VDDH sg13_lv_pmos w=1u l=10u $ small gate keeps the mirror pole above 100 khz
xmirb top_b mirror VDDH VDDH sg13_lv_pmos w=1u l=10u $ matches xmira
xcaspa mirror vcp top_a VDDH sg13_lv_pmos w=4u l=4u $ weak inversion at 4 na with little source capacitance
xcaspb NW vcp top_b VDDH sg13_lv_pmos w=4u l=4u $ matches xcaspa

* nmos bias stack
* the stack above the vbn diode holds the fold nodes near 5 ut even at fast_hot, where vbn is only 2 ut
xbiasp vcn IB VDDH VDDH sg13_lv_pmos w=1u l=20u $ one unit, 2.5 na
xstackc0 vcn vcn stack1 VSS sg13_lv_nmos w=1u l=40u $ series of four, weak so vcn clears the cascode vgs
xstackc1 stack1 vcn stack2 VSS sg13_lv_nmos w=1u l=40u $ same
xstackc2 stack2 vcn stack3 VSS sg13_lv_nmos w=1u l=40u $ same
xstackc3 stack3 vcn vbn VSS sg13_lv_nmos w=1u l=40u $ same
xstackb vbn vbn VSS VSS sg13_lv_nmos w=1u l=20u $ sink unit

* pmos cascode bias
xcpsink vcp vbn VSS VSS sg13_lv_nmos w=1u l=20u $ sink unit
xcpdiode vcp vcp VDDH VDDH sg13_lv_pmos w=1u l=10u $ about 2 ut across xmira and xmirb

.ends error_amp
