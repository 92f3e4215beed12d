LNA small-signal gain, input match, coupling dividers and input T loss
.include spice/lna.spice

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Rref vdd iref 1meg
Cref iref 0 50f

* 50 OHM SOURCE, 2 V EMF, SO GAIN IS |v(out)|
Vs emf 0 dc 0 ac 2
Rs emf rfin 50
xlna rfin out iref vdd 0 0 vdd 0 lna r1_length={r1_length}

* MIXER INPUT
Cmix out 0 100f
Rmix out 0 2k

* INPUT T ALONE: OPEN-CIRCUIT VOLTAGE AND SOURCE IMPEDANCE AT SRC
Vt emf_t 0 dc 0 ac 2
Rt emf_t rfin_t 50
xt_open rfin_t src_open 0 lna_match
Rz rfin_z 0 50
xt_short rfin_z src_z 0 lna_match
Iz 0 src_z dc 0 ac 1

.control
set num_threads=1
op
ac lin 191 1g 20g

* gain and match over the band
let gain_db = db(v(out))
let s11_db = db(v(rfin) - 1)
meas ac gain_min_db min gain_db from=3.1e9 to=10.6e9
meas ac gain_max_db max gain_db from=3.1e9 to=10.6e9
meas ac gain_6g5_db find gain_db at=6.5e9
meas ac s11_max_db max s11_db from=3.1e9 to=10.6e9
let gain_ripple_db = gain_max_db - gain_min_db
set wr_singlescale
set wr_vecnames
wrdata ac.dat gain_db s11_db

* coupling dividers
let d2 = mag(v(xlna.g2)/v(xlna.src))
let d3 = mag(v(xlna.g3)/v(xlna.dcg))
meas ac d2_min min d2 from=3.1e9 to=10.6e9
meas ac d3_min min d3 from=3.1e9 to=10.6e9

* common-gate drain response against 1 GHz
let dcg_gain = v(xlna.dcg)/v(xlna.src)
let dcg_mag = mag(dcg_gain)/mag(dcg_gain[0])
let dcg_phase = (cph(dcg_gain) - cph(dcg_gain[0]))*180/pi
meas ac dcg_resp_10g6 find dcg_mag at=10.6e9
meas ac dcg_phase_10g6_deg find dcg_phase at=10.6e9

* available-gain loss of the T: L_T = |E|^2 Re(Z) / (50 |Voc|^2)
let loss_t = 4*real(v(src_z))/(50*mag(v(src_open))^2)
meas ac loss_t_3g1 find loss_t at=3.1e9
meas ac loss_t_10g6 find loss_t at=10.6e9
meas ac loss_t_max max loss_t from=3.1e9 to=10.6e9

echo "gain_min_db = $&gain_min_db"
echo "gain_max_db = $&gain_max_db"
echo "gain_6g5_db = $&gain_6g5_db"
echo "s11_max_db = $&s11_max_db"
echo "gain_ripple_db = $&gain_ripple_db"
echo "d2_min = $&d2_min"
echo "d3_min = $&d3_min"
echo "dcg_resp_10g6 = $&dcg_resp_10g6"
echo "dcg_phase_10g6_deg = $&dcg_phase_10g6_deg"
echo "loss_t_3g1 = $&loss_t_3g1"
echo "loss_t_10g6 = $&loss_t_10g6"
echo "loss_t_max = $&loss_t_max"
.endc
.end
