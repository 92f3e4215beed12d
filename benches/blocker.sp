LNA gain under a 2.4 GHz and a 5.6 GHz blocker
.include spice/lna.spice
.options reltol=1e-4 noinit

* SUPPLY AND REFERENCE
* ramp is 1 for the start-up run that checks the operating point, else 0
.param ramp=0
Vdd vdd 0 pwl(0 {vdd*(1 - ramp)} 100n {vdd})
Iref vdd iref pwl(0 {10u*(1 - ramp)} 100n 10u)
Rref vdd iref 1meg
Cref iref 0 50f

* SIGNAL AND BLOCKER FROM ONE 50 OHM SOURCE
* -40 dBm available is 6.325 mV of EMF
.param signal_emf=6.325m signal_freq=6.4g
.param blocker_emf=0 blocker_freq=2.4g
Vsignal tone 0 dc 0 sin(0 {signal_emf} {signal_freq})
Vblocker emf tone dc 0 sin(0 {blocker_emf} {blocker_freq})
Rs emf rfin 50
xlna rfin out iref vdd 0 0 vdd 0 lna

* COUPLING CAPACITORS PRECHARGED
* The blocker's rectified currents move the means of src, dcg and sum, which
* g2, g3 and gb follow through Cc2, Cc3 and Cc4 before their 5 kohm feeds
* pull them back in about 26, 6 and 31 ns. Co and the 2 kohm load do the
* same to out in 3 ns, and that decay leaks into the quadrature. Waiting
* for them would cost some 100 ns of transient a level, so each run starts
* with these nodes offset by the shift to come, taken from the level below
* and corrected from the last run. A level is read once every gate's mean
* is within 40 uV of its feed and out's mean within 0.2 mV of ground. At tt,
* windows up to 40 ns read the -17 and -14 dBm gains of both cases within
* 0.002 dB of the window at 1 ns.
.param g2_start=0 g3_start=0 gb_start=0 out_start=0
.ic v(xlna.g2)={g2_start} v(xlna.g3)={g3_start} v(xlna.gb)={gb_start} v(out)={out_start}

* MIXER INPUT
Cmix out 0 100f
Rmix out 0 2k

.control
set num_threads=1

* OPERATING POINT AGAINST A START-UP FROM A SUPPLY RAMP
op
let vg1_op = v(xlna.vg1)
let vb23_op = v(xlna.vb23)
let vbb_op = v(xlna.vbb)
let g3_op = v(xlna.g3)
let sum_op = v(xlna.sum)
let iref_op = v(iref)
set vg1_op = $&vg1_op
set vb23_op = $&vb23_op
set vbb_op = $&vbb_op
set g3_op = $&g3_op
set sum_op = $&sum_op
set iref_op = $&iref_op
destroy all

alterparam ramp=1
alterparam signal_emf=0
reset
save v(xlna.vg1) v(xlna.vb23) v(xlna.vbb) v(xlna.g3) v(xlna.sum) v(iref)
tran 1n 600n 0 2n
let last = length(time) - 1
let op_error = vector(6)
let op_error[0] = abs(v(xlna.vg1)[last] - $vg1_op)
let op_error[1] = abs(v(xlna.vb23)[last] - $vb23_op)
let op_error[2] = abs(v(xlna.vbb)[last] - $vbb_op)
let op_error[3] = abs(v(xlna.g3)[last] - $g3_op)
let op_error[4] = abs(v(xlna.sum)[last] - $sum_op)
let op_error[5] = abs(v(iref)[last] - $iref_op)
let op_error_mv = 1e3*vecmax(op_error)
set op_error_mv = $&op_error_mv
echo "op_error_mv = $op_error_mv"
destroy all
set settled_all = 1
if $op_error_mv gt 1
  set settled_all = 0
end
alterparam ramp=0
alterparam signal_emf=6.325m

* BLOCKER LEVELS IN DBM
* Level 0 stands for the signal alone, so every level must be negative.
set levels = ( -29 -26 -23 -20 -17 -14 )
set level_count = 0
foreach level $levels
  let level_count = $level_count + 1
  set level_count = $&level_count
end

* CASES
* Case 1 is the 6.4 GHz signal under a 2.4 GHz blocker, case 2 the 8.0 GHz
* signal under 5.6 GHz. The offsets of the signal alone carry over to case 2.
set gains = ( )
set alone = ( )
set g2_alone = 0
set g3_alone = 0
set gb_alone = 0
set out_alone = 0
save v(out) v(xlna.g2) v(xlna.g3) v(xlna.gb) v(xlna.vb23) v(xlna.vbb)

foreach case 1 2
  if $case eq 1
    alterparam signal_freq=6.4g
    alterparam blocker_freq=2.4g
    set signal_freq = 6.4e9
  else
    alterparam signal_freq=8.0g
    alterparam blocker_freq=5.6g
    set signal_freq = 8.0e9
  end
  set previous = 0

  foreach level 0 $levels
    if $level eq 0
      set blocker_emf = 0
      set g2_offset = $g2_alone
      set g3_offset = $g3_alone
      set gb_offset = $gb_alone
      set out_offset = $out_alone
      set g2_below = 0
      set g3_below = 0
      set gb_below = 0
      set out_below = 0
    else
      let blocker_emf = sqrt(0.4)*10^(($level)/20)
      set blocker_emf = $&blocker_emf
    end
    alterparam blocker_emf = $blocker_emf

    * offsets from the level below, grown as over the last step or else
    * in proportion to blocker power
    if $previous lt 0
      let power_growth = 10^((($level) - ($previous))/10)
      let growth = vector(4)*0 + power_growth
      let ratio = vector(4)
      let ratio[0] = ($g2_offset)*($g2_below)/(($g2_below)^2 + 1e-30)
      let ratio[1] = ($g3_offset)*($g3_below)/(($g3_below)^2 + 1e-30)
      let ratio[2] = ($gb_offset)*($gb_below)/(($gb_below)^2 + 1e-30)
      let ratio[3] = ($out_offset)*($out_below)/(($out_below)^2 + 1e-30)
      let measured = (ratio ge 1) & (ratio le 1.1*power_growth)
      let growth = measured*ratio + (1 - measured)*growth
      set g2_below = $g2_offset
      set g3_below = $g3_offset
      set gb_below = $gb_offset
      set out_below = $out_offset
      let g2_offset = ($g2_offset)*growth[0]
      let g3_offset = ($g3_offset)*growth[1]
      let gb_offset = ($gb_offset)*growth[2]
      let out_offset = ($out_offset)*growth[3]
      set g2_offset = $&g2_offset
      set g3_offset = $&g3_offset
      set gb_offset = $&gb_offset
      set out_offset = $&out_offset
      destroy all
    end

    set settled = 0
    set tries = 0
    repeat 5
      let g2_start = $vb23_op + ($g2_offset)
      let g3_start = $vb23_op + ($g3_offset)
      let gb_start = $vbb_op + ($gb_offset)
      alterparam g2_start = $&g2_start
      alterparam g3_start = $&g3_start
      alterparam gb_start = $&gb_start
      alterparam out_start = $out_offset
      reset
      * 4 ps steps read the drop at -20 dBm within 0.001 dB of 2 ps steps
      tran 1p 2.25n 0 4p
      linearize v(out) v(xlna.g2) v(xlna.g3) v(xlna.gb) v(xlna.vb23) v(xlna.vbb)

      * one common period of both tones, 1 to 2.25 ns
      let first = 1000
      let last = 2249
      let window = v(out)[first,last]
      let phase = 2*pi*$signal_freq*time[first,last]
      let in_phase = 2*mean(window*cos(phase))
      let quadrature = 2*mean(window*sin(phase))
      let gain_db = db(sqrt(in_phase^2 + quadrature^2)/(6.325m/2))
      let g2_error = mean(v(xlna.g2)[first,last] - v(xlna.vb23)[first,last])
      let g3_error = mean(v(xlna.g3)[first,last] - v(xlna.vb23)[first,last])
      let gb_error = mean(v(xlna.gb)[first,last] - v(xlna.vbb)[first,last])
      let out_error = mean(window)
      let close = (abs(g2_error) le 40u) & (abs(g3_error) le 40u) & (abs(gb_error) le 40u) & (abs(out_error) le 0.2m)
      set close = $&close
      set gain_db = $&gain_db
      let tries = $tries + 1
      set tries = $&tries
      echo "blocker try: case $case, level $level, try $tries, gain $gain_db dB, errors g2 $&g2_error g3 $&g3_error gb $&gb_error out $&out_error V"

      * each node's shift decays over the window, g3's by 0.7, out's by 0.55
      let g2_offset = ($g2_offset) - g2_error/0.9
      let g3_offset = ($g3_offset) - g3_error/0.7
      let gb_offset = ($gb_offset) - gb_error/0.9
      let out_offset = ($out_offset) - out_error/0.55
      set g2_offset = $&g2_offset
      set g3_offset = $&g3_offset
      set gb_offset = $&gb_offset
      set out_offset = $&out_offset
      destroy all
      if $close eq 1
        set settled = 1
        break
      end
    end

    if $settled eq 0
      echo "blocker: case $case did not settle at level $level"
      set settled_all = 0
    end
    if $level eq 0
      set alone = ( $alone $gain_db )
      set g2_alone = $g2_offset
      set g3_alone = $g3_offset
      set gb_alone = $gb_offset
      set out_alone = $out_offset
    else
      set gains = ( $gains $gain_db )
    end
    set previous = $level
  end
end

* TABLE
setplot new
let level_dbm = vector($level_count)
let gain_2g4_db = vector($level_count)
let gain_5g6_db = vector($level_count)
let alone_2g4_db = vector($level_count)*0 + $alone[1]
let alone_5g6_db = vector($level_count)*0 + $alone[2]
let index = 0
foreach level $levels
  let level_dbm[index] = $level
  let index = index + 1
end
let index = 0
foreach gain $gains
  if index lt $level_count
    let gain_2g4_db[index] = $gain
  else
    let gain_5g6_db[index - $level_count] = $gain
  end
  let index = index + 1
end
setscale level_dbm

if $settled_all eq 1
  set wr_singlescale
  set wr_vecnames
  wrdata blocker.dat gain_2g4_db gain_5g6_db alone_2g4_db alone_5g6_db
else
  echo "error: no table, since the operating point or a level did not settle"
end
.endc
.end
