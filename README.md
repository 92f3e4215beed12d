# Bance UWB receive LNA

A wideband low-noise amplifier for the receiver of a UWB ranging microcontroller on IHP SG13G2.
It covers 3.1 to 10.6 GHz, matches the pad to 50 ohm and drives the on-chip mixer (100 fF in parallel with 2 kohm).
The input is a common-gate stage whose channel noise is cancelled by a common-source path, and a series-peaked common-source buffer drives the mixer.
Every device is a 1.2 V sg13_lv MOS, and every stage is biased from one 10 uA reference through mirrors.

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

## Results

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the ports, the operating conditions, every row of the specification at every corner from the last `signoff run`, and what changed from the published design.

The core (M1, M2, M3, the mirrors and the replicas) is drawn in Magic and extracted with its wiring capacitance. The match, the passives, the coils and the buffer are simulated from their schematics, with the estimated wire loads of spice/wires.spice outside the core.
Every extracted figure below comes from `signoff run signoff/lna.toml`, with the core's layout as committed. The schematic figures come from `signoff sim signoff/lna.toml BENCH --corner CORNER --schematic` on the same circuit, where the core's own wiring is left out and only the loads outside it remain.
The corners are those of the specification's limits: tt (1.2 V, 27 C), slow_hot (ss, 1.08 V, 85 C, low-resistance passives), slow_hot_high_res (ss, 1.08 V, 85 C, high-resistance resistors), slow_cold (ss, 1.08 V, -40 C) and fast_cold (ff, 1.32 V, -40 C, high-resistance passives).

| row | limit | from | tt | slow_hot | slow_hot_high_res | slow_cold | fast_cold | status |
|---|---|---|---|---|---|---|---|---|
| gain, lowest in band (dB) | at least 10 | extracted | 18.5 | 17.1 | 16.8 | 18.1 | 19.8 | met |
| | | schematic | 19.9 | 18.5 | 18.1 | 19.4 | 21.0 | |
| S11, highest in band (dB) | at most -7 | extracted | -9.3 | -10.0 | -10.0 | -8.9 | -8.5 | met |
| | | schematic | -10.1 | -11.0 | -11.1 | -9.7 | -9.1 | |
| noise figure, highest in band (dB) | at most 5.5 | extracted | 4.13 | 4.86 | 4.99 | 3.50 | 3.30 | met |
| | | schematic | 3.71 | 4.60 | 4.50 | 3.14 | 2.98 | |
| noise figure, ten mismatch samples (dB) | at most 5.5 | extracted | | 4.81 to 4.96 | 4.94 to 5.10 | | | met |
| gain, ten mismatch samples (dB) | at least 10 | extracted | | 16.8 to 17.3 | | | | met |
| input IP3, 7.4 and 7.8 GHz (dBm) | at least -10 | model | -6.29 | -5.23 | -6.19 | -7.93 | -7.91 | met |
| model gain error at 6.5 GHz (dB) | at most 1 | model | 0.03 | 0.03 | 0.08 | 0.06 | 0.12 | met |
| Rollett k, lowest 0.1 to 30 GHz | above 1 | extracted | 2.37 | 2.83 | 2.63 | 2.31 | 2.02 | met |
| \|delta\|, highest 0.1 to 30 GHz | below 1 | extracted | 0.739 | 0.722 | 0.721 | 0.723 | 0.758 | met |
| power (mW) | at most 18 at tt | extracted | 16.5 | | | | | met |
| tone gain from a supply ramp (dB) | at least 10 | extracted | 20.3 | 18.6 | 18.7 | 20.1 | 21.8 | met |
| UWB pulse gain from a supply ramp (dB) | at least 10 at tt | extracted | 20.5 | | | | | met |
| noise figure at tt, stretch (dB) | at most 4 | extracted | 4.13 | | | | | missed |
| | | schematic | 3.71 | | | | | |
| input IP3 across the band, stretch (dBm) | at least -8 | model | -8.98 | -7.57 | -8.85 | -10.78 | -10.69 | missed at four corners |

The model rows come from the Verilog-A model (model/lna.va), which the model bench (measure/model.py) fits at each corner to the extracted core's and the buffer's DC transfers and to the whole LNA's AC response and noise, and then runs.
At tt the same bench runs a transistor two-tone of the whole circuit at 7.4 and 7.8 GHz, which reads -6.23 dBm against the model's -6.29 dBm, and the bench fails if the model ever reads more than 1 dB above it.
The model's input 1 dB compression point at 6.5 GHz is -16.7 dBm at tt and -18.3 dBm at the cold corners.
`make linearity` runs the transistor two-tone at every corner (doc/linearity.rst), and `make sweeps` runs the model's IIP3 and compression across the band (doc/model_sweeps.rst).
The planted fault tests/faults/buffer_feed_from_vg1.patch feeds the buffer's gate from M1's replica, and the iip3 row catches it at the cold and high-resistance corners.

`signoff run signoff/lna_core.toml` judges the core alone: drc, lvs and pex pass, and its noise-figure row reads the same figures as above with the core extracted. It ends in SIGNOFF PASS.
With the power-down and fast-start devices the core is 117.9 by 120.0 um (14146 um^2) and carries 1743 fF of extracted wiring capacitance, against 112.9 by 84.5 um and 883 fF before them. On the RF nets it still adds 11 fF on src, 11 fF on dcg, 24 fF on g2, 16 fF on g3 and 53 fF on sum (`signoff extract` on commit 6ab0063, each net's total to every other net).
The drawn core costs 1.2 to 1.4 dB of gain and 0.26 to 0.49 dB of noise figure against the schematic. Part of it is the wiring, and part comes from the RF devices being simulated finger by finger, with more gate capacitance and their own junctions.

With the core extracted the noise figure peaks at 10.6 GHz at every corner, and the worst mismatch sample (slow_hot_high_res) leaves 0.40 dB to the limit.
The specification judges power at tt only. At fast_cold the circuit draws 19.3 mW from 1.32 V (tone bench, idle window).
Every mirror and RF device keeps at least 167 mV of vds over vdsat at the five corners, read by the tone bench before its tone starts. The drain currents of M1, M2, M3 and Mb at tt are 1.97, 6.06, 1.52 and 3.26 mA.
`make crossings` runs the ac, noise, sparam and tone benches at seven corner crossings of the specification's ranges, with the core extracted, and writes doc/crossings.rst. Every row is met there. The thinnest margins are S11 at -7.79 dB at ff, 1.32 V, -40 C with bcs passives, and 75 mV of bias margin on MN2 at ff, 1.08 V, 85 C.
What is still open against the specification is listed in signoff/pending, which `make check` prints: the plain PMOS mirrors where the specification asks for wide-swing cascodes, and the later power-down mode.

![Gain, S11 and noise figure at the five corners](doc/response.png)

The plot is generated by `make plots` (doc/plot_response.py) from the curves that the ac and noise benches write in the last `signoff run`, with the core extracted. The dashed lines are the specification's limits and the band is shaded.

![The drawn core](doc/lna_core_layout.png)

The layout plot is generated by `make plots` (doc/plot_layout.py) from build/layout/lna_core.gds. The M2 and M3 row, with MR2 and MR3 at its ends, is at the bottom, with M1, MR1 and R1 above it. Above them are two NMOS rows (the fast replicas with their switches, the pulls and the NMOS receivers, then the mirrors with their switches), and in the n-well the PMOS receivers with the fast-start PMOS, the boost PMOS, and the PMOS mirrors at the top. XCK lies over the wiring channel between the NMOS and PMOS rows and is drawn in Metal5 and TopMetal1, which the plot leaves out.

The two-port S-parameters are committed as Touchstone files, one for each corner, in doc/sparam/lna_CORNER.s2p.
They come from the sparam bench with the core extracted, from 0.1 to 30 GHz in 100 MHz steps.
Port 1 is the pad and port 2 the mixer input, both at 50 ohm, and the mixer input (100 fF in parallel with 2 kohm) is inside the two-port.
`make touchstone` runs the bench at every corner of signoff/lna.toml and writes build/sparam/ with measure/touchstone.py.
`make check` builds them before `signoff run`, whose rebuilt check fails when a committed file differs from the one just built, so the files are copied from build/sparam/ and committed with every change to the circuit.

## Usage

```
make            # install what is missing, build the netlists and the layout, print the typical results
make check      # pytest, then signoff run on every configuration in signoff/
make layout     # draw the core into build/layout/lna_core.gds
make model      # compile model/lna.va into build/model/lna.osdi
make plots      # response plot from the last signoff run, and the layout plot
make datasheet  # the datasheet's results table, comparison table and plots from the last signoff run
make touchstone # S-parameters at every corner, core extracted, into build/sparam/*.s2p
make crossings  # the benches at the corner crossings, outside CI, into doc/crossings.rst
make cancellation # noise figure against the cancellation ratio, schematic core at tt, outside CI, into doc/cancellation.rst
make linearity  # transistor two-tone beside the model's IIP3 at every corner, core extracted, outside CI, into doc/linearity.rst
make sweeps     # the model's IIP3 and P1dB across the band at every corner, outside CI, into doc/model_sweeps.rst and .png
make logic      # the sequencer's bench and reset test in Icarus, as the logic bench of signoff runs them
```

`make` runs each bench once at tt through `signoff sim`. `make check` is the test command that CI runs (.ci/run).

## Tools

The project needs these on PATH or under PDK_ROOT:

- `signoff`, the sign-off command. It judges each row of the specification at every corner. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.
- xschem, which netlists the leaf cells into build/xschem.
- Magic, which draws the core from layout/lna_core.tcl with the PDK's device generators, and the klayout Python module ($PYTHON_EXE), which adds the EXTBlock layer that Magic leaves out over the rppd resistor and draws the layout plot.
- tclsh, for the logic bench, `make crossings`, `make cancellation`, `make linearity` and `make sweeps`.
- Icarus Verilog (iverilog and vvp), which runs the sequencer's bench, and Yosys with read_slang, which synthesises the sequencer into kit standard cells. CI installs iverilog with apt when it is missing.
- ngspice 45 with the OSDI models of the IHP SG13G2 PDK under PDK_ROOT.
- OpenVAF, which compiles the Verilog-A model.
- python3 with pytest and numpy (requirements.txt). `make plots`, `make datasheet`, `make cancellation` and `make sweeps` also need matplotlib, which they install when it is missing.

## Contents

| path | contents |
|---|---|
| xschem/ | leaf cells lna_core, lna_passive, lna_match and lna_buffer, and the coil symbol |
| spice/ | top level (lna.spice), lumped coil model and estimated wire loads |
| layout/ | the core's Magic script and its GDS post-step |
| rtl/ | the power-down sequencer (lna_seq) |
| tb/ | the sequencer's self-checking bench with its model of the analog wake-up, its reset test, and the script that runs both |
| benches/ | ngspice testbenches ac, noise, sparam, tone and pulse, the transistor two-tone, and the block decks that the model is fitted from |
| model/ | the Verilog-A model, compiled by `make model` with OpenVAF into build/model/lna.osdi |
| measure/ | post-processing of the noise, S-parameter and tone benches, the IIP3 extraction, the model fit and its bench, and the Touchstone writer |
| scripts/ | the corner-crossing runner, the cancellation-ratio sweep, the linearity runs of the model bench, and the sequencer's synthesis and its conversion to a SPICE subcircuit |
| signoff/ | signoff configurations for the whole LNA and the core, copies of the locked limits, and the pending list |
| tests/ | pytest known-answer cases for the measurement scripts, and the planted faults |
| doc/ | datasheet, design review table, design notes, crossing results, the cancellation-ratio sweep, the linearity results at the corners, the Touchstone files, and the plots with their generators |
