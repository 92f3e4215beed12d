Buffer DC transfer around its gate bias
.include header.spice
.include cells.spice
.include spice/lna.spice
.include model_bias.spice

Vdd vdd 0 {vdd}

* GATE DRIVEN AROUND ITS BIAS, MIXER INPUT AS LOAD
Vx x 0 dc 0
Bgb gb 0 v = {bias_gb} + v(x)
xbuffer gb drain peak out vdd 0 lna_buffer
xpeak drain peak coil l={lpk}
Cmix out 0 100f
Rmix out 0 2k

.control
set num_threads=1
dc Vx -0.1 0.1 2m
let buffer_current = -i(Vdd)
set wr_singlescale
set wr_vecnames
wrdata buffer_dc.dat buffer_current
.endc
.end
