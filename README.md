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
 pad --L1--+-- src --+-- M1 (CG) -- dcg --Cc3-- g3 -- M3                                              |
 150f      |         |   gate vg1                     |                                               |
          Lsh        +--Lg2--Cc2-- g2 -- M2 --------- sum --Ls4--Cc4-- gb -- Mb -- drain --Lpk-- Co -- out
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

| row | limit | core | tt | slow_hot | slow_hot_high_res | slow_cold | fast_cold | status |
|---|---|---|---|---|---|---|---|---|
| gain, lowest in band (dB) | at least 10 | extracted | 18.7 | 17.2 | 16.9 | 18.3 | 19.9 | met |
| | | schematic | 20.0 | 18.6 | 18.3 | 19.5 | 21.1 | |
| S11, highest in band (dB) | at most -7 | extracted | -9.5 | -10.1 | -10.2 | -9.2 | -8.7 | met |
| | | schematic | -10.2 | -11.0 | -11.1 | -10.0 | -9.3 | |
| noise figure, highest in band (dB) | at most 5.5 | extracted | 4.05 | 4.79 | 4.92 | 3.43 | 3.23 | met |
| | | schematic | 3.66 | 4.59 | 4.44 | 3.08 | 2.92 | |
| noise figure, ten mismatch samples (dB) | at most 5.5 | extracted | | 4.74 to 4.88 | 4.87 to 5.02 | | | met |
| | | schematic | | 4.49 to 4.63 | 4.35 to 4.48 | | | |
| gain, ten mismatch samples (dB) | at least 10 | extracted | | 16.9 to 17.4 | | | | met |
| Rollett k, lowest 0.1 to 30 GHz | above 1 | extracted | 2.25 | 2.68 | 2.50 | 2.19 | 1.92 | met |
| \|delta\|, highest 0.1 to 30 GHz | below 1 | extracted | 0.721 | 0.719 | 0.718 | 0.720 | 0.742 | met |
| power (mW) | at most 18 at tt | extracted | 16.5 | | | | | met |
| tone gain from a supply ramp (dB) | at least 10 | extracted | 20.3 | 18.7 | 18.7 | 20.2 | 21.9 | met |
| UWB pulse gain from a supply ramp (dB) | at least 10 at tt | extracted | 20.6 | | | | | met |
| input IP3 (dBm) | at least -10 | | | | | | | model not built |
| model gain error (dB) | at most 1 | | | | | | | model not built |
| noise figure at tt, stretch (dB) | at most 4 | extracted | 4.05 | | | | | missed |
| | | schematic | 3.66 | | | | | |

`signoff run signoff/lna_core.toml` judges the core alone: drc, lvs and pex pass, and its noise-figure row reads the same figures as above with the core extracted. It ends in SIGNOFF PASS.
The core is 112.9 by 84.5 um (9541 um^2) and carries 883 fF of extracted wiring capacitance. On the RF nets it adds 11 fF on src, 11 fF on dcg, 24 fF on g2, 16 fF on g3 and 53 fF on sum (`signoff extract`, each net's total to every other net).
The drawn core costs 1.2 to 1.4 dB of gain and 0.2 to 0.5 dB of noise figure against the schematic. Part of it is the wiring, and part comes from the RF devices being simulated finger by finger, with more gate capacitance and their own junctions.

With the core extracted the noise figure peaks at 10.6 GHz at every corner, and the worst mismatch sample (slow_hot_high_res) leaves 0.48 dB to the limit.
The specification judges power at tt only. At fast_cold the circuit draws 19.3 mW from 1.32 V (tone bench, idle window).
Every mirror and RF device keeps at least 167 mV of vds over vdsat at the five corners, read by the tone bench before its tone starts. The drain currents of M1, M2, M3 and Mb at tt are 1.98, 6.06, 1.52 and 3.26 mA.
`make crossings` runs the ac, noise, sparam and tone benches at seven corner crossings of the specification's ranges, with the core extracted, and writes doc/crossings.rst. Every row is met there. The thinnest margins are S11 at -8.07 dB at ff, 1.32 V, -40 C with bcs passives, and 75 mV of bias margin on MN2 at ff, 1.08 V, 85 C.
The open rows, with their figures and reasons, are listed in signoff/pending, which `make check` prints.

![Gain, S11 and noise figure at the five corners](doc/response.png)

The plot is generated by `make plots` (doc/plot_response.py) from the curves that the ac and noise benches write in the last `signoff run`, with the core extracted. The dashed lines are the specification's limits and the band is shaded.

![The drawn core](doc/lna_core_layout.png)

The layout plot is generated by `make plots` (doc/plot_layout.py) from build/layout/lna_core.gds. The M2 and M3 row, with MR2 and MR3 at its ends, is at the bottom, with M1, MR1 and R1 above it, then the NMOS mirrors and the PMOS mirrors in their n-well at the top.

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
make plots      # response plot from the last signoff run, and the layout plot
make datasheet  # the datasheet's results table, comparison table and plots from the last signoff run
make touchstone # S-parameters at every corner, core extracted, into build/sparam/*.s2p
make crossings  # the benches at the corner crossings, outside CI, into doc/crossings.rst
make cancellation # noise figure against the cancellation ratio, schematic core at tt, outside CI, into doc/cancellation.rst
make linearity  # transistor two-tone beside the model's IIP3 at every corner, core extracted, outside CI, into doc/linearity.rst
make sweeps     # the model's IIP3 and P1dB across the band at every corner, outside CI, into doc/model_sweeps.rst and .png
```

`make` runs each bench once at tt through `signoff sim`. `make check` is the test command that CI runs (.ci/run).

## Tools

The project needs these on PATH or under PDK_ROOT:

- `signoff`, the sign-off command. It judges each row of the specification at every corner. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.
- xschem, which netlists the leaf cells into build/xschem.
- Magic, which draws the core from layout/lna_core.tcl with the PDK's device generators, and the klayout Python module ($PYTHON_EXE), which adds the EXTBlock layer that Magic leaves out over the rppd resistor and draws the layout plot.
- tclsh, for `make crossings`, `make cancellation`, `make linearity` and `make sweeps`.
- ngspice 45 with the OSDI models of the IHP SG13G2 PDK under PDK_ROOT.
- python3 with pytest and numpy (requirements.txt). `make plots`, `make datasheet`, `make cancellation` and `make sweeps` also need matplotlib, which they install when it is missing.

## Contents

| path | contents |
|---|---|
| xschem/ | leaf cells lna_core, lna_passive, lna_match and lna_buffer, and the coil symbol |
| spice/ | top level (lna.spice), lumped coil model and estimated wire loads |
| layout/ | the core's Magic script and its GDS post-step |
| benches/ | ngspice testbenches ac, noise, sparam, tone and pulse |
| measure/ | post-processing of the noise, S-parameter and tone benches, and the Touchstone writer |
| scripts/ | the corner-crossing runner, the cancellation-ratio sweep, and the linearity runs of the model bench |
| signoff/ | signoff configurations for the whole LNA and the core, copies of the locked limits, and the pending list |
| tests/ | pytest known-answer cases for the measurement scripts, and the planted faults |
| doc/ | datasheet, design review table, design notes, crossing results, the cancellation-ratio sweep, the linearity results at the corners, the Touchstone files, and the plots with their generators |
