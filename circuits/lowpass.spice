* matched first-order filters of ENV and REF

.subckt lowpass ENV REF ENVF REFF VSS

* The filter is passive and carries no dc current, so ENVF and REFF keep the dc level of
* ENV and REF. With the detector's 1.4 mohm load in series, 6.6 mohm and 8.4 pF put the
* corner near 2.1 khz at tt, 1.5 khz at slow_cold and 3.2 khz at fast_hot.

* envelope side
xenvres1 ENV envres1 VSS rhigh w=0.5u l=560u b=0
xenvres2 envres1 envres2 VSS rhigh w=0.5u l=560u b=0
xenvres3 envres2 envres3 VSS rhigh w=0.5u l=560u b=0
xenvres4 envres3 ENVF VSS rhigh w=0.5u l=560u b=0
xenvcap1 ENVF VSS cap_cmim w=53u l=53u
xenvcap2 ENVF VSS cap_cmim w=53u l=53u

* reference side
xrefres1 REF refres1 VSS rhigh w=0.5u l=560u b=0
xrefres2 refres1 refres2 VSS rhigh w=0.5u l=560u b=0
xrefres3 refres2 refres3 VSS rhigh w=0.5u l=560u b=0
xrefres4 refres3 REFF VSS rhigh w=0.5u l=560u b=0
xrefcap1 REFF VSS cap_cmim w=53u l=53u
xrefcap2 REFF VSS cap_cmim w=53u l=53u

.ends lowpass
