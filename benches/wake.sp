LNA wake-up from power-down, sequencer and analog together
.include spice/lna_rx.spice
* Gear at 2e-4 damps the tone, so the gain reads about 0.12 dB lower than at
* 1e-4, in about 0.6 of the CPU time. Both readings of the gain error are
* damped alike.
.options method=gear reltol=2e-4

* CLOCK AND TIMING
* 124.8 MHz receiver clock. The controller's en flop changes D half a cycle
* before the edge that launches en, and the sequencer samples en one cycle later.
.param period=8.01282n
.param wake_cycles=11
.param ramp=40n
.param release=8
.param launch_1=46
.param drop=60
.param launch_2=70
.param ready_1={(launch_1+1+wake_cycles)*period}
.param ready_2={(launch_2+1+wake_cycles)*period}
.param tone_lead=4.5n
.param read_time=4n
.param settle_time=200n
.param settled_start={ready_2+settle_time}
.param t_end={settled_start+read_time+0.5n}
.param dvdd_offset=0
.csparam period={period}
.csparam ramp={ramp}
.csparam release={release}
.csparam launch_1={launch_1}
.csparam settled_start={settled_start}
.csparam t_end={t_end}
.csparam read_time={read_time}

* SUPPLIES
* A ramp of 40 ns, then 330 ns of power-down before en is launched. The
* feed capacitors that the ramp charges decay through the 5 kohm feeds with
* about 25 ns, so the power-down current is read over the last ten cycles of it.
Vdd vdd 0 pwl(0 0 {ramp} {vdd})
Vdvdd dvdd 0 pwl(0 0 {ramp} {vdd + dvdd_offset})
Vbench bench 0 pwl(0 0 {ramp} {vdd})

* REFERENCE ON ITS OWN SOURCE
Vref vref 0 pwl(0 0 {ramp} {vdd})
Iref vref iref pwl(0 0 {ramp} 10u)
Rref vref iref 1meg
Cref iref 0 50f

* CLOCK THROUGH A KIT BUFFER, 100 PS EDGES
* The clock starts on the first edge after the supply ramp, as a receiver clock
* from a PLL does, and keeps the edge grid of the constant period. Run through
* the ramp, its edges met the kit cells at 0.45 V, where the transient stopped
* with a time step too small at fast_cold_low_res.
.param clock_start={5*period}
Vclk clk_source 0 pulse(0 {vdd} {clock_start} 100p 100p {period/2-100p} {period})
Rclk clk_source clk_drive 50
xclkbuf clk clk_drive bench 0 sg13g2_buf_2

* RESET, RELEASED HALF A CYCLE BEFORE EDGE RELEASE
Vrst rst_source 0 pwl(0 0 {(release-0.5)*period} 0 {(release-0.5)*period+100p} {vdd})
Rrst rst_source rst_n 1k

* EN FROM A KIT FLOP ON THE BUFFERED CLOCK
* D rises half a cycle before launch edge 1, falls before edge drop and rises
* again before edge launch_2, so the short power-down lasts launch_2 - drop cycles.
* The flop is reset with the sequencer, so that no latch of its own is left
* undecided at the operating point.
Vd d_source 0 pwl(0 0
+ {(launch_1-0.5)*period} 0 {(launch_1-0.5)*period+100p} {vdd}
+ {(drop-0.5)*period} {vdd} {(drop-0.5)*period+100p} 0
+ {(launch_2-0.5)*period} 0 {(launch_2-0.5)*period+100p} {vdd})
Rd d_source en_d 1k
xenflop en en_b clk en_d rst_n bench 0 sg13g2_dfrbp_1

* 6.5 GHZ TONE, -40 DBM AVAILABLE, 6.325 MV EMF
* It runs from tone_lead before each expected ready to read_time after it, and
* over the settled window, because every nanosecond of tone costs as much CPU
* as 15 ns without it.
Vgate tone_gate 0 pwl(0 0
+ {ready_1-tone_lead} 0 {ready_1-tone_lead+1n} 1 {ready_1+read_time+1.5n} 1 {ready_1+read_time+2.5n} 0
+ {ready_2-tone_lead} 0 {ready_2-tone_lead+1n} 1 {ready_2+read_time+1.5n} 1 {ready_2+read_time+2.5n} 0
+ {settled_start-tone_lead} 0 {settled_start-tone_lead+1n} 1)
Bs emf 0 v=6.325m*sin(2*pi*6.5g*time)*v(tone_gate)
Rs emf rfin 50

xrx rfin out iref clk rst_n en ready vdd dvdd 0 lna_rx

* MIXER INPUT
Cmix out 0 100f
Rmix out 0 2k

.control
set num_threads=1
save v(out) v(tone_gate) v(en) v(clk) v(ready) v(vdd) v(iref) v(xrx.on) v(xrx.fast) v(xrx.bypass) i(vdd) i(vdvdd)
+ v(xrx.xlna.xcore.vbp) v(xrx.xlna.vg1) v(xrx.xlna.vb23) v(xrx.xlna.vbb)
+ v(xrx.xlna.g2) v(xrx.xlna.g3) v(xrx.xlna.gb)

let run_ok = 0
let start_ok = 0
tran 2p $&t_end 0 1n

* A run that stopped early prints nothing, because a measure past its end reads zero.
let run_ok = time[length(time) - 1] ge 0.9999*t_end
let half = v(vdd)[length(v(vdd)) - 1]/2

* START FROM RESET
* Every sequencer output must sit at its rail at the operating point and at
* the release, or no figure is printed.
let release_time = (release - 0.5)*period
meas tran on_start find v(xrx.on) at=$&ramp
meas tran fast_start find v(xrx.fast) at=$&ramp
meas tran ready_start find v(ready) at=$&ramp
meas tran on_release find v(xrx.on) at=$&release_time
meas tran fast_release find v(xrx.fast) at=$&release_time
meas tran ready_release find v(ready) at=$&release_time
let start_ok = (on_start lt 0.05) & (fast_start lt 0.05) & (ready_start lt 0.05) & (on_release lt 0.05) & (fast_release lt 0.05) & (ready_release lt 0.05)

* SETTLED POWER-DOWN
* The bias nodes must hold within 1 mV from time zero to the launch of en.
let off_to = (launch_1 - 1)*period
let off_from = (launch_1 - 11)*period
let drift = 0
foreach node iref xrx.xlna.xcore.vbp xrx.xlna.vg1 xrx.xlna.vb23 xrx.xlna.vbb xrx.xlna.g2 xrx.xlna.g3 xrx.xlna.gb
  let node_start = 1e3
  let node_end = -1e3
  meas tran node_start find v($node) at=$&off_from
  meas tran node_end find v($node) at=$&off_to
  let drift = (drift + abs(node_end - node_start) + abs(drift - abs(node_end - node_start)))/2
end
let drift_mv = 1e3*drift
let start_ok = start_ok & (drift lt 1m)

* POWER-DOWN CURRENT, NO TONE
* Whole cycles from two edges after the release to the edge before en is launched
meas tran pd_supply avg i(vdd) from=$&off_from to=$&off_to
meas tran seq_off_supply avg i(vdvdd) from=$&off_from to=$&off_to
let pd_current_ua = -pd_supply*1e6
let seq_off_current_ua = -seq_off_supply*1e6

* SEQUENCER CURRENT IN ON, TEN CYCLES BEFORE THE SETTLED WINDOW
let on_to = settled_start - 20n
let on_from = on_to - 10*period
meas tran seq_on_supply avg i(vdvdd) from=$&on_from to=$&on_to
let seq_on_current_ua = -seq_on_supply*1e6

* SAMPLING EDGES AND READY
meas tran en_rise_1 when v(en)=$&half rise=1
meas tran en_rise_2 when v(en)=$&half rise=2
meas tran edge_1 when v(clk)=$&half rise=1 from=$&en_rise_1
meas tran edge_2 when v(clk)=$&half rise=1 from=$&en_rise_2
meas tran ready_rise_1 when v(ready)=$&half rise=1
meas tran ready_rise_2 when v(ready)=$&half rise=2
let ready_1_ns = (ready_rise_1 - edge_1)*1e9
let ready_2_ns = (ready_rise_2 - edge_2)*1e9
let ready_ns = (ready_1_ns + ready_2_ns + abs(ready_1_ns - ready_2_ns))/2

* SETTLED BIAS, BEFORE THE FINAL TONE
let bias_to = settled_start - 6n
let bias_from = bias_to - 38n
meas tran iref_settled avg v(iref) from=$&bias_from to=$&bias_to
meas tran vbp_settled avg v(xrx.xlna.xcore.vbp) from=$&bias_from to=$&bias_to
meas tran vg1_settled avg v(xrx.xlna.vg1) from=$&bias_from to=$&bias_to
meas tran g2_settled avg v(xrx.xlna.g2) from=$&bias_from to=$&bias_to
meas tran g3_settled avg v(xrx.xlna.g3) from=$&bias_from to=$&bias_to
meas tran gb_settled avg v(xrx.xlna.gb) from=$&bias_from to=$&bias_to

* BIAS AT EACH READY, OVER 20 TONE PERIODS
let end_1 = ready_rise_1 + 20/6.5g
let end_2 = ready_rise_2 + 20/6.5g
meas tran iref_1 avg v(iref) from=$&ready_rise_1 to=$&end_1
meas tran vbp_1 avg v(xrx.xlna.xcore.vbp) from=$&ready_rise_1 to=$&end_1
meas tran vg1_1 avg v(xrx.xlna.vg1) from=$&ready_rise_1 to=$&end_1
meas tran g2_1 avg v(xrx.xlna.g2) from=$&ready_rise_1 to=$&end_1
meas tran g3_1 avg v(xrx.xlna.g3) from=$&ready_rise_1 to=$&end_1
meas tran gb_1 avg v(xrx.xlna.gb) from=$&ready_rise_1 to=$&end_1
meas tran iref_2 avg v(iref) from=$&ready_rise_2 to=$&end_2
meas tran vbp_2 avg v(xrx.xlna.xcore.vbp) from=$&ready_rise_2 to=$&end_2
meas tran vg1_2 avg v(xrx.xlna.vg1) from=$&ready_rise_2 to=$&end_2
meas tran g2_2 avg v(xrx.xlna.g2) from=$&ready_rise_2 to=$&end_2
meas tran g3_2 avg v(xrx.xlna.g3) from=$&ready_rise_2 to=$&end_2
meas tran gb_2 avg v(xrx.xlna.gb) from=$&ready_rise_2 to=$&end_2
let iref_error_long_mv = 1e3*(iref_1 - iref_settled)
let iref_error_short_mv = 1e3*(iref_2 - iref_settled)
let vbp_error_long_mv = 1e3*(vbp_1 - vbp_settled)
let vbp_error_short_mv = 1e3*(vbp_2 - vbp_settled)
let vg1_error_long_mv = 1e3*(vg1_1 - vg1_settled)
let vg1_error_short_mv = 1e3*(vg1_2 - vg1_settled)
let g2_error_long_mv = 1e3*(g2_1 - g2_settled)
let g2_error_short_mv = 1e3*(g2_2 - g2_settled)
let g3_error_long_mv = 1e3*(g3_1 - g3_settled)
let g3_error_short_mv = 1e3*(g3_2 - g3_settled)
let gb_error_long_mv = 1e3*(gb_1 - gb_settled)
let gb_error_short_mv = 1e3*(gb_2 - gb_settled)

* The tone must be at full amplitude from 3 ns before each ready to read_time
* after it, or no gain is printed.
let before_1 = ready_rise_1 - 3n
let after_1 = ready_rise_1 + read_time
let before_2 = ready_rise_2 - 3n
let after_2 = ready_rise_2 + read_time
meas tran gate_before_1 find v(tone_gate) at=$&before_1
meas tran gate_after_1 find v(tone_gate) at=$&after_1
meas tran gate_before_2 find v(tone_gate) at=$&before_2
meas tran gate_after_2 find v(tone_gate) at=$&after_2
let window_ok = (gate_before_1 gt 0.99) & (gate_after_1 gt 0.99) & (gate_before_2 gt 0.99) & (gate_after_2 gt 0.99)

if start_ok & run_ok
  echo "ready_1_ns = $&ready_1_ns"
  echo "ready_2_ns = $&ready_2_ns"
  echo "ready_ns = $&ready_ns"
  echo "pd_current_ua = $&pd_current_ua"
  echo "seq_off_current_ua = $&seq_off_current_ua"
  echo "pd_drift_mv = $&drift_mv"
  echo "seq_on_current_ua = $&seq_on_current_ua"
  echo "iref_error_long_mv = $&iref_error_long_mv"
  echo "iref_error_short_mv = $&iref_error_short_mv"
  echo "vbp_error_long_mv = $&vbp_error_long_mv"
  echo "vbp_error_short_mv = $&vbp_error_short_mv"
  echo "vg1_error_long_mv = $&vg1_error_long_mv"
  echo "vg1_error_short_mv = $&vg1_error_short_mv"
  echo "g2_error_long_mv = $&g2_error_long_mv"
  echo "g2_error_short_mv = $&g2_error_short_mv"
  echo "g3_error_long_mv = $&g3_error_long_mv"
  echo "g3_error_short_mv = $&g3_error_short_mv"
  echo "gb_error_long_mv = $&gb_error_long_mv"
  echo "gb_error_short_mv = $&gb_error_short_mv"
else
  echo "* the run stopped early or the sequencer did not start from reset, so no figure is printed"
end

* TONE GAIN OVER 26 WHOLE PERIODS AFTER READY
* linearize starts a new plot, so the ready times travel as variables
set ready_1 = "$&ready_rise_1"
set ready_2 = "$&ready_rise_2"
set settled = "$&settled_start"
if window_ok & start_ok & run_ok
  set window_ok = 1
else
  set window_ok = 0
end
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(en) v(xrx.on) v(xrx.fast) v(xrx.bypass) v(ready) v(out)

linearize v(out)
let step = time[1] - time[0]
let count = floor(read_time/step + 0.5) - 1
let start_1 = floor($ready_1/step + 0.5)
let start_2 = floor($ready_2/step + 0.5)
let start_end = floor($settled/step + 0.5)
let window = v(out)[start_1, start_1 + count]
let phase = 2*pi*6.5g*time[start_1, start_1 + count]
let gain_long_db = db(2*sqrt(mean(window*cos(phase))^2 + mean(window*sin(phase))^2)/(6.325m/2))
let window = v(out)[start_2, start_2 + count]
let phase = 2*pi*6.5g*time[start_2, start_2 + count]
let gain_short_db = db(2*sqrt(mean(window*cos(phase))^2 + mean(window*sin(phase))^2)/(6.325m/2))
let window = v(out)[start_end, start_end + count]
let phase = 2*pi*6.5g*time[start_end, start_end + count]
let gain_settled_db = db(2*sqrt(mean(window*cos(phase))^2 + mean(window*sin(phase))^2)/(6.325m/2))
let gain_db = (gain_long_db + gain_short_db - abs(gain_long_db - gain_short_db))/2
let error_long = abs(gain_long_db - gain_settled_db)
let error_short = abs(gain_short_db - gain_settled_db)
let gain_error_db = (error_long + error_short + abs(error_long - error_short))/2
if $window_ok
  echo "gain_long_db = $&gain_long_db"
  echo "gain_short_db = $&gain_short_db"
  echo "gain_settled_db = $&gain_settled_db"
  echo "gain_db = $&gain_db"
  echo "gain_error_db = $&gain_error_db"
else
  echo "* ready fell outside the tone windows, so no gain is printed"
end
.endc
.end
