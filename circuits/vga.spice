* gain-switched amplifier, every stage's loop closed

.include circuits/vga_open.spice

.subckt vga INP INN VP VN GAIN0 GAIN1 RST IB VDD VSS
xopen INP INN VP VN GAIN0 GAIN1 RST IB VDD VSS DIVP DIVN DIVP DIVN vga_open
.ends vga
