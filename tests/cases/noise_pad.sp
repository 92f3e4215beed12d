matched resistive pad, half voltage, for the noise figure method
* T pad for 50 ohm with a voltage ratio of 1/2: loss 4 (6.02 dB), so
* F = 1 + 3 T/290. The source and load resistors are noiseless.
vs emf 0 dc 0 ac 1
rs emf in 50 noisy=0
rseries1 in mid 16.6667
rseries2 mid out 16.6667
rshunt mid 0 66.6667
rload out 0 50 noisy=0
.include ../../benches/nf_sweep.inc
.end
