LNA start-up from a supply ramp and one UWB channel 5 pulse
.include spice/lna.spice
.options method=gear reltol=1e-4

* SUPPLY AND REFERENCE RAMP TOGETHER OVER 100 NS
Vdd vdd 0 pwl(0 0 100n {vdd})
Iref vdd iref pwl(0 0 100n 10u)
Rref vdd iref 1meg
Cref iref 0 50f

* CHANNEL 5 PULSE
* Gaussian envelope on a 6489.6 MHz carrier, sigma 0.967 ns, so the
* spectrum is 499 MHz wide at -10 dB. 10 mV peak EMF, centred at 810 ns
* after the bias has settled.
Bpulse emf 0 v = 10m*exp(-0.5*((time-810n)/0.967n)^2)*cos(2*pi*6489.6meg*(time-810n))
Rs emf rfin 50
xlna rfin out iref vdd 0 0 vdd 0 lna

* MIXER INPUT
Cmix out 0 100f
Rmix out 0 2k

.control
set num_threads=1
save v(out) v(emf)
tran 2p 825n 0 20p
meas tran emf_peak max v(emf) from=800n to=825n
meas tran out_baseline avg v(out) from=790n to=800n
let out_swing = abs(v(out) - out_baseline)
meas tran out_peak max out_swing from=800n to=825n
let gain_db = db(out_peak/(emf_peak/2))
echo "gain_db = $&gain_db"
let out_peak_mv = out_peak*1e3
echo "out_peak_mv = $&out_peak_mv"
.endc
.end
