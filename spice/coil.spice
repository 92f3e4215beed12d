* Q = 10 at the band's geometric centre (5.73 GHz) and 8.4 at 3.1 and 10.6 GHz.
* The series resistor is also the coil's DC resistance.
.subckt coil a b l=1n
.param w0 = {2*3.14159265*5.73e9}
Lcoil a mid {l}
Rseries mid b {w0*l/20}
Rshunt a b {20*w0*l}
.ends coil
