LNA two-tone intermodulation at 7.4 and 7.8 GHz
.include header.spice
.include cells.spice
.include spice/lna.spice
.options method=gear reltol=1e-4

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Rref vdd iref 1meg
Cref iref 0 50f

* TWO TONES FROM A 50 OHM SOURCE
* amplitude is the EMF of each tone, 20 mV for -30 dBm available.
* measure/model.py runs a copy of this deck for each level side by side, with
* amplitude set and the table written as two_tone_low.dat or two_tone_high.dat.
.param amplitude=20m
V1 tone1 0 dc 0 sin(0 {amplitude} 7.4g)
V2 emf tone1 dc 0 sin(0 {amplitude} 7.8g)
Rs emf rfin 50
xlna rfin out iref vdd 0 0 vdd 0 lna

* MIXER INPUT
Cmix out 0 100f
Rmix out 0 2k

* The run starts from the operating point, and the tones repeat every 5 ns,
* so the 5 to 10 ns window holds whole periods of both. The 1 ps step keeps
* linearize from rounding off the third-order products.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out)
tran 1p 10n 0 1p
linearize v(out)
wrdata two_tone.dat v(out)
.endc
.end
