* receiver: the preamplifier and its detection chain

.include circuits/preamp_open.spice
.include circuits/vga_open.spice
.include circuits/envelope.spice
.include circuits/lowpass.spice
.include circuits/comparator.spice

* the output stage's load-divider loop is open between DIVP, DIVN and LOADP, LOADN for the loop
* bench, and receiver closes it
.subckt receiver_open INP INN OUTP OUTN VDD VDDH VSS IBIAS VPR GAIN0 GAIN1 DOUT DIVP DIVN LOADP LOADN
+ coupling_sign=1

* preamplifier, loops closed as in preamp
* ILP, the unit sink drawn for the filter, is left open, because the filter is passive and
* takes no bias. An open sink drains its node to VSS and draws no current.
xpreamp INP INN OUTP OUTN OUTP OUTN NWP NWN NWP NWN DRAIN DRAIN VDD VDDH VSS IBIAS VPR
+ RST IVGA IENV ILP ICMP GNP GPP GNN GPN preamp_open

* chain
xvga OUTP OUTN VP VN GAIN0 GAIN1 RST IVGA VDD VSS DIVP DIVN LOADP LOADN vga_open
xenvelope VP VN ENV REF IENV VDD VSS envelope
xlowpass ENV REF ENVF REFF VSS lowpass
xcomparator ENVF REFF DOUT RST ICMP VDDH VDD VSS comparator

* wire loads of the chain, until it is drawn
xwire_vp VP VSS cparasitic c=10f
xwire_vn VN VSS cparasitic c=10f
xwire_envf ENVF VSS cparasitic c=5f
xwire_reff REFF VSS cparasitic c=5f
xwire_dout DOUT VSS cparasitic c=10f

* coupling budget of the floorplan, 0.1 fF from each net of the chain's back end into each
* input and gate node of the preamplifier
* The polarity is not known until the chain is drawn, so coupling_sign = 1 couples VP, ENV,
* ENVF and DOUT into channel P and VN, REF and REFF into channel N, and -1 the other way round.
.param in_phase = {0.1f * (1 + coupling_sign) / 2}
.param antiphase = {0.1f * (1 - coupling_sign) / 2}
xcouple_vp_inp VP INP cparasitic c={in_phase}
xcouple_env_inp ENV INP cparasitic c={in_phase}
xcouple_envf_inp ENVF INP cparasitic c={in_phase}
xcouple_dout_inp DOUT INP cparasitic c={in_phase}
xcouple_vn_inp VN INP cparasitic c={antiphase}
xcouple_ref_inp REF INP cparasitic c={antiphase}
xcouple_reff_inp REFF INP cparasitic c={antiphase}
xcouple_vp_gnp VP GNP cparasitic c={in_phase}
xcouple_env_gnp ENV GNP cparasitic c={in_phase}
xcouple_envf_gnp ENVF GNP cparasitic c={in_phase}
xcouple_dout_gnp DOUT GNP cparasitic c={in_phase}
xcouple_vn_gnp VN GNP cparasitic c={antiphase}
xcouple_ref_gnp REF GNP cparasitic c={antiphase}
xcouple_reff_gnp REFF GNP cparasitic c={antiphase}
xcouple_vp_gpp VP GPP cparasitic c={in_phase}
xcouple_env_gpp ENV GPP cparasitic c={in_phase}
xcouple_envf_gpp ENVF GPP cparasitic c={in_phase}
xcouple_dout_gpp DOUT GPP cparasitic c={in_phase}
xcouple_vn_gpp VN GPP cparasitic c={antiphase}
xcouple_ref_gpp REF GPP cparasitic c={antiphase}
xcouple_reff_gpp REFF GPP cparasitic c={antiphase}
xcouple_vn_inn VN INN cparasitic c={in_phase}
xcouple_ref_inn REF INN cparasitic c={in_phase}
xcouple_reff_inn REFF INN cparasitic c={in_phase}
xcouple_vp_inn VP INN cparasitic c={antiphase}
xcouple_env_inn ENV INN cparasitic c={antiphase}
xcouple_envf_inn ENVF INN cparasitic c={antiphase}
xcouple_dout_inn DOUT INN cparasitic c={antiphase}
xcouple_vn_gnn VN GNN cparasitic c={in_phase}
xcouple_ref_gnn REF GNN cparasitic c={in_phase}
xcouple_reff_gnn REFF GNN cparasitic c={in_phase}
xcouple_vp_gnn VP GNN cparasitic c={antiphase}
xcouple_env_gnn ENV GNN cparasitic c={antiphase}
xcouple_envf_gnn ENVF GNN cparasitic c={antiphase}
xcouple_dout_gnn DOUT GNN cparasitic c={antiphase}
xcouple_vn_gpn VN GPN cparasitic c={in_phase}
xcouple_ref_gpn REF GPN cparasitic c={in_phase}
xcouple_reff_gpn REFF GPN cparasitic c={in_phase}
xcouple_vp_gpn VP GPN cparasitic c={antiphase}
xcouple_env_gpn ENV GPN cparasitic c={antiphase}
xcouple_envf_gpn ENVF GPN cparasitic c={antiphase}
xcouple_dout_gpn DOUT GPN cparasitic c={antiphase}

.ends receiver_open

.subckt receiver INP INN OUTP OUTN VDD VDDH VSS IBIAS VPR GAIN0 GAIN1 DOUT coupling_sign=1
xopen INP INN OUTP OUTN VDD VDDH VSS IBIAS VPR GAIN0 GAIN1 DOUT DIVP DIVN DIVP DIVN receiver_open
+ coupling_sign={coupling_sign}
.ends receiver
