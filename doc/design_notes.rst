Design notes
============

These notes keep each design failure met on the way, with its cause and fix.
Figures name the run that made them. All of them come from the schematic with the estimated wire loads, because the core is not drawn yet.

Summing node pole inside the band
---------------------------------

The first cut had 9.6 dB of gain and a 7.54 dB noise figure at 10.6 GHz (``signoff sim``, ac and noise, tt, schematic), with 16.5 dB at the low band edge.
The summing node carried about 0.54 pF, so its pole with R_L sat near 5 GHz instead of the 21 to 27 GHz that the plan assumed.
Most of it is the buffer's input seen through Cc4, where Mb (160 um) shows a Miller Cgd of about 4.6 times on top of its Cgs.
The drains of M2 and M3 add the rest.
At 10.6 GHz the buffer and R_L then dominated the noise, because the summing gain had fallen from 3.4 to 1.6.

We placed a 1.5 nH peaking coil (Lpl) in series with R_L.
The gain at 10.6 GHz rose to 13.1 dB and the noise figure fell to 5.94 dB (``signoff run``, tt, schematic, before the M2 current was raised).
The gain at the low band edge rose with it, so the response falls by about 6 dB across the band (21.1 to 14.8 dB as built).

Common-gate drain response
--------------------------

The dcg node carries about 0.19 pF (M1's drain, M3's input through Cc3, and the wire) rather than the planned 66 to 100 fF.
With R1 at 200 ohm that is a 4 GHz pole before peaking, and 1.3 nH of Lp left the dcg response at 0.65 and -49 degrees at 10.6 GHz.
Raising Lp to 2.0 nH gave 0.67 at -51 degrees, and the design as built reads 0.63 at -53 degrees (``signoff run``, tt, schematic), still short of the plan's 0.95 within 15 degrees.
A 2.6 nH Lp gave 0.74 before Lpl was added, so a larger coil alone does not reach the plan's figure.
The miss is listed in signoff/pending.

Noise figure at 10.6 GHz
------------------------

With both drains peaked, the noise figure still missed the specification's 5.5 dB at tt (5.94 dB) and slow_hot (6.82 dB), both at 10.6 GHz (``signoff run``, schematic).
At tt and 10.6 GHz the excess noise factor of 2.92 split as M2 1.11, Mb 0.56, M3 0.27, R1 0.19, Rb 0.17, M1 0.17 and R_L 0.13 (a one-point .noise breakdown of the same netlist).
These attempts are recorded:

- Peaking at both drains (Lp 2.0 nH, Lpl 1.5 nH) took the tt figure from 7.54 to 5.94 dB. Kept.
- M2 at 6 mA in 288 um, with M3 at 1.5 mA and R_L at 45 ohm, gave 4.25 dB at 3.1 GHz but 5.99 dB at 10.6 GHz, and S11 rose to -8.75 dB, because M2's larger gate loads src through Cc2. Rejected.
- A cascode on the buffer, to remove Mb's Miller capacitance, gave 6.34 dB at 10.6 GHz, because the cascode node adds a pole of its own. A cascode on the M2 and M3 drains was worse (7.0 dB), because M3's path lost its gain at 10.6 GHz. Both rejected.
- M2 at 6 mA in the same 192 um, with M3 at 1.5 mA in its 48 um, R_L at 45 ohm and L1 at 0.4 nH, gave 5.04 dB at tt and 5.89 dB at slow_hot (``signoff run``, schematic). The higher current density raises gm2 without adding gate capacitance at src. Kept, at a cost of 3 mW (16.5 mW at tt).
- A larger buffer current (4 mA), a narrower Mb (120 um) or a larger Rb (150 ohm) each took less than 0.1 dB off at slow_hot. Not kept.

A 48-point grid of the T (L1 0.3 to 0.9 nH, Lsh 2 to 3.5 nH, L2 0.1 to 0.7 nH) and a second grid around L1 of 0.25 to 0.5 nH found no setting with a lower noise figure at 10.6 GHz and S11 below -10 dB than the one built.
The figures of the rejected attempts and the grids come from ngspice runs of the signoff ac and noise decks with the cells edited, not from ``signoff`` itself.
At slow_hot the row still misses by 0.39 dB. At that corner and 10.6 GHz the excess of 2.88 splits as M2 1.08, Mb 0.56, M3 0.27, R1 0.22, Rb 0.21 and M1 0.14, so the next step must raise the summing transconductance at the band edge, where dcg and src roll off.
The row stays open in signoff/pending.

Input T loss
------------

The T was to have a loss of at most 1.08 across the band.
With the coil model's Q of 8.4 at the band edges, the T that meets S11 of -10 dB has a loss of 1.15 at 3.1 GHz and 1.14 at 10.6 GHz (``signoff run``, tt, schematic).
The lowest loss we found, 1.08, came with an S11 of -6.5 dB.
We kept the match, since S11 is a row and the loss is a budget, and the cascaded loss is inside the noise figure that the noise bench reports.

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

The reference diode and its copies use 8 um long NMOS gates with several picofarads of gate capacitance, so the mirrors start about 180 ns into the supply ramp.
The gate feeds then settle with a constant near 60 ns.
The supply-ramp benches first applied the tone at 400 ns, when the supply current was still 2.5 % below its final value.
They now wait until 800 ns and print the drift of the supply current between the two halves of the idle window (0.008 % at tt and 0.030 % at slow_hot, ``signoff run``, schematic).

Bench and tool faults
---------------------

- After ``noise``, the current plot is the integrated one, so the first noise bench wrote integrated values as a spectrum. The bench now switches back with ``setplot previous`` before ``wrdata``.
- ``linearize`` opens a new plot, and vectors from the old one are gone. The tone bench prints its idle figures before it linearizes the output.
- The names of a device's total noise vectors end with a space. The bench reads the channel noise through the ``_idid`` vectors instead.
- A second ``--tcl`` option to xschem replaces the first, so ``set top_is_subckt 1`` was lost and the .subckt lines came out commented. The Makefile passes both settings in one option.
- ngspice warns that the coil subcircuit is redefined, because each cell netlist brings its own copy. The copies are identical, so the warning is harmless.
