* the chain from the VGA input, shared by the decks in noise, which define the node vga_in
* (both noise sources and the signal) before including it

* both sources across the VGA input around mid-rail, with the preamplifier's 2 pF loads
bdrive_p outp 0 v = v(vdd) / 2 + v(vga_in) / 2
bdrive_n outn 0 v = v(vdd) / 2 - v(vga_in) / 2
cload_p outp 0 2p
cload_n outn 0 2p

* chain as in receiver_open, the output stage's loop closed
xgain gain0 gain1 gain_levels
xvga outp outn vp vn gain0 gain1 rst ivga vdd 0 divp divn divp divn vga_open
xenvelope vp vn env ref ienv vdd 0 envelope
xlowpass env ref envf reff 0 lowpass
xcomparator envf reff dout rst icmp vddh vdd 0 comparator
xload dout dout_load

* wire loads of the chain
xwire_vp vp 0 cparasitic c=10f
xwire_vn vn 0 cparasitic c=10f
xwire_envf envf 0 cparasitic c=5f
xwire_reff reff 0 cparasitic c=5f
xwire_dout dout 0 cparasitic c=10f
