* narrowband piezo preamplifier, both loops closed

.include circuits/preamp_open.spice

.subckt preamp INP INN OUTP OUTN VDD VDDH VSS IBIAS VPR
xopen INP INN OUTP OUTN OUTP OUTN NWP NWN NWP NWN DRAIN DRAIN VDD VDDH VSS IBIAS VPR RST IVGA IENV ILP ICMP GNP GPP GNN GPN preamp_open
.ends preamp
