LNA two-port S-parameters for Rollett stability
.include spice/lna.spice

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Rref vdd iref 1meg
Cref iref 0 50f

* 50 OHM PORTS AT THE PAD AND AT THE MIXER INPUT
Vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
Vport2 out 0 dc 0 ac 0 portnum 2 z0 50
xlna rfin out iref vdd 0 0 vdd 0 lna

* MIXER INPUT INSIDE THE TWO-PORT
Cmix out 0 100f
Rmix out 0 2k

.control
set num_threads=1
op
sp lin 300 0.1g 30g
set wr_singlescale
set wr_vecnames
wrdata sparam.dat S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
