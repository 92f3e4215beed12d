LNA noise figure against a 290 K source
.include spice/lna.spice

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Rref vdd iref 1meg
Cref iref 0 50f

* NOISELESS 50 OHM SOURCE, measure/nf.py adds the 290 K source noise
vs emf 0 dc 0 ac 1
Rs emf rfin 50 noisy=0
xlna rfin out iref vdd 0 0 vdd 0 lna r1_length={r1_length}

* MIXER INPUT, ITS NOISE IS THE MIXER'S OWN
Cmix out 0 100f
Rmix out 0 2k noisy=0

* KIT RESISTOR NOISE CHECK
* A 5 kohm rppd and an ideal 1 kohm, each fed by a current source, at the
* circuit temperature: their 4kT per ohm must agree.
Iprobe 0 rprobe dc 1u ac 1
xrprobe rprobe 0 0 rppd w=0.5e-6 l=9.46e-6
Iideal 0 rideal dc 0 ac 1
Rideal rideal 0 1k

.include nf_sweep.inc

.control
* rppd against the ideal resistor
op
let r_probe = v(rprobe)/1u
set r_probe = "$&r_probe"
noise v(rprobe) Iprobe lin 3 1g 3g
setplot previous
let rppd_per_ohm = onoise_spectrum[1]^2/$r_probe
set rppd_per_ohm = "$&rppd_per_ohm"
noise v(rideal) Iideal lin 3 1g 3g
setplot previous
let rppd_noise_ratio = $rppd_per_ohm/(onoise_spectrum[1]^2/1k)
echo "rppd_noise_ratio = $&rppd_noise_ratio"

.endc
.end
