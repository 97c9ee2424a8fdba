* supplies, bias and reset of the chain in noise, shared by the decks in noise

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
