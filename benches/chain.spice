* gain pins and the output load of the receiver benches

.param gain_code=3 coupling_sign=1

* the gain code as static levels, the way the node's controller leaves the pins
.subckt gain_levels GAIN0 GAIN1
vgain0 GAIN0 0 {vdd * (gain_code - 2 * floor(gain_code / 2))}
vgain1 GAIN1 0 {vdd * floor(gain_code / 2)}
.ends gain_levels

* the controller's input on DOUT
.subckt dout_load DOUT
cload DOUT 0 20f
.ends dout_load
