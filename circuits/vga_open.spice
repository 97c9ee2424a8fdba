* four-stage gain-switched amplifier behind the preamplifier, with the load-divider loop of
* its output stage open between DIVP, DIVN (divider taps) and LOADP, LOADN (load gates)

* logic gates, all at vdd
.subckt vga_inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends vga_inv

.subckt vga_nand2 a b y vdd vss
xpa y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xpb y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xna y a mid vss sg13_lv_nmos w=0.6u l=0.13u
xnb mid b vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends vga_nand2

.subckt vga_nor2 a b y vdd vss
xpa mid a vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xpb y b mid vdd sg13_lv_pmos w=1.2u l=0.13u
xna y a vss vss sg13_lv_nmos w=0.3u l=0.13u
xnb y b vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends vga_nor2

.subckt vga_xor2 a b y vdd vss
xn1 a b ab vdd vss vga_nand2
xn2 a ab left vdd vss vga_nand2
xn3 b ab right vdd vss vga_nand2
xn4 left right y vdd vss vga_nand2
.ends vga_xor2

* hold timer for one gain bit
* A 2.5 nA unit charges or discharges 0.3 pF, so the delayed copy crosses mid-rail
* about 50 us after an edge of g and the xor is high for that time.
.subckt vga_timer g x vbp vbn vdd vss
xsrc top vbp vdd vdd sg13_lv_pmos w=1u l=2u
xup ramp g top vdd sg13_lv_pmos w=0.3u l=0.13u
xdown ramp g bottom vss sg13_lv_nmos w=0.3u l=0.13u
xsink bottom vbn vss vss sg13_lv_nmos w=0.3u l=10u
xcap ramp vss cap_cmim w=13u l=13u
* long first inverter keeps the crossing current of the slow ramp small
xsp sharp ramp vdd vdd sg13_lv_pmos w=0.3u l=2u
xsn sharp ramp vss vss sg13_lv_nmos w=0.3u l=2u
xbuf sharp delayed vdd vss vga_inv
xbufb delayed late vdd vss vga_inv
xcmp g late x vdd vss vga_xor2

* wire loads
xwire_sharp sharp vss cparasitic c=2f
xwire_delayed delayed vss cparasitic c=2f
xwire_late late vss cparasitic c=2f
xwire_x x vss cparasitic c=2f
.ends vga_timer

* one 12 db stage
* An nmos pair into pmos loads whose gates see about a quarter of the differential drain
* swing through a capacitive divider, so the gain is the inverse of the divider ratio. At dc each load is a diode through its pseudo-resistor, which holds the
* differential dc gain near 1, so offsets are not amplified.
.subckt vga_stage ip in op on lgp lgn loadp loadn vg vprg vprl ghold lhold en enb vbp vbn vcm vdd vss rail=8.7u
+ scale=1

* input coupling and gate bias
xcp gp ip cap_cmim w={14u * sqrt(scale)} l={14u * sqrt(scale)}
xcn gn in cap_cmim w={14u * sqrt(scale)} l={14u * sqrt(scale)}
xprp1 gp vprg prp vss sg13_lv_nmos w=0.15u l=12u
xprp2 prp vprg vg vss sg13_lv_nmos w=0.15u l=12u
xprn1 gn vprg prn vss sg13_lv_nmos w=0.15u l=12u
xprn2 prn vprg vg vss sg13_lv_nmos w=0.15u l=12u
xholdp gp ghold vg vss sg13_lv_nmos w=0.15u l=1u
xholdn gn ghold vg vss sg13_lv_nmos w=0.15u l=1u

* pair and tail, ten units of 25 na times the scale
xinp on gp tail vss sg13_lv_nmos w={2.5u * scale} l=1u ng={5 * scale}
xinn op gn tail vss sg13_lv_nmos w={2.5u * scale} l=1u ng={5 * scale}
xtailsw tail en sink vss sg13_lv_nmos w={1u * scale} l=0.13u
xtail1 sink vbn vss vss sg13_lv_nmos w={0.3u * scale} l=10u ng={scale}
xtail2 sink vbn vss vss sg13_lv_nmos w={0.3u * scale} l=10u ng={scale}
xtail3 sink vbn vss vss sg13_lv_nmos w={0.3u * scale} l=10u ng={scale}
xtail4 sink vbn vss vss sg13_lv_nmos w={0.3u * scale} l=10u ng={scale}
xtail5 sink vbn vss vss sg13_lv_nmos w={0.3u * scale} l=10u ng={scale}
xtail6 sink vbn vss vss sg13_lv_nmos w={0.3u * scale} l=10u ng={scale}
xtail7 sink vbn vss vss sg13_lv_nmos w={0.3u * scale} l=10u ng={scale}
xtail8 sink vbn vss vss sg13_lv_nmos w={0.3u * scale} l=10u ng={scale}
xtail9 sink vbn vss vss sg13_lv_nmos w={0.3u * scale} l=10u ng={scale}
xtail10 sink vbn vss vss sg13_lv_nmos w={0.3u * scale} l=10u ng={scale}

* load rail, ten scaled units and two 25 na units
* The follower on vcm takes the two units the pair does not draw, so vl sits one load
* vsg above vcm and both outputs rest at vcm whatever the corner.
xsrcsw vl enb supply vdd sg13_lv_pmos w={1u * scale} l=0.13u
xsrc1 supply vbp vdd vdd sg13_lv_pmos w={10u * scale} l=2u ng={10 * scale}
xsrc2 supply vbp vdd vdd sg13_lv_pmos w={10u * scale} l=2u ng={10 * scale}
xsrc3 supply vbp vdd vdd sg13_lv_pmos w={10u * scale} l=2u ng={10 * scale}
xsrc4 supply vbp vdd vdd sg13_lv_pmos w={10u * scale} l=2u ng={10 * scale}
xsrc5 supply vbp vdd vdd sg13_lv_pmos w={10u * scale} l=2u ng={10 * scale}
xsrc6 supply vbp vdd vdd sg13_lv_pmos w={10u * scale} l=2u ng={10 * scale}
xsrc7 supply vbp vdd vdd sg13_lv_pmos w={10u * scale} l=2u ng={10 * scale}
xsrc8 supply vbp vdd vdd sg13_lv_pmos w={10u * scale} l=2u ng={10 * scale}
xsrc9 supply vbp vdd vdd sg13_lv_pmos w={10u * scale} l=2u ng={10 * scale}
xsrc10 supply vbp vdd vdd sg13_lv_pmos w={10u * scale} l=2u ng={10 * scale}
xsrc11 supply vbp vdd vdd sg13_lv_pmos w=10u l=2u ng=10
xsrc12 supply vbp vdd vdd sg13_lv_pmos w=10u l=2u ng=10
xvloff vl enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xfollow1 vss vcm vl vl sg13_lv_pmos w=1u l=1u
xfollow2 vss vcm vl vl sg13_lv_pmos w=1u l=1u

* loads, five scaled units a side
xlp1 op loadp vl vl sg13_lv_pmos w={1u * scale} l=1u ng={scale}
xlp2 op loadp vl vl sg13_lv_pmos w={1u * scale} l=1u ng={scale}
xlp3 op loadp vl vl sg13_lv_pmos w={1u * scale} l=1u ng={scale}
xlp4 op loadp vl vl sg13_lv_pmos w={1u * scale} l=1u ng={scale}
xlp5 op loadp vl vl sg13_lv_pmos w={1u * scale} l=1u ng={scale}
xln1 on loadn vl vl sg13_lv_pmos w={1u * scale} l=1u ng={scale}
xln2 on loadn vl vl sg13_lv_pmos w={1u * scale} l=1u ng={scale}
xln3 on loadn vl vl sg13_lv_pmos w={1u * scale} l=1u ng={scale}
xln4 on loadn vl vl sg13_lv_pmos w={1u * scale} l=1u ng={scale}
xln5 on loadn vl vl sg13_lv_pmos w={1u * scale} l=1u ng={scale}

* load dividers, gate on the top plate
* Each gate takes its own drain through the largest capacitor and the other drain through
* a small one, so it sees about a quarter of a differential swing and about half of a
* common-mode one, which halves the common-mode gain for a 30 % longer settling of the
* output.
xcdp lgp op cap_cmim w={7u * sqrt(scale)} l={7u * sqrt(scale)}
xcxp lgp on cap_cmim w={4.3u * sqrt(scale)} l={4.3u * sqrt(scale)}
xcrp lgp vl cap_cmim w={rail * sqrt(scale)} l={rail * sqrt(scale)}
xcdn lgn on cap_cmim w={7u * sqrt(scale)} l={7u * sqrt(scale)}
xcxn lgn op cap_cmim w={4.3u * sqrt(scale)} l={4.3u * sqrt(scale)}
xcrn lgn vl cap_cmim w={rail * sqrt(scale)} l={rail * sqrt(scale)}
xplp1 op vprl plp vss sg13_lv_nmos w=0.15u l=12u
xplp2 plp vprl lgp vss sg13_lv_nmos w=0.15u l=12u
xpln1 on vprl pln vss sg13_lv_nmos w=0.15u l=12u
xpln2 pln vprl lgn vss sg13_lv_nmos w=0.15u l=12u
xshortp op lhold lgp vss sg13_lv_nmos w=0.15u l=1u
xshortn on lhold lgn vss sg13_lv_nmos w=0.15u l=1u

.ends vga_stage

.subckt vga_open INP INN VP VN GAIN0 GAIN1 RST IB VDD VSS DIVP DIVN LOADP LOADN

* reference
* pmos units are 2.5 na fingers, nmos units 25 na long devices that stay saturated as
* diodes at fast_hot, where a short one sat at 23 mv and the copies ran 20 % high
xref IB IB VDD VDD sg13_lv_pmos w=10u l=2u ng=10
xnref vbn vbn VSS VSS sg13_lv_nmos w=0.3u l=10u
xnrefsrc vbn IB VDD VDD sg13_lv_pmos w=10u l=2u ng=10
xtimeref vbt vbt VSS VSS sg13_lv_nmos w=0.3u l=10u
xtimesrc vbt IB VDD VDD sg13_lv_pmos w=1u l=2u

* gate bias replica
* One pair unit on about 0.1 v of rhigh copies the pair's vgs above a tail that just
* saturates, so vg leaves the tail its headroom at every corner.
xvgsrc vg IB VDD VDD sg13_lv_pmos w=10u l=2u ng=10
xvgpair vg vg vtail VSS sg13_lv_nmos w=0.5u l=1u
xvgr1 vtail vr1 VSS rhigh w=0.5u l=140u b=0
xvgr2 vr1 vr2 VSS rhigh w=0.5u l=140u b=0
xvgr3 vr2 vr3 VSS rhigh w=0.5u l=140u b=0
xvgr4 vr3 vr4 VSS rhigh w=0.5u l=140u b=0
xvgr5 vr4 vr5 VSS rhigh w=0.5u l=140u b=0
xvgr6 vr5 vr6 VSS rhigh w=0.5u l=140u b=0
xvgr7 vr6 vr7 VSS rhigh w=0.5u l=140u b=0
xvgr8 vr7 vr8 VSS rhigh w=0.5u l=140u b=0
xvgr9 vr8 VSS VSS rhigh w=0.5u l=140u b=0

* output common-mode reference, 5/12 of vdd
xcmu1 VDD cmu1 VSS rhigh w=0.5u l=200u b=0
xcmu2 cmu1 cmu2 VSS rhigh w=0.5u l=200u b=0
xcmu3 cmu2 cmu3 VSS rhigh w=0.5u l=200u b=0
xcmu4 cmu3 cmu4 VSS rhigh w=0.5u l=200u b=0
xcmu5 cmu4 cmu5 VSS rhigh w=0.5u l=200u b=0
xcmu6 cmu5 cmu6 VSS rhigh w=0.5u l=200u b=0
xcmu7 cmu6 vcm VSS rhigh w=0.5u l=200u b=0
xcml1 vcm cml1 VSS rhigh w=0.5u l=200u b=0
xcml2 cml1 cml2 VSS rhigh w=0.5u l=200u b=0
xcml3 cml2 cml3 VSS rhigh w=0.5u l=200u b=0
xcml4 cml3 cml4 VSS rhigh w=0.5u l=200u b=0
xcml5 cml4 VSS VSS rhigh w=0.5u l=200u b=0

* pseudo-resistor bias, replicas on vg and vcm
xvgprsrc vprg IB VDD VDD sg13_lv_pmos w=1u l=2u
xvgpr1 vprg vprg vgmid VSS sg13_lv_nmos w=8u l=1u ng=8
xvgpr2 vgmid vprg vg VSS sg13_lv_nmos w=8u l=1u ng=8
xvlsrc vprl IB VDD VDD sg13_lv_pmos w=1u l=2u
xvlpr1 vprl vprl vlmid VSS sg13_lv_nmos w=32u l=1u ng=32
xvlpr2 vlmid vprl vcm VSS sg13_lv_nmos w=32u l=1u ng=32

* gain decode
xinv0 GAIN0 g0b VDD VSS vga_inv
xinv1 GAIN1 g1b VDD VSS vga_inv
xsel1 GAIN0 GAIN1 sel1 VDD VSS vga_nor2
xsel2 g0b GAIN1 sel2 VDD VSS vga_nor2
xsel3 GAIN0 g1b sel3 VDD VSS vga_nor2
xboth GAIN0 GAIN1 sel4b VDD VSS vga_nand2
xsel4 sel4b sel4 VDD VSS vga_inv
xsel1b sel1 sel1b VDD VSS vga_inv
xsel2b sel2 sel2b VDD VSS vga_inv
xsel3b sel3 sel3b VDD VSS vga_inv

* stage enables, stage 1 always on
* en2 is sel1b, en3 is GAIN1, en4 is sel4
xen3b GAIN1 en3b VDD VSS vga_inv

* hold after a gain edge and during reset
xtimer0 GAIN0 x0 IB vbt VDD VSS vga_timer
xtimer1 GAIN1 x1 IB vbt VDD VSS vga_timer
xany0 x0 x1 xnone VDD VSS vga_nor2
xrstb RST rstb VDD VSS vga_inv
xhold xnone rstb hold VDD VSS vga_nand2

* loads of a stage that is off stay shorted to their drains
* Its input gates stay on their pseudo-resistors and are clamped only during the hold,
* because a gate clamped to vg puts the whole coupling capacitor on the stage in front
* and takes 1.6 dB off the 12 dB setting.
xh2b hold sel1 h2b VDD VSS vga_nor2
xh2 h2b h2 VDD VSS vga_inv
xh3b hold en3b h3b VDD VSS vga_nor2
xh3 h3b h3 VDD VSS vga_inv
xh4b hold sel4b h4b VDD VSS vga_nor2
xh4 h4b h4 VDD VSS vga_inv

* wire loads of the decode and hold nets, the longer ones running along the stage row
xwire_g0b g0b VSS cparasitic c=2f
xwire_g1b g1b VSS cparasitic c=2f
xwire_sel2 sel2 VSS cparasitic c=5f
xwire_sel3 sel3 VSS cparasitic c=5f
xwire_sel2b sel2b VSS cparasitic c=5f
xwire_sel3b sel3b VSS cparasitic c=5f
xwire_sel1 sel1 VSS cparasitic c=5f
xwire_sel1b sel1b VSS cparasitic c=5f
xwire_sel4 sel4 VSS cparasitic c=5f
xwire_sel4b sel4b VSS cparasitic c=5f
xwire_en3b en3b VSS cparasitic c=5f
xwire_xnone xnone VSS cparasitic c=2f
xwire_rstb rstb VSS cparasitic c=2f
xwire_h2b h2b VSS cparasitic c=2f
xwire_h3b h3b VSS cparasitic c=2f
xwire_h4b h4b VSS cparasitic c=2f


* stages
* The stage that drives VP and VN loses 1.0 to 1.7 dB into the detector's input (about
* 0.1 pF and 0.1 uS a side at 200 kHz), the first stage much less. The first two stages
* therefore take a larger rail capacitor for about 0.65 dB more gain each, which makes up
* that loss at every setting.
* The first stage sets the noise that the VGA adds, mostly from its weak-inversion pmos
* loads, whose noise current only more current lowers. It runs at six times a stage's
* current and area, one stage with a single follower rather than six instances, which
* saves 0.2 uW.
xstage1 INP INN o1p o1n l1p l1n l1p l1n vg vprg vprl hold hold VDD VSS IB vbn vcm VDD VSS vga_stage rail=9.7u
+ scale=6
xstage2 o1p o1n o2p o2n l2p l2n l2p l2n vg vprg vprl hold h2 sel1b sel1 IB vbn vcm VDD VSS vga_stage rail=9.7u
xstage3 o2p o2n o3p o3n l3p l3n l3p l3n vg vprg vprl hold h3 GAIN1 en3b IB vbn vcm VDD VSS vga_stage
xstage4 o3p o3n o4p o4n DIVP DIVN LOADP LOADN vg vprg vprl hold h4 sel4 sel4b IB vbn vcm VDD VSS vga_stage

* output select
xm1np o1p sel1 VP VSS sg13_lv_nmos w=2u l=0.13u
xm1pp o1p sel1b VP VDD sg13_lv_pmos w=2u l=0.13u
xm1nn o1n sel1 VN VSS sg13_lv_nmos w=2u l=0.13u
xm1pn o1n sel1b VN VDD sg13_lv_pmos w=2u l=0.13u
xm2np o2p sel2 VP VSS sg13_lv_nmos w=2u l=0.13u
xm2pp o2p sel2b VP VDD sg13_lv_pmos w=2u l=0.13u
xm2nn o2n sel2 VN VSS sg13_lv_nmos w=2u l=0.13u
xm2pn o2n sel2b VN VDD sg13_lv_pmos w=2u l=0.13u
xm3np o3p sel3 VP VSS sg13_lv_nmos w=2u l=0.13u
xm3pp o3p sel3b VP VDD sg13_lv_pmos w=2u l=0.13u
xm3nn o3n sel3 VN VSS sg13_lv_nmos w=2u l=0.13u
xm3pn o3n sel3b VN VDD sg13_lv_pmos w=2u l=0.13u
xm4np o4p sel4 VP VSS sg13_lv_nmos w=2u l=0.13u
xm4pp o4p sel4b VP VDD sg13_lv_pmos w=2u l=0.13u
xm4nn o4n sel4 VN VSS sg13_lv_nmos w=2u l=0.13u
xm4pn o4n sel4b VN VDD sg13_lv_pmos w=2u l=0.13u

.ends vga_open
