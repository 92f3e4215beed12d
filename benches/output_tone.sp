Output stage two-tone, current into the sum node at 3.2 and 3.6 GHz and at 7.4 and 7.8 GHz
.include header.spice
.include cells.spice
.include spice/lna.spice
.options method=gear reltol=1e-4

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Rref vdd iref 1meg
Cref iref 0 50f

* BLOCKS AS IN THE LNA, INPUT TERMINATED
Rs rfin 0 50
xmatch rfin src 0 lna_match
xcore src dcg vg1 g2 g3 sum vb23 vbb gb_boost iref vdd 0 vdd 0 lna_core
xpassive vdd 0 dcg src sum g2 g3 gb vg1 vb23 vbb 0 gb_boost 0 lna_passive
xbuffer gb buffer_drain buffer_peak out vdd 0 lna_buffer
xpeak buffer_drain buffer_peak coil l={lpk}
xwires src dcg g2 g3 sum gb buffer_drain buffer_peak out 0 lna_wires
Cmix out 0 100f
Rmix out 0 2k

* TWO TONES INTO THE SUM NODE
* amplitude is the current of each tone, near what the core drives at
* -30 dBm per tone. measure/model.py runs a copy of this deck for each band
* and level side by side, with amplitude, first and second set and the tables
* written as output_BAND_LEVEL.dat and output_BAND_LEVEL_ac.dat.
.param amplitude=0.5m first=7.4g second=7.8g
Itone1 0 sum dc 0 ac 1 sin(0 {amplitude} {first})
Itone2 0 sum dc 0 sin(0 {amplitude} {second})

* The products are read at out, so the deck also gives the transfer from
* the sum node to out at the tones and the products. Both pairs repeat
* every 2.5 ns, so the 5 to 10 ns window holds whole periods.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac lin 28 2.8g 8.2g
wrdata output_tone_ac.dat v(out)

save v(out)
tran 1p 10n 0 1p
linearize v(out)
wrdata output_tone.dat v(out)
.endc
.end
