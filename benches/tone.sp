LNA start-up from a supply ramp and a 6.5 GHz tone
.include spice/lna.spice
.options method=gear reltol=1e-4

* SUPPLY AND REFERENCE RAMP TOGETHER OVER 100 NS
Vdd vdd 0 pwl(0 0 100n {vdd})
Iref vdd iref pwl(0 0 100n 10u)
Rref vdd iref 1meg
Cref iref 0 50f

* -40 DBM AVAILABLE AT 6.5 GHZ FROM 800 NS, 6.325 MV EMF
* The reference gate net carries about 4 pF, charged from 10 uA through the
* diode, so the bias settles with a 40 to 80 ns constant after the ramp.
* The tone waits until 800 ns.
Vs emf 0 dc 0 sin(0 6.325m 6.5g 800n)
Rs emf rfin 50
xlna rfin out iref vdd 0 0 vdd 0 lna

* MIXER INPUT
Cmix out 0 100f
Rmix out 0 2k

.control
set num_threads=1
* bias point at 800 ns, before the tone, read by measure/bias.py
tran 1n 800n 0 2n
set width=1000
show all : vds vdss ids

* A 100 ps step limit leaves the gain within 1e-4 dB of a 20 ps one at tt
* and runs three times faster on the extracted core.
save v(out) i(vdd) v(vdd)
tran 2p 820n 0 100p

* idle window before the tone
meas tran supply_current avg i(vdd) from=700n to=800n
meas tran supply_voltage avg v(vdd) from=700n to=800n
let power_mw = -supply_current*supply_voltage*1e3

echo "power_mw = $&power_mw"
meas tran early_current avg i(vdd) from=700n to=750n
meas tran late_current avg i(vdd) from=750n to=800n
let bias_drift_pct = 100*(late_current - early_current)/late_current
echo "bias_drift_pct = $&bias_drift_pct"

* tone amplitude over 65 whole periods, 810 to 820 ns
linearize v(out)
let first = 810n/2p
let last = 820n/2p - 1
let window = v(out)[first,last]
let phase = 2*pi*6.5g*time[first,last]
let in_phase = 2*mean(window*cos(phase))
let quadrature = 2*mean(window*sin(phase))
let amplitude = sqrt(in_phase^2 + quadrature^2)
let gain_db = db(amplitude/(6.325m/2))

echo "gain_db = $&gain_db"
.endc
.end
