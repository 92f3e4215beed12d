UWB receive LNA datasheet
=========================

The LNA is the receive front end of a UWB ranging microcontroller on IHP SG13G2.
It sits between the antenna pad and the on-chip mixer, matches the pad to 50 ohm, and gives at least 10 dB of gain from 3.1 to 10.6 GHz into the mixer input (100 fF in parallel with 2 kohm).
The input is a common-gate transistor (M1) with its gate AC-grounded, matched through a T network of coils (series L1, shunt Lsh, series L2) that absorbs the 150 fF pad.
A common-source transistor (M2) senses the input node through a coupling capacitor, and a second one (M3) senses the drain of M1.
Both invert into one shared load, so the signal adds there, while the channel noise of M1, which has opposite signs at its source and drain, cancels.
A series-peaked common-source buffer (Mb) drives the mixer.
Every device is a 1.2 V sg13_lv MOS, and every stage is biased from one 10 uA reference through PMOS mirrors and diode replicas.
There is no trim.
A power-down sequencer of kit standard cells (lna_rx) turns the bias off between ranging chunks and raises ready 11 cycles of the 124.8 MHz clock after it samples en high. The wake-up figures are in the README.

Ports
-----

======== ========= ===============================================================
port     direction function
======== ========= ===============================================================
rfin     in        pad, from the 50 ohm antenna port (the 150 fF pad is inside)
out      out       mixer input, AC-coupled, so the mixer sets its own DC level
iref     in        10 uA bias reference, sourced into the pin from vdd
vdd, vss supply    1.08 to 1.32 V
======== ========= ===============================================================

Operating conditions
--------------------

================= ===============================================
condition         value
================= ===============================================
supply            1.08 to 1.32 V, 1.2 V typical
temperature       -40 to 85 C
bias reference    10 uA into iref
source            50 ohm at rfin
load              100 fF in parallel with 2 kohm from out to vss
band              3.1 to 10.6 GHz
================= ===============================================

Gain is the mixer-input voltage over half the source's open-circuit voltage.
The rows are judged at the corners of the specification's limits.

================= ======= ====== ===== ========= =========
corner            process vdd    temp  resistors capacitors
================= ======= ====== ===== ========= =========
tt                tt      1.2 V  27 C  typical   typical
fast_cold_low_res ff      1.32 V -40 C bcs       bcs
slow_cold         ss      1.08 V -40 C wcs       bcs
fast_cold         ff      1.32 V -40 C wcs       wcs
slow_hot_high_res ss      1.08 V 85 C  wcs       bcs
================= ======= ====== ===== ========= =========

The vdd current in power-down is at most 0.06 uA at these corners, and the sequencer draws 14.5 to 19.0 uA from dvdd in power-down (16.6 uA at tt), because its reset synchroniser, en flop, clock gate and clock buffers run on the free clock (wake bench, core and buffer extracted, routed netlist).

Results
-------

Every figure below comes from ``signoff run signoff/lna.toml`` in CI on a clean clone of commit 8ef8963.
In that run the core (M1, M2, M3, the mirrors and the replicas) and the buffer (Mb, Rb and Co) are extracted layouts with their wiring capacitance, and the match, the passives and the coils, Lpk among them, are simulated from their schematics with the estimated wire loads of spice/wires.spice.
The wake bench simulates the sequencer's routed netlist from the stock OpenROAD flow, and the flow rows come from that flow's own timing and checks.
The model rows come from the Verilog-A model, fitted at each corner to the extracted core, the buffer and the whole LNA.
The mismatch rows give the lowest and highest figure over ten fixed-seed samples, and a dash marks a corner at which the specification does not judge the row.
Note that signoff's own table (build/signoff/lna/spec/table.md) reads "on the schematic" for every row, because it names the configuration by its cells other than the drawn ones, which are all schematic.

.. include:: datasheet_results.rst

In the second table the transistor two-tone is run at tt alone, where the model bench fails if the model's IIP3 reads more than 1 dB above it.

In the last run the noise figure's stretch row is met: 3.93 dB at tt with the core and buffer extracted, and 3.68 dB with both as schematics (doc/cancellation.rst), against its 4 dB.
The model's IIP3 across the band misses its stretch row of -8 dBm at fast_cold_low_res, slow_cold and fast_cold (-8.98, -9.37 and -9.58 dBm).
It is lowest at the 10.2 and 10.6 GHz pair at every corner, as the IIP3 plot below shows, where the fitted model's gain reads 1.2 to 1.5 dB under the transistors (the dashed curves of the band plot); at 7.4 and 7.8 GHz the transistors' two-tone reads 0.99 to 1.25 dB above the model (doc/linearity.rst).
Both are listed in signoff/pending.

.. figure:: datasheet_band.png

   Gain, S11 and noise figure over the band at the five corners, from the ac and noise benches of the last ``signoff run``, with the core and buffer extracted.
   The dashed gain curves are the model fitted at each corner (model_ac.dat of the model bench), which the model_gain row judges at 6.5 GHz only.
   The black dashed lines are the specification's limits.
   Generated by ``make datasheet`` (doc/datasheet.py).

.. figure:: datasheet_iip3.png

   Input IP3 of the model across the band at the five corners, from model_band.csv of the model bench in the last ``signoff run``.
   Each point is a two-tone pair 0.4 GHz apart, plotted at its centre, and the circled points are the tones at 7.4 and 7.8 GHz that the iip3 row judges.
   The solid bar is that row's limit and the dashed line the stretch row's.
   Generated by ``make datasheet`` (doc/datasheet.py).

Group delay
-----------

A ranging receiver takes the time of arrival from the received pulse, so the LNA's group delay enters the range as an offset, its spread across corners as an error that a calibration at one corner leaves, and its ripple within a channel as pulse distortion.
The tables below give the group delay of the in-system transfer, the mixer-input voltage over the incident wave with port 2 open, at the centre of each 499.2 MHz UWB channel of the band (IEEE 802.15.4 channels 1 to 3, 5, 6, 8 and 9).
They are computed from the committed Touchstone files by ``make ranging`` (measure/group_delay.py), on their 100 MHz grid, and the ripple is the highest less the lowest delay from edge to edge of each channel.

The Touchstone files give S11 with port 2 at 50 ohm, as the format defines it.
In the system port 2 is open, because the mixer load is inside the two-port, and S11 is then S11 + S12 S21 / (1 - S22).
The s11 row of the specification is the in-system figure, and the last table gives both.
Its in-system column equals the s11 row of the last ``signoff run`` at every corner, to the printed digits.

.. include:: datasheet_ranging.rst

The delay falls from about 111 ps in channel 1 to 76 to 78 ps in channels 5 to 9 at tt.
Across the corners it spreads by at most 9.0 ps (channel 2), which is 2.7 mm of range, and by 1.2 to 2.1 ps in channels 5 to 9.
The ripple within a channel is 2.0 to 9.6 ps in channels 1 to 3 and at most 2.6 ps in channels 5 to 9.
With port 2 at 50 ohm, S11 is 2.2 to 3.1 dB higher than in the system, so a simulation that loads the Touchstone files with 50 ohm at port 2 sees S11 above -7 dB.

Other records
-------------

- The two-port S-parameters at each corner are in doc/sparam/lna_CORNER.s2p, from the sparam bench with the core and buffer extracted, 0.1 to 30 GHz in 100 MHz steps. Port 1 is the pad and port 2 the mixer input, both at 50 ohm, with the mixer load inside the two-port. ``make touchstone`` writes them.
- doc/crossings.rst holds the ac, noise, sparam and tone benches at eight corner crossings of the specification's ranges and the wake bench at three more, with the core and buffer extracted (``make crossings``, through ``signoff sim`` on signoff/crossings.toml).
- doc/cancellation.rst holds the noise figure against the cancellation ratio, swept through R1 at tt on the schematic core (``make cancellation``).
- ``make linearity`` writes doc/linearity.rst and ``make sweeps`` writes doc/model_sweeps.rst, the longer linearity records outside CI.
- doc/design_notes.rst keeps the design failures met on the way, and doc/design_review.rst the review findings.

Changes from the published design
---------------------------------

The design starts from the LNA of "A Low Power CMOS UWB LNA with Sub-1V Supply Voltage and Noise Cancellation Technique", a 0.18 um RF CMOS design for 2 to 12 GHz.
It builds on the conventional noise-cancelling common-gate LNA in two ways (sections 2 and 3).
A capacitor from the output of its cancelling stage to the gate of its common-gate transistor boosts that transistor's gm, and a coupling capacitor splits the bias of the two input stages so that the supply can go below 1 V.
We keep the cancelling structure and the bias split, and change the rest for the reasons below.
The device names differ.

=============================================== ========================================== ==================================================
role                                            published design (Table 1)                 this design
=============================================== ========================================== ==================================================
common-gate input                               M1, 15 / 0.18 um                           M1, 48 / 0.13 um, 2.0 mA
common-source stage that senses the input       M4, 144 / 0.18 um                          M2, 192 / 0.13 um, 6.0 mA
common-source stage driven from M1's drain      M2, 14.7 / 0.18 um (10.5 um after layout,  M3, 48 / 0.13 um, 1.5 mA
                                                Table 2)
gm-boost capacitor to M1's gate                 C1, 20.28 fF                               none, M1's gate is bypassed by Cg (10 pF)
bias split between the input stages             C2, 951 fF                                 Cc2, 4.7 pF (and Cc3 into M3)
drain loads of the two cancelling paths         loss resistances RL1 and RL2 of its coils  R1 (186 ohm) and R_L (45 ohm), kit rppd
                                                L1 (1.22 nH) and L2 (5.24 nH), section 2-1 resistors with peaking coils Lp and Lpl
=============================================== ========================================== ==================================================

The figures side by side, with the table or section of the published design that each comes from, are generated with the results above.
The published figures are its own simulations, and the two gains are not measured into the same load (see the mixer load below).

.. include:: datasheet_comparison.rst

Supply and headroom
~~~~~~~~~~~~~~~~~~~

The published LNA runs from 0.8 V, with its output buffer designed for 1 V (section 3-1).
Its section 3 explains how it gets below 1 V.
In the conventional design the bias of the cancelling transistor is fed through the input coil, so the common-gate source sits above ground and the supply must exceed the sum of two thresholds.
Its capacitor C2 parts the two biases, which lets the common-gate source sit lower.

The specification here sets one supply of 1.08 to 1.32 V for 1.2 V sg13_lv devices, so there is no sub-1 V mode to reach.
We keep the split all the same, because it is what lets each stage sit at its own mirror-defined bias.
Cc2 couples the input node to M2's gate, and M1's source sits at ground through the shunt coil Lsh.
The headroom that the higher supply gives is spent on the bias network and on the stage currents.
At 1.08 V the replica gates sit near 0.7 V, which left too little for cascoded PMOS mirrors, so the mirrors are plain with a length of 1 um (design notes, bias headroom).
The specification asks for wide-swing cascode mirrors, so this stands open in signoff/pending.
The smallest vds over vdsat of every mirror and RF device is in the table of figures that no row judges.
The current is also higher than in the published design, because M2 runs 6 mA to hold the noise figure at the slow, hot corners (design notes, noise figure at 10.6 GHz).

Sizing for the cancellation condition
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the published design the noise of M1 cancels when (1 + A) gm1 RL1 gm2 RL2 = gm4 RL2 (section 2-1, equation 5).
With its match condition Rs = 1/(gm1 (1 + A)) (equation 3) this reduces to gm4 Rs = gm2 RL1, in its own device names.

Here the same condition reads gm2 D2 Rs = gm3 D3 R1.
D2 and D3 are the coupling dividers that Cc2 and Cc3 form with the gate capacitance of M2 and M3, and they enter the condition as gains of their own.
M2 and M3 have the same length and current density and share one replica, so their gm ratio is their width ratio of 4, held by the interdigitated pair in the drawn core.
R1 would then meet the condition at 250 ohm at tt, with the dividers below. It is 186 ohm (2.6 um), which leaves part of M1's noise uncancelled at 6.5 GHz and lowers the noise figure at the band edges, which set the noise row.

``make cancellation`` swept R1 from 1.4 to 5.6 um at tt on the schematic core and buffer (doc/cancellation.rst).
The nominal R1 gives a cancellation ratio gm2 D2 Rs / (gm3 D3 R1) of 1.342 at 6.5 GHz, with gm2 of 52.95 mS, gm3 of 13.24 mS, D2 of 1.128 (Lg2 lifts the M2 path) and D3 of 0.903.
On that schematic circuit the highest noise figure in band is 3.68 dB at the nominal R1 and lowest at 2.8 um (3.63 dB), and the noise figure at 6.5 GHz is within 0.01 dB of its lowest (3.11 dB) there.
R1 was set at 2.6 um with the core and buffer extracted, where it balanced the noise figures at the two band edges (design notes, gain shape, noise and the buffer's current).
The published design moved its M2 from 14.7 to 10.5 um after layout (Tables 1 and 2), while here the ratio is fixed by the finger count of the pair.

The removed gm-boost
~~~~~~~~~~~~~~~~~~~~

In the published design C1 feeds the inverted output of the cancelling stage (gain A) to the gate of M1, so M1's vgs is (1 + A) times larger and its input resistance is 1/(gm1 (1 + A)) (section 2-1, equations 1 to 3).
M1 can then run at a (1 + A) times smaller gm1, and so at less current, which is one of the two ways it saves power.

The specification (section 2) asks for the gate of the common-gate transistor to be AC-grounded, and Cg does that here.
Without the boost the input resistance depends on gm1 alone and not on A, which moves with process, supply and temperature, so the match does not follow the cancelling stage's gain.
The price is M1's current, 2 mA for 1/gm1 of 50 ohm, about 2.4 mW of the power at 1.2 V, which fits under the specification's 18 mW.
There is also no loop around the input stage, and the Rollett rows are met from 0.1 to 30 GHz at every corner with the lumped coil model of Lossy coils below.

Lossy coils
~~~~~~~~~~~

The published design uses the 0.18 um kit's symmetric spirals (Table 1 gives their turns and radii), and its gain and noise equations take the loss resistances of L1 and L2 as the drain loads (section 2-1).
Here every coil is a lumped model outside the drawn core (spice/coil.spice).
It has a Q of 10 at 5.73 GHz, the band's geometric centre, and 8.4 at both band edges, with a series resistance that is also its DC resistance.
Above the band its shunt resistor lowers the Q (about 7.5 at 12.6 GHz and 3.7 at 30 GHz, from the model's two resistors), the Rollett rows rely on that loss, and coils that keep a Q of 10 near 12.6 GHz take k below 1 at fast_cold.

The drain loads are kit resistors instead, R1 with the peaking coil Lp and R_L with Lpl (both 2.0 nH), and a series coil Ls4 (1.0 nH) parts the summing node from the buffer's input.
The coil losses reach the noise figure directly, and the specification's noise row includes them.
The input match is the specification's T, with a series L1 of 0.45 nH, a shunt Lsh of 4 nH and a series L2 of only 0.05 nH, because each further 0.1 nH of L2 adds loss at the top of the band (design notes, match topology). A 0.3 nH Lg2 in M2's gate path resonates M2's input near 13 GHz. Lsh and Lg2 were first shortened for S11 at the top of the band at the fast, cold corners (design notes, input match with the power-down), and then lengthened again with L1 shortened when the gain was flattened (design notes, gain shape, noise and the buffer's current).
It loses 1.10 at 3.1 GHz and 1.12 at 10.6 GHz at tt with the core and buffer extracted (the ac bench's loss_t figures in the last ``signoff run``), and the shunt loss of Lsh sets the noise figure at the bottom of the band.

Mixer load
~~~~~~~~~~

The published LNA ends in a common-source voltage buffer with series peaking, matched to 50 ohm (section 2), with S22 below -9.74 dB (section 3-1), and its gain is S21 between 50 ohm ports.
Here the LNA drives the on-chip mixer input, 100 fF in parallel with 2 kohm, and there is no output match.
The buffer (Mb of 112 um at 2.5 mA, Rb of about 70 ohm and the series coil Lpk of 1.8 nH) is sized for that load, and its output capacitor lets the mixer set its own DC level.
The gain rows are voltage gains into the mixer load, so they are not comparable dB for dB with the published S21.
The stability rows and the Touchstone files take the two-port with the mixer load inside it and 50 ohm ports.
