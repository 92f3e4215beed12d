LNA model gain and noise against a 290 K source
.include model_card.spice

* 50 OHM SOURCE, 2 V EMF, SO GAIN IS |v(out)|
Vs emf 0 dc 0 ac 2
Rs emf rfin 50 noisy=0
Nlna rfin out lna_fit

* MIXER INPUT
Cmix out 0 100f
Rmix out 0 2k noisy=0

.control
pre_osdi lna.osdi
set num_threads=1
ac lin 76 3.1g 10.6g
let gain_db = db(v(out))
meas ac gain_6g5_db find gain_db at=6.5e9
meas ac gain_min_db min gain_db
echo "gain_6g5_db = $&gain_6g5_db"
echo "gain_min_db = $&gain_min_db"
set wr_singlescale
set wr_vecnames
wrdata model_ac.dat gain_db

* source noise at 290 K added here, as in the transistor bench
noise v(out) Vs lin 3 6.4g 6.6g
setplot previous
let nf_6g5_db = 10*log10(1 + inoise_spectrum[1]^2/(4*1.380649e-23*290*50))
echo "nf_6g5_db = $&nf_6g5_db"
.endc
.end
