Design review
=============

The plan of VETAL was reviewed before design work by readings that worked concrete cases through it at the worst corner, with real loads and parasitics. Each finding below was shown with a failing case. The table gives the fix taken into the design and the testbench or run that now covers the case. A second reading of the plan added case S1, which is covered in the same way. Two later readings of the corner-closure plan added cases C1 to C5 and D1 to D5, and a reading of the low-gain cut of Q2's bias added cases E1 to E4, whose fix column names its own run.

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
