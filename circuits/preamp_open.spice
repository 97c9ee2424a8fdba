* preamplifier with both loops brought out

.include circuits/inv_amp.spice
.include circuits/pseudo_res.spice
.include circuits/error_amp.spice
.include circuits/bias_gen.spice
.include circuits/vref_div.spice
.include circuits/por.spice

* FBP/FBN are the feedback capacitors' side of each output, NWEP/NWEN the error
* amplifiers' side of each well, SENSE the servo's side of the replica drain; RST and the
* four unit sinks serve the receiver chain, and the gate nets are ports for its coupling benches
.subckt preamp_open INP INN OUTP OUTN FBP FBN NWP NWN NWEP NWEN DRAIN SENSE VDD VDDH VSS IBIAS VPR
+ RST IVGA IENV ILP ICMP GNP GPP GNN GPN

* shared bias
xbias IBIAS VBN VBP IEA1 IEA2 IPR IVGA IENV ILP ICMP VREF SENSE DRAIN VDD VDDH VSS bias_gen
xprbias VBN VBP VREF VPRN VPRP VPR IPR VDD VSS pr_bias
xref VREF VDD VSS vref_div
xpor RST RSTB VDD VDDH VSS por

* channels
xamp_p INP OUTP FBP NWP GNP GPP VBN VBP VPRN VPRP RST RSTB VDD VSS inv_amp
xamp_n INN OUTN FBN NWN GNN GPN VBN VBP VPRN VPRP RST RSTB VDD VSS inv_amp

* bulk loops, 5 pf integrators returned to vdd so each well follows the rail
xea_p OUTP VREF NWEP IEA1 VDDH VSS error_amp
xea_n OUTN VREF NWEN IEA2 VDDH VSS error_amp
xint_p NWEP VDD cap_cmim w=57.5u l=57.5u
xint_n NWEN VDD cap_cmim w=57.5u l=57.5u

* input bias and reset
* VPR is the gate node of the input replica in pr_bias, brought out so that it can be
* decoupled, observed or overdriven.
xprin_p INP VREF VPR pseudo_res_in
xprin_n INN VREF VPR pseudo_res_in
xrstin_p INP RST VREF VSS sg13_lv_nmos w=0.15u l=1u
xrstin_n INN RST VREF VSS sg13_lv_nmos w=0.15u l=1u

.ends preamp_open
