Design notes
============

These notes keep each design failure met on the way, with its cause and fix.
Figures name the run that made them. All of them come from the schematic with the estimated wire loads, because the core is not drawn yet.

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
The miss is listed in signoff/pending. A lower R1 with a larger M3 is the next lever.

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

A 48-point grid of the T (L1 0.3 to 0.9 nH, Lsh 2 to 3.5 nH, L2 0.1 to 0.7 nH) and a second grid around L1 of 0.25 to 0.5 nH found no setting with a lower noise figure at 10.6 GHz and S11 below -10 dB than the one built.
The figures of the rejected attempts and the grids come from ngspice runs of the signoff ac and noise decks with the cells edited, not from ``signoff`` itself.
The margin at slow_hot is thin, 0.18 dB, and 0.12 dB in the worst of the ten mismatch samples (5.38 dB).
A larger Cc2 (6.3 pF) took only 0.04 dB off and pushed S11 at tt above -10 dB, so Cc2 stays at 4.7 pF with D2 at 0.875.

Input T loss
------------

The T was to have a loss of at most 1.08 across the band.
With the coil model's Q of 8.4 at the band edges, the T that meets S11 of -10 dB has a loss of 1.15 at 3.1 GHz and 1.14 at 10.6 GHz (``signoff run``, tt, schematic).
The lowest loss we found, 1.08, came with an S11 of -6.5 dB.
We kept the match, since S11 is a row and the loss is a budget, and the cascaded loss is inside the noise figure that the noise bench reports.
On the cascade F = F_T + L_T (F_core - 1), a T at 1.15 instead of 1.08 leaves the core an excess noise factor of at most 2.05 at slow_hot (358 K) under the 5.5 dB limit, against 2.27 with a T at 1.08.

Buffer load resistor
--------------------

At the planned 100 ohm the buffer gave about 7 dB from sum to out, which left the whole gain short at slow_hot.
Rb is 121 ohm, with Mb at 3.2 mA, which drops 0.39 V and leaves Mb's drain at 0.81 V at tt.

Summing-node headroom
---------------------

With M2 and M3 at 7.5 mA, R_L of 45 ohm drops 0.36 V at tt, just over the plan's 0.35 V.
The budget protects the headroom at 1.08 V, and there the drop is smaller because the slow corners run less current.
The summing node sits at 0.77 V at slow_hot and 0.73 V at slow_cold (operating point of the ac deck, schematic), which leaves M2 well in saturation.

Bias start-up
-------------

The reference gate net (iref) carries about 4.1 pF, most of it the 40 um by 8 um gate of MN3, and 10 uA drives it through the diode stack.
The mirrors start about 180 ns into the supply ramp and settle with a constant of 40 to 80 ns, which is slower than the 25 ns of the 5 kohm gate feeds.
A fast wake-up will need less gate area on iref, for example shorter MN3 and MN5 at the same W/L.
The supply-ramp benches first applied the tone at 400 ns, when the supply current was still 2.5 % below its final value.
They now wait until 800 ns and print the drift of the supply current between the two halves of the idle window (0.008 % at tt and 0.030 % at slow_hot, ``signoff run``, schematic).

Bench and tool faults
---------------------

- After ``noise``, the current plot is the integrated one, so the first noise bench wrote integrated values as a spectrum. The bench now switches back with ``setplot previous`` before ``wrdata``.
- ``linearize`` opens a new plot, and vectors from the old one are gone. The tone bench prints its idle figures before it linearizes the output.
- The names of a device's total noise vectors end with a space. The bench reads the channel noise through the ``_idid`` vectors instead.
- A second ``--tcl`` option to xschem replaces the first, so ``set top_is_subckt 1`` was lost and the .subckt lines came out commented. The Makefile passes both settings in one option.
- ngspice warns that the coil subcircuit is redefined, because each cell netlist brings its own copy. The copies are identical, so the warning is harmless.
