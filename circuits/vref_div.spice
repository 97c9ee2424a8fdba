.subckt vref_div VREF VDD VSS

* upper string
* eight equal segments in each half, 0.5 um wide, which keeps the tap
* mismatch near 1 mv at 1.6 mohm a half
xupper1 VDD upper1 VSS rhigh w=0.5u l=62u b=0
xupper2 upper1 upper2 VSS rhigh w=0.5u l=62u b=0
xupper3 upper2 upper3 VSS rhigh w=0.5u l=62u b=0
xupper4 upper3 upper4 VSS rhigh w=0.5u l=62u b=0
xupper5 upper4 upper5 VSS rhigh w=0.5u l=62u b=0
xupper6 upper5 upper6 VSS rhigh w=0.5u l=62u b=0
xupper7 upper6 upper7 VSS rhigh w=0.5u l=62u b=0
xupper8 upper7 VREF VSS rhigh w=0.5u l=62u b=0

* lower string
xlower1 VREF lower1 VSS rhigh w=0.5u l=62u b=0
xlower2 lower1 lower2 VSS rhigh w=0.5u l=62u b=0
xlower3 lower2 lower3 VSS rhigh w=0.5u l=62u b=0
xlower4 lower3 lower4 VSS rhigh w=0.5u l=62u b=0
xlower5 lower4 lower5 VSS rhigh w=0.5u l=62u b=0
xlower6 lower5 lower6 VSS rhigh w=0.5u l=62u b=0
xlower7 lower6 lower7 VSS rhigh w=0.5u l=62u b=0
xlower8 lower7 VSS VSS rhigh w=0.5u l=62u b=0

* tap filter, pole near 50 khz
xfilter VREF VSS cap_cmim w=52u l=52u

.ends vref_div
