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
xlna rfin out iref vdd 0 lna

* MIXER INPUT
Cmix out 0 100f
Rmix out 0 2k

.control
set num_threads=1
save v(out) i(vdd) v(vdd) @n.xlna.xcore.xm1.nsg13_lv_nmos[ids] @n.xlna.xcore.xm2.nsg13_lv_nmos[ids] @n.xlna.xcore.xm3.nsg13_lv_nmos[ids] @n.xlna.xbuffer.xmb.nsg13_lv_nmos[ids]
tran 2p 820n 0 20p

* idle window before the tone
meas tran supply_current avg i(vdd) from=700n to=800n
meas tran supply_voltage avg v(vdd) from=700n to=800n
let power_mw = -supply_current*supply_voltage*1e3
meas tran id_m1 avg @n.xlna.xcore.xm1.nsg13_lv_nmos[ids] from=700n to=800n
meas tran id_m2 avg @n.xlna.xcore.xm2.nsg13_lv_nmos[ids] from=700n to=800n
meas tran id_m3 avg @n.xlna.xcore.xm3.nsg13_lv_nmos[ids] from=700n to=800n
meas tran id_mb avg @n.xlna.xbuffer.xmb.nsg13_lv_nmos[ids] from=700n to=800n

echo "power_mw = $&power_mw"
meas tran early_current avg i(vdd) from=700n to=750n
meas tran late_current avg i(vdd) from=750n to=800n
let bias_drift_pct = 100*(late_current - early_current)/late_current
echo "bias_drift_pct = $&bias_drift_pct"
let id_m1_ma = id_m1*1e3
echo "id_m1_ma = $&id_m1_ma"
let id_m2_ma = id_m2*1e3
echo "id_m2_ma = $&id_m2_ma"
let id_m3_ma = id_m3*1e3
echo "id_m3_ma = $&id_m3_ma"
let id_mb_ma = id_mb*1e3
echo "id_mb_ma = $&id_mb_ma"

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
