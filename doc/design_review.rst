Design review
=============

The plan of VETAL was reviewed before design work by readings that worked concrete cases through it at the worst corner, with real loads and parasitics. Each finding below was shown with a failing case. The table gives the fix taken into the design and the testbench or run that now covers the case. A second reading of the plan added case S1, which is covered in the same way. Two later readings of the corner-closure plan added cases C1 to C5 and D1 to D5, a reading of the low-gain cut of Q2's bias added cases E1 to E4, whose fix column names its own run, and a fourth round added cases L1 to L6 on the landed core and F1 to F5 on the core that holds over the specification's range. The fix column of L1 to L6 and F1 to F5 quotes ``signoff run signoff/vetal.toml`` and ``signoff run signoff/vetal_range.toml`` at commit 7aeb1a2, marked (sign-off run at 7aeb1a2).

The figures in the failing cases are the readings' own estimates on the plan. A figure in the fix column comes from the extracted core in the sign-off run that the README quotes, ``signoff run signoff/vetal.toml`` on commit 86e845b, and is marked (sign-off run at 86e845b). Where a figure comes from another run or record, that source is named beside it, and where the sign-off run has no counterpart, the cell says so.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - High gain at tt. A bias budget without the reference diodes and self-heating put supply power at 24.7 to 26.4 mW against the 25 mW limit.
     - serious
     - The mirror ratios are set from an operating point with self-heating on. Q2 and Q3 shared one reference in the first cut, and each stage has its own since C4. The function testbench reads 17.0 mW at tt (sign-off run at 86e845b).
     - power_hg at tt; the bias table of the README, from the function testbench
   * - R2
     - Low gain at ff_cold. With a constant reference the gain rises about 7 dB, and Q3 clips at its DC current, so input compression falls below -20 dBm.
     - serious
     - The bench reference is PTAT (corner parameter iref). The fT sweep of one npn13G2 (``make ft``, page npn13G2 transit frequency and noise, section Corner spread) gives ff_cold / tt = 1.41 to 1.43 and ss_hot / tt = 0.72 to 0.73 at 0.45 and 1 mA per emitter. The sign-off run has no counterpart to these ratios. Feedback on stages 2 and 3 was dropped (C1), and the stage-1 bias slope narrows the gain window instead. High-gain S21 spans 15.9 dB at ss_hot to 23.9 dB at ff_cold, and the drive testbench puts the low-gain input P1dB at -19.93 dBm at tt and -20.52 dBm at ff_cold, which misses its row (sign-off run at 86e845b).
     - gain_hg and function at every corner; p1db_lg at every corner (page Drive sweep at 60 GHz); model_p1db_lg with the model
   * - R3
     - tt. A 3 ns function testbench ends before the thermal and bias time constants, so power reads 0.6 to 0.9 mW low.
     - serious
     - Settling from a supply ramp, 30 ns in the first cut and 120 ns now (design notes, Slow start at cold corners), the tone in the last 1 ns, power averaged over the last 0.5 ns and voided when the supply current moved more than 0.5% over the last 5 ns. This caught a slow PMOS gate node (design notes).
     - function_tt, function and power_hg; the printed supply_drift_pct
   * - R4
     - Both modes. Rsh between Cs and the switch drain leaves the off drain capacitance terminated by Rsh, which loads c3 in high gain and cuts the step to 2 to 6 dB.
     - serious
     - Msw sits next to Cs, Rsh runs from its source to vss, and the gate is held at AC ground by a MIM capacitor. The step was still 2 to 3 dB on the schematic until Q3 was made smaller (design notes, Gain step of 2 to 3 dB). It reads 7.9 dB at tt and 6.6 to 8.7 dB over the corners (sign-off run at 86e845b).
     - gain_step and gain_hg at every corner
   * - R5
     - High gain, 57 GHz. Sizing Le from 2 pi fT Le = 50 ohm ignores Miller feedback into the tuned c1 load, and S11 reads -6.5 dB.
     - serious
     - Le and Lb are sized on the whole amplifier with the real second stage attached, at all four corners. S11 is -11.8 dB (high gain) and -11.6 dB (low gain) at tt, and -9.7 dB at worst, at ff_cold in both modes (sign-off run at 86e845b).
     - s11_hg and s11_lg at every corner
   * - R6
     - ss_cold, 1.14 V. A reference node near 1.0 V leaves the PMOS mirror outputs 0.1 V, so they may leave saturation and starve the bias.
     - moderate
     - The mirror devices are wide (W/L of 480 to 6960) and the function testbench prints the margin of the worst output over its saturation voltage. The first cut left the mirror in triode at ss_hot, and the fix is in the design notes (Mirror out of saturation at ss_hot). The margin now reads 0.16 V at tt and at least 0.068 V, at ss_hot (sign-off run at 86e845b).
     - pmos_headroom and function at every corner
   * - R7
     - tt. The DC resistance of Le in Q1's emitter has no counterpart in its reference, which lowers Ic1 by about 7%.
     - moderate
     - The stage-1 reference has 15 ohm in its emitter, eight times the series resistance of Le.
     - the bias table of the README; nf_hg
   * - R8
     - ff_cold, 10 to 40 GHz. Below its resonance Q3's input resistance turns negative, a path to mu below 1 out of band.
     - moderate
     - Mu is taken from 1 to 120 GHz with the real bias feeds. A 151 ohm output damping resistor keeps it at 1.51 or more in both modes at every corner (sign-off run at 86e845b).
     - mu_hg and mu_lg at every corner
   * - R9
     - After layout. About 10 fF more at b1 moves the input resonance by about 9%.
     - moderate
     - The core is drawn and extracted with its wiring capacitance (907 fF in ``signoff run signoff/vetal_core.toml`` on commit 86e845b), and every row of both configurations runs on the extracted core. The coils and Rsh were retuned to it (design notes, Coils retuned on the extracted core).
     - every row of vetal and vetal_core, on the extracted core
   * - S1
     - ff_cold, either mode. A loop between stages that grows (for example through C23 and Q3's negative input resistance) still gives finite S-parameters, and Q1 and Q2 isolate it from the ports, so mu can read above 1 while the amplifier oscillates.
     - serious
     - The S-parameter testbench also kicks b1, b2 and b3 with 2 fC from the operating point in each mode and runs 2 ns at 0.2 ps steps. The largest swing at c1, c2, c3 and rfout over the last 0.5 ns must be under 1% of the first swing, or the mu figures of that mode are voided. The kick decays to 0.12% at tt and to 0.17% at worst, at ss_cold (sign-off run at 86e845b). The function testbench first took the same 0.2 ps steps, and now runs 121 ns with steps of up to 10 ps and a tight truncation-error tolerance (design notes, Function testbench on the extracted core).
     - kick_hg and kick_lg at every corner and in mismatch; tests/test_ringing.py, which includes a simulated tank with negative resistance
   * - C1
     - ff_cold, low gain. Closing the gain window with strong feedback in stages 2 and 3 costs more high-gain gain at ss_hot than it returns in compression.
     - serious
     - No feedback in stages 2 and 3. The window is narrowed by the stage-1 bias slope instead, from 16.3 to 29.4 dB in the first cut on the schematic (design notes, Stage-1 bias slope) to 15.9 to 23.9 dB (sign-off run at 86e845b). The low-gain input P1dB at ff_cold is still below -20 dBm, at -20.52 dBm (sign-off run at 86e845b, open items).
     - the drive testbench's p1db_lg_dbm at every corner; gain_hg at ss_hot
   * - C2
     - ss_hot, high gain. Series feedback on Q2 multiplies its referred noise, and the noise figure passes 6 dB.
     - serious
     - Stage 2 has no emitter resistor. The stage-1 slope raises Q1's current at 105 C, which holds the gain ahead of Q2.
     - nf_hg at every corner; nf_hg_mismatch over ten samples
   * - C3
     - ss_cold, 1.14 V. A replicated emitter drop puts the PMOS mirror in triode.
     - serious
     - No emitter resistors in the references of stages 2 and 3, references at 60% of the peak-fT density, a mirror three times wider, and 120 ns of settling in the function testbench.
     - pmos_headroom at every corner; the function testbench's drift check
   * - C4
     - tt. One reference shared by a plain Q2 and a degenerated Q3 sets one of them at the wrong current.
     - serious
     - Each stage has its own reference at its own density. Q3 has no emitter resistor (see D4), and has three emitters at 1.44 mA each at tt (sign-off run at 86e845b, function testbench).
     - the bias table of the function testbench; power_hg
   * - C5
     - tt, 1.14 V, high gain near 57 GHz. Q3's base-collector capacitance reflects negative conductance into b3 below c3's resonance and retunes c2 between the modes.
     - serious
     - The admittance at b3 is printed from 40 to 70 GHz in both modes. Its real part is negative only between 40 and 50 GHz at ff_cold in high gain, far from any resonance of the node (design notes, Negative conductance at b3, on the schematic). The b3 testbench has no row, so the sign-off run at 86e845b did not run it and has no counterpart to these figures.
     - the b3 testbench, run with signoff sim at ff_cold and ss_cold (design notes); kick_hg, kick_lg, mu_hg and mu_lg at every corner
   * - D1
     - ff_cold, low gain. A low-gain bias boost on Q2 and Q3 moves Q2's clip by only about 0.7 dB.
     - serious
     - No bias boost.
     - the drive testbench at every corner
   * - D2
     - Fast, -40 C, 1.14 V, low gain. The swing at c3 caps the output power whatever the bias.
     - serious
     - The low-gain drive sweep runs at this crossing in ``make crossings`` (doc/crossings.rst, cells of commit 1d5f63a). On the extracted core it reads -18.54 dBm there, with Q1 at 0.71 mA. The sign-off run at 86e845b does not cover this crossing.
     - ``make crossings``, crossing ff_cold_1v14
   * - D3
     - ss_hot, high gain. Taking the compression lever as a lower current gain ahead of Q2 raises the noise figure to about 7.6 dB.
     - serious
     - The current gain ahead of Q2 is lowered at cold corners only, by the stage-1 bias slope. The clip record at ff_cold is in doc/drive.rst.
     - nf_hg at every corner; the clip record of ``make drive``
   * - D4
     - ss_hot, high gain. A Q3 emitter resistor at the drop that the mirror allows takes the gain below 14 dB.
     - serious
     - Q3 has no emitter resistor.
     - gain_hg at ss_hot
   * - D5
     - ss_cold, 1.14 V, low gain. A bias boost costs mirror headroom and 60 to 80 ns of settling on each mode change.
     - moderate
     - No bias boost, so the mode change moves no bias current.
     - pmos_headroom at every corner

   * - E1
     - Every corner, low gain. A Vbe / R steal from the stage-2 reference, sized to halve Q2 at tt, keeps 0.24 of Q2's current at ff_cold and 0.60 to 0.66 at ss_hot, which spreads the gain step past 6 to 10 dB.
     - serious
     - No Vbe / R steal. A sink mirrored from iref (one more PMOS unit into an sg13_lv_nmos diode, an NMOS output of eight fingers) takes part of the stage-2 reference current through a switch on mode. Q2 keeps 0.65 (ff_cold) to 0.72 (ss_hot) of its high-gain current, the step reads 6.65 to 8.88 dB over the corners, 7.53 to 8.51 dB over ten samples at tt and 6.30 to 9.39 dB over ten samples each at ss_hot and ff_cold, and the low-gain input P1dB reads -17.42 to -19.51 dBm (sign-off run at b593610, with the coils of ``make retune``).
     - gain_step, gain_step_mismatch and gain_step_mismatch_extremes; p1db_lg and model_p1db_lg at every corner; q2_share_lg printed by the function testbench
   * - E2
     - ff_cold, low gain. Halving Q2 removes part of its input capacitance from b2, which through C12 moves the low-gain input by 6 to 18 ohm, past the S11 margin.
     - serious
     - The cut's depth is capped by low-gain S11 at ff_cold (design notes, Low-gain cut of Q2's bias): a cut near half of ref2's current read -7.11 dB there and eight sink fingers -8.39 dB with the coils tuned before the cut. ``make retune`` then set the coils with the cut in place (design notes, Coils retuned with the low-gain cut), and low-gain S11 reads -10.04 dB at ff_cold and -8.34 dB in the worst of ten samples there (sign-off run at b593610). The input match still moves by about 3 dB between fast transistors with slow passives and the sign-off corners, so S11 misses -8 dB at ff_rcwcs and ff_rcwcs_hot (crossings-s11 in signoff/pending).
     - s11_lg at every corner; s11_lg_mismatch_extremes; s11_below_hg and s11_below_lg; make crossings
   * - E3
     - ss_cold and ff_cold, high gain. Two reference instances widen the mirror until its gate takes longer to slew than the settle time of the function testbench.
     - moderate
     - No reference is drawn from two instances, so the mirror keeps its width and settle time. The function testbench now also steps the mode pin and prints the settle time after each change, at most 17.3 ns (ss_cold), and the headroom in low gain, at least 0.072 V (ss_hot) (sign-off run at b593610).
     - function and power_hg with their drift check; settle_to_lg_ns and settle_to_hg_ns printed by the function testbench
   * - E4
     - CI time. More extracted mirror fingers make every extracted transient longer, which would take the drive sweep to 40 to 45 processor minutes a corner and CI past 30 minutes.
     - moderate
     - The transient runs join parallel mirror fingers into one instance each at a corner (design notes, Mirror fingers joined for the transient runs), and the sink adds two fingers (158 in all). The model testbench's transistor work fell from 11.4 to 1.4 processor minutes at tt, and ``.ci/run`` on a clean clone took 6.4 minutes before the new sample rows and 9.5 minutes with them (commit 248e6b9).
     - tests/test_netlist.py; the time of ``.ci/run``
   * - L1
     - ss_hot sample 9 and ff_cold sample 1, with the drawn ground returns (25 to 71 pH on one shared vss pin) added to the sign-off decks: the step falls from 6.30 to 5.73 dB and low-gain S11 rises from -8.34 to -7.58 dB; high-gain mu at ff_cold falls from 1.625 to 1.27. The sign-off netlist had no return inductance.
     - serious
     - Every RF return has its own vss pin at the core edge (Q2 with its references and their decoupling, Q3 likewise, each shunt's Rsh, Rout, and the main vss with the substrate ties), and vetal_lna joins each pin to ground through a lumped return written by ``make returns`` from the drawing's bars and a stated via stack (design notes, Ground returns as pins). Every sign-off run carries them. With the returns, the step reads 6.19 to 9.50 dB over the corners, low-gain S11 -10.30 dB in the worst of ten samples at ff_cold and high-gain mu 1.39 at ff_cold (sign-off run at 7aeb1a2); the gain step over the samples at ss_hot and ff_cold still reads 5.80 to 10.21 dB (gain_step_mismatch_extremes in signoff/pending).
     - every row of vetal and vetal_range; scripts/ground.py and tests/test_ground.py for the returns
   * - L2
     - ss_hot, high gain: F - 1 = 2.84 splits as Q1 1.03, Q2 0.73, Q3 0.75, coils 0.25, and Q2 and Q3 carry 52% of it; the noise figure reads 5.85 dB nominal and 6.37 dB in the worst of ten samples.
     - serious
     - C23 grows to 84 fF and the coils are retuned with the noise figure at ss_hot weighted three times. The noise testbench prints the split by device. At ss_hot the noise figure reads 5.49 dB, 5.64 dB in the worst of thirty samples, and F - 1 splits as Q1 0.47, Q2 0.33, Q3 0.07, coils 0.08 and the rest 0.05 of the whole, so Q2 and Q3 still carry 40% against the 30% aimed for (noise-split-design-aim in signoff/pending) (sign-off run at 7aeb1a2).
     - nf_hg at every corner; nf_hg_mismatch_hot (thirty samples at ss_hot); the printed split (noise_share_*)
   * - L3
     - Every corner, low gain: the low-gain P1dB lies above the high-gain P1dB by only 0.4 to 6.2 dB, because the step is taken at c3, after Q2, which clips first.
     - serious
     - A second shunt on c1 ahead of Q2 (about 3 dB off the drive at b2), a deeper sink (about half of ref2's current) and a small c3 shunt, since a step taken after Q3 lowers its clip power as much as its gain (design notes, Low-gain step split ahead of Q3). The low-gain input P1dB reads -18.81 dBm at tt, -17.23 dBm at ss_hot, -17.49 dBm at ff_cold and -19.49 dBm at ss_cold, 3.93, 2.84, 7.96 and 3.35 dB over the high-gain P1dB (sign-off run at 7aeb1a2); the 4 dB aimed for is missed at three corners (p1db-design-aim in signoff/pending), and the crossings were not rerun on this core (crossings-p1db).
     - p1db_lg and model_p1db_lg at every corner; transistor_p1db_margin_db printed by the model testbench; make crossings
   * - L4
     - Crossings: Q1's current runs from 0.68 to 6.20 mA and high-gain gain from 13.95 to 26.2 dB, because the slope resistor's Vbe / R magnifies the rppd spread; S11, gain, noise figure and low-gain P1dB miss rows there.
     - serious
     - The slope resistor is gone and Q1's reference takes the whole PTAT mirror output (design notes, Stage-1 bias from the mirror alone). signoff/vetal_range.toml runs the sparam and noise testbenches at the nine crossings in CI. Q1 runs from 2.87 mA (ss_cold) to 5.59 mA (ff_rcwcs_hot) over the corners and crossings, and high-gain gain from 14.02 dB (ss_rcbcs_hot) to 25.77 dB (ff_rcwcs_cold) (sign-off run at 7aeb1a2), with every row of vetal_range met.
     - vetal_range at the nine crossings; ic_q1_ma printed by the sparam testbench at every corner and crossing
   * - L5
     - Mode change and corners: the input impedance moves by -7.4 - j4.8 ohm at tt between the modes, and its imaginary part spans -14 to +34 ohm over the crossings.
     - moderate
     - The retune holds the in-band S11 of both modes at every corner and crossing and counts the change of input reflection between the modes against 0.15. The c1 shunt moves Q1's Miller term, so the change grows with the step taken at c1, and 0.15 is not met. The change of input reflection between the modes reads 0.14 at ss_hot to 0.31 at ff_cold over the corners and 0.14 to 0.30 over the crossings (sign-off run at 7aeb1a2) (mode-change-design-aim in signoff/pending).
     - s11_mode_change printed by the sparam testbench; s11_hg and s11_lg at every corner and crossing
   * - L6
     - ff_cold and ff_cold_1v14, below the band: |S11| reads 0.987 and 0.993, about 3.8 - j165 ohm at 30 to 37 GHz, so a reactive source can form a resonance that rings for about 0.5 ns.
     - moderate
     - Without the slope resistor Q1 runs at about 3 mA at the cold corners in place of 0.7 to 1 mA, which takes the negative resistance away, so no loss element was needed. The retune holds 0.98 at every point. The largest |S11| from 25 to 50 GHz reads 0.976 at ff_cold and 0.978 at ff_cold_1v14 (sign-off run at 7aeb1a2).
     - s11_below_hg and s11_below_lg at every corner and crossing
   * - F1
     - ss_hot, high gain: degenerating the references in DC is capped by the mirror's 0.068 V of margin at about 18 mV, which takes the 14% stage-current spread only to 11.7%.
     - serious
     - No reference degeneration. Q1 is four instances of two emitters against two reference diodes, Q2 and Q3 are two and three instances against reference pairs. The extraction keeps Q1 and Q3 as drawn but joins Q2 and each reference pair into one instance of two, so the sign-off samples draw one area for each of those (design notes, Split devices in the extracted core). The high-gain gain reads 14.98 dB in the worst of ten samples each at ss_hot and ss_cold, and the PMOS margin at least 0.063 V (ss_hot) (sign-off run at 7aeb1a2).
     - pmos_headroom at every corner; gain_hg_mismatch_slow and nf_hg_mismatch_hot, with each stage current printed in every sample
   * - F2
     - Differential version, every corner: coupled coil halves of Q = 12 each give the differential mode a Q of 12 (1 + k) and a self-resonance of 131 GHz at k = 0.5.
     - serious
     - Not built yet: the differential version is the next step, and its coupled coil is to be defined by its differential terminal values.
     - listed in signoff/pending (vetal_diff)
   * - F3
     - ff_cold_1v14, below the band: 0.98 needs about 6 ohm of real input; an off switch gives 0.05 mS, and a loss through a series capacitor grows toward the band, so both cost noise figure in band.
     - moderate
     - The crossing was rerun with the PTAT stage-1 bias first, as the finding asks, and it no longer needs a loss (see L6).
     - s11_below_hg and s11_below_lg at ff_cold_1v14 (vetal_range)
   * - F4
     - tt, ss_hot, ss_cold, the planted model fault: stage1_mirror_doubled moved Q1 three to five times only through the slope resistor; without it the low-gain P1dB moves 0.5 to 0.7 dB and the faulted copy passes.
     - serious
     - The fault is now c1_shunt_gate_low: the c1 shunt's gate resistor tied to vss in the schematic and the layout, so the shunt stays off in low gain. The fault stage catches it, and c1_shunt_gate_low and switch_ground_via are both caught (sign-off run at 7aeb1a2).
     - the faults stage of ``signoff run signoff/vetal.toml``
   * - F5
     - Differential version, tt, high gain: two halves with one shared bias draw about 29.6 mW against the specification's 25 mW.
     - serious
     - Not built yet; the differential version's power row is to be held at 25 mW.
     - listed in signoff/pending (vetal_diff)
