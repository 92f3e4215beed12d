# Bance UWB receive LNA

A wideband low-noise amplifier for the receiver of a UWB ranging microcontroller on IHP SG13G2.
It covers 3.1 to 10.6 GHz, matches the pad to 50 ohm and drives the on-chip mixer (100 fF in parallel with 2 kohm).
The input is a common-gate stage whose channel noise is cancelled by a common-source path, and a series-peaked common-source buffer drives the mixer.
Every device is a 1.2 V sg13_lv MOS, and every stage is biased from one 10 uA reference through mirrors.

```
 rfin    lna_match             lna_core + lna_passive                                           lna_buffer
                                        vdd              vdd                                          vdd
                                        R1, Lp           R_L, Lpl                                     Rb
                                        |                |                                            |
 pad --L1--+--L2-- src --+-- M1 (CG) -- dcg --Cc3-- g3 -- M3                                          |
 150f      |             |   gate vg1                    |                                            |
          Lsh            +--Cc2-- g2 -- M2 ------------- sum --Ls4--Cc4-- gb -- Mb -- drain --Lpk-- Co -- out
           |
          vss
 iref 10 uA -- wide-swing cascode PMOS mirrors -- diode replicas -- vg1, vb23 (g2, g3), vbb (gb) through 5 kohm feeds
```

| port | direction | function |
|---|---|---|
| rfin | in | pad, from the 50 ohm antenna port |
| out | out | mixer input |
| iref | in | 10 uA bias reference, sourced into the pin from vdd |
| vdd, vss | supply | 1.08 to 1.32 V |

## Results

The first cut runs as transistors everywhere, with the core simulated as a schematic with estimated wire loads (spice/wires.spice).
Every figure below comes from `signoff run signoff/lna.toml` on the schematic at the corner named in its column.
The corners are those of the specification's limits: tt (1.2 V, 27 C), slow_hot (ss, 1.08 V, 85 C, low-resistance passives), slow_cold (ss, 1.08 V, -40 C) and fast_cold (ff, 1.32 V, -40 C, high-resistance passives).

| row | limit | tt | slow_hot | slow_cold | fast_cold | status |
|---|---|---|---|---|---|---|
| gain, lowest in band (dB) | at least 10 | 17.9 | 16.6 | 17.6 | 19.0 | met |
| S11, highest in band (dB) | at most -7 | -10.1 | -10.7 | -9.8 | -9.5 | met |
| noise figure, highest in band (dB) | at most 5.5 | 4.58 | 5.32 | 3.94 | 3.74 | met |
| noise figure, ten mismatch samples (dB) | at most 5.5 | | 5.25 to 5.38 | | | met |
| gain, ten mismatch samples (dB) | at least 10 | | 16.4 to 16.9 | | | met |
| Rollett k, lowest 0.1 to 30 GHz | above 1 | 5.5 | 6.5 | 5.5 | 4.9 | met |
| \|delta\|, highest 0.1 to 30 GHz | below 1 | 0.776 | 0.777 | 0.777 | 0.776 | met |
| power (mW) | at most 18 at tt | 16.5 | 13.9 | 13.3 | 19.0 | met |
| tone gain from a supply ramp (dB) | at least 10 | 20.6 | 19.2 | 20.5 | 21.9 | met |
| UWB pulse gain from a supply ramp (dB) | at least 10 at tt | 20.9 | | | | met |
| input IP3 (dBm) | at least -10 | | | | | model not built |
| model gain error (dB) | at most 1 | | | | | model not built |
| noise figure at tt, stretch (dB) | at most 4 | 4.58 | | | | missed |

The noise figure peaks at 10.6 GHz at every corner, where the common-gate drain rolls off, and its margin at slow_hot is 0.18 dB (0.12 dB in the worst mismatch sample).
The gain falls by about 5 dB across the band (23.3 to 17.9 dB at tt).
The specification judges power at tt only. At fast_cold the circuit draws 19.0 mW from 1.32 V.
The open rows, with their figures and reasons, are listed in signoff/pending, which `make check` prints.

## Usage

```
make            # install what is missing, build the netlists, print the typical results
make check      # pytest, then signoff run on every configuration in signoff/
```

`make` runs each bench once at tt through `signoff sim`. `make check` is the test command that CI runs (.ci/run).

## Tools

The project needs these on PATH or under PDK_ROOT:

- `signoff`, the sign-off command. It judges each row of the specification at every corner. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.
- xschem, which netlists the leaf cells into build/xschem.
- ngspice 45 with the OSDI models of the IHP SG13G2 PDK under PDK_ROOT.
- python3 with pytest (requirements.txt).

## Contents

| path | contents |
|---|---|
| xschem/ | leaf cells lna_core, lna_passive, lna_match and lna_buffer, and the coil symbol |
| spice/ | top level (lna.spice), lumped coil model and estimated wire loads |
| benches/ | ngspice testbenches ac, noise, sparam, tone and pulse |
| measure/ | post-processing of the noise and S-parameter benches |
| signoff/ | signoff configuration, copies of the locked limits, and the pending list |
| tests/ | pytest known-answer cases for the measurement scripts and the noise arithmetic |
| doc/ | design review table and design notes |
