* a small extraction with parasitic capacitors around the four gate nodes
.subckt preamp_open INP INN OUTP OUTN VDD VSS
xcf gnp OUTP cap_cmim w=11.2u l=11.2u
C1 VDD gnp 2.5f
C2 gnp VDD 1.5e-15
C3 VDD gpp 4f
C4 VDD gnn 1.0f
C5 VDD__7 gpn 3.0F
C6 OUTP gnp 0.8f
C7 gnn OUTN
+ 0.6f
C8 OUTP gpn 0.2f
C9 OUTN gpp 10a
C10 gnp VSS 120f
.ends preamp_open
