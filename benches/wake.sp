LNA wake-up from power-down, sequencer and analog together
.include spice/lna_rx.spice
.options method=gear reltol=1e-4

* CLOCK AND TIMING
* 124.8 MHz receiver clock. The controller's en flop changes D half a cycle
* before the edge that launches en, and the sequencer samples en one cycle later.
.param period=8.01282n
.param wake_cycles=11
.param launch_1=100
.param drop=120
.param launch_2=130
.param t_end=1500n
.param dvdd_offset=0

* SUPPLIES
Vdd vdd 0 pwl(0 0 100n {vdd})
Vdvdd dvdd 0 pwl(0 0 100n {vdd + dvdd_offset})
Vbench bench 0 pwl(0 0 100n {vdd})

* REFERENCE ON ITS OWN SOURCE
Vref vref 0 pwl(0 0 100n {vdd})
Iref vref iref pwl(0 0 100n 10u)
Rref vref iref 1meg
Cref iref 0 50f

* CLOCK THROUGH A KIT BUFFER, 100 PS EDGES
Vclk clk_source 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
Rclk clk_source clk_drive 50
xclkbuf clk clk_drive bench 0 sg13g2_buf_2

* RESET, RELEASED AFTER THE RAMP
Vrst rst_source 0 pwl(0 0 200n 0 200.1n {vdd})
Rrst rst_source rst_n 1k

* EN FROM A KIT FLOP ON THE BUFFERED CLOCK
* D rises half a cycle before launch edge 1, falls before edge drop and rises
* again before edge launch_2, so the short power-down lasts launch_2 - drop cycles.
Vd d_source 0 pwl(0 0
+ {(launch_1-0.5)*period} 0 {(launch_1-0.5)*period+100p} {vdd}
+ {(drop-0.5)*period} {vdd} {(drop-0.5)*period+100p} 0
+ {(launch_2-0.5)*period} 0 {(launch_2-0.5)*period+100p} {vdd})
Rd d_source en_d 1k
xenflop en en_b clk en_d bench_high bench 0 sg13g2_dfrbp_1
Rhigh bench bench_high 1k

* 6.5 GHZ TONE, -40 DBM AVAILABLE, 6.325 MV EMF
* It runs from 20 ns before each expected ready and over the final 20 ns only,
* because a tone over the whole run would cost 30 to 40 tone benches.
.param ready_1={(launch_1+1+wake_cycles)*period}
.param ready_2={(launch_2+1+wake_cycles)*period}
Vgate tone_gate 0 pwl(0 0
+ {ready_1-20n} 0 {ready_1-19n} 1 {ready_1+15n} 1 {ready_1+16n} 0
+ {ready_2-20n} 0 {ready_2-19n} 1 {ready_2+15n} 1 {ready_2+16n} 0
+ {t_end-21n} 0 {t_end-20n} 1)
Bs emf 0 v=6.325m*sin(2*pi*6.5g*time)*v(tone_gate)
Rs emf rfin 50

xrx rfin out iref clk rst_n en ready vdd dvdd 0 lna_rx

* MIXER INPUT
Cmix out 0 100f
Rmix out 0 2k

.control
set num_threads=1
save v(out) v(tone_gate) v(en) v(clk) v(ready) v(vdd) v(iref) v(xrx.on) v(xrx.fast) i(vdd) i(vdvdd)
+ v(xrx.xlna.xcore.vbp) v(xrx.xlna.vg1) v(xrx.xlna.vb23) v(xrx.xlna.vbb)
+ v(xrx.xlna.g2) v(xrx.xlna.g3) v(xrx.xlna.gb)
tran 2p 1500n 0 100p

let half = v(vdd)[length(v(vdd)) - 1]/2

* POWER-DOWN CURRENT, NO TONE
meas tran pd_supply avg i(vdd) from=600n to=780n
meas tran seq_off_supply avg i(vdvdd) from=600n to=780n
meas tran seq_on_supply avg i(vdvdd) from=1300n to=1450n
let pd_current_ua = -pd_supply*1e6
let seq_off_current_ua = -seq_off_supply*1e6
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
meas tran iref_settled avg v(iref) from=1440n to=1478n
meas tran vbp_settled avg v(xrx.xlna.xcore.vbp) from=1440n to=1478n
meas tran vg1_settled avg v(xrx.xlna.vg1) from=1440n to=1478n
meas tran g2_settled avg v(xrx.xlna.g2) from=1440n to=1478n
meas tran g3_settled avg v(xrx.xlna.g3) from=1440n to=1478n
meas tran gb_settled avg v(xrx.xlna.gb) from=1440n to=1478n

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

* The tone must run from 10 ns before each ready to 10 ns after it, or no gain is printed.
let before_1 = ready_rise_1 - 10n
let after_1 = ready_rise_1 + 10n
let before_2 = ready_rise_2 - 10n
let after_2 = ready_rise_2 + 10n
meas tran gate_before_1 find v(tone_gate) at=$&before_1
meas tran gate_after_1 find v(tone_gate) at=$&after_1
meas tran gate_before_2 find v(tone_gate) at=$&before_2
meas tran gate_after_2 find v(tone_gate) at=$&after_2
let window_ok = (gate_before_1 gt 0.99) & (gate_after_1 gt 0.99) & (gate_before_2 gt 0.99) & (gate_after_2 gt 0.99)

echo "ready_1_ns = $&ready_1_ns"
echo "ready_2_ns = $&ready_2_ns"
echo "ready_ns = $&ready_ns"
echo "pd_current_ua = $&pd_current_ua"
echo "seq_off_current_ua = $&seq_off_current_ua"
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

* TONE GAIN OVER 65 WHOLE PERIODS
* linearize starts a new plot, so the ready times travel as variables
set ready_1 = "$&ready_rise_1"
set ready_2 = "$&ready_rise_2"
if window_ok
  set window_ok = 1
else
  set window_ok = 0
end
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(en) v(xrx.on) v(xrx.fast) v(ready) v(out)

linearize v(out)
let step = time[1] - time[0]
let count = floor(10n/step + 0.5) - 1
let start_1 = floor($ready_1/step + 0.5)
let start_2 = floor($ready_2/step + 0.5)
let start_end = floor(1490n/step + 0.5)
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
