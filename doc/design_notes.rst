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

Cascode mirrors in weak inversion
---------------------------------

We made three attempts at the specification's wide-swing cascode PMOS mirrors, on the schematic core with the plain mirrors' power-down not yet in it.
The third holds 50 mV over VDSAT at every corner and crossing, but it is not in this release.
The power-down, its fast start and the redrawn core were closed on the plain mirrors, and the third attempt adds a cascode gate (vbc) that must be cut, pulled and woken as well, and about 5000 um of PMOS to draw.
The sizes below are those of the third attempt.
With the power-down merged onto it, and vbc given a 40 uA branch, its own cut, a pull to vdd and a boost diode during fast, the wake bench read a gain error of 0.65 dB at tt, 1.61 and 2.27 dB at the slow, hot corners and 16.49 dB at slow_cold, where vbc was still 36 mV high at ready, and 2.52 uA in power-down at ff, 1.32 V, 85 C (``signoff sim signoff/lna.toml wake --schematic`` on that circuit, which is not in this release).
In it each replica is fed by a mirror device (MP4, MP6, MP8) and a cascode (MP5, MP7, MP9), with the cascode gates on vbc and the mirror drains on vg1_mid, vb23_mid and vbb_mid.
MP2 stays a plain diode on vbp. A cascode in its branch would need a vsg of at least 0.36 V at slow_hot, more than the 0.335 V that this diode has there.
vbc comes from its own 10 uA branch, a PMOS diode MP1 fed by MN6 and MN5, a copy of the MN2 and MN1 stack (bias_mid).
MR2 and MR3 are cut to the size of MR1, so the bias draws about 0.3 mA less.

.. list-table::
   :header-rows: 1

   * - device
     - size (W / L, fingers)
     - net or branch
   * - MP1
     - 2.6 / 0.25 um, 1
     - cascode bias diode, vbc
   * - MN6, MN5
     - 16 / 0.5 um, 2, and 4 / 8 um, 2
     - 10 uA into vbc, MN5 in triode by design
   * - MP2
     - 1000 / 0.25 um, 100
     - 100 uA diode, vbp
   * - MP4, MP5
     - 2300 / 0.25 um, 230 each
     - vg1 (MR1)
   * - MP6, MP7
     - 1690 / 0.25 um, 169 each
     - vb23 (MR2)
   * - MP8, MP9
     - 1060 / 0.25 um, 106 each
     - vbb (MR3)
   * - MR2, MR3
     - 6 / 0.13 um, 3 each (0.78 um^2), were 10 and 16 um
     - 1/32 of M2 and 1/26.7 of Mb

The budget is tightest in the MR1 branch at slow_hot, where vg1 leaves 0.377 V under vdd.
The model's VDSAT does not fall below about 4 kT/q, which is 123 mV at 85 C and 80 mV at -40 C, so the two devices need at least 346 mV there, and more at any finite size (one PMOS in an ngspice operating-point sweep, ss).
At 0.1 uA/um and L of 0.25 um VDSAT is 131 mV at 85 C, which leaves a window of about 15 mV for the split between mirror and cascode.
A shorter L reaches the same density with less gate area. At L of 1 um the same VDSAT needs 0.07 uA/um and about five times the area.

MP1 sets the split. The mirror's vds is MP1's vsg less the cascode's, and it must stay within the window over temperature and process.

- MP1 of 5 by 0.5 um gave a mirror vds of 122 mV at slow_cold against 171 mV at slow_hot, too far apart for both windows.
- MP1 of 2 by 0.13 um brought slow_cold to 156 mV against 186 mV at slow_hot, but the vds fell to 157 mV at ff, 1.08 V, 85 C, 28 mV short of its window.
- MP1 at L of 0.25 um lies between the two. At 2.6 um it gives 141 to 186 mV at every corner and crossing, so it is kept.
- These MP1 runs are the tone bench at slow_hot, slow_cold and the ff and tt crossings at 1.08 V and 85 C, with the mirrors of attempt 3.
- An MP1 too weak for 10 uA pulls vbc down until MN6 leaves saturation, and the branch current, not MP1's size, then sets the split.
- A cascode bias from 10 uA through an rppd resistor keeps the split flat over temperature. The resistor's corners (234 to 286 ohm per square) move it by about 30 mV, twice the window at slow_hot, so it was not pursued (an ngspice deck of one branch, not ``signoff``).

Every figure below is the tone bench at 800 ns, before its tone, on the schematic core (``signoff sim`` on a configuration that includes signoff/lna.toml and adds the seven crossings of doc/crossings.rst and tt at 1.08 and 1.32 V, with ``--schematic``).
Margins are vds - vdsat in mV, and the currents are in mA.

The plain mirrors, for reference:

=================  ===  ===  ===  ===  ====  ====  ====  ====
corner             MP2  MP4  MP6  MP8  M1    M2    M3    Mb
=================  ===  ===  ===  ===  ====  ====  ====  ====
tt                 296  382  429  474  1.97  6.06  1.52  3.26
slow_hot           290  216  262  310  1.82  5.61  1.40  3.01
slow_hot_high_res  290  213  262  310  1.81  5.50  1.37  2.92
slow_cold          392  213  257  299  1.77  5.33  1.33  2.82
fast_cold          299  546  593  636  2.12  6.47  1.62  3.48
ff_hot_wcs_wcs     195  323  372  419  1.93  5.93  1.48  3.17
ff_hot_bcs_bcs     195  325  372  419  1.95  6.06  1.52  3.28
tt_hot_typ_typ     244  269  317  365  1.88  5.77  1.44  3.10
ss_hot_wcs_wcs     290  213  262  310  1.81  5.50  1.37  2.92
ss_hot_bcs_wcs     290  216  262  310  1.82  5.61  1.40  3.01
ss_cold_wcs_bcs    393  445  490  533  1.99  6.05  1.51  3.23
ff_cold_bcs_bcs    299  549  593  636  2.12  6.59  1.65  3.58
=================  ===  ===  ===  ===  ====  ====  ====  ====

From 1.08 to 1.32 V at tt the RF currents rise by 11.9 % (M1), 13.0 % (M2 and M3) and 14.2 % (Mb).

Attempt 1: deeper weak inversion, replicas as before
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every PMOS is at L of 0.5 um and 0.1 uA/um (MP2 1000 um, MP4 and MP5 2170 um, MP6 to MP9 2670 um), and MP1 is 2 by 0.5 um.

=================  ===  =======  ===  ===  ===  ===  ====  ====  ====  ====
corner             MP2  MP4/6/8  MP5  MP7  MP9  MN6  M1    M2    M3    Mb
=================  ===  =======  ===  ===  ===  ===  ====  ====  ====  ====
tt                 234  85       218  264  308  230  1.93  5.91  1.48  3.17
slow_hot           214  55       62   109  156  60   1.82  5.56  1.39  2.96
slow_hot_high_res  214  55       60   109  157  60   1.80  5.44  1.36  2.85
slow_cold          346  50       107  151  192  189  1.71  5.10  1.28  2.60
fast_cold          252  97       394  439  481  441  2.01  6.14  1.53  3.29
ff_hot_wcs_wcs     117  89       132  181  228  97   1.92  5.87  1.47  3.13
ff_hot_bcs_bcs     117  89       134  181  228  97   1.94  6.00  1.50  3.24
tt_hot_typ_typ     167  76       93   141  189  71   1.87  5.72  1.43  3.05
ss_hot_wcs_wcs     214  55       60   109  157  60   1.80  5.44  1.36  2.83
ss_hot_bcs_wcs     214  55       62   109  157  60   1.82  5.55  1.39  2.95
ss_cold_wcs_bcs    347  82       311  355  397  384  1.89  5.72  1.43  3.03
ff_cold_bcs_bcs    252  97       396  439  481  441  2.02  6.25  1.56  3.39
=================  ===  =======  ===  ===  ===  ===  ====  ====  ====  ====

From 1.08 to 1.32 V at tt the RF currents rise by 10.2 % (M1), 11.5 % (M2), 11.4 % (M3) and 13.4 % (Mb).
The RF currents are 2 to 3 % under the plain mirrors' at tt, because the output ratios were not trimmed.
Every mirror and cascode keeps 50 mV, with 0.2 mV to spare on MP4 at slow_cold.
vbp carries 4255 um^2 of gate, twice the plain mirrors' 2040 um^2, and vbc another 3755 um^2. The wake-up would have more to recharge, not less, so the attempt was not kept.

Attempt 2: self-cascode PMOS
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each mirror is a composite of an upper device at L of 1 um (MP2, MP4, MP6, MP8) and a lower one at L of 0.25 um (MP3, MP5, MP7, MP9), with both gates on vbp and a width-to-length ratio of 16 between them. The replicas are those of attempt 3.

=================  =========  ===  ===  ===  ===  ====  ====  ====  ====
corner             MP2/4/6/8  MP3  MP5  MP7  MP9  M1    M2    M3    Mb
=================  =========  ===  ===  ===  ===  ====  ====  ====  ====
tt                 -53        240  310  358  404  2.06  6.28  1.57  3.38
slow_hot           -60        224  133  182  230  1.92  5.86  1.47  3.15
slow_hot_high_res  -60        224  130  182  230  1.91  5.74  1.44  3.05
slow_cold          -52        359  161  208  250  1.88  5.62  1.40  2.97
fast_cold          -48        259  489  537  580  2.19  6.65  1.66  3.57
ff_hot_wcs_wcs     -55        119  232  283  331  2.01  6.12  1.53  3.27
ff_hot_bcs_bcs     -55        119  235  283  331  2.03  6.26  1.57  3.39
tt_hot_typ_typ     -57        171  182  232  280  1.97  6.00  1.50  3.22
ss_hot_wcs_wcs     -60        224  130  182  230  1.91  5.74  1.44  3.05
ss_hot_bcs_wcs     -60        224  133  182  230  1.92  5.86  1.47  3.15
ss_cold_wcs_bcs    -50        360  393  441  484  2.09  6.29  1.57  3.36
ff_cold_bcs_bcs    -48        259  492  537  580  2.20  6.77  1.69  3.68
=================  =========  ===  ===  ===  ===  ====  ====  ====  ====

From 1.08 to 1.32 V at tt the RF currents rise by 10.6 % (M1), 11.8 % (M2 and M3) and 13.1 % (Mb).
Every upper device is 46 to 60 mV under VDSAT.
In weak inversion the upper device's vds is about kT/q times the logarithm of the ratio, so 4 kT/q plus 50 mV needs a ratio near 280 at 85 C and 660 at -40 C.
A ratio of 660 gives the upper device about 200 mV at slow_hot, which leaves the lower one 177 mV against the 173 mV that it needs even at zero current density. No practical size holds, so the attempt was rejected.

Attempt 3: smaller replicas and short mirrors (holds, not built)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sizes are those of the table at the top of this section.
The first run, with the plain mirrors' ratios, left the RF currents 5.5 % low at tt, because MP2's diode sits at 0.34 V of vds and the cascoded mirrors at 0.17 V. The output mirrors were widened by 6 % for it.

=================  ===  =======  ===  ===  ===  ===  ====  ====  ====  ====
corner             MP2  MP4/6/8  MP5  MP7  MP9  MN6  M1    M2    M3    Mb
=================  ===  =======  ===  ===  ===  ===  ====  ====  ====  ====
tt                 224  55       242  288  333  272  1.96  5.98  1.49  3.22
slow_hot           204  55       58   105  153  69   1.86  5.67  1.42  3.04
slow_hot_high_res  204  55       55   105  153  69   1.84  5.55  1.39  2.95
slow_cold          347  52       105  148  189  184  1.70  5.08  1.27  2.69
fast_cold          247  53       429  475  516  490  2.02  6.15  1.54  3.32
ff_hot_wcs_wcs     98   51       157  207  255  151  1.98  6.03  1.51  3.23
ff_hot_bcs_bcs     98   51       159  207  255  151  2.00  6.17  1.54  3.34
tt_hot_typ_typ     151  53       107  156  203  108  1.92  5.85  1.46  3.14
ss_hot_wcs_wcs     204  55       55   105  153  69   1.84  5.55  1.39  2.95
ss_hot_bcs_wcs     204  55       58   105  153  69   1.86  5.67  1.42  3.04
ss_cold_wcs_bcs    348  56       337  381  422  413  1.87  5.64  1.41  3.02
ff_cold_bcs_bcs    247  53       432  475  516  490  2.03  6.26  1.57  3.41
=================  ===  =======  ===  ===  ===  ===  ====  ====  ====  ====

From 1.08 to 1.32 V at tt the RF currents rise by 10.0 % (M1), 11.3 % (M2 and M3) and 12.7 % (Mb).
Every mirror and cascode keeps at least 50.8 mV over VDSAT (MP4 at ff, 1.08 V, 85 C), and MN6 at least 69 mV.
The smallest margin at each corner and crossing is 51 to 56 mV, so any change to the replicas, the mirrors or MP1 must be checked at all twelve again.
The cascodes take only 1.5 to 1.9 points off the supply sensitivity, because most of it comes from the RF devices' own drains, which move with vdd.

The replicas' spread was read from 30 fixed-seed mismatch samples of the tone bench at tt, schematic core.
The sigma over the mean of the RF current, which includes the mirrors' own mismatch, is 4.1 % for M1, 4.0 % for M2 and 4.2 % for Mb, within 5 %.
With the plain mirrors and larger MR2 and MR3, 10 samples gave 2.1 %, 3.7 % and 4.2 %.

The RF rows moved little (``signoff sim``, ac, noise and tone, schematic core, the plain mirrors against attempt 3):

.. list-table::
   :header-rows: 1

   * - figure
     - tt, plain
     - tt, cascode
     - slow_hot, plain
     - slow_hot, cascode
   * - gain, lowest in band (dB)
     - 19.85
     - 19.76
     - 18.50
     - 18.57
   * - S11, highest in band (dB)
     - -10.09
     - -10.17
     - -10.99
     - -10.93
   * - noise figure, highest in band (dB)
     - 3.71
     - 3.72
     - 4.60
     - 4.58
   * - power (mW)
     - 16.49
     - 15.95
     - 13.76
     - 13.63

The ten mismatch samples of the noise bench at slow_hot read 4.65 dB at worst.

vbp carried 2040 um^2 of PMOS gate at L of 1 um, about 20 pF by gate area and 13 pF from the model's gate capacitance at the tt bias (6.4 fF/um^2 at 0.42 uA/um).
It now carries 1512 um^2 at L of 0.25 um, about 15 pF by gate area and 3.8 pF from the model (2.5 fF/um^2 at 0.1 uA/um), under a third of before.
Both model figures come from a single PMOS operating point in ngspice, not from the circuit.
vbc is a new net with 1262 um^2 of cascode gate (about 3 pF by the same estimate), and only MP1's 10 uA drives it, so a wake-up must speed up vbc as well as vbp.
MN5 and MN6 add 40 um^2 of gate to iref.
After the supply ramp the supply current drifts by at most 0.024 % between the two halves of the tone bench's idle window (ff, 1.08 V, 85 C), against 0.012 % with the plain mirrors, so the bias still settles before the tone.

The drawn core is not redrawn yet, so ``signoff run``, the extracted figures and ``make crossings`` still belong to the plain mirrors, and none of them was run on this circuit.

Bias start-up
-------------

The reference gate net (iref) carried about 4.1 pF, most of it the 40 um by 8 um gate of MN3, and 10 uA drives it through the diode stack. Without MN5 it should be near 3.6 pF, an estimate from the gate areas that no run has measured.
The mirrors start about 180 ns into the supply ramp and settle with a constant of 40 to 80 ns, which is slower than the 25 ns of the 5 kohm gate feeds.
A fast wake-up will need less gate area on iref, for example a shorter MN3 at the same W/L.
The supply-ramp benches first applied the tone at 400 ns, when the supply current was still 2.5 % below its final value.
They now wait until 800 ns and print the drift of the supply current between the two halves of the idle window.

Power-down and fast start
-------------------------

The on and fast inputs are received by kit-MOS inverters on vdd (MPR1 to MNR6), so every switch gate swings rail to rail on the analog supply.
In power-down MN5 cuts the reference copy (MN3, MN4), MPU pulls vbp to vdd and MNU1 to MNU3 pull vg1, vb23 and vbb to vss.
MN6, an always-on device of MN5's size ratio, sits in the reference diode stack so that the copy still matches it.
MN1 and MN3 were cut to a sixteenth of their gate area and MN2 and MN4 to a quarter, so that iref carries less channel charge to kick when the copy is cut or restored.
During fast a boost diode (MPB with its switch MPBS and its sink MNB, MNBS) joins MP2, boost mirrors (MPF4, MPF6, MPF8 through MPS4, MPS6, MPS8) charge Cg and the replica nodes, and switched replicas (MRF1 to MRF3) take the extra current, so each bias node heads for its own final value.
PMOS-led bypass switches across Rf2, Rf3 and Rfb (lna_passive) let g2, g3 and gb follow their replicas, and open on a slow gate ramp from long-channel drivers.

These failures were met while it was designed at tt with the wake bench's timing (schematic core):

- The feed Rfb and Cc4 settle with about 26 ns, and the 1.5 pC step that the summing node couples into gb as M2 turns on was still on gb at ready. gb now has its own switched replica (MRF3) during fast and a smaller bypass switch (MPWB, 8 um).
- As fast falls, the switched-out boost devices kicked iref and vbp. XCK couples the opposite edge of fast (fast_k) into vbp, and MND, a dummy on iref driven from fast_i, gives iref the opposite charge.
- As on rises, the reference copy's channel charge came out of iref. MNE, a dummy on iref driven from on_i, gives it back.
- The receivers were sized so that the bypass switches open before the boost devices are switched out.

With the first of these designs the wake bench read 80.5 ns to ready, 21.0 dB of gain from ready on, 0.49 dB of gain error and 0.028 uA in power-down at tt, with gb still 14 mV off at ready (``signoff sim signoff/lna.toml wake --corner tt --schematic``).

Wake-up at the slow, cold corner
--------------------------------

The figures in this section come from a private copy of the wake deck that starts from the power-down's operating point, wakes once from it (the long power-down) and once after 80 ns off (the short one), and reads each bias node over 3 ns from ready against its value 200 ns later.
It was run through ``signoff sim`` with ``--schematic`` and is not committed.
Static figures come from an operating point of the whole LNA with on high and fast low or high.

At slow_cold the bias does not reach its final value within START, for two reasons.

- During fast every node heads for a value of its own that is off the settled one, because the boost devices do not track the main mirrors. The static offsets at slow_cold are +7.9 mV on vbp, -18 mV on vg1, -14 mV on vb23 and -12 mV on gb, and at tt +0.5, +1.8, +1.9 and +4.1 mV.
- vbp comes down from vdd slowly at slow_cold (+73 mV at 11 ns after on rises, +32 mV at 21 ns), so vg1 only starts to charge Cg some 12 ns into START and is still 50 mV low when fast falls.

After fast falls, g2 and g3 (still 49 and 119 mV low) raise the summing node's settled level, and the summing node's fall couples through Cc4 into gb.
gb moved from -37 mV at the end of fast to -69 mV at ready, and the 5 kohm feed brings it back with about 23.5 ns.

The table gives the gain error at 6.5 GHz from ready after the long and the short power-down, and each gate's error at ready after the long one in mV.

===================================  =========  =========  ==========  =====  =====  =====  =====  ======
design (schematic)                   corner     long (dB)  short (dB)  vbp    vg1    g2     g3     gb
===================================  =========  =========  ==========  =====  =====  =====  =====  ======
before (N_FAST 5, N_SETTLE 4)        slow_cold  -2.75      -2.30       +0.3   -1.4   -14.3  -6.6   -59.0
                                     tt         +0.28      +0.28       -0.4   +1.0   +2.9   +1.6   +7.8
A: N_FAST 7, N_SETTLE 2              slow_cold  -0.88      -0.86       +1.6   -6.0   -8.4   -12.9  -15.7
                                     tt         +0.18      +0.18       -0.3   +0.4   +2.7   +0.9   +4.5
B: A with a tracking vbp boost       slow_cold  -7.92      -7.46       -33.6  +59.7  -33.7  -85.6  -106.9
                                     tt         -0.63      -0.61       -28.8  +49.8  +15.7  -6.2   -22.8
C: B with tracking boost mirrors     tt         +0.39      +0.35       +3.9   -12.2  -0.4   -6.2   +17.5
E: A with Rfb of 2.5 kohm            slow_cold  -0.73      -0.72       +1.6   -6.0   -8.4   -12.9  -12.6
===================================  =========  =========  ==========  =====  =====  =====  =====  ======

ready was 80.50 ns at tt and 80.72 ns at slow_cold in every run.

- A gives fast two more cycles and SETTLE two fewer. At slow_cold every node then reaches its fast-phase value before fast falls, and what is left at ready is mostly the static offset of the boost. It is the sequencer that is committed.
- B makes vbp's boost track: MPB at L = 1 um (960 um by 1 um, four times MP2) with a sink that copies the MN4 and MN3 stack forty times (320 um by 0.25 um over 40 um by 2 um). The static vbp offset fell to 0.0 mV at all five corners, but the stack puts 160 um^2 of gate on iref. It pulled iref 114 mV low while fast was high, and cutting it at the end of fast kicked iref 240 to 330 mV high, so the attempt was dropped.
- C adds boost mirrors that are copies of MP4, MP6 and MP8 (L = 1 um, same widths) with switches three times wider, and a dummy MND of 104 um by 0.5 um against the kick. The static offsets of vg1, vb23 and gb fell to 1.3 mV or less at every corner, but vbp then carries 4800 um^2 of gate, and the kick on iref was still 25 mV at ready.
- E shortens Rfb to speed gb up. It took gb from -15.7 to -12.6 mV at slow_cold, and with Rfb at 1.5 kohm it cost 0.15 dB of gain, 0.03 dB of noise figure and 0.12 dB of S11 at fast_cold_low_res (-7.84 to -7.72 dB, ac bench), so the feed stays at 5 kohm.

With A in place, the committed wake bench read as follows (``signoff sim signoff/lna.toml wake --corner CORNER --schematic``, errors after the long power-down in mV, the short one within 0.25 mV of it).

=================  ==========  ===============  ====  ====  ====  ====  =====  =====
corner             ready (ns)  gain error (dB)  iref  vbp   vg1   g2    g3     gb
=================  ==========  ===============  ====  ====  ====  ====  =====  =====
tt                 80.49       0.180            +1.0  -0.3  +0.5  +2.7  +1.0   +4.6
slow_cold          80.72       0.855            +0.4  +1.6  -6.0  -8.4  -12.9  -15.8
fast_cold          80.37       0.205            +0.4  -1.0  +3.3  +4.6  +5.7   +1.5
slow_hot_high_res  80.70       0.156            +1.7  +2.1  -6.1  -3.8  -8.1   -0.3
fast_cold_low_res  80.37       0.213            +0.3  +0.2  -0.6  +2.5  +0.4   +5.8
=================  ==========  ===============  ====  ====  ====  ====  =====  =====

Every wake row is met on the schematic, but the gain error at slow_cold and the gates at every corner but tt miss the aim of 0.5 dB and 5 mV.

A vbp boost that tracks needs a sink whose gate area iref can carry, or a boost that is not switched on iref. The static offset that A leaves at slow_cold is the open part of the wake_settled row.

Held feed bypass
~~~~~~~~~~~~~~~~

The feed bypass now has a sequencer output of its own (bypass), which stays high through a HOLD state after fast falls.
It drives the bypass receivers in lna_passive (MPR1 to MNR2), while fast still drives the boost in the core and MPS8 and MNS8 through MPRB1 to MNRB2.
With the gates held on their replicas, the boost's static offset decays with the main mirrors instead of being left on the 5 kohm feeds.

The table gives the gain error after the long and the short power-down and each gate's error at ready after the long one, in mV, for each split. The figures come from the private deck (``signoff sim`` with ``--schematic`` at slow_cold), with the gate errors averaged over 20 tone periods from ready, like the wake bench's. ready was 88.75 ns in every run.

======================================  ==========  ==========  ====  =====  =====  =====  =====  ======
design (schematic, slow_cold)           long (dB)   short (dB)  iref  vbp    vg1    g2     g3     gb
======================================  ==========  ==========  ====  =====  =====  =====  =====  ======
F: N_FAST 7, N_HOLD 2, N_SETTLE 1       -0.75       -0.74       +0.2  +0.8   -3.2   -2.9   -6.7   -18.3
G: N_FAST 7, N_HOLD 1, N_SETTLE 2       -0.87       -0.85       +0.2  +0.8   -3.1   -5.3   -8.1   -19.4
H: N_FAST 5, N_HOLD 4, N_SETTLE 1       -0.79       -0.64       +0.1  +0.2   -0.7   +0.3   -1.4   -23.5
I: N_FAST 5, N_HOLD 3, N_SETTLE 2       -1.09       -0.88       +0.1  +0.2   -0.7   -0.9   -2.1   -30.3
J: H with MPWB 32 um and MNWB 8 um      -0.17       -0.13       +0.1  +0.2   -0.8   +0.2   -1.5   -5.0
K: N_FAST 6, N_HOLD 3, N_SETTLE 1, J's  -0.26       -0.25       +0.1  +0.4   -1.4   -0.6   -2.9   -6.5
======================================  ==========  ==========  ====  =====  =====  =====  =====  ======

- F and G keep the seven cycles of boost. vb23 and vbb are still 14 and 11 mV low when fast falls and follow vbp's tail (+5.4 mV at 1 ns after fast falls, +0.9 mV at ready), so the gates cannot be settled at release.
- H and I end the boost after five cycles, when vg1 is still 51 mV and g3 122 mV low, and give the mirrors 40 ns. Every core node is then within 1 mV at ready, but the summing node falls by 160 mV during HOLD, and through Cc4 it pulls gb about 70 mV below vbb, which the 8 um bypass cannot hold.
- J widens the gb bypass pair four times (MPWB from 8 to 32 um, MNWB from 2 to 8 um, both at 0.13 um, four fingers instead of two). gb then follows vbb to within 3.4 mV before release, and the gain error falls to 0.17 dB. The wider pair adds junction capacitance on gb and took the settled gain at slow_cold from 19.89 to 19.79 dB in this deck.
- K ends the boost one cycle later than J and is worse than J on every gate.

J is the committed design, with ready 11 cycles after the sampling edge.
The sped-up wake deck (power-down operating point, short tone windows), with wake_cycles set to 11, read as follows (``signoff sim`` with ``--schematic``, errors after the long power-down in mV, the short one within 0.7 mV of it).

=================  ==========  ===============  ====  =====  =====  ====  =====  =====
corner             ready (ns)  gain error (dB)  iref  vbp    vg1    g2    g3     gb
=================  ==========  ===============  ====  =====  =====  ====  =====  =====
tt                 88.52       0.081            +0.2  -0.3   +0.7   +2.2  +1.6   +0.6
slow_cold          88.75       0.163            +0.1  +0.2   -0.8   +0.2  -1.5   -5.1
fast_cold          88.39       0.096            +0.1  -0.2   +0.9   +2.4  +2.4   +0.5
slow_hot_high_res  88.74       0.015            +0.4  -0.1   +0.0   +1.3  +0.0   -1.6
fast_cold_low_res  88.39       0.034            +0.1  -0.0   +0.1   +1.6  +0.5   -0.3
=================  ==========  ===============  ====  =====  =====  ====  =====  =====

The gain error is within 0.5 dB at all five corners, and every gate but gb at slow_cold is within 5 mV at ready. gb at slow_cold misses the 5 mV aim by 0.06 mV.

The bypass line is low in the on state, but the wider gb pair loads gb with its junctions.
The ac and noise benches (``signoff sim`` with ``--schematic``) read as follows with the 8 um and the 32 um pair.

=================  ==============================  ======================  ===========================
corner             gain at 6.5 GHz (dB)            highest S11 (dB)        highest noise figure (dB)
=================  ==============================  ======================  ===========================
tt                 21.60 to 21.50                  -10.00 to -9.76         4.114 to 4.114
slow_hot_high_res  20.00 to 19.89                  -10.93 to -10.64        4.957 to 4.957
fast_cold_low_res  22.85 to 22.75                  -8.49 to -8.33          3.287 to 3.288
=================  ==============================  ======================  ===========================

The lowest gain fell by 0.10 to 0.11 dB at each corner. With the core extracted S11 at fast_cold_low_res moved from -7.81 dB with the 8 um pair to -7.61 dB with the 32 um pair (``signoff sim signoff/lna.toml ac --samples 0``).

With the core extracted the wake bench as committed (40 ns supply ramp, 330 ns of power-down, gain read over 26 tone periods from ready) reads as follows (``signoff sim signoff/lna.toml wake --samples 0``, errors in mV after the long power-down, the short one within 0.6 mV of it).

=================  ==========  ===============  =====  =====  =====  =====  =====  =====
corner             ready (ns)  gain error (dB)  iref   vbp    vg1    g2     g3     gb
=================  ==========  ===============  =====  =====  =====  =====  =====  =====
tt                 88.52       0.061            -0.0   +0.4   -1.1   +0.3   -1.1   -1.7
fast_cold_low_res  88.39       0.141            -0.0   +0.5   -1.6   -0.4   -2.3   -3.1
slow_cold          88.75       0.359            +0.1   +0.5   -2.0   -1.3   -3.7   -8.0
fast_cold          88.39       0.079            +0.0   +0.3   -1.0   +0.3   -1.3   -2.2
slow_hot_high_res  88.74       0.107            +0.1   +0.5   -1.4   -0.1   -1.7   -2.9
=================  ==========  ===============  =====  =====  =====  =====  =====  =====

Every gain error is within 0.5 dB. gb at slow_cold is 8.0 mV low at ready, against 5.1 mV on the schematic, and misses the 5 mV aim that the gates were designed to. A still wider gb pair should take it back, but widening the pair from 8 to 32 um already cost 0.2 dB of S11 at fast_cold_low_res, where 0.11 dB is now left to -7.5 dB, so it was not tried.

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
- One channel (C) serves both NMOS rows and the lower PMOS row, and a second (CP) the boost row. Nets that leave a channel end on the existing vg1, vb23 and vbb drops, on the vbp column, on two columns east of it (boost and fastb), on the left side of the well ring (vdd) or on a port at the west edge (iref, on, fast, gb_boost).
- Every device with gate vbp straps it in Metal1 out to the vbp column, so it must be the last in its row. A device placed to its right with the same finger width would have its gate shorted to vbp, and the script refuses such a row.
- MNE is one finger of 30 um by 2 um in the schematic. It is drawn as four fingers of 7.5 um, which lvs merges into the same device, to keep it in a row of normal height.
- XCK lies over the right end of channel C. Its bottom plate takes fast_k through a Metal5 tab from the fast_k track, and its top plate reaches the vbp column in TopMetal1 above the channel, so the stack down to Metal3 crosses no track.

The core grew from 112.9 by 84.5 um to 117.9 by 120.0 um, and its wiring from 883 to 1743 fF, of which 725 fF is on vbp (``signoff extract`` on commit 6ab0063). The RF nets kept their 11, 11, 24, 16 and 53 fF on src, dcg, g2, g3 and sum.

With the core extracted the noise figure at slow_hot_high_res rose from 4.52 to 4.85 dB, the lowest gain fell by about 1 dB at every corner, and the lowest Rollett k fell from 2.4 to 1.64 at fast_cold (``signoff run``, schematic against extracted).
The wiring adds only 11 to 53 fF on the RF nets. The larger part of the change comes from the RF devices being simulated finger by finger, with more gate capacitance and their own junctions, which lowers D2 to 0.90, D3 to 0.89 and the dcg response at tt to 0.70 at -57 degrees.

Every finger of the drawn core is its own device in the extracted netlist, and the bias PMOS with 10 um fingers made up 378 of its 661 MOS.
A transient of the whole circuit cost about three times the CPU time of the schematic, so the bias PMOS are now drawn with wider fingers at the same total width and length, and the schematic's ng follows the layout.

.. list-table::
   :header-rows: 1

   * - device
     - W/L (um)
     - fingers before
     - fingers now
     - finger width now (um)
   * - MP2
     - 240/1
     - 24
     - 20
     - 12
   * - MP4
     - 520/1
     - 52
     - 40
     - 13
   * - MP6, MP8
     - 640/1
     - 64
     - 50
     - 12.8
   * - MPB
     - 640/0.5
     - 64
     - 50
     - 12.8
   * - MPF4
     - 320/0.5
     - 32
     - 25
     - 12.8
   * - MPF6, MPF8
     - 390/0.5
     - 39
     - 30
     - 13

- The kit's PMOS model stops scaling with width above about 15 um a finger. A PMOS diode of L = 1 um at 0.42 uA per um of width reads a vgs of 432.3 mV with 10 um fingers, 432.9 mV with 13 um, 434.1 mV with 15 um, 452.6 mV with 20 um and 587.6 mV with 40 um (ngspice op at tt and 27 C), and at L = 0.5 um 20 um fingers add 32 mV. The fingers are therefore kept at 12 to 13 um.
- 20 um fingers (19.5 um for MPF6 and MPF8) were tried first. They took the core to 467 MOS, but vbp fell by 20 mV, and MPF6 and MPF8 sat 4.7 mV of vgs away from MPB and MPF4, which would shift the fast-start currents against the final ones. That layout is not kept.
- No finger width between 10 and 15 um divides both 240 and 520 um on the 5 nm grid, so MP2 has 12 um fingers and MP4 13 um. Their gate-side edges are aligned for the one vbp strap, and they stand 1 um apart, because the generator's contacts overlap on a stripe shared by two finger widths.
- MP8's vbb bus is extended to the vbb drop from MR3, which the shorter row no longer reaches.
- The RF devices, the replicas, MN1 to MN4, MNB and MND keep their fingers, since their finger widths set mirror ratios or the RF layout. MNS4 and MNS6 keep 3 um fingers, because wider ones would raise row N1 for ten devices.

.. list-table::
   :header-rows: 1

   * - figure
     - before
     - now
   * - MOS in the extracted core (PMOS)
     - 661 (398)
     - 572 (315)
   * - core size (um)
     - 117.9 by 119.3 (14063 um^2)
     - 103.6 by 133.7 (13852 um^2)
   * - wiring capacitance, total (fF)
     - 1680
     - 1642
   * - wiring capacitance on vbp (fF)
     - 723
     - 698
   * - wiring capacitance on src, dcg, g2, g3 and sum (fF)
     - 11.0, 10.9, 23.5, 15.7, 52.8
     - 11.0, 10.9, 23.5, 15.7, 52.8
   * - lowest gain, tt and fast_cold_low_res (dB)
     - 18.352, 19.648
     - 18.338, 19.632
   * - highest S11, tt and fast_cold_low_res (dB)
     - -9.096, -7.808
     - -9.104, -7.820
   * - highest noise figure, tt and fast_cold_low_res (dB)
     - 4.190, 3.336
     - 4.193, 3.339
   * - power at tt (mW)
     - 16.499
     - 16.461
   * - drain currents of M1, M2, M3 and Mb at tt (mA)
     - 2.012, 6.044, 1.511, 3.254
     - 2.006, 6.031, 1.508, 3.248
   * - lowest bias margin at tt (mV)
     - 228.07 (MN2)
     - 228.07 (MN2)
   * - CPU time of one tone run at tt (s)
     - 144
     - 125

The RF nets keep their wiring, and the drain currents fall by 0.2 to 0.3 %, because MP4, MP6 and MP8 now copy MP2 at slightly wider fingers. The schematic moves alike (16.460 mW at tt, ``signoff sim`` tone with ``--schematic``), so the two views still agree.
The figures come from ``signoff extract`` and from ``signoff sim`` with the core extracted and no mismatch (ac and noise at tt and fast_cold_low_res, tone at tt), on commit 6cb55c0 before and on commit 5609f0f now.
The CPU time is the user time of one tone run at one thread, with the two runs side by side on a machine shared with other work. An earlier pair, run at different times, read 211 and 153 s.
The wake bench was not run on this layout. With 13 % fewer MOS it will not by itself come under 15 minutes a corner.

Drawn buffer
------------

The buffer is drawn by layout/lna_buffer.tcl with the PDK's device generators, as a block of its own of 46.1 by 43.9 um (2023 um^2).

- Mb is one row of 80 fingers of 2 um. Its gates are contacted on the lower side and fed from the row centre, so each half of the Metal1 strap is 20 um long.
- The vss stripes leave downward across the gate strap and the drain stripes leave upward, so no drain metal crosses the gate. Each stripe has its vias only at the end where it leaves.
- The vss, drain and vdd buses are 3 um of Metal2, about 1.1 mA per um at 3.2 mA. The vss bus lies on the lower side of the substrate ring and is tied to it along its whole length.
- Rb sits above the drain bus on the left with the vdd bus over it, and Co fills the right. Its top plate (out) leaves north in TopMetal1 and its bottom plate (peak) east in Metal5.
- Lpk is not drawn, because Magic extracts no inductance. The schematic cell holds only Mb, Rb and Co, with ports for drain and peak, and spice/lna.spice places Lpk between them. The block decks of the model bench place it the same way.

``signoff extract`` finds 76.8 fF of wiring. drain carries 38.0 fF (32.5 fF to vss and 3.6 fF to gb), gb 17.1 fF, peak 13.7 fF (10.5 fF of it the bottom plate to substrate), out 6.9 fF and vdd 4.1 fF. A further 5.7 fF sits on the body of Rb, which the extraction keeps as a net of its own.
Most of the drain wiring is in the finger structure itself. Narrowing the three buses to 1 um took only 2 fF off drain, so they stay at 3 um.

spice/wires.spice now estimates only what lies outside both drawn blocks. The gb run ends at the buffer's port (11 fF against 13 fF), and 5 fF each was added on drain, peak and out for the runs to Lpk and to the mixer input, which had no estimate before.

The table gives the lowest gain, the highest S11 and noise figure in the band and the tone gain at 6.5 GHz, with the buffer as its schematic (b.) and extracted (a.), both with the core extracted and without the mismatch samples. The runs are ``signoff sim signoff/lna.toml ac noise sparam tone`` at all five corners, on commit 3253fc7 (before) and on the commit that adds the drawn buffer (after).

=================  =======  =======  =======  =======  =======  =======  =======  =======
corner             gain b.  gain a.  S11 b.   S11 a.   NF b.    NF a.    tone b.  tone a.
=================  =======  =======  =======  =======  =======  =======  =======  =======
tt                 18.28    17.60    -8.82    -8.89    4.19     4.22     19.97    18.68
fast_cold_low_res  19.57    19.10    -7.61    -7.86    3.34     3.34     21.30    20.11
slow_cold          17.85    17.15    -8.64    -8.74    3.57     3.59     19.74    18.38
fast_cold          19.54    19.01    -8.15    -8.38    3.36     3.38     21.59    20.26
slow_hot_high_res  16.54    15.69    -9.47    -9.36    5.08     5.12     18.28    16.89
=================  =======  =======  =======  =======  =======  =======  =======  =======

The lowest gain falls by 0.47 to 0.85 dB and the tone gain at 6.5 GHz by 1.2 to 1.4 dB. The rows keep their margins, the noise figure rises by at most 0.04 dB, and S11 at fast_cold_low_res, its thinnest corner, improves from -7.61 to -7.86 dB.
At slow_hot_high_res an ngspice rerun of the extracted ac deck with the buffer's wiring capacitors removed read 16.06 dB against 15.69 dB, and the schematic buffer with the new wire loads read 16.62 dB. About 0.56 dB of the loss therefore comes from the extracted devices, with Mb simulated finger by finger, and 0.37 dB from the wiring. This split was taken at slow_hot_high_res only.
In the ten mismatch samples at each corner the worst gain falls from 16.14 to 15.34 dB and the worst noise figure rises from 5.21 to 5.24 dB, both at slow_hot_high_res.
At tt the model bench reads an IIP3 of -6.20 dBm against -6.34 dBm and a model gain error of 0.09 dB against 0.06 dB, and the pulse gain is 18.98 dB against 20.21 dB (``signoff sim signoff/lna.toml model pulse --corner tt``). The model and pulse benches were not run at the other corners.
The wake bench at tt and slow_cold meets every row with the buffer extracted. The gain error at ready is 0.063 and 0.380 dB, against 0.061 and 0.359 dB in the wake-up table above, and ready comes at 88.52 and 88.75 ns. The two corners ran side by side in 15.8 minutes and 27.9 minutes of CPU between them, so slow_cold now takes a little over 15 minutes (``signoff sim signoff/lna.toml wake --corner tt,slow_cold``). The other corners were not run.
Power is unchanged (16.46 mW at tt), and Rollett k rises by 0.04 to 0.12 at every corner.
In the CI run of e13a3f4, with the routed sequencer as well, the model gain error reads 0.09, 0.07, 0.33, 0.49 and 0.14 dB at tt, fast_cold_low_res, slow_cold, fast_cold and slow_hot_high_res, against 0.06, 0.05, 0.03, 0.07 and 0.02 dB with the schematic buffer. The row is met against its 1 dB, and the cause at the cold corners has not been looked into.

``signoff run signoff/lna_buffer.toml`` judges the buffer alone, with the core and the other cells as schematics. drc, lvs and pex pass, the gain row reads 16.84 dB at slow_hot_high_res, the planted fault below is caught, and it ends in SIGNOFF PASS.
Its fault (tests/faults/co_plates_swapped.patch) puts the out and peak ports on the wrong plates of Co. The core's layout fault reaches only a MOS gate, while this one checks the capacitor's plate order on the signal path, which is a known IHP trap and would move the bottom plate's capacitance onto the mixer input.

Input match at the cold, fast crossing
--------------------------------------

With the core extracted, ``make crossings`` read S11 at -7.48 dB at ff, 1.32 V, -40 C with bcs passives, against the specification's -7 dB, while the other crossings and corners stayed under -8 dB.
M1's input conductance is highest there, and the resonant Lg2 branch loads src most at the top of the band.
Lg2 of 0.1 nH with L1 of 0.55 nH took that crossing to -8.07 dB and fast_cold to -8.67 dB, for 0.07 dB more noise figure at slow_hot_high_res (4.92 dB), from ngspice runs of the extracted ac and noise decks with the cells edited.
Lg2 of 0.12 nH with L1 at 0.6 nH gave -7.93 dB and 4.92 dB, and L1 alone at 0.5 or 0.7 nH made S11 worse.
With the T match (L2 of 0.1 nH, L1 of 0.5 nH) it reads -7.79 dB, still the thinnest S11 margin anywhere at 0.79 dB, and every row is met at the crossings (``make crossings`` on commit 9ee4c93, doc/crossings.rst).

Input match with the power-down
-------------------------------

With the power-down and fast-start devices, S11 at fast_cold_low_res read -6.66 dB with the core extracted and -7.84 dB on the schematic (``signoff sim`` ac at fast_cold_low_res, on commit 8e99045).
The review's limit is -7.5 dB at every corner and crossing.
We took the ac decks that ``signoff sim`` wrote for both views and ran them in ngspice with one device group or one net's wiring removed at a time:

.. list-table::
   :header-rows: 1

   * - view
     - removed
     - S11 (dB)
   * - schematic
     - nothing
     - -7.84
   * - schematic
     - MPS8, MRF3 and MNS8 in the core
     - -8.08
   * - schematic
     - the three bypass pairs
     - -8.11
   * - schematic
     - the g2 bypass pair only
     - -8.09
   * - schematic
     - the g3 bypass pair only
     - -7.79
   * - schematic
     - the gb bypass pair only
     - -7.90
   * - schematic
     - core devices on gb and every bypass pair
     - -8.35
   * - extracted
     - nothing
     - -6.66
   * - extracted
     - wiring on gb (34.5 fF)
     - -7.20
   * - extracted
     - drawn fingers of MRF3 and MPS8 on gb
     - -6.96
   * - extracted
     - both of the above
     - -7.51
   * - extracted
     - wiring on g2 (23.5 fF)
     - -7.30
   * - extracted
     - wiring on sum (52.8 fF)
     - -6.82
   * - extracted
     - wiring on src (11.0 fF)
     - -6.74
   * - extracted
     - wiring on dcg (10.9 fF)
     - -6.66
   * - extracted
     - wiring on g3 (15.7 fF)
     - -6.45
   * - extracted
     - all wiring in the core
     - -7.45

Adding 34.5 fF on gb to the schematic's wire loads gave -7.33 dB.
The gb wiring inside the core was the largest single step, because gb loads the summing node through Ls4 and Cc4, and src sees the summing node through M2's Miller capacitance and the Lg2 branch.
The g2 wiring in the RF row is the other large share, and it is as old as the drawn core. The g3 wiring helps S11 slightly.
The rest of the gap (0.39 dB with all wiring removed) comes from the RF devices simulated finger by finger.

MRF3 with its switch MNS8 and MPS8 now sit in lna_passive beside the gb bypass switch, so gb no longer enters the core.
The core exports MPF8's drain as gb_boost, and lna_passive drives MPS8 and MNS8 from two receivers of its own (MPRB1 to MNRB2), sized as the core's, so that the bypass drivers keep their edges.
Cgb in the wire loads rose from 10 to 13 fF for a 30 um spur from the gb run to Rfb, its bypass switch and these devices.
This took fast_cold_low_res to -7.18 dB with 10 fF and to -7.13 dB with 13 fF (``signoff sim`` ac, extracted), against -7.83 dB on the schematic.
The core is 117.9 by 119.3 um (14063 um^2) with 1680 fF of wiring, and the RF nets keep 11.0, 10.9, 23.5, 15.7 and 52.8 fF on src, dcg, g2, g3 and sum (``signoff extract`` on commit 5ca273f).

The remaining 0.4 dB was taken from the coils.
These points were run at fast_cold_low_res (S11) and slow_hot_high_res (noise figure) on the extracted ac and noise decks with the cells edited, all with gb outside the core:

.. list-table::
   :header-rows: 1

   * - L1 (nH)
     - Lsh (nH)
     - L2 (nH)
     - Lg2 (nH)
     - S11 (dB)
     - noise figure (dB)
   * - 0.5
     - 3.5
     - 0.1
     - 0.1
     - -7.13
     - 5.07
   * - 0.5
     - 3.5
     - 0.1
     - 0.05
     - -7.87
     - 5.19
   * - 0.5
     - 3.5
     - 0.1
     - 0.07
     - -7.57
     - 5.14
   * - 0.55
     - 3.0
     - 0.1
     - 0.07
     - -7.74
     - 5.21
   * - 0.5
     - 3.5
     - 0.05
     - 0.1
     - -7.15
     - 5.01
   * - 0.5
     - 3.5
     - 0.05
     - 0.08
     - -7.44
     - 5.06
   * - 0.5
     - 3.0
     - 0.05
     - 0.08
     - -7.59
     - 5.07
   * - 0.5
     - 2.5
     - 0.05
     - 0.09
     - -7.65
     - 5.05
   * - 0.55
     - 2.5
     - 0.05
     - 0.09
     - -7.83
     - 5.10
   * - 0.45
     - 2.5
     - 0.05
     - 0.09
     - -7.35
     - 5.01
   * - 0.5
     - 2.5
     - 0.1
     - 0.09
     - -7.53
     - 5.12
   * - 0.5
     - 2.0
     - 0.05
     - 0.09
     - -7.97
     - 5.55
   * - 0.5
     - 2.5
     - 0.05
     - 0.08
     - -7.81
     - 5.08

A shorter Lg2 lifts the input resistance at 10.6 GHz but costs noise figure at the top of the band, and a shorter L2 wins back about 0.06 dB of it.
A smaller Lsh helps S11 at the top of the band and raises the noise figure at 3.1 GHz. At 2.0 nH the noise figure peaks at 3.1 GHz (5.55 dB).
Halving the g2 bypass pair (MPW2 and MNW2 at 12 and 3 um) gained 0.10 dB of S11 and took 0.01 dB off the noise figure. It is not built, because the wake-up sets those sizes.

The match is built with L1 of 0.5 nH, Lsh of 2.5 nH, L2 of 0.05 nH and Lg2 of 0.08 nH.
With the core extracted S11 is -7.81 dB at fast_cold_low_res and -8.37 dB at fast_cold, and at most -8.70 dB at the seven crossings (``signoff sim`` ac on commit d4c048a).
The noise figure at slow_hot_high_res is 5.08 dB, almost flat across the band (5.04 dB at 3.1 GHz), and the ten mismatch samples read 5.05 to 5.14 dB (``signoff sim`` noise, extracted).
At the locked corners the lowest gain rose by 0.19 to 0.29 dB and the lowest Rollett k fell by 0.10 to 0.16 (2.30 at fast_cold). The highest |delta| now reads 0.768 to 0.772 against 0.721 to 0.755 before, at 0.1 GHz, where the smaller Lsh shunts the input (``signoff sim`` sparam, extracted).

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

Wake bench run time
-------------------

With the core extracted the wake bench took 32 to 53 minutes of CPU at four corners and over 60 at slow_cold, so CI stopped at the bench's limit.
On the schematic core at tt it took 817 s of CPU for 56,845 time points (``signoff sim`` wake, tt, ``--schematic``, with ``stop`` and ``rusage`` at each phase).
The supply ramp and the long power-down took 246 s, and the three tone windows took 365 s for 93 ns of the 1500 ns.
A nanosecond of tone costs about 4 s there, against about 0.3 s without it, because gear at reltol 1e-4 takes about 47 steps per tone period.

Each lever below was run on the one before it, on the schematic core at tt:

=================================================  =======  ========  ============  =============  ===============  =============  ===========
run                                                CPU (s)  ready_ns  gain_long_db  gain_short_db  gain_settled_db  gain_error_db  pd_current
=================================================  =======  ========  ============  =============  ===============  =============  ===========
supply ramp, 1500 ns (before)                      817      80.491    21.709        21.711         21.431           0.280          0.0293
operating point of the power-down                  632      80.491    21.706        21.711         21.431           0.280          0.0246
then gear at the default reltol                    240      80.499    20.429        20.433         20.155           0.277          0.0246
then trap at the default reltol                    238      80.492    21.067        21.072         20.803           0.269          0.0246
gear at 1e-4, tone from 5 ns before ready          543      80.491    21.705        21.710         21.431           0.279          0.0246
=================================================  =======  ========  ============  =============  ===============  =============  ===========

- The start from the power-down's operating point lowered pd_current from 0.0293 to 0.0246 uA. The old window (600 to 780 ns) still held the tail of the supply ramp: the vdd current averaged 51.2, 32.7, 30.6, 29.6 and 28.9 nA over successive windows from 300 to 780 ns, on its way to the operating point's 24.5 nA. Kept.
- Gear at the default reltol takes about 16 steps per tone period and damps the tone, so every gain read 1.28 dB lower, against 21.61 dB from the ac bench at 6.5 GHz. Trap took 10 steps per period and read 0.64 dB lower. The gain error moved by 0.002 and 0.011 dB only, but the gain row would have been judged on a damped figure. Neither was kept.
- The tone from 5 ns before each ready, and to 12 ns after it, moved no figure by more than 0.001 dB. The window check now asks for the full tone from 3 ns before ready to 10 ns after it. Kept.
- A step limit of 1 ns outside the tone moved no figure by more than 0.001 dB on the schematic. With the core extracted the first full run at tt stopped with 'timestep too small' at 121 ns, in power-down, so this lever is not settled.
- A settled window 150 ns after the second ready, against 360 ns, read 0.007 dB more gain, and gb was still moving by 0.5 mV between the two. That makes the gain error smaller, so the window stays at 360 ns.

The operating point of the power-down did not hold up on the extracted core:

- At slow_cold on the schematic it does not converge by Newton, gmin or source stepping. ngspice then takes a transient operating point, which from zero stopped with 'timestep too small'. With the sources ramped over 2 us and held for 8 us it converged in 33 s of CPU, with on, fast and ready low.
- At tt with the core extracted it converged by source stepping, and the whole bench (tone windows of 4 ns read after 3.5 ns of lead, settled window 200 ns after the second ready) ran in 10.9 minutes of CPU with a gain error of 0.140 dB, against 0.132 dB with 10 ns read windows (16.2 minutes).
- At slow_cold with the core extracted gmin stepping converged to a state that stopped the transient with 'timestep too small' at 28 ns (trouble with vdvdd), and at 44 ns with dvdd fed through 1 ohm and 10 pF (trouble with vdd).
- A transient operating point forced at every corner (``optran 0 0 0 10n 4u 1u``) left iref at 0.34 V against 0.62 V, still drifting, so the bench's own check refused to print.

The bench now starts from a supply ramp of 40 ns again, as the tone and pulse benches do, and launches en after 330 ns of power-down.
The feed capacitors that the ramp charges decay through the 5 kohm feeds with about 25 ns, so the power-down current and the 1 mV hold check are read over the last ten cycles before en is launched.
That window still holds a little of the tail, so pd_current reads a little higher than at the operating point, which is the safe side for its row.
Each gain is read over 26 whole tone periods (4 ns) from ready, against 65 periods (10 ns) before. A shorter window lies closer to ready, where the gain is least settled, so it can only make the case harder.
The step limit outside the tone is 1 ns.
With the core extracted and the held bypass the committed bench took 11.3 minutes of CPU at tt, 13.3 at fast_cold_low_res, 14.5 at slow_cold, 11.8 at fast_cold and 10.0 at slow_hot_high_res (``signoff sim signoff/lna.toml wake``, five corners at once, CPU time read from the process table on a machine shared with other runs). The bench has 45 minutes.
The settled window lies 200 ns after the second ready. With the held bypass, a window 400 ns after it read the same gain error at slow_cold to 0.0001 dB and gb to 0.005 mV (``signoff sim signoff/lna.toml wake --corner slow_cold --schematic --at settle_time=200n,400n``).

With the routed netlist and the drawn buffer the bench simulates 636 MOS of standard cells (59 cells, with eleven flops, seven hold delay cells and six clock buffers) beside the 652 MOS of the extracted core and buffer.
At slow_cold it then took 23.1 minutes, against 14.5 with the Yosys netlist and the schematic buffer (``signoff sim signoff/lna.toml wake --corner slow_cold``, on a machine shared with the linearity runs).
Gear at reltol 2e-4 took 14.5 minutes at the same corner, beside the crossing benches:

==========  ==================  ==================
reltol      1e-4                2e-4
==========  ==================  ==================
minutes     23.1                14.5
ready_ns    89.0738             89.0777
gain_long   18.0021             17.8782
gain_short  18.0315             17.9087
settled     18.3809             18.2541
gain error  0.378782            0.375902
pd_current  0.0120285           0.0120272
==========  ==================  ==================

- Each gain reads 0.12 to 0.13 dB lower at 2e-4, because gear damps the tone more with fewer steps a period. The wake_gain row is then judged on a figure that errs low.
- The gain error moves by 0.003 dB, because the readings at ready and the settled one are damped alike.
- The bench now runs at 2e-4.

Bias branch current
-------------------

The PMOS outputs and their replicas run at about a third of their former current, so the bias branches draw 0.42 mA instead of 0.92 mA at tt.
Each replica keeps its former current density and the 2 um fingers of the RF devices, so vg1, vb23 and vbb, and with them the RF currents, stay where they were at every corner.
The MP2 diode branch keeps its 100 uA, because vbp must come down from vdd quickly at the start of a wake-up (see the attempts below).

.. list-table::
   :header-rows: 1

   * - device
     - before
     - now
   * - MP4, MR1, R1
     - 520/1 um (40 fingers), 6 um (3 fingers), 50 ohm, 232 uA
     - 172.9/1 um (14 fingers), 2 um (1 finger), 150 ohm, 77 uA
   * - MP6, MR2
     - 640/1 um (50 fingers), 10 um (5 fingers), 287 uA
     - 256/1 um (20 fingers), 4 um (2 fingers), 115 uA
   * - MP8, MR3
     - 640/1 um (50 fingers), 16 um (8 fingers), 288 uA
     - 239.4/1 um (20 fingers), 6 um (3 fingers), 108 uA
   * - MPF4, MRF1, RF1, MNS4
     - 320/0.5 um, 6 um, 50 ohm, 30 um
     - 533.4/0.5 um, 10 um, 30 ohm, 48 um
   * - MPF6, MRF2, MNS6
     - 390/0.5 um, 10 um, 30 um
     - 624/0.5 um, 16 um, 48 um

- R1 scales with MR1, so the replica still copies the DC drop of Lsh (24 times its 6.3 ohm).
- At the plain third and 3/8, MP4 and MP8 gave M1 and Mb 0.18 and 0.21 % more current (2.0099 and 3.2542 mA at tt, schematic), because their narrower fingers (12.38 and 12 um against 13 and 12.8 um) carry a little more per um. They are 0.23 and 0.25 % narrower for it.
- The fast start keeps its former totals. While fast is high, MPF4 and MPF6 add five and four times the new MP4 and MP6 into MRF1 and MRF2 at the replicas' density, so Cg is still charged from about 0.46 mA and vb23 from 0.57 mA. MNS4 and MNS6 grew with them to keep their drop. These currents flow only during fast.
- MPF8 is unchanged, because its current is set against MRF3 in lna_passive. vbb is now charged from 0.40 mA during fast (MP8 with MPF8) instead of 0.58 mA, and MR3 recovers gb from the summing node's step during HOLD with 3/8 of its former gm. This is why gb is further from its final value at ready than before.
- Two gaps in rows N1 and N3 of the layout script keep the channel risers clear of the vb23 and vbb drops, which moved with the shorter MP6 and MR3.

Attempts that did not hold
~~~~~~~~~~~~~~~~~~~~~~~~~~

Each attempt was run at slow_cold on the schematic core, in a private copy of the wake deck that stops at the first ready and writes the bias nodes (not committed).
The table gives vbp 20 ns after on rises, vg1 when fast falls, and vg1 and gb when bypass falls, 8 ns before ready, in mV.
The settled values there are about 573.5 mV on vbp, 750 mV on vg1 and 665 mV on gb.

==========================================================  ============  =============  ===========  ==========
design (schematic, slow_cold)                               vbp, 20 ns    vg1, fast off  vg1, bypass  gb, bypass
==========================================================  ============  =============  ===========  ==========
before                                                      605.8         699.1          748.2        660.3
B: fast start as before, MR3 three fingers, MP2 at 50 uA    603.9         543.4          710.5        642.0
E: B with the fast start at its former totals, MR3 four     614.4         632.7          721.8        632.9
H: as built, with MP2 at 70 uA                              600.5         709.7          740.6        648.6
F: as built, with MR3 at two fingers (MP8 160 um)           580.7         730.8          744.7        653.1
as built, before the trim of MP4 and MP8                     582.6         730.5          744.6        656.9
==========================================================  ============  =============  ===========  ==========

- B halved the MP2 branch as well (MN3, MN4 and MN5 at 5 fingers, MP2 at 120 um, MNE at 15 um) and drew 15.80 mW at tt with the core extracted, with every margin as before. The full wake bench read a gain error of 1.18 dB at slow_cold (``signoff sim signoff/lna.toml wake --corner slow_cold --schematic``), with vg1 23 mV, g3 24 mV and gb 20 mV low at ready. MP4 and MPF4 gave Cg only 0.31 mA, so vg1 was still 207 mV low when fast fell, and MR1 at a third of its gm could not close that in HOLD.
- E brought vg1 closer but not enough. With MP2 at 50 uA, iref rose less as on rose (656 against 670 mV before, at 20 ns), MNB sank less, and vbp came down from vdd more slowly, so every mirror started late. H shows the same at 70 uA. The MP2 branch was therefore left at 100 uA.
- F saves 36 uA more than the design as built, but gb was 11.7 mV low when bypass fell against 7.9 mV with three fingers.
- C, the outputs alone with MR3 at two fingers, stopped the wake deck with 'timestep too small' on iref at 21 ns, and so did the design before and F at reltol 2e-4. Those two rows were run at reltol 1e-4. The other rows, and every run of the committed bench below, ran at 2e-4.

With the outputs alone at a third, 0.4 and 3/8 (B's outputs with the MP2 branch as before), the tone bench read 15.865 mW at tt, a saving of 0.496 mA, because M1 and Mb took 0.18 and 0.21 % more current. The trim of MP4 and MP8 above gives that back.

Results
~~~~~~~

The figures come from ``signoff sim signoff/lna.toml`` with the core extracted, tone and ac at each corner shown, wake at slow_cold and fast_cold_low_res, on a clean tree of commit 0c29200 (before) and on this change (now).

.. list-table::
   :header-rows: 1

   * - figure
     - before
     - now
   * - power at tt (mW)
     - 16.461
     - 15.852
   * - supply current at tt (mA)
     - 13.717
     - 13.210
   * - M1, M2, M3 and Mb at tt (mA)
     - 2.0063, 6.0308, 1.5077, 3.2475
     - 2.0059, 6.0308, 1.5077, 3.2484
   * - M1, M2, M3 and Mb at slow_hot_high_res (mA)
     - 1.8273, 5.4437, 1.3609, 2.8968
     - 1.8265, 5.4436, 1.3609, 2.8969
   * - M1, M2, M3 and Mb at slow_cold (mA)
     - 1.7861, 5.2657, 1.3164, 2.7909
     - 1.7860, 5.2656, 1.3164, 2.7918
   * - lowest vds - vdsat at tt, slow_hot_high_res and slow_cold (mV)
     - 228.07 (MN2), 170.25 (MN4), 215.40 (MP4)
     - 228.07 (MN2), 170.25 (MN4), 215.37 (MP4)
   * - lowest gain and lowest of ten mismatch samples, slow_hot_high_res (dB)
     - 15.694, 15.337
     - 15.699, 15.377
   * - wake at slow_cold: ready (ns), gain error (dB), gb at ready (mV), vdd current in power-down (uA)
     - 89.08, 0.376, -8.0, 0.012
     - 89.08, 0.519, -10.7, 0.015
   * - wake at fast_cold_low_res: ready (ns), gain error (dB), gb at ready (mV), vdd current in power-down (uA)
     - 88.53, 0.144, -3.2, 0.019
     - 88.53, 0.292, -6.3, 0.021
   * - extracted core: size (um), MOS
     - 103.6 by 133.7 (13852 um^2), 572
     - 113.9 by 132.9 (15134 um^2), 528

- The wake figures before are those of the CI run of e13a3f4 in the README, whose circuit is unchanged up to this change. Every other figure before was run here.
- At slow_cold vg1 is 4.9 mV, g3 5.4 mV and gb 10.7 mV low at ready (after the long power-down), and the gain error rose from 0.376 to 0.519 dB against the 1 dB limit. On the schematic it reads 0.334 dB, with gb 8.2 mV low.
- At fast_cold_low_res the gain error rose from 0.144 to 0.292 dB, with vg1 3.7 mV and gb 6.3 mV low at ready. The wake bench was not run at tt, fast_cold or slow_hot_high_res.
- The mismatch samples draw new devices, so the two sets are not the same draws. The sigma of the lowest gain is 0.18 dB now.
- ``signoff run signoff/lna_core.toml`` passes DRC, LVS and the core's noise row.

Gain shape, noise and the buffer's current
------------------------------------------

The gain ran 4 to 4.8 dB higher at 3.1 GHz than near 10 GHz, and the surplus sat in front of the buffer, whose gate then swung hardest at the bottom of the band.
We took it off in the output stage and spent part of the input's S11 margin on the noise figure:

- Rb went from 4.4 to 2.5 um (about 120 to 70 ohm). The gain near 3 GHz falls with it while the top of the band, set by the drain capacitance and Lpk, hardly moves, and the drain sits near 1 V.
- Mb went from 80 to 56 fingers at the same density (3.25 to 2.50 mA at tt in the tone bench), for power. Its smaller gate also improved S11 by about 2 dB, through the sum node that M2's Miller capacitance couples to the input.
- Lpk went from 1.4 to 1.8 nH, which lifts the top of the band back.
- Lg2 went from 0.08 to 0.3 nH. Its resonance with M2's input near 13 GHz lifts the M2 path at 10.6 GHz, which took about 0.3 dB off the noise figure there for about 1 dB of S11.
- Lsh went from 2.5 to 4 nH and L1 from 0.5 to 0.45 nH, which took about 0.4 dB off the noise figure at 3.1 GHz, and R1 from 2.8 to 2.6 um, which balances the two band edges.

With the core and the buffer extracted and the bias branches of the section above (``signoff sim signoff/lna.toml ac noise sparam tone pulse model`` on 55472f8's circuit, and ``wake --corner slow_cold``):

.. list-table::
   :header-rows: 1

   * - corner
     - gain lowest (dB), before / after
     - gain ripple (dB), before / after
     - S11 worst (dB), before / after
     - NF worst (dB), before / after
   * - tt
     - 17.60 / 17.37
     - 3.97 / 1.46
     - -8.88 / -8.96
     - 4.22 / 3.93
   * - fast_cold_low_res
     - 19.10 / 18.63
     - 3.79 / 1.74
     - -7.85 / -8.01
     - 3.34 / 3.04
   * - slow_cold
     - 17.15 / 17.15
     - 4.49 / 1.52
     - -8.74 / -8.55
     - 3.59 / 3.33
   * - fast_cold
     - 19.01 / 19.19
     - 4.81 / 1.59
     - -8.38 / -8.51
     - 3.38 / 3.04
   * - slow_hot_high_res
     - 15.69 / 15.66
     - 4.09 / 1.30
     - -9.36 / -9.14
     - 5.12 / 4.85

- Power at tt is 14.89 mW (16.46 mW before, 15.85 mW with the bias branches alone).
- The mismatch samples at slow_hot_high_res read at least 15.33 dB of gain and at most 4.93 dB of noise figure (15.34 and 5.24 dB before).
- k is at least 2.08 and \|delta\| at most 0.760 (2.46 and 0.772 before).
- The wake bench at slow_cold reads ready at 89.08 ns, 16.57 dB at ready and a gain error of 0.618 dB (0.519 dB with the bias branches alone).

Attempts that did not hold
~~~~~~~~~~~~~~~~~~~~~~~~~~

Each was run at tt with the core extracted unless stated.

- Cc4 from 56 down to 16 um with Ls4 at 1.3 nH: ripple 2.0 to 2.3 dB and S11 better than -10 dB, but the coupling divider in front of the buffer raised the noise figure to 4.45 dB at tt and 5.49 dB at slow_hot_high_res, with the model's sum-to-gate fit at 0.154 to 0.167 of its peak, over its 0.15.
- Lp from 2 to 3.5 nH and a coil of 0.3 to 1.5 nH in front of Cc3: the noise figure at 10.6 GHz stayed at 4.20 dB or rose to 4.58 dB.
- Longer RL (up to 3 um) and Lpl of 1.5 to 4 nH: M2 and M3 lose current to their lower drains, and the noise figure at 10.6 GHz rose to 4.46 dB.
- R1 at 3.5 um with M3 at 16 or 20 fingers, to keep the cancellation with less current (schematic core): 3.99 dB at best, and M3 is interdigitated with M2 in the drawn core.
- 80 random draws of L1, Lsh, L2, Lg2, R1, Cc2, Rb, Cc4 and Ls4 (schematic buffer): no draw reached 3.85 dB with S11 under -7.5 dB at tt, so the buffer's gate size was taken into the search.
- Mb at 64 fingers: 0.65 mA less instead of 0.97 mA, which left the power over 15 mW with the bias branches of the section above.

The model
~~~~~~~~~

With Rb at 70 ohm the buffer is nearly linear in a DC sweep (b3 of +0.01 to +0.03 A/V^3 against -0.10 before), and the model fitted from it read 4 dB above the transistors' two-tone at tt.
The transistors' products come from the output stage at RF instead: the gate of Mb is driven through Ls4 and Cc4, which resonate with it above the band and carry the sum-frequency products (3 mV at 15.2 GHz at gb for -30 dBm per tone), and the sum node's drain junctions swing.
A two-tone of the buffer alone from an ideal gate source did not show them (intercept near 1 V at the gate).
The model now takes the output stage's cubic from tones driven into the sum node of the whole circuit (benches/output_tone.sp), at 3.2 and 3.6 GHz and at 7.4 and 7.8 GHz, and puts it on the gate voltage through a shelf with its corner at 5.73 GHz, whose ratio gives the low band its measured cubic.
Where the low band's cubic has the other sign, as at tt (+0.020 against -0.054 A/V^3), the shelf takes its lowest ratio, and the model then reads the low band more pessimistically than the transistors, whose two-tone at 3.2 and 3.6 GHz read -3.7 dBm at tt and -7.0 dBm at slow_cold on this circuit with the buffer as a schematic.
The DC sweep's b3 is still printed (buffer_b3_dc), and the model bench still fails where the model reads more than 1 dB above the transistors.
Across the band the fitted gain does not follow the flattened response: in the CI run of 8ef8963 it reads 1.9 to 2.5 dB above the transistors at 3.1 GHz and 1.2 to 1.5 dB under them near 10 GHz at the five corners (model_ac.dat against the ac bench's ac.dat), while the model_gain row judges 6.5 GHz alone, where it is within 0.30 dB. The model's IIP3 across the band, lowest at the 10.2 and 10.6 GHz pair, carries that error. It is not mended.

Wake bench at fast_cold_low_res
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clean-clone CI run of 55472f8 stopped the wake bench at fast_cold_low_res with "Timestep too small" on iref at 14.5 ns, during the supply ramp, so the wake rows gave no value there and the run failed.
The other four corners and every other bench ran, and the figures above come from the runs named with them.
The bias branches' own change had already met the same stop in private copies of the wake deck at reltol 2e-4 on the schematic.

Cause: the clock ran through the supply ramp. At 14.5 ns the kit's clock buffer and flops switch an edge on a 0.45 V supply, in weak inversion at -40 C, and the step control gave up there; iref is only the node with the largest error.
Options that changed nothing in the circuit each got past the stop in a 40 ns copy of the deck (rshunt 1e12, chgtol 1e-16, trtol 1, reltol 1e-4, trap), and gmin 1e-13 and maxord 3 did not, so each of them would only have moved the stop by luck.
Fix: the clock starts on the first edge after the ramp (40.06 ns), as a receiver clock from a PLL does, on the same edge grid, and the sequencer is still held in reset from time zero to its release at 7.5 cycles.
signoff sim of the wake bench with this deck at the five corners, core and buffer extracted: ready at 88.53 to 89.08 ns, gain at ready at least 15.48 dB (slow_hot_high_res), gain error at most 0.616 dB (slow_cold), power-down current at most 0.059 uA.
slow_cold took 961 s with eight other ngspice runs on the machine, over the 15 minutes a corner that the benches aim at; the bench's limit is 45 minutes.

Planted fault for the model
~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the CI run of 55472f8 the planted fault tests/faults/buffer_feed_from_vg1.patch no longer failed the iip3 row at any corner: with the buffer's gate fed from vg1 the model's IIP3 read -7.53 dBm at worst, and the transistors' two-tone -6.45 dBm at tt.
Mb at twice its current is no longer a linearity loss once the output stage's cubic comes from tones; its drain sits 0.36 V under vdd, far from the knee.
What it moves is the power: 18.04 mW at tt against the 18 mW row (signoff sim tone, core and buffer extracted).
The fault stays in signoff/lna.toml with the iip3 row it was planted for, and signoff/pending lists it as a miss.

Eleven other slips, each one edit of the schematic cells or the top level, were run through the model bench (signoff sim model --samples 0, core and buffer extracted) for one that fails a row of the model.
The circuit without a slip reads -7.88 dBm at fast_cold (-9.58 dBm across the band) and -5.80 dBm at slow_hot_high_res, from the CI run of 55472f8.

.. list-table::
   :header-rows: 1

   * - slip
     - corner
     - model IIP3, 7.4 and 7.8 GHz (dBm)
     - across the band (dBm)
     - model gain error (dB)
   * - RL 5 um wide (90 ohm)
     - fast_cold
     - -8.77
     - -10.01
     - 0.34
   * - RL 5 um wide
     - slow_hot_high_res
     - -6.78
     - -7.70
     - 0.49
   * - RL at R1's 4 um width (112 ohm)
     - fast_cold
     - -8.93
     - -10.03
     - 0.29
   * - RL at R1's 4 um width
     - slow_hot_high_res
     - -6.94
     - -7.90
     - 0.46
   * - Rf2 fed from vg1
     - fast_cold
     - -8.12
     - -10.09
     - 0.43
   * - Rf3 fed from vg1
     - fast_cold
     - -8.03
     - -9.92
     - 0.26
   * - Rf2 fed from vbb
     - fast_cold
     - -7.70
     - -9.04
     - 0.18
   * - Rf3 fed from vbb
     - fast_cold
     - -7.65
     - -9.20
     - 0.36
   * - R1 at 5.2 um
     - fast_cold
     - -8.67
     - -10.82
     - 0.60
   * - Ls4 at 2 nH
     - fast_cold
     - -7.93
     - -9.70
     - 0.07
   * - Lpl at 4 nH
     - fast_cold
     - -7.89
     - -9.89
     - 0.03
   * - Lpk left at 1.4 nH in the top level only
     - fast_cold
     - -7.75
     - -9.24
     - 0.07
   * - g2 and g3 swapped on lna_passive's instance line
     - fast_cold
     - -5.91
     - -6.95
     - 0.31

None takes the IIP3 under its -10 dBm row or the gain error over its 1 dB row: the model follows each slip's gain, and its IIP3 at 7.4 and 7.8 GHz is set by the output stage, which these slips barely move.
The slips of the core's drawn cells (Mb's replica, its mirror) would act only through the layout and were not run.
So no circuit fault fails a row of the model yet, and the specification's fault that moves a figure of the model stays open with the fault above.

Power-down current at ff, 1.08 V, 85 C
--------------------------------------

signoff/pending and the README gave the power-down miss at ff and 85 C at 1.32 V only, because ``make crossings`` runs the wake bench at ff_hot_high and at the two supply offsets, and not at ff, 1.08 V, 85 C.
The wake bench at ff_hot_bcs_bcs (ff, 1.08 V, 85 C, bcs passives) reads 1.10 uA of vdd current in power-down against the 1 uA of the pd_current row, with its other rows met (``signoff sim signoff/crossings.toml wake --corner ff_hot_bcs_bcs`` on 4b06f3e, core and buffer extracted).
Cause: the subthreshold leakage of the RF devices with their gates at vss is high at ff and 85 C at either supply end.
Fix: none in the circuit yet. The pending entry and the README now give the miss at both supply ends.

Coil Q above the band
---------------------

The datasheet gave the coil model's Q in the band only (10 at 5.73 GHz, 8.4 at the band edges).
Above the band the shunt resistor of spice/coil.spice lowers the Q to about 7.5 at 12.6 GHz and 3.7 at 30 GHz (computed from the model's two resistors), and the Rollett k margin near the resonance of M2's input with Lg2 comes from that loss.
A copy of the coil model with both resistors set for a Q of 10 at 12.6 GHz, which keeps it within 0.1 of 10 from 12.2 to 13.0 GHz, read a lowest k of 0.815 at 12.6 GHz at fast_cold (``signoff sim signoff/lna.toml sparam --corner fast_cold`` on a copy of 4b06f3e, core and buffer extracted), against 2.08 with the model as committed (CI run of 8ef8963).
Fix: the datasheet states the Q above the band and that the Rollett rows rely on it. Coils drawn later must give at least the model's loss near 13 GHz, or M2's input needs damping of its own.

Bench and tool faults
---------------------

- After ``noise``, the current plot is the integrated one, so the first noise bench wrote integrated values as a spectrum. The bench now switches back with ``setplot previous`` before ``wrdata``.
- ``linearize`` opens a new plot, and vectors from the old one are gone. The tone bench prints its idle figures before it linearizes the output.
- The names of a device's total noise vectors end with a space, so the noise bench read the channel noise through the ``_idid`` vectors, until the extracted core renumbered the devices and those figures went.
- A second ``--tcl`` option to xschem replaces the first, so ``set top_is_subckt 1`` was lost and the .subckt lines came out commented. The Makefile passes both settings in one option.
- ngspice warns that the coil subcircuit is redefined, because each cell netlist brings its own copy. The copies are identical, so the warning is harmless.
- The first full run of the wake bench with the core extracted stopped at its 20-minute limit at all five corners, with other simulations sharing the cores. The bench now has 60 minutes.
- ngspice reads ``>`` in a ``let`` of the .control section as an output redirect, so the wake bench's window check wrote a file named ``0.99)``. It compares with ``gt``.
- The tone bench simulates the supply ramp twice, once to 800 ns for the bias ``show`` and once with the tone. A single run with ``stop when time > 800n``, ``show`` and ``resume`` was tried, and in batch mode the interrupt garbled the ``show`` tables and lost the tone gain, so the two runs stay.
- In a clean-clone CI run of 334fb33, with make linearity and make sweeps running on the same machine, the model bench at tt had not finished after its 15 minutes, so the iip3 and model_gain rows gave no value. At tt it ran four output-stage tone transients and two transistor two-tone transients one after another, which took 13.6 minutes in the CI run of 55472f8, close to its limit. measure/model.py now runs each of them as its own copy of the deck, side by side with one ngspice thread each, and the bench at tt took 7.4 minutes with a CI run beside it, with the same figures to the printed digits.
- On one machine (numpy 2.4.6 with OpenBLAS 0.3.31, which picks its kernel for the CPU at run time), the polynomial fit of a constant 2.0 returned 2.0 plus one ulp at zero, where earlier CI runs of the same code had passed. The fit's flat-transfer check compared that value with every point exactly, so the pytest case for a flat transfer met the residual error instead of its own. The check now reads the spread of the data before the fit.

Sequencer in the stock OpenROAD flow
------------------------------------

The sequencer goes through the kit's stock OpenROAD flow (``make flow``, run by ``make netlists``) with the slow and fast Liberty corners, a 5 % derate, 0.1 ns of clock uncertainty and a hold margin of 0.1 ns.
Its routed netlist replaces the Yosys netlist in lna_rx, so the wake bench now simulates the cells that are placed and routed.
The first runs met these faults:

- The stock power grid stopped the floorplan with PDN-0185, because its TopMetal stripes (75.6 um pitch) do not fit a core of 54.5 um. The sequencer has its own grid with the stock ring on TopMetal1 and TopMetal2 and the Metal1 rails, which take their vias at the ring.
- CTS added a dummy load (a buffer with an open output) to balance a leaf. The flow bench counted it as an unconnected pin, OpenSTA found a driver without parasitics, and the SPICE converter refused the netlist. The tree is built with ``-dont_use_dummy_load``.
- OpenROAD writes the module's ports in alphabetical order, where Yosys kept the RTL's, and lna_rx connects the sequencer by position. The converter now takes the port order (``--ports``) and fails unless it names exactly the module's ports.
- The first routed netlist raised the sequencer's dvdd current at tt from 8.40 to 27.6 uA in power-down and from 8.54 to 28.0 uA in ON, over the 20 uA that the plan allows while clocked. CTS had delayed the free clock's registers with five buffers to match the clock gate's branch, and those buffers toggle in every state. The tree is now built with ``-no_insertion_delay``, which leaves three buffers on the free clock, and the hold repair covers the skew between the two branches. The current is 16.6 uA in power-down and 16.8 uA in ON.

The routed sequencer has 59 cells: 37 of logic (the Yosys netlist had 38 and a tie cell), 7 hold delay cells, 6 clock buffers, 6 port buffers, a fanout buffer on the synchronised reset and 2 tie cells.
Its slacks are 2.15 ns (setup) and 0.37 ns (hold) at the slow corner and 2.60 ns and 0.096 ns at the fast corner, each from OpenSTA with that corner's Liberty alone and the extracted parasitics.
The worst setup path is en into the clock gate's latch, which has half a cycle.
The flow took 106 s of wall clock with two cores, and a second run with one core gave the same netlist and parasitics.

With the routed netlist the wake bench at tt reads ready at 88.72 ns against 88.52 ns with the Yosys netlist, because of the clock tree and the port buffers, and the gain, the gain error, the bias errors at ready and the vdd current in power-down move by less than 0.01 dB and 0.01 mV (``signoff sim signoff/lna.toml wake --corner tt``, core extracted, against the same bench in the clean-clone ``signoff run`` of the Yosys netlist).
The other corners have not been rerun with the routed netlist.
