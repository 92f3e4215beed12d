Core DC transfer with src, g2 and g3 driven in their AC ratios
.include header.spice
.include cells.spice
.include model_bias.spice

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Rref vdd iref 1meg
Cref iref 0 50f

* DRIVE AROUND THE BIAS OF THE WHOLE LNA
* The gates of M2 and M3 follow src in the ratios of the coupling paths at
* the band centre, and the drains are held at their bias.
Vx x 0 dc 0
Bsrc src 0 v = {bias_src} + v(x)
Bg2 g2 0 v = {bias_g2} + {ratio_g2}*v(x)
Bg3 g3 0 v = {bias_g3} + {ratio_g3}*v(x)
Vdcg dcg 0 {bias_dcg}
Vsum sum 0 {bias_sum}
xcore src dcg vg1 g2 g3 sum vb23 vbb gb_boost iref vdd 0 vdd 0 lna_core
Cvg1 vg1 0 1p

.control
set num_threads=1
dc Vx -0.1 0.1 2m
let core_current = -i(Vsum)
set wr_singlescale
set wr_vecnames
wrdata core_dc.dat core_current
.endc
.end
