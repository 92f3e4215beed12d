LNA noise-cancellation ratio from the operating point and the coupling dividers
.include spice/lna.spice

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Rref vdd iref 1meg
Cref iref 0 50f

* 50 OHM SOURCE
Vs emf 0 dc 0 ac 2
Rs emf rfin 50
xlna rfin out iref vdd 0 0 vdd 0 lna r1_length={r1_length}

* MIXER INPUT
Cmix out 0 100f
Rmix out 0 2k

.control
set num_threads=1

* M2, M3 and R1 at the operating point
* The devices are read by their schematic names, so the bench needs --schematic.
op
let gm2_ms = @n.xlna.xcore.xm2.nsg13_lv_nmos[gm]*1e3
let gm3_ms = @n.xlna.xcore.xm3.nsg13_lv_nmos[gm]*1e3
let id1_ma = @n.xlna.xcore.xm1.nsg13_lv_nmos[ids]*1e3
let r1_ohm = (v(vdd) - v(xlna.xpassive.peak))/id1_ma*1e3
let dcg_v = v(xlna.dcg)
echo "gm2_ms = $&gm2_ms"
echo "gm3_ms = $&gm3_ms"
echo "id1_ma = $&id1_ma"
echo "r1_ohm = $&r1_ohm"
echo "dcg_v = $&dcg_v"

* coupling dividers at 6.5 GHz
ac lin 191 1g 20g
let d2 = mag(v(xlna.g2)/v(xlna.src))
let d3 = mag(v(xlna.g3)/v(xlna.dcg))
meas ac d2_6g5 find d2 at=6.5e9
meas ac d3_6g5 find d3 at=6.5e9
echo "d2_6g5 = $&d2_6g5"
echo "d3_6g5 = $&d3_6g5"

* CR = gm2 D2 Rs / (gm3 D3 R1), 1 where the noise of M1 cancels
let cr_6g5 = op1.gm2_ms*d2_6g5*50/(op1.gm3_ms*d3_6g5*op1.r1_ohm)
echo "cr_6g5 = $&cr_6g5"
.endc
.end
