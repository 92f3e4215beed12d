Design review
=============

The plan was reviewed before design work by reading and hand calculation.
Each finding below is kept with its failing case, its severity, the fix or the reason for none, and the test or run that covers it.
A run that is still to come says so.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The source resistor was held at 290 K with ``temp=16.85``, which ngspice reads as an offset from 27 C, so the source sat at 317 K and a true 5.78 dB at slow_hot read 5.50 dB.
     - serious
     - The source resistor is noiseless and the deck adds 4kT0Rs|H|^2 with T0 = 290 K.
     - tests/test_noise_figure.py runs the noise method on a matched 6 dB pad at 85, 27 and -40 C (6.73, 6.13 and 5.33 dB within 0.05 dB).
   * - R2
     - R1 of 200 ohm with the dcg capacitance puts a pole inside the band, and at slow_hot the noise figure reaches 5.6 to 6.3 dB.
     - serious
     - Lp peaks R1, aiming at a dcg response of at least 0.95 within 15 degrees at 10.6 GHz. Lp is 2.0 nH. The response was 0.73 at -56 degrees at tt and is 0.85 at -53 degrees since M1 was narrowed (still open, see C2 and F2).
     - The ac bench prints the dcg response at 10.6 GHz, and the noise bench runs at slow_hot.
   * - R3
     - Coupling capacitors of 0.8 pF divide the signal at the M2 and M3 gates (D2 0.67 to 0.85) and break the cancellation ratio.
     - serious
     - Each coupling capacitor is about ten times its gate's input, with 5 kohm feeds, and the ratio is written gm2 D2 Rs = gm3 D3 R1. D2 and D3 are both 0.91 at tt.
     - The ac bench prints D2 and D3. The model_gain row comes with the model.
   * - R4
     - The input T's loss was added to the core's noise, not cascaded, so an L_T of 1.2 moved slow_hot from 5.06 to 5.57 dB.
     - serious
     - The budget cascades the T. The match came out at a loss of 1.15, not 1.08, because the S11 row does not allow a lower-loss one (see C3).
     - The ac bench prints the T's loss at both band edges. The noise bench includes the T.
   * - R5
     - The first slow corner paired ss with high-resistance passives and was not the corner of lowest gain.
     - serious
     - The locked corners pair slow_hot with bcs passives and fast_cold with wcs passives.
     - signoff run at the four locked corners. ``make crossings`` runs the other pairings and writes doc/crossings.rst. ``make linearity`` runs the transistor two-tone at every corner and writes doc/linearity.rst. At fast_cold it reads -7.14 dBm against the model's -7.91 dBm.
   * - R6
     - R_L of 60 to 100 ohm broke the 0.35 V drop limit, and the buffer's noise term was 0.18 to 0.8, not 0.05.
     - serious
     - The buffer runs 3.2 mA into 121 ohm. R_L is 45 ohm, with a 0.36 V drop at tt, since M2 and M3 were raised to 7.5 mA for noise (see the design notes).
     - The noise bench at slow_hot and the power row.
   * - R7
     - A 25 % slip in M3's finger count can't be sure to fail a row, so it is a poor planted fault.
     - serious
     - The planted circuit fault is a wiring slip, Cc3 taken from src instead of dcg, aimed at the nf row. The finger-count slip is a known miss.
     - The fault cc3_from_src in signoff/lna.toml. It fails nf at the two slow, hot corners (5.97 dB at slow_hot, core extracted) and passes at the other three.
   * - R8
     - Small separate replicas gave 7 to 12 % current sigma and about 14 % sigma on the M2/M3 ratio.
     - serious
     - M2 and M3 share one replica, and each replica has at least 0.6 um^2 of gate (1.3 to 2.1 um^2, 230 to 290 uA).
     - The gain_mismatch and nf_mismatch rows, ten samples at slow_hot.
   * - R9
     - A replica's drain can't follow its RF device's drain without an amplifier, which would bring a loop.
     - serious
     - Diode replicas on PMOS mirrors, with no loop. The V_DS error is accepted and bounded. The cascodes were removed for headroom (F3).
     - The tone bench prints the drain currents of M1, M2, M3 and Mb at every corner.
   * - R10
     - M1's 2 mA returns through the coils' 4 to 12 ohm, so M1 runs 5 to 19 % below its replica ratio.
     - minor
     - M1's replica carries eight times the coil resistance in its source (50 ohm for the 6.3 ohm of Lsh).
     - The tone bench prints M1's current (1.96 mA at tt).

Review of the changes after first simulation
--------------------------------------------

The first simulations moved the plan: a shunt coil Lpl on R_L, Lp at 2.0 nH, M2 and M3 at 6.0 and 1.5 mA with R_L at 45 ohm, Rb at 121 ohm, and the supply-ramp benches starting their signal at 800 ns.
The change was reviewed in the same way, by hand calculation and a few AC, operating-point and .noise runs of its netlists.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - A shunt coil with R_L cancels at most 1/(2 w R_L), about 130 fF at 10.6 GHz, while sum carries about 0.46 pF. The summing gain at 10.6 GHz stays near 4 dB at every corner, the buffer's noise term reaches about 1.2 at slow_hot, and nf reads 6.82 dB.
     - serious
     - A series coil Ls4 (1.0 nH) between sum and Cc4 parts the M2 and M3 drains from the buffer's input, with Lpl at 2.0 nH. The noise figure is 5.32 dB at slow_hot.
     - The nf and nf_mismatch rows at slow_hot.
   * - C2
     - A shunt coil with R1 cancels at most about 38 fF at 10.6 GHz, so no Lp brings dcg to 0.95 within 15 degrees, and M1's noise is only partly cancelled at the band edge.
     - serious
     - None yet. A series coil between dcg and Cc3 was tried and did not help. A lower R1 with a larger M3 is the next lever.
     - The ac bench prints the dcg response, and signoff/pending lists the miss.
   * - C3
     - The T loss of 1.16 was accepted without carrying it into the noise budget. On the cascade it uses up most of the plan's 0.4 dB margin at slow_hot.
     - serious
     - The design notes give the revised cascade, which leaves the core an excess noise factor of at most 2.05 at slow_hot and 10.6 GHz. The core now meets it.
     - The noise bench includes the T, and the ac bench prints its loss.
   * - C4
     - The slow bias settling was put down to the gate feeds (25 ns), while the slow node is iref with about 4 pF from MN3, charged from 10 uA (40 to 80 ns). A later fast wake-up would shrink the wrong part.
     - minor
     - The tone bench and the design notes name iref. Less gate area on iref is left to the power-down work.
     - The tone bench prints the drift of the supply current in its idle window.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The gain, s11 and stability rows run only on the schematic core with estimated wires. Extra drawn capacitance at src could take worst-corner S11 from -8 to -6.5 dB while CI stays green.
     - serious
     - signoff/lna.toml gives lna_core its layout, so every row there runs on the extracted core at all five corners. S11 is at worst -8.7 dB at fast_cold.
     - ``signoff run signoff/lna.toml``, which no longer notes lna_core as simulated from its netlist.
   * - S2
     - The model's buffer is b1 v + b3 v^3, so the second-order product of M2 and M3 (0.4 GHz for tones at 7.4 and 7.8 GHz) cannot mix in the buffer into IM3, and the model's IIP3 reads high.
     - serious
     - The model's buffer carries a b2 v^2 term from the same DC sweep, and the model bench fails when its IIP3 exceeds the transistor two-tone result at tt by more than 1 dB.
     - The model bench in ``signoff run`` prints both at tt: the model reads -6.29 dBm and the transistor two-tone -6.23 dBm, with the core extracted. ``make linearity`` runs the transistor two-tone at every corner (doc/linearity.rst).

Review of the first cut at the fifth corner
-------------------------------------------

The locked limits gained slow_hot_high_res (ss, 1.08 V, 85 C, res wcs, cap bcs).
The first cut was reviewed there with ``signoff run`` and a one-point .noise breakdown, and at the crossings with the same benches.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - At slow_hot_high_res the noise figure was 5.52 dB at 10.6 GHz, and 7 of 10 mismatch samples missed 5.5 dB (worst 5.58 dB). M2's noise against a falling summing transconductance set it (F - 1 = 2.40, M2 1.08 of it).
     - serious
     - M1 narrowed to 48 um, a 0.1 nH coil Lg2 in the M2 gate path, Lsh at 3.5 nH, L1 at 0.55 nH and L2 removed (L2 of 0.1 nH and L1 of 0.5 nH since the model, so that the match is the specification's T). With the core extracted the worst sample reads 4.88 dB at slow_hot and 5.02 dB at slow_hot_high_res (4.63 and 4.48 dB on the schematic), and 4.96 and 5.10 dB with the T match.
     - The nf and nf_mismatch rows at both slow, hot corners, on the extracted core (``signoff run``).
   * - F2
     - At 10.6 GHz (tt) the M3 path was 0.64 of the M2 path and lagged it by 63 degrees, which cost about 1.2 dB of summing gain. dcg carried about 150 fF.
     - serious
     - M1's smaller drain and Lg2's lift of the M2 path at the top of the band. On the schematic the lag fell to 54 degrees at tt, and the dcg response rose to 0.90 at -50 degrees. With the core extracted the response is 0.71 at -56 degrees, so the lag is still open (signoff/pending).
     - The ac bench prints the dcg response. The lag itself was read from ngspice runs of the ac deck and has no figure of its own.
   * - F3
     - MN6 sat 95 mV into triode at slow_hot, MP7 had 30 mV over VDSAT, and MP3 was 18 mV into triode at ff, 1.08 V, 85 C with wcs passives.
     - serious
     - Plain PMOS mirrors of 1 um length in place of the cascodes, since two PMOS devices can't share the 0.375 V left over the replica gates at 1.08 V with 50 mV each.
     - The tone bench prints vds - vdsat of every mirror and RF device and their minimum (margin_min_mv), at least 167 mV at the five corners. ``make crossings`` prints it at every crossing, and its smallest value there is 124 mV at ff, 1.08 V, 85 C.

Review of the later mode
------------------------

The power-down, the fast start and the sequencer were reviewed against the cells as built, by reading and hand calculation.
Each finding is covered by the wake bench (``signoff run``, every corner, core extracted), the logic bench, or a run outside CI.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - Cutting the reference copy moves about 0.5 pC of channel charge on iref, so iref is still 25 to 50 mV off at ready and the gain 0.8 to 1.9 dB off.
     - serious
     - MN1 to MN4 shrunk from about 400 to 44 um^2 of gate, and the dummies MND and MNE give iref back the charge that fast and on move.
     - The wake bench prints iref_error_long_mv and iref_error_short_mv, and the wake_settled row. gain_mismatch was rerun with the change.
   * - L2
     - Bypass switches of 5 fF are as resistive as the feeds, so g2 settles with 7 to 10 ns and ready needs 9 to 11 cycles.
     - serious
     - PMOS-led switches of 24 um with a 6 um NMOS across Rf2, 4 um across Rf3, and 8 um across Rfb with a switched replica on gb during fast.
     - The wake bench's g2, g3 and gb errors at ready, and the nf and gain rows with the switches off.
   * - L3
     - A 10 mV injection on the gates costs 0.76 dB of gain.
     - serious
     - The switches open on a slow gate ramp from long-channel drivers, and N_SETTLE (4 cycles) covers the feeds' decay.
     - The wake bench's gate errors at ready, and wake_settled.
   * - L4
     - A tone over the whole 1.5 us run costs 30 to 40 tone benches a corner.
     - serious
     - The tone runs only from 20 ns before each expected ready to 15 ns after it and over the final 20 ns, with a 100 ps step limit. The bench refuses to print a gain when ready falls outside the tone.
     - The wake bench's CPU time at each corner (below).
   * - L5
     - A fixed pull on vbp lands 20 to 50 mV off across the corners.
     - serious
     - During fast a boost diode and its sink join MP2, so vbp converges to its own value, and XCK cancels the kick as fast falls.
     - The wake bench prints vbp_error_long_mv and vbp_error_short_mv.
   * - m1
     - The cut of MN4's branch is a switch in series with a mirror device.
     - minor
     - MN5 is 10 um in 10 fingers, with the matching MN6 in the reference stack.
     - Not yet covered. No bench prints MN5's drop, because measure/bias.py leaves the switches out of its margins, so the 20 mV has not been read with the core extracted.
   * - m2
     - An active-high power-down leaves the LNA on while dvdd is off, and a line from a lower dvdd leaks through the vdd-side receivers.
     - minor
     - on and fast are active high, so 0 V on both is power-down.
     - ``make crossings`` runs the wake bench with dvdd 0.24 V below and above vdd (corners dvdd_low and dvdd_high of signoff/crossings.toml).
   * - m3
     - en raised on the bench's clock edge lands in the flop's setup window, so the count can differ by a cycle between corners.
     - minor
     - The wake bench launches en from a kit flop on the buffered clock, half a cycle after D changes.
     - The wake_ready row at every corner.
   * - m4
     - Gating the clock in OFF can lock out the reset synchroniser.
     - minor
     - The synchroniser and the en flop run on the free clock, and the gate opens on raw en.
     - The logic bench (logic_bench row), with one-cycle en pulses and resets mid-sequence.
   * - m5
     - Leakage is highest at ff, 85 C, 1.32 V, which no locked corner reaches.
     - minor
     - None yet. It does not hold at ff and 85 C, at 1.08 V as well as 1.32 V, listed in signoff/pending.
     - ``make crossings``, corner ff_hot_high, and the wake bench at ff_hot_bcs_bcs through ``signoff sim``.
   * - m6
     - A reference returned to vdd adds 0.3 to 0.6 uA to pd_current.
     - minor
     - The wake bench feeds the reference and its 1 Mohm from their own source.
     - The pd_current row.

Review of the later mode as built
---------------------------------

The power-down, the fast start and the sequencer were reviewed again as built, on a clean clone, with runs of the ac and wake benches at an added corner.
The corner where S11 is highest (ff, 1.32 V, -40 C, bcs passives) became the locked corner fast_cold_low_res in place of the bcs slow, hot corner, and both mismatch rows moved to slow_hot_high_res.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - The wake bench ran 32 to 53 minutes of CPU at four corners and over its 60-minute limit at slow_cold on the extracted core, so ``signoff run`` failed after 69 minutes of CI. Each nanosecond of tone cost as much as 15 ns without it, and the bench simulated 700 ns of power-down after a supply ramp.
     - serious
     - The bench starts from a 40 ns supply ramp with 330 ns of power-down, reads each gain over 26 tone periods after 4.5 ns of tone lead, settles 200 ns after the second ready, and steps at most 1 ns outside the tone. The bias PMOS are drawn with 12 to 13 um fingers (572 MOS in the extracted core, was 661). A start from the power-down's operating point was tried and stopped with 'timestep too small' at slow_cold on the extracted core (design notes, wake bench run time).
     - The wake bench took 10.0 to 14.5 minutes of CPU a corner with the core extracted (``signoff sim``, slowest at slow_cold), and has 45 minutes. The clean-clone CI time is given with each landing.
   * - V2
     - S11 read -6.66 dB at ff, 1.32 V, -40 C with bcs passives, core extracted. The bypass switches cost about 0.27 dB, gb's fast-start devices in the core schematic 0.24 dB, and gb's 34.5 fF of wiring into the drawn core 0.54 dB.
     - serious
     - MRF3, MNS8 and MPS8 moved from the core into lna_passive beside the gb bypass, so gb no longer enters the core (the core exports gb_boost), and the T was retuned (Lsh 2.5 nH, L2 0.05 nH, Lg2 0.08 nH).
     - S11 with the core extracted is at most -7.61 dB at the locked corners (fast_cold_low_res) and -8.48 dB at the crossings (doc/crossings.rst).
   * - V3
     - At slow_cold the gain from ready was 3.31 dB low (core extracted), with gb 64 mV low at ready. With fast held high every node settles away from its final value, because the boost devices do not track the mirrors, and after fast the summing node's step reaches gb through Cc4 while the bypass is already open.
     - serious
     - A sequencer output of its own (bypass) holds the feed bypass closed for four cycles after the five cycles of boost, so the gates follow their replicas while the boost's offset decays with the main mirrors, and the gb bypass pair is four times wider (MPWB 32 um, MNWB 8 um). ready rises 11 cycles after the sampling edge. Boosts that track the mirrors were tried and put too much gate on iref or vbp (design notes, wake-up at the slow, cold corner).
     - The wake_settled row at every corner: at most 0.36 dB (slow_cold), with every gate within 3.7 mV at ready but gb at slow_cold, 8.0 mV low, which misses the 5 mV aim. The logic bench checks the new state table.
   * - V4
     - At tt and fast_cold gb was 11 to 12 mV high at ready and the gain 0.33 to 0.36 dB high.
     - minor
     - Covered by the fix of V3.
     - The wake bench at tt and fast_cold: 0.061 and 0.079 dB, gb 1.7 and 2.2 mV low.
   * - V5
     - The README said that the bias figures were not re-read with the power-down, and doc/crossings.rst predated it.
     - minor
     - The README's bias table is read from the tone bench at every corner, and ``make crossings`` now runs through ``signoff sim`` on signoff/crossings.toml.
     - doc/crossings.rst, regenerated.
   * - V6
     - The sequencer draws about 8 uA from dvdd in power-down (its free-running reset synchroniser, en flop and clock gate), and no document stated it.
     - minor
     - Stated in the README and the datasheet, from the wake bench's seq_off_current_ua.
     - The wake bench prints seq_off_current_ua at every corner.
   * - V7
     - Coils keeping a Q of 10 near 12.6 GHz take k below 1 at fast_cold, and the datasheet gave only the in-band Q.
     - minor
     - The datasheet gives the model's Q above the band, which the Rollett rows rely on.
     - sparam bench (design notes).
