* The including deck names its source EMF vs and its output node out.
.control
set num_threads=1
noise v(out) vs lin 76 3.1g 10.6g
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise.dat inoise_spectrum onoise_spectrum
.endc
