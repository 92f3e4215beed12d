LNA bias, small-signal transfers and noise for the model fit
.include header.spice
.include cells.spice
.include spice/lna.spice

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Rref vdd iref 1meg
Cref iref 0 50f

* DRIVEN FROM A 50 OHM SOURCE, 2 V EMF
Vs emf 0 dc 0 ac 2
Rs emf rfin 50 noisy=0
xlna rfin out iref vdd 0 0 vdd 0 lna
Cmix out 0 100f
Rmix out 0 2k noisy=0

* SAME BLOCKS, CURRENT INTO THE SUM NODE
* The blocks are placed one by one, as in the lna subcircuit, so that the
* sum node can be reached.
Iref_t vdd iref_t 10u
Rref_t vdd iref_t 1meg
Cref_t iref_t 0 50f
Rs_t rfin_t 0 50
xmatch_t rfin_t src_t 0 lna_match
xcore_t src_t dcg_t vg1_t g2_t g3_t sum_t vb23_t vbb_t gb_boost_t iref_t vdd 0 vdd 0 lna_core
xpassive_t vdd 0 dcg_t src_t sum_t g2_t g3_t gb_t vg1_t vb23_t vbb_t 0 gb_boost_t 0 lna_passive
xbuffer_t gb_t buffer_drain_t buffer_peak_t out_t vdd 0 lna_buffer
xpeak_t buffer_drain_t buffer_peak_t coil l={lpk}
xwires_t src_t dcg_t g2_t g3_t sum_t gb_t buffer_drain_t buffer_peak_t out_t 0 lna_wires
Cmix_t out_t 0 100f
Rmix_t out_t 0 2k
Iinj 0 sum_t dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* bias of the nets that the block decks hold
op
let bias_src = v(xlna.src)
let bias_dcg = v(xlna.dcg)
let bias_g2 = v(xlna.g2)
let bias_g3 = v(xlna.g3)
let bias_sum = v(xlna.sum)
let bias_gb = v(xlna.gb)
let core_current = -i(Vdd)
echo "bias_src = $&bias_src"
echo "bias_dcg = $&bias_dcg"
echo "bias_g2 = $&bias_g2"
echo "bias_g3 = $&bias_g3"
echo "bias_sum = $&bias_sum"
echo "bias_gb = $&bias_gb"

* transfers, wide enough for the difference and sum products
ac lin 240 0.1g 24g
wrdata transfer.dat v(rfin) v(xlna.src) v(xlna.g2) v(xlna.g3) v(xlna.gb) v(out) v(gb_t)

* noise at the band centre
noise v(out) Vs lin 3 6.4g 6.6g
setplot previous
let input_noise = inoise_spectrum[1]
echo "input_noise = $&input_noise"
.endc
.end
