Design notes
============

These notes keep each design failure met on the way, with its cause and fix.
Figures name the run that made them and say whether the core was the schematic, with estimated wire loads, or the extracted layout.

Summing node pole inside the band
---------------------------------

The first cut had 9.6 dB of gain and a 7.54 dB noise figure at 10.6 GHz (``signoff sim``, ac and noise, tt, schematic), with 16.5 dB at the low band edge.
The summing node carried about 0.46 pF, so its pole with R_L sat near 6 GHz instead of the 21 to 27 GHz that the plan assumed.
About half of it is the buffer's input seen through Cc4, where Mb (160 um) shows a Miller Cgd of about 4.6 times on top of its Cgs.
The drains of M2 and M3 add the rest.
At 10.6 GHz the buffer and R_L then dominated the noise, because the summing gain had fallen from 3.4 to 1.6.

We first placed a 1.5 nH shunt-peaking coil (Lpl) in series with R_L.
The gain at 10.6 GHz rose to 13.1 dB and the noise figure fell to 5.94 dB, but the low band edge rose with it to 19.5 dB (``signoff run``, tt, schematic).
A shunt coil in series with a resistor R cancels at most 1/(2 w R) of capacitance, which is about 130 fF here at 10.6 GHz, so a larger Lpl only lifted the low end of the band.
The fix that holds is a series coil Ls4 (1.0 nH) between sum and Cc4, which parts the M2 and M3 drains from the buffer's input, with Lpl raised to 2.0 nH.
With it the gain runs from 23.3 to 17.9 dB across the band and the noise figure peaks at 4.58 dB (``signoff run``, tt, schematic).
Ls4 of 1.2 nH gave a little more noise margin, but S11 rose to -8.5 dB at fast_cold.

Common-gate drain response
--------------------------

The dcg node carries about 0.14 pF (M1's drain, M3's input through Cc3, and the wire) rather than the planned 66 to 100 fF.
With R1 at 200 ohm that is a 6 GHz pole before peaking, and 1.3 nH of Lp left the dcg response at 0.65 and -49 degrees at 10.6 GHz.
A shunt coil with R1 cancels at most 1/(2 w R1), about 38 fF at 10.6 GHz, so no value of Lp reaches the plan's 0.95 within 15 degrees.
Lp is 2.0 nH, and the design reads 0.73 at -56 degrees (``signoff run``, tt, schematic).
A series coil between dcg and Cc3 lowered the response further and did not help the noise figure.
With the core extracted it reads 0.71 at -56 degrees (``signoff run``, tt).

We accept the miss. The 0.95 within 15 degrees was the first cut's own target for the M3 path, not a row of the specification, and the noise figure it was meant to protect is met at every corner and in every mismatch sample with the core extracted.
A lower R1 with a larger M3 is the lever if the noise figure needs more margin. ``make cancellation`` shows that the noise figure at 6.5 GHz hardly moves for R1 between 0.75 and 1.25 times its value (schematic core, tt).

Noise figure at 10.6 GHz
------------------------

With only Lp and Lpl, the noise figure missed the specification's 5.5 dB at tt (5.94 dB) and slow_hot (6.82 dB), both at 10.6 GHz (``signoff run``, schematic).
At tt and 10.6 GHz the excess noise factor of 2.92 split as M2 1.11, Mb 0.56, M3 0.27, R1 0.19, Rb 0.17, M1 0.17 and R_L 0.13 (a one-point .noise breakdown of the same netlist).
These attempts are recorded:

- Shunt peaking at both drains (Lp 2.0 nH, Lpl 1.5 nH) took the tt figure from 7.54 to 5.94 dB. Kept.
- M2 at 6 mA in 288 um, with M3 at 1.5 mA and R_L at 45 ohm, gave 4.25 dB at 3.1 GHz but 5.99 dB at 10.6 GHz, and S11 rose to -8.75 dB, because M2's larger gate loads src through Cc2. Rejected.
- A cascode on the buffer, to remove Mb's Miller capacitance, gave 6.34 dB at 10.6 GHz, because the cascode node adds a pole of its own. A cascode on the M2 and M3 drains was worse (7.0 dB), because M3's path lost its gain at 10.6 GHz. Both rejected.
- M2 at 6 mA in the same 192 um, with M3 at 1.5 mA in its 48 um, R_L at 45 ohm and L1 at 0.4 nH, gave 5.04 dB at tt and 5.89 dB at slow_hot (``signoff run``, schematic). The higher current density raises gm2 without adding gate capacitance at src. Kept, at a cost of 3 mW (16.5 mW at tt).
- A larger buffer current (4 mA), a narrower Mb (120 um) or a larger Rb (150 ohm) each took less than 0.1 dB off at slow_hot. Not kept.
- The series coil Ls4 with Lpl at 2.0 nH gave 4.58 dB at tt and 5.32 dB at slow_hot (``signoff run``, schematic). Kept, and the row is met at every corner.

A 48-point grid of the T (L1 0.3 to 0.9 nH, Lsh 2 to 3.5 nH, L2 0.1 to 0.7 nH) and a second grid around L1 of 0.25 to 0.5 nH found no setting with a lower noise figure at 10.6 GHz and S11 below -10 dB than the one built then.
The figures of the rejected attempts and the grids come from ngspice runs of the signoff ac and noise decks with the cells edited, not from ``signoff`` itself.
A larger Cc2 (6.3 pF) took only 0.04 dB off and pushed S11 at tt above -10 dB, so Cc2 stays at 4.7 pF.

Noise figure at slow_hot_high_res
---------------------------------

The fifth corner (ss, 1.08 V, 85 C, high-resistance passives) raised R1 and lowered the pole at dcg.
There the first cut read 5.52 dB at 10.6 GHz, and 7 of its 10 mismatch samples missed 5.5 dB (``signoff run``, schematic).
At 10.6 GHz the M3 path lagged the M2 path by 63 degrees at tt, and M2's own noise against the falling summing transconductance set the figure.
We aimed at 5.2 dB in every sample at slow_hot and slow_hot_high_res, to leave about 0.3 dB for the drawn core.
Each attempt below was run at slow_hot_high_res with the ngspice decks of the ac and noise benches and the cells edited, and the kept design was then run with ``signoff run``.

- A series coil Lg2 between src and Cc2, with the match unchanged. It resonates with M2's input above the band and lifts the M2 path at the top of it. From 0.2 to 0.6 nH the noise figure fell from 5.06 to 4.42 dB, but S11 rose from -8.6 to -4.8 dB at slow_hot_high_res, because the resonant branch loads src. Kept only with a new match.
- A series coil of 0.5 to 2 nH between dcg and Cc3, to lift the M3 path instead. The figure rose to 5.51 to 5.72 dB, because the M3 path gained and lagged further. Rejected.
- Lg2 at 0.15 to 0.25 nH with a 54-point grid of the match (L1, Lsh, L2). The best point with S11 under -8.5 dB at fast_cold was Lg2 0.15 nH, L1 0.6 nH, Lsh 2.5 nH and L2 near zero, at 5.28 dB. Not enough alone.
- M1 narrowed from 96 um to 64, 48 and 40 um, with its replica scaled to keep 1/8. M1 still runs 2 mA, so gm1 hardly moves, but src loses half of M1's gate capacitance and dcg half of its drain capacitance. With Lg2 at 0.2 nH and Lsh at 3.0 nH the figure at 48 um was 4.67 dB at slow_hot_high_res, now highest at 3.1 GHz, with S11 at -8.3 dB at fast_cold. Kept.
- Lsh raised from 2.5 to 3.5 nH, since its shunt loss sets the figure at 3.1 GHz, L2 removed (at zero it only added loss), and Lg2 at 0.15 nH for S11 margin. Kept, and later moved to Lg2 of 0.1 nH and L1 of 0.55 nH for S11 at the cold, fast crossing (see below).

With Lg2 at 0.15 nH and L1 at 0.6 nH, the design read 4.63 dB at slow_hot (3.1 GHz) and 4.52 dB at slow_hot_high_res (10.6 GHz), with mismatch samples from 4.53 to 4.67 dB and 4.43 to 4.56 dB (``signoff run``, schematic).
S11 was highest at fast_cold, -8.82 dB, and the lowest Rollett k was 2.4 at fast_cold.
At tt the figure was 3.73 dB, inside the specification's stretch row of 4 dB at typical on the schematic.
The dcg response at tt rose from 0.73 at -56 degrees to 0.85 at -53 degrees at 10.6 GHz, because of the smaller M1 drain.

Input match loss
----------------

The match was to have a loss of at most 1.08 across the band.
With the coil model's Q of 8.4 at the band edges, the first cut's T that met S11 of -10 dB lost 1.15 at 3.1 GHz and 1.14 at 10.6 GHz, and the lowest loss we found, 1.08, came with an S11 of -6.5 dB.
From the fifth corner until the model was built, the match was an L-section (pad, series L1 of 0.6 nH, shunt Lsh of 3.5 nH at src), because L2 only added loss once M1 was narrowed.
It lost 1.12 at 3.1 GHz and 1.15 at 10.6 GHz (``signoff run``, tt, schematic).
We kept it, since S11 is a row and the loss is a budget, and the noise bench includes the match.
On the cascade F = F_T + L_T (F_core - 1), a match at 1.15 instead of 1.08 leaves the core an excess noise factor of at most 2.05 at slow_hot (358 K) under the 5.5 dB limit, against 2.27 with a match at 1.08.
With the core extracted the L-section lost 1.12 at 3.1 GHz and 1.14 at 10.6 GHz, and the T that replaced it (see below) loses 1.12 and 1.15 (``signoff run``, tt).
We accept the loss as it is, because the noise figure that the budget served is met at every corner with the core extracted.

Match topology
--------------

The specification asks for a T network of coils, so the L-section did not meet it, however small L2's share of the loss.
We put L2 back between the shunt coil's node (tap) and src, where the wiring from the pad side to M1's source runs anyway, and retuned L1.
These points were run on the extracted ac and noise decks with the match cell edited, against the L-section's S11 of -8.67 dB at fast_cold and noise figure of 4.92 dB at slow_hot_high_res:

.. list-table::
   :header-rows: 1

   * - L1 (nH)
     - Lsh (nH)
     - L2 (nH)
     - S11 at fast_cold (dB)
     - noise figure at slow_hot_high_res (dB)
   * - 0.55
     - 3.5
     - 0.2
     - -7.74
     - 5.25
   * - 0.45
     - 3.5
     - 0.2
     - -8.09
     - 5.08
   * - 0.4
     - 3.5
     - 0.15
     - -8.03
     - 4.96
   * - 0.45
     - 3.5
     - 0.1
     - -8.25
     - 4.94
   * - 0.5
     - 3.5
     - 0.1
     - -8.49
     - 4.99

The T is built with L1 of 0.5 nH, Lsh of 3.5 nH and L2 of 0.1 nH, for the better S11 at the cold, fast corner.
It costs 0.18 dB of S11 at fast_cold and 0.07 dB of noise figure at slow_hot_high_res against the L-section, and the worst mismatch sample there reads 5.10 dB (``signoff sim`` noise, extracted core).

Buffer load resistor
--------------------

At the planned 100 ohm the buffer gave about 7 dB from sum to out, which left the whole gain short at slow_hot.
Rb is 121 ohm, with Mb at 3.2 mA, which drops 0.39 V and leaves Mb's drain at 0.81 V at tt.

Summing-node headroom
---------------------

With M2 and M3 at 7.5 mA, R_L of 45 ohm drops 0.36 V at tt, just over the plan's 0.35 V.
The budget protects the headroom at 1.08 V, and there the drop is smaller because the slow corners run less current.
The summing node sits at 0.77 V at slow_hot and 0.73 V at slow_cold (operating point of the ac deck, schematic), which leaves M2 well in saturation.

Bias headroom
-------------

The first cut's wide-swing cascode mirrors left MN6 95 mV into triode at slow_hot, MP7 only 30 mV over VDSAT there, and MP3 in triode at the ff, 1.08 V, 85 C crossing.
The replica gates sit near 0.7 V at slow_hot (vg1 0.705 V), so the PMOS mirror and its cascode share 0.375 V, while each needs about 0.165 V of VDSAT in weak inversion.
Two PMOS devices can't both keep 50 mV over VDSAT there, whatever the cascode bias.
The PMOS mirrors are now plain, with L of 1 um and twice the width, so the copy still holds as the replica drains move.
MP1, MP3, MP5, MP7, MP9, MN5 and MN6 are gone with the cascode bias.
Every mirror and RF device now keeps at least 157 mV over VDSAT at the five corners on the schematic and 167 mV with the core extracted (operating points of the ac deck at each corner, and the tone bench at 800 ns in ``signoff run``). The RF currents move by less than 3 % against the cascoded mirrors (ngspice runs of the ac deck at each corner, schematic).
MN1 and MN3, the long lower devices of the reference stacks, run in triode by design and are left out of the margins.
The smallest margin at the crossings is 75 mV, on MN2 at ff, 1.08 V, 85 C with wcs passives (``make crossings``, core extracted).

Bias start-up
-------------

The reference gate net (iref) carried about 4.1 pF, most of it the 40 um by 8 um gate of MN3, and 10 uA drives it through the diode stack. Without MN5 it should be near 3.6 pF, an estimate from the gate areas that no run has measured.
The mirrors start about 180 ns into the supply ramp and settle with a constant of 40 to 80 ns, which is slower than the 25 ns of the 5 kohm gate feeds.
A fast wake-up will need less gate area on iref, for example a shorter MN3 at the same W/L.
The supply-ramp benches first applied the tone at 400 ns, when the supply current was still 2.5 % below its final value.
They now wait until 800 ns and print the drift of the supply current between the two halves of the idle window.

Drawn core
----------

The core is drawn by layout/lna_core.tcl with the PDK's device generators.
M2 and M3 form one row of 120 fingers of 2 um, with the 24 M3 fingers spread evenly and symmetrically among the M2 fingers and a shorted dummy at each end.
MR2 and MR3 share the dummies' outer diffusions, and M1 sits in the row above with MR1 and its source resistor.

- The first drawing put 94 fF on sum and 19 fF on dcg (``signoff extract``). Each diffusion stripe was strapped in Metal2 along its whole length, so the sum and vss stripes ran side by side over every finger, and so did src and dcg in M1's row. The stripe vias now sit only at the end where each stripe leaves for its bus, which took sum to 53 fF and dcg to 11 fF.
- The g3 strap first ran on the sum side of the row, where every sum stripe crossed it. It now runs on the vss side.
- Magic writes the rppd resistor without the EXTBlock layer that the PDK's rules need over it (Rppd.d), so layout/extblock.py adds it to the GDS with 0.18 um to spare.

The power-down and fast-start devices are placed in rows of their own above row G, and the RF row and row G are left as they were.

- Each new row is a list of devices in the table near the start of the layout script. Sources on vss or vdd comb onto a tap rail beside the row, and every other terminal rises in Metal3 into a wiring channel, where each net has a Metal4 track. The script picks the riser positions and packs the tracks, so a size change is one edit of the size table.
- One channel (C) serves both NMOS rows and the lower PMOS row, and a second (CP) the boost row. Nets that leave a channel end on the existing vg1, vb23 and vbb drops, on the vbp column, on two columns east of it (boost and fastb), on the left side of the well ring (vdd) or on a port at the west edge (iref, on, fast, gb).
- Every device with gate vbp straps it in Metal1 out to the vbp column, so it must be the last in its row. A device placed to its right with the same finger width would have its gate shorted to vbp, and the script refuses such a row.
- MNE is one finger of 30 um by 2 um in the schematic. It is drawn as ten fingers of 3 um, which lvs merges into the same device, to keep it in a row of normal height.
- XCK lies over the right end of channel C. Its bottom plate takes fast_k through a Metal5 tab from the fast_k track, and its top plate reaches the vbp column in TopMetal1 above the channel, so the stack down to Metal3 crosses no track.

The core grew from 112.9 by 84.5 um to 117.9 by 120.0 um, and its wiring from 883 to 1743 fF, of which 725 fF is on vbp (``signoff extract`` on commit 6ab0063). The RF nets kept their 11, 11, 24, 16 and 53 fF on src, dcg, g2, g3 and sum.

With the core extracted the noise figure at slow_hot_high_res rose from 4.52 to 4.85 dB, the lowest gain fell by about 1 dB at every corner, and the lowest Rollett k fell from 2.4 to 1.64 at fast_cold (``signoff run``, schematic against extracted).
The wiring adds only 11 to 53 fF on the RF nets. The larger part of the change comes from the RF devices being simulated finger by finger, with more gate capacitance and their own junctions, which lowers D2 to 0.90, D3 to 0.89 and the dcg response at tt to 0.70 at -57 degrees.

Input match at the cold, fast crossing
--------------------------------------

With the core extracted, ``make crossings`` read S11 at -7.48 dB at ff, 1.32 V, -40 C with bcs passives, against the specification's -7 dB, while the other crossings and corners stayed under -8 dB.
M1's input conductance is highest there, and the resonant Lg2 branch loads src most at the top of the band.
Lg2 of 0.1 nH with L1 of 0.55 nH took that crossing to -8.07 dB and fast_cold to -8.67 dB, for 0.07 dB more noise figure at slow_hot_high_res (4.92 dB), from ngspice runs of the extracted ac and noise decks with the cells edited.
Lg2 of 0.12 nH with L1 at 0.6 nH gave -7.93 dB and 4.92 dB, and L1 alone at 0.5 or 0.7 nH made S11 worse.
With the T match (L2 of 0.1 nH, L1 of 0.5 nH) it reads -7.79 dB, still the thinnest S11 margin anywhere at 0.79 dB, and every row is met at the crossings (``make crossings`` on commit 9ee4c93, doc/crossings.rst).

Bias figures on the extracted core
----------------------------------

Extraction renumbers every finger, so probes such as ``@n.xlna.xcore.xm2...`` no longer exist and the tone bench's drain currents failed on the drawn core.
The tone bench now prints every MOS finger's operating point with ``show`` at 800 ns, before its tone, and measure/bias.py groups the fingers by gate and diffusion nets against the schematic netlist.
It prints the drain currents of M1, M2, M3 and Mb and the margin of vds over vdsat of every mirror and RF device, on the schematic and on the extracted core alike.
The M1 and M2 channel-noise shares that the noise bench printed went with the probes.

Typical targets of the first cut
--------------------------------

The first cut planned 15 mW at tt, coupling dividers D2 and D3 of at least 0.9, and M2 and M3 at 4.0 and 1.0 mA.
The design runs M2 and M3 at 6.0 and 1.5 mA, because the noise figure at the slow, hot corners needed the summing transconductance, and draws 16.5 mW at tt (tone bench, ``signoff run``, extracted).
With the core extracted D2 is 0.885 and D3 0.888 at tt, because the finger-by-finger devices show more gate capacitance than the schematic.
We accept all three as they are. The specification's own power limit is 18 mW at tt, and the dividers are held through the gain and noise-figure rows they serve, which are met at every corner.

Model IIP3 against the transistors
----------------------------------

The first fit of the model drove the core's cubic with the whole gate response of the circuit, which is the input match times the ratio of the RF transconductance to the DC fit's (about 1.3 at 7.4 GHz).
That ratio comes from the sum node's swing fed back to the gates through Cgd, and it belongs to the linear term alone. Applied to the drive, it overstated the second-order products by its square and the third-order ones by its cube.
The model then read an IIP3 of -8.29 dBm at tt against -6.29 dBm from the transistor two-tone, and -9.70 dBm at slow_cold (``signoff sim`` model, extracted core).
The model now gives the ratio to the linear term only, and the products keep the DC fit's coefficients at the gate swings that the coupling ratios describe. It read -6.39 dBm at tt against the transistors' -6.29 dBm, and -8.06 dBm at slow_cold (``signoff run``, extracted core, with the L-section match). With the T match it reads -6.29 dBm at tt against the transistors' -6.23 dBm, and -7.93 dBm at slow_cold.

The model's two-tone levels are -40 and -35 dBm per tone, 10 dB under the transistor run's.
At -30 and -25 dBm a buffer near triode already compresses, and the fundamental's slope fell to 0.6 to 0.8 dB per dB with the buffer's gate fed from the wrong replica.
The transistor run stays at -30 and -25 dBm, because the third-order products at -40 dBm would be near the simulator's tolerance.
Its IM3 slope is 2.90 at tt.

The planted fault that moves a model figure was chosen from three slips, each run on the model at the corners of least margin.
R_L drawn at half its width moved the IIP3 by 1 dB at slow_hot, and the buffer's gate fed from vb23 by 0.5 dB at the cold corners, so neither would be caught.
The buffer's gate fed from vg1 runs Mb at twice its current density and takes the IIP3 to -12.7 to -14.6 dBm at the cold and high-resistance corners, so that slip is the planted fault.

Bench and tool faults
---------------------

- After ``noise``, the current plot is the integrated one, so the first noise bench wrote integrated values as a spectrum. The bench now switches back with ``setplot previous`` before ``wrdata``.
- ``linearize`` opens a new plot, and vectors from the old one are gone. The tone bench prints its idle figures before it linearizes the output.
- The names of a device's total noise vectors end with a space, so the noise bench read the channel noise through the ``_idid`` vectors, until the extracted core renumbered the devices and those figures went.
- A second ``--tcl`` option to xschem replaces the first, so ``set top_is_subckt 1`` was lost and the .subckt lines came out commented. The Makefile passes both settings in one option.
- ngspice warns that the coil subcircuit is redefined, because each cell netlist brings its own copy. The copies are identical, so the warning is harmless.
- The tone bench simulates the supply ramp twice, once to 800 ns for the bias ``show`` and once with the tone. A single run with ``stop when time > 800n``, ``show`` and ``resume`` was tried, and in batch mode the interrupt garbled the ``show`` tables and lost the tone gain, so the two runs stay.
