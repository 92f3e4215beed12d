# Bance UWB receive LNA

A wideband low-noise amplifier for the receiver of a UWB ranging microcontroller on IHP SG13G2.
It covers 3.1 to 10.6 GHz, matches the pad to 50 ohm and drives the on-chip mixer (100 fF in parallel with 2 kohm).
The input is a common-gate stage whose channel noise is cancelled by a common-source path, and a series-peaked common-source buffer drives the mixer.
Every device is a 1.2 V sg13_lv MOS, and every stage is biased from one 10 uA reference through mirrors.
A power-down sequencer (rtl/lna_seq.sv) turns the bias off between ranging chunks and wakes the LNA with a fast start, raising ready 11 clock cycles after it samples en high.

```
 rfin    lna_match          lna_core + lna_passive                                              lna_buffer
                                     vdd              vdd                                             vdd
                                     R1, Lp           R_L, Lpl                                        Rb
                                     |                |                                               |
 pad --L1--+--L2-- src --+-- M1 (CG) -- dcg --Cc3-- g3 -- M3                                        |
 150f      |                |   gate vg1                     |                                         |
          Lsh               +--Lg2--Cc2-- g2 -- M2 --------- sum --Ls4--Cc4-- gb -- Mb -- drain --Lpk-- Co -- out
           |
          vss
 iref 10 uA -- PMOS mirrors -- diode replicas -- vg1, vb23 (g2, g3), vbb (gb) through 5 kohm feeds
```

| port | direction | function |
|---|---|---|
| rfin | in | pad, from the 50 ohm antenna port |
| out | out | mixer input |
| iref | in | 10 uA bias reference, sourced into the pin from vdd |
| vdd, vss | supply | 1.08 to 1.32 V |

## Power-down and wake-up

lna_rx (spice/lna_rx.spice) is the IP as the microcontroller sees it: the LNA with the sequencer's routed netlist of kit standard cells, as the kit's stock OpenROAD flow leaves it (buffers, ties and hold cells included, fillers left out).

| port | direction | function |
|---|---|---|
| rfin, out, iref | | as for lna |
| clk | in | 124.8 MHz receiver clock |
| rst_n | in | asynchronous reset, active low, released synchronously inside |
| en | in | receive enable, launched by a flop of the controller on clk |
| ready | out | high while the gain is settled |
| vdd | supply | analog, 1.08 to 1.32 V |
| dvdd | supply | sequencer, same range |
| vss | ground | shared |

| state | on | fast | bypass | ready | next |
|---|---|---|---|---|---|
| OFF | 0 | 0 | 0 | 0 | START one cycle after en is sampled high |
| START | 1 | 1 | 1 | 0 | HOLD after N_FAST = 5 cycles |
| HOLD | 1 | 0 | 1 | 0 | SETTLE after N_HOLD = 4 cycles |
| SETTLE | 1 | 0 | 0 | 0 | ON after N_SETTLE = 1 cycle |
| ON | 1 | 0 | 0 | 1 | stays while en is high |

en sampled low takes every state to OFF one cycle later, and rst_n low takes it there at once.
In power-down on and fast are both low: the reference copy is cut, vbp is pulled to vdd and vg1, vb23 and vbb to vss, so every RF device and replica is off while the reference diode stays on.
During fast, boost mirrors and switched replicas drive every bias node near its own final value.
While bypass is high, switches across the gate feeds let g2, g3 and gb follow their replicas (vb23 and vbb). Bypass stays high through HOLD, after the boost is switched out, so the gates settle with the main mirrors and the summing node's step is absorbed before the feeds are left on their own.
Every other bench ties on to vdd and fast and bypass to vss, the state that the sequencer holds while ready is high.

The sequencer draws 14.5 to 19.0 uA from dvdd in power-down (16.6 uA at tt), because its reset synchroniser, its en flop, its clock gate and its clock buffers run on the free clock (seq_off_current_ua of the wake bench, routed netlist). With the Yosys netlist and no clock tree it drew 7.4 to 9.6 uA across the corners.

The wake bench (benches/wake.sp) ramps the supplies in 40 ns, starts the clock on the first edge after the ramp, releases rst_n, holds en low for 330 ns, wakes the LNA, drops en for a short power-down of 10 cycles (80 ns) and wakes it again.
It reads the 6.5 GHz gain over 26 tone periods (4 ns) from each ready against the gain 200 ns after the second ready, and each bias node over 20 tone periods from ready against the same settled window.
The power-down currents are read over the ten cycles before en is launched, where the tail of the ramp still adds a little, so they read slightly high.

| corner | en sampled to ready (ns) | gain from ready (dB) | gain error, long / short power-down (dB) | largest gate error at ready (mV) | vdd current in power-down (uA) | dvdd current in power-down (uA) |
|---|---|---|---|---|---|---|
| tt | 88.72 | 17.15 | 0.187 / 0.187 | -3.7 (gb, short) | 0.043 | 16.6 |
| fast_cold_low_res | 88.53 | 18.19 | 0.362 / 0.362 | -6.6 (gb, short) | 0.021 | 19.0 |
| slow_cold | 89.08 | 16.57 | 0.616 / 0.602 | -10.5 (gb, long) | 0.014 | 14.6 |
| fast_cold | 88.53 | 18.91 | 0.268 / 0.268 | -5.0 (gb, long) | 0.050 | 19.0 |
| slow_hot_high_res | 89.06 | 15.48 | 0.233 / 0.236 | -4.8 (gb, short) | 0.059 | 14.5 |

The figures come from `signoff run signoff/lna.toml` in CI on a clean clone of commit 8ef8963, with the core and the buffer extracted and the sequencer's routed netlist. The limits are 100 ns, 10 dB, 1 dB and 1 uA, and every row is met at every corner.
The wake bench runs gear at reltol 2e-4, which reads each tone gain about 0.12 dB lower than 1e-4 and moves the gain error by 0.003 dB (design notes, wake bench run time).
At slow_cold gb is still 10.5 mV low at ready (10.3 mV after the short power-down), which costs most of that corner's 0.62 dB. Before this release it was 8.0 mV and 0.38 dB; it grew with the smaller Mb and the bias branches at a third of their current, and the cause was not run down. gb misses the 2 mV per gate at ready of the design review at every corner, which signoff/pending lists. Every other node is within 4.9 mV at every corner.
In that CI run the wake bench took 13.3 to 17.6 minutes a corner of wall time, beside the other benches (slow_cold the longest, tt 14.8), against the 45 minutes of its limit.

![One wake-up at tt](doc/wake.png)

The plot is generated by `make plots` (doc/plot_wake.py) from the trace that the wake bench writes at tt in the last `signoff run`, with the core extracted. The output amplitude is half the swing of v(out) in 0.5 ns bins, and the tone runs only from 4.5 ns before each expected ready and over the settled window.

## Results

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the ports, the operating conditions, every row of the specification at every corner from the last `signoff run`, and what changed from the published design.

The core (M1, M2, M3, the mirrors and the replicas) and the buffer (Mb, Rb and Co) are drawn in Magic and extracted with their wiring capacitance. The match, the passives and the coils, Lpk among them, are simulated from their schematics, with the estimated wire loads of spice/wires.spice outside the two drawn blocks.
Every extracted figure below comes from `signoff run signoff/lna.toml` in CI on a clean clone of commit 8ef8963, with the core's and the buffer's layouts as committed and the sequencer's routed netlist. The schematic figures come from `signoff sim signoff/lna.toml BENCH --corner CORNER --schematic` on the same circuit, where the drawn cells' own wiring is left out and only the loads outside them remain.
The design notes (drawn buffer) give the rows of the ac, noise, sparam and tone benches at the five corners with the buffer as its schematic and extracted. The lowest gain falls by 0.47 to 0.85 dB and the noise figure rises by at most 0.04 dB.
The corners are those of the specification's limits: tt (1.2 V, 27 C), fast_cold_low_res (ff, 1.32 V, -40 C, low-resistance, low-capacitance passives), slow_cold (ss, 1.08 V, -40 C), fast_cold (ff, 1.32 V, -40 C, high-resistance passives) and slow_hot_high_res (ss, 1.08 V, 85 C, high-resistance resistors).
fast_cold_low_res, where S11 is highest, took the place of the slow, hot corner with low-resistance passives, which is now one of the crossings.

The table gives each row before this release (`signoff run signoff/lna.toml` in CI on a clean clone of commit e13a3f4, core and buffer extracted) and now (the run of 8ef8963 above).
The gain ripple is the highest less the lowest gain from 3.1 to 10.6 GHz, which the ac bench prints as gain_ripple_db; no row judges it, and its figures before come from the ac bench's curves of the same circuit as e13a3f4.
"not run" marks a figure that was not read in the run before; the blocker bench's figures before are given with its table below.

| row | limit | run | tt | fast_cold_low_res | slow_cold | fast_cold | slow_hot_high_res |
|---|---|---|---|---|---|---|---|
| gain, lowest in band (dB) | at least 10 | before | 17.60 | 19.10 | 17.15 | 19.01 | 15.69 |
| | | now | 17.37 | 18.63 | 17.15 | 19.19 | 15.66 |
| gain ripple, 3.1 to 10.6 GHz (dB) | no row, aim within 3 | before | 3.97 | 3.79 | 4.49 | 4.81 | 4.09 |
| | | now | 1.46 | 1.74 | 1.52 | 1.59 | 1.30 |
| S11, highest in band (dB) | at most -7 | before | -8.88 | -7.85 | -8.74 | -8.38 | -9.36 |
| | | now | -8.96 | -8.01 | -8.55 | -8.51 | -9.14 |
| noise figure, highest in band (dB) | at most 5.5 | before | 4.22 | 3.34 | 3.59 | 3.38 | 5.12 |
| | | now | 3.93 | 3.04 | 3.33 | 3.04 | 4.85 |
| noise figure, ten mismatch samples (dB) | at most 5.5 | before |  |  |  |  | 5.06 to 5.24 |
| | | now |  |  |  |  | 4.77 to 4.93 |
| gain, ten mismatch samples (dB) | at least 10 | before |  |  |  |  | 15.34 to 15.84 |
| | | now |  |  |  |  | 15.33 to 16.01 |
| input IP3, 7.4 and 7.8 GHz (dBm, model) | at least -10 | before | -6.20 | -6.58 | -8.01 | -8.14 | -6.09 |
| | | now | -6.32 | -7.14 | -7.80 | -7.88 | -5.80 |
| model gain error at 6.5 GHz (dB) | at most 1 | before | 0.09 | 0.07 | 0.33 | 0.49 | 0.14 |
| | | now | 0.19 | 0.15 | 0.21 | 0.30 | 0.24 |
| Rollett k, lowest 0.1 to 30 GHz | above 1 | before | 2.84 | 2.63 | 2.81 | 2.46 | 3.18 |
| | | now | 2.80 | 2.53 | 2.66 | 2.08 | 3.25 |
| \|delta\|, highest 0.1 to 30 GHz | below 1 | before | 0.769 | 0.772 | 0.770 | 0.770 | 0.769 |
| | | now | 0.740 | 0.714 | 0.714 | 0.760 | 0.716 |
| power (mW) | at most 18 at tt | before | 16.5 |  |  |  |  |
| | | now | 14.9 |  |  |  |  |
| tone gain from a supply ramp (dB) | at least 10 | before | 18.7 | 20.1 | 18.4 | 20.3 | 16.9 |
| | | now | 17.4 | 18.6 | 17.3 | 19.3 | 15.8 |
| UWB pulse gain from a supply ramp (dB) | at least 10 at tt | before | 19.0 |  |  |  |  |
| | | now | 17.7 |  |  |  |  |
| en sampled to ready (ns) | at most 100 | before | 88.72 | 88.53 | 89.08 | 88.53 | 89.06 |
| | | now | 88.72 | 88.53 | 89.08 | 88.53 | 89.06 |
| gain from ready (dB) | at least 10 | before | 18.49 | 19.85 | 17.88 | 20.05 | 16.65 |
| | | now | 17.15 | 18.19 | 16.57 | 18.91 | 15.48 |
| gain from ready against settled (dB) | at most 1 | before | 0.064 | 0.144 | 0.376 | 0.083 | 0.115 |
| | | now | 0.187 | 0.362 | 0.616 | 0.268 | 0.236 |
| vdd current in power-down (uA) | at most 1 | before | 0.047 | 0.019 | 0.012 | 0.051 | 0.081 |
| | | now | 0.043 | 0.021 | 0.014 | 0.050 | 0.059 |
| noise figure at tt, stretch (dB) | at most 4 | before | 4.22 |  |  |  |  |
| | | now | 3.93 |  |  |  |  |
| input IP3 across the band, stretch (dBm, model) | at least -8 | before | -8.75 | -8.83 | -10.04 | -10.08 | -8.24 |
| | | now | -7.87 | -8.98 | -9.37 | -9.58 | -7.13 |
| sequencer bench failures | 0 | before | 0 |  |  |  |  |
| | | now | 0 |  |  |  |  |
| sequencer outputs unknown after reset | 0 | before | 0 |  |  |  |  |
| | | now | 0 |  |  |  |  |
| sequencer flow violations | 0 | before | 0 |  |  |  |  |
| | | now | 0 |  |  |  |  |
| sequencer setup slack, slow (ns) | at least 0 | before | 2.153 |  |  |  |  |
| | | now | 2.153 |  |  |  |  |
| sequencer hold slack, slow (ns) | at least 0 | before | 0.373 |  |  |  |  |
| | | now | 0.373 |  |  |  |  |
| sequencer setup slack, fast (ns) | at least 0 | before | 2.596 |  |  |  |  |
| | | now | 2.596 |  |  |  |  |
| sequencer hold slack, fast (ns) | at least 0 | before | 0.096 |  |  |  |  |
| | | now | 0.096 |  |  |  |  |
| 2.4 GHz blocker for 1 dB, stretch (dBm) | at least -10 | before | not run | not run | not run | not run | not run |
| | | now | -15.78 | -15.84 | -17.48 | -17.56 | -15.90 |
| 5.6 GHz blocker for 1 dB, stretch (dBm) | at least -15 | before | not run | not run | not run | not run | not run |
| | | now | -15.57 | -16.14 | -17.05 | -17.65 | -15.59 |

The model rows come from the Verilog-A model (model/lna.va), which the model bench (measure/model.py) fits at each corner to the extracted core's and the buffer's DC transfers and to the whole LNA's AC response and noise, and then runs.
At tt the same bench runs a transistor two-tone of the whole circuit at 7.4 and 7.8 GHz, and the bench fails if the model ever reads more than 1 dB above it.
`make linearity` runs the transistor two-tone at every corner (doc/linearity.rst), and `make sweeps` runs the model's IIP3 and compression across the band (doc/model_sweeps.rst). Both were rerun for this release through `signoff sim`, with the core and buffer extracted: linearity on commit d6f77e8, where the transistors read 0.99 to 1.25 dB above the model at 7.4 and 7.8 GHz at every corner, and sweeps on 82ec65f.
The planted fault tests/faults/buffer_feed_from_vg1.patch feeds the buffer's gate from M1's replica. Since the model takes the output stage's cubic from tones, the iip3 row no longer catches it (-7.53 dBm at worst), and it stands in signoff/pending as a listed miss, with the circuit fault that the specification asks to move a figure of the model; eleven other slips run for one are in the design notes (planted fault for the model).

The input match lost 1.3 dB of S11 to the power-down (-6.66 dB at fast_cold_low_res, core extracted). About 0.27 dB came from the bypass switches, 0.24 dB from gb's fast-start devices in the core and 0.54 dB from gb's wiring into the drawn core.
MRF3, MNS8 and MPS8 now sit in lna_passive beside the gb bypass, so gb does not enter the core, and the T was retuned (Lsh 2.5 nH, L2 0.05 nH, Lg2 0.08 nH). When the gain was flattened it moved again to L1 0.45 nH, Lsh 4 nH and Lg2 0.3 nH (design notes, gain shape, noise and the buffer's current). The wider gb bypass of the held bypass took back 0.2 dB of it (design notes, input match with the power-down).

`signoff run signoff/lna_core.toml` judges the core alone: drc, lvs and pex pass, and its noise-figure row reads within 0.02 dB of the figures above, with the buffer as its schematic (3.94 dB at tt in the CI run of 8ef8963). It ends in SIGNOFF PASS.
The core is 113.9 by 132.9 um (15134 um^2) and carries 1482 fF of extracted wiring capacitance, 542 fF of it on vbp. On the RF nets it adds 11.0 fF on src, 10.9 fF on dcg, 23.5 fF on g2, 15.7 fF on g3 and 52.8 fF on sum, and gb does not enter it (sums of the wiring capacitors in the netlist of `signoff extract`, commit 243b1b4, whose layout 8ef8963 keeps). The bias PMOS are drawn with fingers of 12 to 13 um, and the extracted core has 528 MOS.

The bias figures below come from the tone bench before its tone starts, in the same run: the drain currents of M1, M2, M3 and Mb, and the least vds - vdsat of every mirror and RF device.

| corner | M1 (mA) | M2 (mA) | M3 (mA) | Mb (mA) | least vds - vdsat (mV) | device | power (mW) |
|---|---|---|---|---|---|---|---|
| tt | 1.96 | 6.03 | 1.51 | 2.50 | 228 | MN2 | 14.9 |
| fast_cold_low_res | 2.11 | 6.59 | 1.65 | 2.71 | 239 | MN2 | 17.8 |
| slow_cold | 1.74 | 5.27 | 1.32 | 2.13 | 215 | MP4 | 11.7 |
| fast_cold | 2.11 | 6.47 | 1.62 | 2.68 | 239 | MN2 | 17.6 |
| slow_hot_high_res | 1.79 | 5.44 | 1.36 | 2.25 | 170 | MN4 | 12.1 |

The specification judges power at tt only.

The blocker bench (benches/blocker.sp) reads the gain of a -40 dBm signal under a blocker stepped from -29 to -14 dBm in 3 dB, a 2.4 GHz blocker beside a 6.4 GHz signal and a 5.6 GHz blocker beside 8.0 GHz. measure/blocker.py interpolates the blocker level that lowers the gain by 1 dB between the two levels around it.
The coupling capacitors and Co are precharged to the shift that each blocker level makes, because their feeds would otherwise take some 100 ns of transient a level to settle. At tt, windows up to 40 ns read the same gain within 0.002 dB.
Its two stretch rows in signoff/lna.toml (at least -10 and -15 dBm) gate nothing and are there so that signoff runs and prints the bench at every corner.
The figures below come from the CI run of 8ef8963 above, with the core and the buffer extracted. Before this release (`signoff sim signoff/lna.toml blocker` on the circuit of commit 0c29200) they read -18.77 to -21.48 dBm at 2.4 GHz and -17.64 to -19.27 dBm at 5.6 GHz.

| corner | 2.4 GHz blocker for 1 dB (dBm) | 5.6 GHz blocker for 1 dB (dBm) | gain at 6.4 GHz (dB) | gain at 8.0 GHz (dB) | run time in CI (min) |
|---|---|---|---|---|---|
| tt | -15.78 | -15.57 | 17.53 | 17.38 | 5.4 |
| fast_cold_low_res | -15.84 | -16.14 | 18.73 | 18.72 | 5.2 |
| slow_cold | -17.48 | -17.05 | 17.40 | 17.13 | 5.0 |
| fast_cold | -17.56 | -17.65 | 19.38 | 19.19 | 5.4 |
| slow_hot_high_res | -15.90 | -15.59 | 15.93 | 15.64 | 4.0 |

Both stretch rows are still missed at every corner, by 5.8 to 7.6 dB for the 2.4 GHz blocker and by 0.6 to 2.7 dB for the 5.6 GHz blocker, and stand in signoff/pending.
`make crossings` runs the ac, noise, sparam and tone benches at eight crossings of the specification's ranges and the wake bench at three more, through `signoff sim` on signoff/crossings.toml, and writes doc/crossings.rst from signoff's values and row verdicts. In the last run (commit 2011463, core and buffer extracted, routed sequencer) every row is met at every crossing but power, which the specification judges at tt alone (18.15 mW at ff, 1.32 V, 85 C), and the vdd current in power-down below. The thinnest margins there are the lowest gain at 15.07 dB (ss, 1.08 V, 85 C, low-resistance passives), S11 at -8.59 dB (ss, 1.32 V, -40 C), the noise figure at 4.80 dB (the same slow, hot corner) and 124 mV of vds over vdsat at ff, 1.08 V, 85 C. The wake rows are met with the supplies 0.24 V apart either way (ready 88.56 to 88.85 ns, gain error at most 0.335 dB). At ff and 85 C, at 1.08 V as well as 1.32 V, the vdd current in power-down is over the 1 uA that the specification's limit sets at the locked corners, mostly the subthreshold leakage of the RF devices. It is 1.31 uA at 1.32 V in that run, and the 1.08 V case comes from the wake bench run alone at ff_hot_bcs_bcs (`signoff sim signoff/crossings.toml wake`, commit 4b06f3e). The miss is not mended and stands in signoff/pending.
What is still open is listed in signoff/pending, which `make check` prints: the plain PMOS mirrors where the specification asks for wide-swing cascodes, the power-down current at ff and 85 C, at 1.08 V as well as 1.32 V, the planted buffer-feed fault that the iip3 row no longer catches and the circuit fault that should move a figure of the model, the model's IIP3 across the band against its stretch row, the blocker aims, and gb's error at ready.

![Gain, S11 and noise figure at the five corners](doc/response.png)

The plot is generated by `make plots` (doc/plot_response.py) from the curves that the ac and noise benches write in the last `signoff run`, with the core extracted. The dashed lines are the specification's limits and the band is shaded.

![The drawn core](doc/lna_core_layout.png)

The layout plot is generated by `make plots` (doc/plot_layout.py) from build/layout/lna_core.gds. The M2 and M3 row, with MR2 and MR3 at its ends, is at the bottom, with M1, MR1 and R1 above it. Above them are two NMOS rows (the fast replicas with their switches, the pulls and the NMOS receivers, then the mirrors with their switches), and in the n-well the PMOS receivers with the fast-start PMOS, the boost PMOS, and the PMOS mirrors at the top. XCK lies over the wiring channel between the NMOS and PMOS rows and is drawn in Metal5 and TopMetal1.

![The drawn buffer](doc/lna_buffer_layout.png)

The buffer is drawn by layout/lna_buffer.tcl and plotted in the same way. Mb is one row of 56 fingers at the bottom, on a 3 um vss bus below and a 3 um drain bus above, which carry its 2.1 to 2.8 mA. Rb sits above the drain bus at the left with the vdd bus over it, and Co fills the right. Lpk is not drawn. The level above places it as a lumped coil between the drain and peak ports on the east edge.
The buffer is 46.1 by 43.9 um (2023 um^2) and carries 62.3 fF of extracted wiring, 29.2 fF of it on drain (`signoff extract`, commit 243b1b4).
`signoff run signoff/lna_buffer.toml` judges the buffer alone, with the core and the other cells as schematics. drc, lvs and pex pass, its gain row reads 17.03 dB at slow_hot_high_res (CI run of 8ef8963), and it ends in SIGNOFF PASS.

| lna_buffer port | edge | layer |
|---|---|---|
| gb | south | Metal3 |
| vss | west | Metal2, on the substrate ring |
| vdd | west | Metal2 |
| drain | east | Metal2 |
| peak | east | Metal5 (Co bottom plate) |
| out | north | TopMetal1 (Co top plate) |

The two-port S-parameters are committed as Touchstone files, one for each corner, in doc/sparam/lna_CORNER.s2p.
They come from the sparam bench with the core and the buffer extracted, from 0.1 to 30 GHz in 100 MHz steps.
Port 1 is the pad and port 2 the mixer input, both at 50 ohm, and the mixer input (100 fF in parallel with 2 kohm) is inside the two-port.
`make touchstone` runs the bench at every corner of signoff/lna.toml and writes build/sparam/ with measure/touchstone.py.
`make check` builds them before `signoff run`, whose rebuilt check fails when a committed file differs from the one just built, so the files are copied from build/sparam/ and committed with every change to the circuit.

## Usage

```
make            # install what is missing, build the netlists and the layout, print the typical results
make check      # pytest, then signoff run on every configuration in signoff/
make layout     # draw the core and the buffer into build/layout/lna_core.gds and lna_buffer.gds
make model      # compile model/lna.va into build/model/lna.osdi
make plots      # response plot from the last signoff run, and the layout plots
make datasheet  # the datasheet's results table, comparison table and plots from the last signoff run
make touchstone # S-parameters at every corner, core and buffer extracted, into build/sparam/*.s2p
make crossings  # the benches at the corner crossings through signoff sim, outside CI, into doc/crossings.rst
make cancellation # noise figure against the cancellation ratio, R1 swept by signoff sim --at, schematic core at tt, outside CI, into doc/cancellation.rst
make linearity  # transistor two-tone beside the model's IIP3 at every corner, core and buffer extracted, outside CI, into doc/linearity.rst
make sweeps     # the model's IIP3 and P1dB across the band at every corner, outside CI, into doc/model_sweeps.rst and .png
make logic      # the sequencer's bench and reset test in Icarus, as the logic bench of signoff runs them
make flow       # the sequencer through the kit's stock OpenROAD flow into build/flow, which make netlists also runs
```

The crossings and sweeps run `signoff sim` with SWEEP_JOBS parallel runs (4 unless set). CORNERS (linearity and sweeps, every corner of the configuration when empty), CROSSINGS, WAKE_CROSSINGS (empty leaves the wake bench out), CANCELLATION_CORNER and R1_LENGTHS narrow a run, for example `make crossings CROSSINGS=slow_hot WAKE_CROSSINGS= SWEEP_JOBS=2`.

`make` runs every bench at tt in one `signoff sim` call, so a first run takes about as long as its slowest bench, the wake bench, which took 14.8 minutes at tt in the CI run of 8ef8963 with the core and buffer extracted. `make` itself was not timed. `make check` is the test command that CI runs (.ci/run).

## Tools

The project needs these on PATH or under PDK_ROOT:

- `signoff`, the sign-off command. It judges each row of the specification at every corner. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.
- xschem, which netlists the leaf cells into build/xschem.
- Magic, which draws the core and the buffer from layout/lna_core.tcl and layout/lna_buffer.tcl with the PDK's device generators, and the klayout Python module ($PYTHON_EXE), which adds the EXTBlock layer that Magic leaves out over the rppd resistors and draws the layout plots.
- tclsh, for the logic bench and the sequencer's run of the stock flow.
- Icarus Verilog (iverilog and vvp), which runs the sequencer's bench. CI installs iverilog with apt when it is missing.
- The stock OpenROAD flow at $FLOW_HOME (default /opt/orfs/flow) with its ihp-sg13g2 platform, openroad, Yosys with read_slang and KLayout, which synthesise, place and route the sequencer.
- ngspice 45 with the OSDI models of the IHP SG13G2 PDK under PDK_ROOT.
- OpenVAF, which compiles the Verilog-A model.
- python3 with pytest and numpy (requirements.txt). `make plots`, `make datasheet`, `make cancellation` and `make sweeps` also need matplotlib, which they install when it is missing.

## Contents

| path | contents |
|---|---|
| xschem/ | leaf cells lna_core, lna_passive, lna_match and lna_buffer, and the coil symbol |
| spice/ | top level (lna.spice), lumped coil model and estimated wire loads |
| layout/ | the Magic scripts of the core and the buffer, and their GDS post-step |
| rtl/ | the power-down sequencer (lna_seq) |
| tb/ | the sequencer's self-checking bench with its model of the analog wake-up, its reset test, the script that runs both, and the flow bench that times the routed sequencer |
| flow/ | the sequencer's configuration, SDC, power grid, tracks and post-CTS repair for the stock OpenROAD flow |
| benches/ | ngspice testbenches ac, noise, sparam, tone, pulse and blocker, the transistor two-tone, and the block decks that the model is fitted from |
| model/ | the Verilog-A model, compiled by `make model` with OpenVAF into build/model/lna.osdi |
| measure/ | post-processing of the noise, S-parameter, tone and blocker benches, the IIP3 extraction, the model fit and its bench, and the Touchstone writer |
| scripts/ | the sequencer's run of the stock flow and the conversion of its routed netlist to a SPICE subcircuit |
| signoff/ | signoff configurations for the whole LNA and the core, copies of the locked limits, the pending list, and the configurations that `make crossings`, `make linearity` and `make cancellation` run outside CI |
| tests/ | pytest known-answer cases for the measurement scripts, and the planted faults |
| doc/ | datasheet, design review table, design notes, crossing results, the cancellation-ratio sweep, the linearity results at the corners, the Touchstone files, and the pages and plots with their generators |
