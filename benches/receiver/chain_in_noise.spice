* the chain from the VGA input, biased by the IP's own blocks: shared by the decks in noise,
* which define the node vga_in (both noise sources and the signal) before including it

* supplies at power-up
vdd vdd 0 pwl(0 0 1n 0 10u {vdd})
vddh vddh 0 pwl(0 0 1n 0 10u {vddh})
ibias vdd ibias pwl(0 0 1n 0 10u {ibias_value})

* bias and reset from the preamplifier's blocks
* The error amplifiers and the pseudo-resistor bias are not in this deck, so their three sinks
* draw from VDD. SENSE is joined to DRAIN as in the top cell.
xbias ibias vbn vbp vdd vdd vdd ivga ienv ilp icmp vref drain drain vdd vddh 0 bias_gen
xref vref vdd 0 vref_div
xpor rst rstb vdd vddh 0 por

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
