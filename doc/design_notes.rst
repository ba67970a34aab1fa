Design notes
============

These are the design failures met while building VETAL, each with its cause and its fix. Figures come from ngspice runs on the schematic at the typical corner unless a corner is named.

Coil quality factor
-------------------

A first coil model set its series resistance to omega L / 12 and then added the shunt capacitance for a 160 GHz self-resonance. The terminal Q at 60 GHz then read 10.3, not 12, because the shunt capacitance raises the terminal reactance and the loss with it. The series resistance is now solved in closed form from the terminal impedance, with the shunt capacitance included, so the model reads exactly 12 at 60 GHz (tests/test_coil.py).

Gain peak at 41 GHz
-------------------

With Q3 at eight emitters and 8 mA, the Miller capacitance of Q3 (about 8 fF of base-collector capacitance times a voltage gain near 60) loaded c2 through C23. The second tank resonated near 37 GHz, S21 peaked at 36 dB at 41 GHz, and mu fell to -0.7 at typical. The fix is the change of Q3 below and a retune of all six coils and the four coupling capacitors on the whole amplifier, with the real loads attached.

Gain step of 2 to 3 dB
----------------------

The low-gain branch (about 110 ohm at 60 GHz) lowered the gain by only 2.4 to 3.2 dB. The impedance at c3 in high gain was 33 ohm, not the 230 ohm of the budget. Q3's base-collector capacitance feeds c3 back to a base driven from the resonant c2 tank, so Q3's own output conductance, about gm times omega Cbc times the b3 impedance, swamped the tuned load. Fewer emitters and less Cbc raise that impedance. Q3 was cut to two emitters at the peak-fT density (2.4 mA per emitter), which took c3 to about 120 ohm and the step to 7.8 dB. Q2 was moved to the same density so that one reference still serves both stages.

Switch capacitance across Rsh
-----------------------------

A 40 um switch read as 195 ohm in parallel with 56 fF at 60 GHz when on, because its gate is at AC ground and its gate-source and junction capacitance sit across Rsh. The switch is now 20 um wide (31 ohm on), with Rsh at 103 ohm and Cs at 300 fF. The branch then changes c3 by about 20 fF of capacitance between the modes, which Lc3 absorbs.

Noise figure with a one-emitter Q2
----------------------------------

With Q2 at one emitter the noise figure rose from 3.4 dB to 4.4 dB, from the base resistance of the second stage behind a first stage with little gain. Two emitters for Q2 brought it back to 3.7 dB.

Bias still moving after 30 ns
-----------------------------

The function testbench first voided its power figure, because the supply current moved by 13.6% over the last 5 ns. The PMOS mirror gate node carried about 6 pF of gate capacitance at 0.5 um length, plus a 1.8 pF MIM capacitor, and was slewed by the 100 uA reference alone. The channel length is now 0.25 um at the same widths, which halves the gate capacitance and doubles W/L, and the MIM capacitor on the gate node was removed. The drift is now 0.12% at typical and 0.39% at ff_cold.

Mu close to 1
-------------

With the bare L-section, S22 stayed near -1 dB from 60 to 120 GHz and mu was 1.02 to 1.15 at typical. A 150 ohm rppd from rfout to vss absorbs the power that the output node reflects. Mu rose above 1.8 in both modes at all four corners, for 2 dB of gain.

Poly resistor capacitance on rfout
----------------------------------

A 100 kohm rppd used as a placeholder on rfout was 770 um long, and its capacitance to the substrate detuned the output by more than the resistor itself did. High-value rppd resistors are kept off the RF nodes, and each RF resistor is short and wide.

Gain of the function testbench 3 dB low
---------------------------------------

The transient first read 20.1 dB against 23.6 dB of S21. The tone amplitude was set for -43 dBm instead of -40 dBm. The open-circuit amplitude is now sqrt(8 x 50 ohm x 0.1 uW), and the run takes 0.2 ps steps, because gear integration at 0.5 ps lost another 0.5 dB over six tuned nodes.

Input match at ff_cold
----------------------

Sized at typical alone, the amplifier read S11 of -7.0 dB in high gain and -5.6 dB in low gain at ff_cold, where fT is 1.4 times its typical value and the real part of the input moves with it. Gain at ff_cold was 30 dB. The coils, coupling capacitors, Rsh and the output damping were retuned against all four corners at once, at the cost of 0.8 dB of gain at typical. The values come from a Nelder-Mead search over the sparam and noise testbenches run outside the project; the search script is not part of it. S11 is now -11.1 and -10.0 dB at ff_cold.

Mirror out of saturation at ss_hot
----------------------------------

In the first cut the PMOS mirror outputs sat 0.033 V below their saturation voltage at ss_hot (1.14 V, 105 C, 126 uA reference), and the shared reference ran 18% below its width ratio. A reference diode at the peak-fT density sits near 1.0 V at every corner, because its emitter and base resistances dominate its Vbe there, so widening the PMOS alone did not help: three times the width lowered the saturation voltage only from 0.20 to 0.16 V at ss_hot, where the device is in moderate inversion. The fix has three parts. Q2 and Q3 now run at about 1.5 mA per emitter, 60% of the peak-fT density, which lowers the reference nodes by about 60 mV. The mirror is about three times wider. A 2.1 kohm resistor in the diode's drain brings the diode's drain voltage down toward the outputs', which holds the width ratio at typical. The function testbench now reads at least 0.054 V of margin at every corner, the least at ss_hot (row pmos_headroom, signoff run).

Mirror ratio at ss_cold
-----------------------

With 0.13 um channels the mirror was three times smaller and started faster, but its outputs ran 20 to 26% below the width ratio at ss_cold. At 0.25 um the outputs still run about 11% below their typical value at ss_cold, although each sits 0.09 V above its saturation voltage. At -40 C the PSP model leaves the saturation region slowly, and the margin that the row asks for is not enough to hold the ratio within 5% there. The gain and noise rows hold at ss_cold, and the miss is listed as open.

Slow start at cold corners
--------------------------

With the wider mirror the function testbench read a supply current still moving by 3.2% at 60 ns at ss_cold. The bench reference alone discharges about 11 pF of PMOS gate capacitance by 0.5 V after the supply ramp, which takes about 70 ns at 78 uA. The testbench now settles for 120 ns, and the drift at the end is below 0.35% at every corner. Shorter channels would start faster but lose the mirror ratio (see above).

Stage-1 bias slope
------------------

The gain window of the first cut (16.3 dB at ss_hot to 29.4 dB at ff_cold) set the low-gain compression at ff_cold. A 1.55 kohm rppd from the stage-1 reference node to ground takes about Vbe / R from the mirror current, so the current that reaches the reference diode rises faster than the PTAT bench reference: Q1 runs at 3.6 mA at tt, 5.8 mA at ss_hot and 1.4 mA at ff_cold. High-gain S21 now spans 16.0 dB (ss_hot) to 25.5 dB (ff_cold), and the noise figure at ss_hot stays below 6 dB.

The slope is a difference of two currents, so it magnifies the spread of the resistor. A stronger version (Q1 at 0.47 mA at ff_cold) reached a low-gain input P1dB of -19.5 dBm or better at all four corners, but at the crossings it failed several rows: mu of -1.7 at fast and cold at 1.14 V (Q1 below 0.06 mA per emitter), 11.9 dB of gain and a 6.7 dB noise figure with slow transistors and fast passives at -40 C, and S11 of -6.8 dB with fast transistors and slow passives at 105 C, where Q1 drew 9.5 mA. The slope was moderated until those crossings held the gain, noise and stability rows, at the cost of about 3 dB of compression at ff_cold (see the open items).

A temperature slope cannot separate ff_cold from ss_cold, which share -40 C. The first cut had 11 dB of gain between those two corners, from the process alone.

Compression estimates from small-signal runs
--------------------------------------------

To search the coil and bias space quickly, the compression point was first estimated from ac runs, as the input power at which each stage's collector current swing reaches its DC current. Against transient drive sweeps these estimates were off by 3 to 7 dB, and did not even rank designs correctly, because the stage-1 compression is soft at low current density and the bias shifts under drive. Every compression figure quoted by the project comes from a transient drive sweep.

Negative input resistance at 35 GHz
-----------------------------------

The first search with Q1 at 0.22 mA per emitter at ff_cold read |S11| above 1 at 35 GHz and mu of -2.5. Below its resonance the c1 tank is inductive, and Q1's base-collector capacitance then reflects a negative resistance into the input. The retune of all six coils, the coupling capacitors and the bias kept mu at 1.85 or more at every corner, and the kick testbench shows no growing mode.

Negative conductance at b3
--------------------------

The admittance at b3, with every stage and both ports terminated, is printed by the b3 testbench (``signoff sim signoff/vetal.toml b3 --corner CORNER``; it has no row, so ``signoff run`` does not run it). The table gives it in mS, from the schematic, at ff_cold and ss_cold.

.. list-table::
   :header-rows: 1

   * - frequency (GHz)
     - ff_cold, high gain
     - ff_cold, low gain
     - ss_cold, high gain
     - ss_cold, low gain
   * - 40
     - -1.3 + j32.8
     - 0.0 + j35.0
     - 0.7 + j41.8
     - 2.4 + j43.4
   * - 45
     - -2.2 + j42.8
     - 2.6 + j46.1
     - 2.5 + j57.3
     - 7.9 + j58.2
   * - 50
     - -1.1 + j60.7
     - 10.4 + j59.9
     - 15.9 + j85.2
     - 23.4 + j78.7
   * - 55
     - 18.8 + j93.5
     - 29.8 + j77.5
     - 76.1 + j109.6
     - 73.5 + j98.3
   * - 60
     - 87.9 + j93.8
     - 78.7 + j77.0
     - 146.0 + j26.2
     - 138.9 + j22.1
   * - 65
     - 114.2 + j22.6
     - 103.0 + j17.8
     - 83.6 - j34.6
     - 78.1 - j35.3
   * - 70
     - 77.0 - j15.2
     - 68.7 - j16.0
     - 45.6 - j26.9
     - 41.5 - j26.5

At ff_cold in high gain its real part is negative between 40 and 50 GHz, at most -2.3 mS, against a susceptance of 33 to 61 mS, so no resonance forms there. This is the Cbc feedback of Q3 below c3's resonance. The node resonates near 66 to 68 GHz, where its conductance is above 100 mS. In low gain and at ss_cold the real part stays positive.

Low-gain compression
--------------------

The values of the redesign (coils, coupling capacitors, Rsh, the slope resistor and the mirror widths) came from Nelder-Mead searches over ngspice S-parameter, noise and operating-point runs at the four corners and at five crossings. The searches ran outside the project and are not part of it.

The first cut compressed at -22.5 dBm at tt and -27.6 dBm at ff_cold in low gain, against the -20 dBm that the specification asks of the model, with Q3 clipping first. Three attempts were made on the schematic, each measured with the stepped drive sweep at the four corners.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - low-gain input P1dB
     - result at the crossings
   * - 1
     - Q3's own reference, Q2 and Q3 at 60% of the peak-fT density, Q3 with three emitters, first stage-1 slope (Q1 at 1.1 mA at ff_cold), retune
     - -20.2 dBm at tt, -21.9 dBm at ff_cold
     - not run
   * - 2
     - steeper stage-1 slope (Q1 at 0.47 mA at ff_cold), retune
     - -19.4 to -19.5 dBm at tt, ff_cold and ss_cold, -16.7 dBm at ss_hot, -16.6 dBm at ff_cold at 1.14 V
     - mu -1.7, gain 11.9 dB, noise figure 6.7 dB and S11 -6.8 dB at four crossings
   * - 3
     - slope moderated (Q1 at 1.4 mA at ff_cold), retune against the crossings as well
     - -20.6 dBm at tt, -17.2 dBm at ss_hot, -22.9 dBm at ff_cold, -20.0 dBm at ss_cold
     - S11 -7.5 to -7.9 dB at two passives-against-transistors crossings, noise figure 6.01 dB at one

Attempt 3 is the design. The figures of attempts 1 and 2 come from the same stepped sweep started from the operating point, run outside the project on copies of the cells; those of attempt 3 from ``make drive``. After attempt 3 Q2 clips first at every corner. The row stays open: it is met only at ss_hot, missed by 0.6 dB at tt and by less than 0.1 dB at ss_cold, and by 2.8 dB at ff_cold, where the gain window still leaves 25.4 dB of high-gain gain. Closing it needs the gain at ff_cold lowered without the stage-1 current falling toward zero, which the temperature slope alone cannot do, because ff_cold and ss_cold share -40 C.

Drawn core
----------

Sizes off the 5 nm drawing grid (the MIM capacitors and several rppd lengths) failed DRC on Metal5 inside the cmim PCells. The layout script rounds each to the grid, within 0.2% of the schematic, which LVS accepts.

Extracted mirror too slow to simulate
-------------------------------------

The extraction lists every PMOS finger as a device of its own. With the mirror drawn from 934 fingers of 5 um, the sparam testbench at tt took 4.5 minutes on the extracted core with KLU, and past the 30-minute limit with ngspice's default sparse solver, against about 30 s on the schematic. The mirror is now drawn from 156 fingers of 30 um in one row, with an ntap along each long side, at the same total width. The output widths moved by less than 2% (1740 um for ref2, 1680 um for ref3), because each output keeps whole units of two fingers. The sparam testbench at tt now takes 34 s on the extracted core with either solver, so neither configuration sets KLU.

Even so, a transient step on the extracted core takes about nine times as long as on the same netlist with the mirror merged into four devices, so the 156 PSP fingers together cost about eight times as much as the rest of the circuit.

Function testbench on the extracted core
----------------------------------------

The function testbench probed the stage and reference currents and the mirror's saturation voltage by instance name, and the extracted netlist renames every device. The stage currents are now read through the load coils, which lie outside the core. The mirror's saturation voltage and output currents come from one 30 um finger per output in the testbench, at that output's gate, source and drain voltages.

With a fixed 0.2 ps step over the 121 ns run, the testbench took 19.5 minutes at tt on the extracted core. Only the last nanosecond carries the tone, so the run now takes steps of up to 10 ps and a tight truncation-error tolerance (trtol = 0.05) instead. On the schematic at tt the tone gain reads 22.26 dB that way, against 22.25 dB with a fixed 0.05 ps step and 22.29 dB with the former 0.2 ps step. The default tolerance read 22.38 dB. The testbench now takes 48 s at tt on the extracted core.

Drive testbench on the extracted core
-------------------------------------

The drive testbench ramped the supply and let the bias settle for 120 ns before each run, at a fixed step of 0.25 or 0.5 ps. On the extracted core that settle alone would have taken longer than the whole sweep. A variable step does not help here. With the default truncation-error tolerance the low-gain input P1dB at tt read -17.85 dBm against -19.67 dBm with the fixed step, and trtol = 0.05 took as long as the fixed step. Every run now starts from the dc operating point, with 1 ns before the first step, and keeps the fixed step. On a copy of the extracted core with the mirror merged into four devices, this start gave -19.80 dBm at tt, the same as a ramped run at trtol = 0.05. The two modes also run side by side, each on one core. One corner then takes about 12 minutes on the extracted core. The function testbench still covers power-up from a supply ramp.

The drive testbench also met two failures on the extracted core. At ff_cold in low gain the compression is soft, and the search placed it 1.5 dB below the sweep's answer, outside the fine steps, so a second sweep ran. The fine steps are now 0.5 dB apart and reach from 1 dB below to 2.5 dB above the search's estimate, which brackets every corner in one sweep. In the second sweep the gain still moved 0.067 dB in the second half of the 10 ns jump to the first fine step, over the 0.05 dB that the testbench accepts. The jump now lasts 20 ns. Under a full machine (sixteen ngspice runs on eight cores) one corner ran past signoff's 30-minute limit, so the drive bench is given 45 minutes.

The jump of 20 ns failed in turn at the crossing of fast and cold at 1.14 V (ff_cold_1v14), the crossing where the low-gain drive sweep matters most. There ``make crossings`` printed no low-gain figure, because the gain still moved 0.051 dB in the second half of the jump. On the same header and netlist, outside the project, a 30 ns jump left 0.029 dB and a 40 ns jump 0.015 dB, and both read -18.54 dBm, within 0.01 dB of each other. The jump now lasts 30 ns, which adds about 10 ns to each 70 ns sweep.

``make drive-check`` on the extracted core, at commit 7e617cd, then missed its agreement at ff_cold. The stepped sweep read -20.52 dBm and one run per power -22.26 dBm, 1.74 dB apart, while at tt the two read -19.93 and -20.08 dBm. The same sweep with steps three times longer read -20.39 dBm, 0.13 dB from the stepped sweep, so the stepped sweep is close to settled. The single runs are not. Each starts from the operating point without a tone and has only 1.5 ns of tone, so at ff_cold it reads the gain 0.19 to 0.26 dB under the long steps, and that gain still rises by up to 0.039 dB from one window to the next. The low-gain curve at ff_cold is soft, so that error moves its compression point by 1.7 dB. On the first cut, with the former supply ramp and 120 ns of settling, the two methods had agreed within 0.22 dB. A settled single-power reference needs about 30 ns of tone at each power, as the first fine step does. Outside the project, the ten single runs at ff_cold were repeated that way on the header and netlist of the same check, and read -20.40 dBm, 0.12 dB from the stepped sweep and 0.02 dB from the long steps, with the gain still moving by up to 0.034 dB from one window to the next. ``make drive-check`` itself still took 1.5 ns single runs then (see Drive check with 30 ns single runs below).

A coarser step was tried for the drive time, on a copy of the extracted core at tt in low gain, outside the project, while another run shared the machine. The present gear integration at 0.25 ps read -19.93 dBm in 784 s. Gear at 0.5 ps read -19.59 dBm and a small-signal gain 0.19 dB low, in 654 s, which the 0.3 dB agreement cannot carry. Trapezoidal integration at 0.5 ps read -19.87 dBm in 496 s, 1.6 times faster. That is still far from the sixfold speed that 4 minutes on one core for both modes needs, and it was tried at one corner only, so the testbench keeps gear at 0.25 ps. The mirror fingers dominate the time (see Extracted mirror too slow to simulate), and the drive time stayed open in signoff/pending until they were joined (see Mirror fingers joined for the transient runs).

Drive check with 30 ns single runs
----------------------------------

``make drive-check`` now gives each single run 30 ns of tone, as long as the sweep's first fine step, and runs at most three ngspice processes at once. On the extracted core the stepped sweep read -19.93 dBm at tt and -20.52 dBm at ff_cold, one run per power -19.91 and -20.40 dBm, and the sweep with three times longer steps -19.91 and -20.39 dBm. The two methods now agree within 0.01 dB at tt and 0.12 dB at ff_cold, where the 1.5 ns single runs had missed the 0.3 dB by 1.74 dB. Past the small-signal steps the single runs read the gain within 0.004 dB of the long steps at every power, so both are settled references, and their gain still moves by up to 0.034 dB from the middle of the tone to its end at ff_cold (0.007 dB at tt). The 0.12 dB left at ff_cold belongs to the stepped sweep, which reads the compression point 0.13 dB below both settled references, on the pessimistic side; the settled -20.39 dBm still misses the -20 dBm row there. The single runs and the long steps took 136 minutes of processor time at tt and 165 at ff_cold, against 49 and 51 with 1.5 ns single runs.

Coils retuned on the extracted core
-----------------------------------

With the coils tuned on the schematic, the extracted core read a gain step of 5.7 dB at tt and 4.8 dB at ss_hot, 13.9 dB of high-gain gain at ss_hot and S11 of -7.3 dB at ff_cold, with the high-gain peak at 54 to 56 GHz. At fast and cold at 1.14 V, |S11| reached 1.001 between 37 and 41 GHz (mu -2.5), which is the mechanism of the negative input resistance above. The extraction gives 907 fF of wiring capacitance in all. The RF nodes carry 7 to 12 fF each, close to the estimated wire loads, but the switch drain carries 12.9 fF and rfout 10.7 fF, which the estimate left out. The first lowers the share of the c3 load that the switch branch takes, and the second detunes the output section. The six coils were retuned on the extracted core against the four corners and five crossings, and Rsh was lowered from 122 to 74 ohm to restore the step. The coils were retuned once more after the stability failure below. These figures and the search come from runs outside the project on a copy of the extracted netlist. The estimated wire loads have left the schematic, which LVS requires, and both configurations now simulate the extracted core.

Coil search as a make target
----------------------------

The coil search is now ``make retune`` (scripts/retune.py, page Coil retune). It starts from the values tuned on the schematic before extraction, so that its answer does not depend on an earlier search, and runs the sparam and noise testbenches at the four corners and at fast and cold at 1.14 V on the header and extracted core of a ``signoff sim`` run at each point. The search decks leave out the kick transient, which takes most of the testbench's time, and one evaluation of all five points then takes 5 to 9 s on two processes. The kick runs once, in the final ``signoff sim`` runs of the values found.

The first run, on the extracted core at commit a07e87c, lowered the objective from 831 at the start point to 3.10 in 236 evaluations (23.7 minutes), where the simplex closed. The values in the cells scored 9.11 on the same decks. The values found hold every row of the specification at the four corners and at fast and cold at 1.14 V, and lower the largest |S11| from 25 to 50 GHz there from 1.000 to 0.984. They lose margin on three targets: S11 at tt -9.8 dB against -11.8 dB, the gain step at ss_hot 6.40 dB against 6.60 dB, and the noise figure at ss_hot 5.89 dB against 5.81 dB. The objective counts 0.01 of |S11| below the band as 1 dB, and the search did not bring it below 0.98 at ff_cold or at fast and cold at 1.14 V, so most of its gain came from trading in-band margin for loss below the band. The cells keep the values of the earlier search until a run improves on them at every target, and the page of that run says which values the cell holds.

Circuit fault on the extracted core
-----------------------------------

The planted circuit fault (Rsh between Cs and the switch drain) patched only cells/vetal_switch.spice. Once both configurations simulate the extracted core, that patch no longer reached the netlist under test, and a sign-off run found the gain step unchanged, so the fault was not caught. The patch now makes the same slip in the layout script as well, with ``build = "make gds"``. LVS of the patched copy matches the patched schematic, and the gain-step row catches the fault.

Stability at fast and cold on the extracted core
------------------------------------------------

A run of ``make crossings`` on the extracted core with the first retuned coils read mu of 0.89 in high gain and -1.68 in low gain at fast and cold at 1.14 V (ff_cold_1v14). |S11| rose just above 1 at 36.5 GHz, the negative input resistance described above, at Q1's lowest current. The search had sampled the S-parameters every 1 GHz and missed the peak, which the testbench's 0.5 GHz grid found. The coils were retuned once more on the testbench's grid, with mu at the crossings in the objective (Lb from 53.6 to 57.3 pH, Lout from 1181 to 1288 pH, the others within 5%). At ff_cold_1v14 a sweep from 25 to 50 GHz in 17 MHz steps, run outside the project on the extracted netlist, then reads |S11| of at most 0.99998 at 36.8 GHz and mu of at least 1.46. The input is nearly lossless at that frequency, so this crossing keeps only a thin margin. A firmer fix needs loss at the input below the band, or a stage-1 current that falls less at fast and cold, and is left open. The crossing run was stopped after seven of the nine crossings, before this retune, and has to be repeated.

Fit of the model's compression
------------------------------

The first fit compared the Rapp curve with its own small-signal gain, while the drive sweep reads compression against the gain at its lowest step (-45 dBm). A soft curve (smoothness under 1) is already a few hundredths of a dB down there, so on a synthetic soft curve the model's own sweep missed the P1dB that it was fitted to by 0.18 dB. The fit now reads the Rapp curve against the same reference power as the sweep, holds the measured P1dB exactly and fits only the smoothness to the other steps. On synthetic curves the model's sweep then meets the fitted P1dB within 0.01 dB, and at tt on the extracted core within 0.006 dB (``signoff sim signoff/vetal.toml model --corner tt``).

Transistor sweep of the model testbench
---------------------------------------

Once the model testbench carries the transistor drive sweep, every corner runs it twice in CI, because the second circuit fault reruns the model row. The full sweep of ``make drive`` (gear at 0.25 ps, fine steps from 1 dB below to 2.5 dB above the estimate, a 30 ns jump and 5 ns steps) took about 20 minutes of processor time for each mode at tt, which would take CI past 30 minutes. The model testbench runs a shorter setting of the same routine: trapezoidal integration at 0.5 ps, a search from -34 dBm, fine steps from 0.5 dB below to 2 dB above the estimate, a 25 ns jump and 4 ns steps. In low gain, on copies of the extracted netlist run outside the project, it read -19.87, -20.55, -19.59 and -16.93 dBm at tt, ff_cold, ss_cold and ss_hot, against -19.93, -20.52, -19.64 and -16.93 dBm from the full sweep (tt from a run of the drive testbench on the same netlist, the others from doc/drive.rst), so it agrees within 0.06 dB. The gain moved at most 0.035 dB in the second half of the jump (ff_cold) against the 0.05 dB that the routine accepts. Each mode took 520 to 630 s of processor time on a loaded machine, about half of the full sweep. KLU in place of the default sparse solver made the search slower, and was dropped.

With the coils of ``make retune``, ``make crossings`` found the model testbench failing at ff_rcwcs_cold. The high-gain gain reaches 26 dB with fast transistors and slow passives, and its gain already moved 0.103 dB between the search steps at -34 and -32 dBm, so the routine refused a sweep that did not start small-signal. The search now starts at -40 dBm, three 0.75 ns steps more in each mode. The sign-off run at 6ff0068 reads the same P1dB at the four corners as the run at b593610 with the old start.

Second circuit fault
--------------------

The planted fault for the model row must move the low-gain input P1dB well past its limit, and that figure turned out to be insensitive to most slips near Q2 and Q3. Each slip below was drawn in the schematic and the layout script, extracted, and swept in low gain with the shorter sweep above, on copies outside the project. LVS matched each patched copy.

========================================================= ======= ====================== ================
slip                                                      corner  small-signal gain (dB) input P1dB (dBm)
========================================================= ======= ====================== ================
none                                                      tt      12.81                  -19.87
none                                                      ss_cold 8.72                   -19.59
stage-1 slope resistor at twice its length                tt      13.28                  -20.35
mirror output to the stage-2 reference, twice its fingers tt      13.95                  -19.99
Rsh at twice its length                                   tt      13.71                  -19.99
mirror output to the stage-1 reference, twice its fingers tt      13.61                  -20.75
mirror output to the stage-1 reference, twice its fingers ss_cold 10.47                  -21.25
========================================================= ======= ====================== ================

More current in Q2 raises the gain ahead of Q3 but also lets Q2 swing further, and a larger Rsh raises the low-gain gain after the compressing stage, so neither moves the compression point much. A larger stage-1 current raises the gain ahead of Q2 alone, which moves it about dB for dB. The stage-1 mirror output with twice its fingers is the strongest of these, because the slope resistor still takes its Vbe / R from the doubled mirror current, and it is the planted fault (stage1_mirror_doubled). The first choice, the stage-2 mirror output, would have been caught only by the 0.01 dB that its compression point fell past the limit at tt.

The slope resistor has since left the stage-1 bias (see Stage-1 bias from the mirror alone). Without it the doubled mirror output doubles Q1's current exactly, which by estimate moves the low-gain input P1dB by about 0.5 to 0.7 dB and no longer past its row. The planted fault is now a slip in the low-gain control, c1_shunt_gate_low: the gate resistor of the c1 shunt tied to vss in place of the mode pin, in the schematic and in the layout script, where the resistor drops to the ground bus. The c1 shunt then stays off in low gain, so the stages ahead of Q3 see the whole drive. A patched copy drawn with ``make gds`` passes DRC and matches its patched schematic in LVS (``signoff run signoff/vetal_core.toml --only drc,lvs``). Its low-gain input P1dB has not yet been measured on the model testbench.

Mirror fingers joined for the transient runs
--------------------------------------------

The transistor drive sweep of the model testbench still took 20 to 25 minutes of processor time a corner in the sign-off run, against the 4 minutes on one core aimed for, and it took CI to 69 minutes, because the second circuit fault runs it again at three corners. The cause is the one of Extracted mirror too slow to simulate: the extracted core holds 160 MOS instances, 156 of them mirror fingers, and each is a PSP device of its own. Fingers with the same gate, bulk, drain and source nets, the same width and length and the same junction areas and perimeters carry the same current, and the kit's sg13_lv_pmos and sg13_lv_nmos pass their m to PSP as its multiplier. The corner libraries set no per-device threshold shift, so at a corner one instance with m equal to the finger count is the same circuit. The transient runs of the model and drive testbenches, ``make drive-check`` and the transistor two-tone of ``make records`` now join those fingers (vetal/netlist.py). The joining is exact only at corners: with the kit's mismatch library every finger draws its own threshold, so a header that loads a mismatch library keeps every finger. PSP is symmetric in drain and source, so a finger drawn the other way round joins its group with its areas swapped. The 160 instances of the extracted core join into 7. tests/test_netlist.py checks which fingers join and that a joined mirror draws the same DC and 10 GHz currents in ngspice with the kit's models.

On the extracted core, ``signoff sim signoff/vetal.toml model`` read a transistor low-gain input P1dB of -19.866 dBm at tt with every finger and -19.865 dBm joined, and -20.554 dBm at ff_cold joined against -20.55 dBm before; the model and transistor small-signal gains and noise figures are the same to the last printed digit. The transistor work took 11.4 minutes of processor time at tt with every finger and 1.4 minutes joined (1.5 at ff_cold), and the whole testbench 690 s against 92 s. The measures of the low-gain search deck at tt agree within 0.04% on the tone's fundamental between the two netlists. ``.ci/run`` on a clean clone of 70bacb6 with an empty HOME then took 6.4 minutes, against 69 minutes before, and was green (vetal SIGNOFF OPEN, vetal_core SIGNOFF PASS).

Function testbench in both modes
--------------------------------

The function testbench ran in high gain only, so nothing printed the bias in low gain or how long the bias takes to follow the mode pin. Once the mode pin also sets a stage current, a slow mode change or a mirror pushed out of saturation in low gain would pass unseen. The testbench now drives the mode pin through its 1 kohm from a source that steps to vdd 1 ns after the high-gain tone and back to 0 V 80 ns later, with 80 ns more in high gain. The tone lasts sixty whole periods in high gain, so the steps after it stay long. A post script (benches/function_post.py) reads the stage currents through the load coils, the reference voltages and the replica fingers' saturation voltages, and prints each stage's current at the end of the low-gain interval, Q2's low-gain share of its high-gain current, the PMOS headroom in low gain and the settle time after each mode edge. A stage has settled when its current stays within 1% of its value at the end of the interval, and that value must hold within 0.2% over the last 10 ns, or the post script fails. The high-gain figures keep their windows before the first edge, and pmos_headroom_v is read at the end of the run, in high gain again. With ``signoff sim signoff/vetal.toml function --corner tt`` on the extracted core at d7eeee0, Q2 keeps 0.9998 of its current in low gain, the headroom is 0.161 V in both modes and every stage settles within 1% at once, because the mode pin moves only the switch. The testbench takes 95 s at tt against 48 s before.

Input loss below the band
-------------------------

Below the band the c1 tank is inductive, and Q1's base-collector capacitance reflects a negative resistance into the input (see Negative input resistance at 35 GHz). The sparam testbench sweeps the input from 25 to 50 GHz on a 50 MHz grid in both modes and prints the largest linear |S11| there (``s11_max_below_hg``, ``s11_max_below_lg``), and the rows s11_below_hg and s11_below_lg hold it to at most 0.98. Below 25 GHz the input is reflective through Cin by design. The post script refuses a grid coarser than 50 MHz, because the peak at fast and cold is only tens of MHz wide. On the extracted core (cells of commit 9f5a4cb, ``signoff sim signoff/vetal.toml sparam --corner CORNER``, and the configuration that ``make crossings`` writes for ff_cold_1v14) the two modes read the same figure to four digits:

.. list-table::
   :header-rows: 1

   * - corner
     - largest |S11|, 25 to 50 GHz, high gain
     - low gain
     - at (GHz)
   * - tt
     - 0.9658
     - 0.9658
     - 25 (band edge)
   * - ss_hot
     - 0.9421
     - 0.9421
     - 25 (band edge)
   * - ff_cold
     - 0.9929
     - 0.9929
     - 33.2
   * - ss_cold
     - 0.9777
     - 0.9777
     - 25 (band edge)
   * - ff_cold_1v14
     - 0.99994
     - 0.99998
     - 36.75

At tt, ss_hot and ss_cold the largest value lies at 25 GHz, where Cin makes the input reflective, and the rows are met. At ff_cold and ff_cold_1v14 the peak is the negative input resistance, and the rows are missed.

A loss element was searched for with scripts/input_loss.py, which adds an rppd of 0.5 um width and a MIM capacitor in series from b1 to a chosen node of copies of the run decks that signoff wrote for the extracted core, and runs the S-parameters and the noise figure on them. The table gives the low-gain figure at ff_cold_1v14 and the noise figure at ss_hot, where the noise figure is 5.81 dB without a branch. The series resistor was an ideal resistor between Lb and b1, put in by hand on the same decks. The capacitor was 300 fF for the branches to ground and to e1 and 50 fF for the branch to c1, where 100 fF moved |S11| by 0.0003 and the noise figure by less than 0.001 dB.

.. list-table::
   :header-rows: 1

   * - branch
     - largest |S11|, ff_cold_1v14, low gain
     - noise figure at ss_hot (dB)
   * - none
     - 0.99998
     - 5.81
   * - series resistor, 4 ohm
     - 0.9850
     - 6.18
   * - b1 to ground, rppd 2 um long
     - 0.9793
     - 6.00
   * - b1 to e1, rppd 1.6 um long
     - 0.9794
     - 5.97
   * - b1 to c1, rppd 6 um long (3.3 kohm)
     - 0.9750
     - 5.92

The branch from c1 costs the least noise of the four. On the copies it also lowered the in-band S11 at ff_cold from -9.7 to -10.6 dB. It was drawn in commit 379f467, with a 50 fF MIM capacitor over c12. On the extracted core of that commit |S11| below the band read 0.976 at ff_cold_1v14, but the noise figure at ss_hot read 6.02 dB against at most 6 dB and the high-gain gain there 15.39 dB against 15.9 dB without the branch (``signoff sim signoff/vetal.toml noise --corner ss_hot``). The drawn node between the rppd and the capacitor carried 2.6 fF to ground, which makes part of the branch a noisy shunt at b1 (a 3.2 fF capacitor from that node to ground on the copies adds 0.09 dB), and c1 gained 1.4 fF and b1 1.6 fF. A first drawing, with the capacitor above the coil pins and the pins 11 um longer, read 14.99 dB of gain at ss_hot. The branch was removed again in the next commit, so the below-band rows stay open at ff_cold. The branch needs its middle node drawn with well under 1 fF to ground, and it has to be sized again with the coils, which the cut of Q2's bias retunes.

Mismatch at ss_hot and ff_cold
------------------------------

The kit draws one area factor with a 10% sigma for each npn13G2 instance, whatever its emitter count, so a stage current, set by the ratio of the stage transistor to its one-emitter reference, spreads by about 14%. The project's ten-sample rows at ss_hot and ff_cold hold the gain step to 6 to 10 dB, S11 in both modes to at most -8 dB and the noise figure to at most 6 dB. The table gives every sample on the extracted core (cells of commit 9f5a4cb, ``signoff sim signoff/vetal.toml sparam --corner CORNER`` and ``signoff sim signoff/vetal.toml noise --corner CORNER``, which run the samples with the nominal run). Figures in dB.

.. list-table::
   :header-rows: 1

   * - corner, sample
     - gain, high gain
     - gain step
     - S11, high gain
     - S11, low gain
     - noise figure
   * - ss_hot, nominal
     - 15.90
     - 6.60
     - -12.46
     - -12.20
     - 5.81
   * - ss_hot, 1
     - 15.86
     - 6.55
     - -11.63
     - -11.32
     - 5.77
   * - ss_hot, 2
     - 17.31
     - 6.47
     - -9.69
     - -9.51
     - 5.44
   * - ss_hot, 3
     - 15.45
     - 6.82
     - -11.85
     - -11.60
     - 5.86
   * - ss_hot, 4
     - 16.88
     - 5.97
     - -11.07
     - -10.71
     - 5.49
   * - ss_hot, 5
     - 16.16
     - 6.99
     - -10.51
     - -10.38
     - 5.66
   * - ss_hot, 6
     - 16.59
     - 6.29
     - -11.82
     - -11.53
     - 5.65
   * - ss_hot, 7
     - 16.17
     - 6.26
     - -12.53
     - -12.17
     - 5.75
   * - ss_hot, 8
     - 16.27
     - 6.90
     - -10.78
     - -10.64
     - 5.65
   * - ss_hot, 9
     - 15.90
     - 6.95
     - -13.26
     - -13.22
     - 5.93
   * - ss_hot, 10
     - 15.88
     - 6.35
     - -12.86
     - -12.51
     - 5.85
   * - ff_cold, nominal
     - 23.87
     - 8.71
     - -9.68
     - -9.70
     - 3.22
   * - ff_cold, 1
     - 24.07
     - 8.64
     - -10.64
     - -10.89
     - 3.07
   * - ff_cold, 2
     - 25.91
     - 8.45
     - -8.86
     - -9.57
     - 3.06
   * - ff_cold, 3
     - 23.29
     - 8.92
     - -10.55
     - -10.69
     - 3.17
   * - ff_cold, 4
     - 25.13
     - 7.88
     - -11.24
     - -12.10
     - 3.03
   * - ff_cold, 5
     - 24.51
     - 9.07
     - -10.64
     - -11.53
     - 3.10
   * - ff_cold, 6
     - 24.69
     - 8.27
     - -12.45
     - -12.32
     - 3.19
   * - ff_cold, 7
     - 23.74
     - 8.26
     - -10.96
     - -10.59
     - 3.32
   * - ff_cold, 8
     - 24.34
     - 8.98
     - -11.16
     - -12.19
     - 3.18
   * - ff_cold, 9
     - 23.70
     - 9.07
     - -7.97
     - -7.95
     - 3.49
   * - ff_cold, 10
     - 24.02
     - 8.42
     - -9.07
     - -9.14
     - 3.17

With the coils and core of that commit, sample 4 at ss_hot missed the step row (5.966 dB), and sample 9 at ff_cold missed both S11 rows (-7.966 and -7.947 dB). The noise figure row was met, at 5.934 dB in sample 9 at ss_hot. The below-band |S11| moves little over the samples (0.941 to 0.944 at ss_hot, 0.991 to 0.997 at ff_cold in low gain).

With the low-gain cut of Q2's bias and the coils of ``make retune``, the same rows in ``signoff run signoff/vetal.toml`` at b593610 read a gain step of 6.30 to 7.25 dB at ss_hot and 8.48 to 9.39 dB at ff_cold, high-gain S11 of at most -9.98 dB (ss_hot) and -9.67 dB (ff_cold), low-gain S11 of at most -10.27 dB (ss_hot) and -8.34 dB (ff_cold), and a noise figure of 5.65 to 6.37 dB at ss_hot and 3.12 to 3.52 dB at ff_cold. Only the noise figure of sample 7 at ss_hot misses its row, and it is listed in signoff/pending. Sample 7 reads the highest noise figure at tt too (4.38 dB), so its draw lowers Q1's current. No device was drawn again for mismatch. A reference drawn from two instances would take the spread of Q1's current from about 14% to 12%, which leaves sample 7 near 6.25 dB. ``make p1db-samples`` reads the transistors' low-gain input P1dB at tt over ten samples (doc/p1db_samples.json, outside the sign-off) at -18.64 to -19.87 dBm, against -19.19 dBm without mismatch.

Low-gain cut of Q2's bias
-------------------------

In low gain the mode pin also lowers Q2's bias. One more unit of the PMOS mirror (two 30 um fingers, half of iref) feeds an sg13_lv_nmos diode, and an sg13_lv_nmos output of eight times the diode's width sinks eight times its current from ref2 through an sg13_lv_nmos switch whose gate is the mode pin. The sink scales with iref, so the share that it takes follows the PTAT reference instead of a Vbe over a resistor. In high gain the switch gate is at 0 V and the sink is disconnected from ref2.

========== =================================== ============================================================
device     size                                reason
========== =================================== ============================================================
xmp4       2 fingers of 30 um by 0.25 um       one unit of the mirror row, so the extracted mirror grows from 156 to 158 devices
xmn0       1 finger of 8 um by 1 um (diode)    about 0.2 V over threshold, and a length that holds the threshold spread down
xmn1       8 fingers of 8 um by 1 um (output)  the same fingers as the diode; eight of them set the depth of the cut
xmn2       2 fingers of 5 um by 0.13 um        passes 0.53 mA at ss_hot with ref2 at 0.87 V and the output still at 0.38 V
xrsh       rppd 4 um by 1.8 um, 134 ohm        with the cut, an 8 dB step at tt
========== =================================== ============================================================

The sink sits right of the mirror row, on its own ptap strip. Its ground comes down the right edge on Metal3 from the decoupling rail, and the mode pin reaches the switch gate on a second Metal3 line beside it.

Depth of the cut
~~~~~~~~~~~~~~~~

Less Q2 current also removes part of Q2's input capacitance from c1 through C12, which moves the low-gain input match. With fourteen output fingers (a share near half of ref2's current) and Rsh at 74 ohm, a working state that was not committed, ``signoff sim signoff/vetal.toml sparam --corner ff_cold`` on the extracted core read a low-gain S11 of -7.11 dB and a step of 12.28 dB. Fewer output fingers were then tried by removing them from the extracted netlist of that run and running the testbench's S-parameter deck in ngspice, outside the project.

============== ======================= ===================== ===============
output fingers low-gain S11, ff_cold   gain step, ff_cold    gain step, tt
============== ======================= ===================== ===============
14             -7.11 dB                12.28 dB              10.38 dB
10             -7.91 dB                10.73 dB              not run
8              -8.29 dB                10.17 dB              8.96 dB
============== ======================= ===================== ===============

Eight fingers keep the low-gain S11 at ff_cold under -8 dB. Rsh was then raised in the same what-if runs with eight fingers. At a length of 1.3 um the step read 8.40 dB at tt and 9.46 dB at ff_cold, at 1.55 um 8.19, 9.19 and 6.84 dB at tt, ff_cold and ss_hot, and at 1.8 um 8.09, 8.97 and 6.75 dB. The step spreads over about 2.2 dB between ss_hot and ff_cold, more than the 7 to 9 dB window, so 1.8 um (134 ohm) was taken for 8 dB at tt, which leaves ss_hot under 7 dB.

The same kind of what-if on the transistor drive sweep of the model testbench (the routine of vetal/drive.py on the joined netlist of a model run of an earlier, uncommitted drawing with the switch beside the output, outside the project) read the low-gain input P1dB at tt as -19.87 dBm without the cut and Rsh at 74 ohm, -19.26 dBm with eight fingers and 74 ohm, -19.36 dBm with eight fingers at 1.3 um and -19.45 dBm with fourteen fingers at 134 ohm, the same as eight fingers at 134 ohm. At ss_cold eight fingers read -19.63 dBm at 1.3 um and -19.65 dBm at 1.8 um. In the clip records at tt, Q2's collector current reaches zero at the compression point with and without the cut, so at tt and ss_cold Q2 compresses first, and a deeper cut does not move the compression point there. At ff_cold, where the chain ahead of Q3 compresses first, the cut moves it by 2.4 dB.

With the cut the compression at ff_cold lies higher, and there the low-gain gain still moved 0.062 dB in the second half of the model testbench's 25 ns jump and 0.050 dB after 30 ns, against the 0.05 dB that the sweep accepts. The jump now lasts 35 ns, and it read 0.033 dB.

Results
~~~~~~~

Extracted core at commit 6a016c3: ``signoff sim signoff/vetal.toml sparam`` (and ``noise``, ``function``) ``--corner C --samples 0``. The input P1dB comes from ``signoff sim signoff/vetal.toml model --corner C`` at commit 54da33a, which changes the testbench's jump and no cell. Q2's collector current is the current of its load coil at the operating point in each mode, from the S-parameter deck of the same sparam run with the testbench's own mode drive.

======== ======== ====== ======== ======== ====== =========== ======= ======== ========= ========= ========
corner   gain HG  step   S11 HG   S11 LG   NF HG  mu HG / LG  power   P1dB LG  Q2 HG     Q2 LG     share
======== ======== ====== ======== ======== ====== =========== ======= ======== ========= ========= ========
ff_cold  23.86 dB 8.95   -9.69    -8.39    3.22   1.62 / 1.57 12.6 mW -18.12   2.413 mA  1.560 mA  0.647
tt       20.72 dB 8.00   -11.75   -11.31   4.04   1.57 / 1.53 17.1 mW -19.45   2.962 mA  2.042 mA  0.689
ss_hot   15.90 dB 6.72   -12.46   -12.68   5.81   1.53 / 1.50 21.2 mW -17.69   3.565 mA  2.579 mA  0.723
ss_cold  16.14 dB 7.64   -15.18   -13.35   4.58   1.53 / 1.49 10.0 mW -19.65   2.010 mA  1.373 mA  0.683
======== ======== ====== ======== ======== ====== =========== ======= ======== ========= ========= ========

Step and S11 are in dB, the noise figure in dB at 60 GHz, power in high gain from the function testbench, P1dB in dBm on the transistors. The share is Q2's low-gain current over its high-gain current. It runs from 0.65 to 0.72 against the 0.72 that eight fingers give at the nominal ratio, because the sink's PMOS unit works at a larger source-drain voltage than ref2's outputs and the NMOS output at a larger drain voltage than its diode. In high gain the switch carries 0.07 nA at ff_cold and 1.2 nA at ss_hot. The high-gain gain and noise figure read as in the datasheet's run at 8478feb, and the power at tt reads 17.1 mW against 17.0 mW there, since the sink's diode draws its 50 uA in both modes.

========= ======================== ========================
corner    input impedance, HG      input impedance, LG
========= ======================== ========================
ff_cold   44.0 + j2.2 ohm          37.3 - j4.4 ohm
tt        45.5 + j13.3 ohm         39.5 + j8.8 ohm
ss_hot    53.6 + j11.4 ohm         48.2 + j11.0 ohm
ss_cold   48.5 + j3.2 ohm          44.1 + j2.1 ohm
========= ======================== ========================

Every row of the specification met at these four corners, and the low-gain input P1dB now meets -20 dBm at every corner. The design's own aims missed are the low-gain P1dB of -19 dBm at tt and ss_cold, the step of at least 7 dB at ss_hot, S11 of -10 dB at ff_cold in both modes and the noise figure of 5.6 dB at ss_hot, which stand in signoff/pending. The crossings and the mismatch samples were not rerun with the cut. The planted stage-1 mirror fault, applied to a copy at 36fd419 and drawn, read -21.29 dBm on the model at ss_cold (``signoff sim signoff/vetal.toml model --corner ss_cold``), so model_p1db_lg_held still catches it there, and the patches of the stage-1 and Rsh faults were brought to the new mirror row and Rsh. With Rsh at 1.8 um, the copy with Rsh at the switch drain passes LVS but shows one Metal2 spacing error next to the ground bus, which the fault's gain-step row does not see.

Coils retuned with the low-gain cut
-----------------------------------

With the low-gain cut of Q2's bias the coils that were tuned before it read a low-gain S11 of -8.39 dB at ff_cold and a largest |S11| below the band of 0.993 at ff_cold and 0.99998 at ff_cold_1v14. ``make retune`` ran twice on the extracted core with the cut. The first run (commit 139596e, with a miss of in-band S11 counted 1 dB a dB and the below-band |S11| 1 dB a hundredth) closed after 222 evaluations. Its final ``signoff sim`` checks held every row, with the largest |S11| below the band at most 0.980, a noise figure of 5.65 dB and a gain of 15.51 dB at ss_hot. It bought that with in-band S11 of -8.19 dB at tt and -8.85 dB at ss_hot, which leaves the mismatch samples no room against -8 dB. The second run (commit f9ef3f0, in-band S11 counted three times and the below-band |S11| half as much) closed after 261 evaluations at a point with a noise figure of 6.00 dB and a gain of 14.61 dB at ss_hot and 0.983 below the band at ff_cold_1v14, which misses rows, and the script said so and stopped. Neither set was taken. Both runs summed each target's miss over the five points, so that ten in-band S11 figures outvoted the one noise figure at ss_hot, and neither saw the low-gain P1dB. A third attempt, stopped after 185 evaluations, found 25 dB of high-gain gain at tt with every S11 at -10 dB and a noise figure of 5.27 dB at ss_hot, but it drove Q2 and Q3 about 5 dB harder in low gain, which would have put the low-gain P1dB near -24 dBm.

The objective now counts each target once at its worst point, weighs the noise figure and the gain at ss_hot three times, and adds the low-gain P1dB as an estimate. A small deck reads the 60 GHz voltage at Q2's base and collector and at Q3's collector in low gain, and the estimate is the transistor sweep's P1dB with the coils of a833d4e less the largest rise of those voltages. The run at 36af66a (page Coil retune) closed after 400 evaluations and its coils are the ones in cells/vetal_lna.spice. Its final ``signoff sim`` runs on the extracted core read in-band S11 of at most -9.99 dB in both modes at the four corners and ff_cold_1v14 (-8.39 dB before), a low-gain P1dB of -19.19 dBm at tt and -19.51 dBm at ss_cold from the model testbench's transistor sweep (estimates -19.25 and -19.48 dBm), a noise figure of 5.85 dB and a gain of 15.58 dB at ss_hot. The largest |S11| below the band fell from 0.992 to 0.987 at ff_cold and from 0.9999 to 0.993 at ff_cold_1v14, which still misses 0.98 (see Input loss below the band). The noise figure at ss_hot is held by Q1's bias, not by the coils, and the step at ss_hot by Rsh.

``make crossings`` with these coils then read in-band S11 of -7.34 dB at ff_rcwcs and -7.33 dB at ff_rcwcs_hot in high gain, and a gain of 13.95 dB at ss_rcbcs_cold, against -8.44 dB and 14.14 dB with the coils before the run (on the core before the low-gain cut). A fifth attempt (commit 9cdcce5) added those three crossings to the search, with in-band S11 at most -8.5 dB at the two fast ones and the gain at least 14.5 dB at the slow one. After 253 evaluations its best set (lb 52.03, le 79.47, lc1 191.3, lc2 61.59, lc3 97.5 and lout 624.2 pH) read -8.01 and -8.00 dB at the fast crossings and 14.32 dB at ss_rcbcs_cold in its search decks, but low-gain S11 of -8.97 dB at ff_cold, with no room for the mismatch samples there, and a low-gain P1dB estimate of -19.62 dBm at tt and -19.79 dBm at ss_cold. The run was stopped and its set not taken. The input match moves by about 3 dB between fast transistors with slow passives and the sign-off corners, and one set of coils cannot hold both, so the crossings stay listed in signoff/pending.

Ground inductance in the core
-----------------------------

Magic extracts capacitance only, so the extracted core simulates every return drawn inside vetal_core, from an emitter, a resistor or a capacitor to the vss pin, as a short. The ground bus is a 4 um Metal2 bar along the RF row with the vss pin at its left end, and it is joined at both edges of the core to the 1.5 um rail of Metal1 and Metal2 over the decoupling row. Q2 and Q3 drop into the bus 40 and 59 um from the pin, Rsh 81 um and the output damping resistor 150 um from it. Each stage's reference emitter lands on the bus beside its stage, and the decoupling capacitors reach the rail through two Metal5 tabs each. Q1's emitter leaves the core at the e1 pin, where Le begins, but its emitter plate and the via stack up to the pin on TopMetal2 lie inside the core.

scripts/ground.py estimates these returns. ``make gds`` writes beside the GDS the bars that the layout script draws for each return, in the order that the current takes, and the script takes each as a straight rectangular bar with the inductance of Rosa and Grover,

``L = (mu0 l / 2 pi) [ln(2 l / (w + t)) + 1/2 + 0.2235 (w + t) / l]``,

where l runs along the current, w across it and t is the metal thickness, and with the sheet resistance of its metal. Both come from the kit's typical interconnect stack: 0.42 um and 0.110 ohm for Metal1, 0.49 um and 0.088 ohm for Metal2 to Metal5, 3.0 um for TopMetal2. A via stack counts as a bar as long as the height between the centres of its end metals (10.5 um from Metal2 to TopMetal2), with no resistance. The rail counts as one bar from the bottom of Metal1 to the top of Metal2 (1.41 um), and an emitter plate fed along its length by its fingers as a third of its bar. The bus and the rail are cut at each tap, at the pin and at the joins, and their segments couple as parallel filaments (Grover), at the geometric mean distance 0.2235 (w + t) within a line and 16.75 um apart between the two lines. Straps, tabs and joins carry no mutual inductance. The closest parallel pair among them, the straps of Q2 and Q3, are 6 um long and 18 um apart.

The coils carry their resistance because lossless ones rang. The decoupling capacitors (1 to 2 pF) and their returns (14 to 63 pH) make series tanks between 16 and 30 GHz, and in a first run without resistance nothing damped them. The model testbench's drive sweep then stopped at tt with the low-gain gain still moving by 0.152 dB in the second half of its first step. The same step with the sheet resistance, run alone outside the project, moved by 0.005 dB. The reference emitters and the stage-1 slope resistor are in the network for the DC drop. With the bus resistance in the stage returns alone, Q2 and Q3 lost 7 and 10% of their current against their references at tt.

The table gives each return's own bars, from the device to the bus, the rail or the e1 pin (two legs for a capacitor with two tabs), and the inductance and resistance from the device to the vss pin through the whole network, with every other return open (``.venv/bin/python scripts/ground.py``, layout of commit 11b941f).

====== ================================== ============= =========== ============
return what it carries                    own bars (pH) to vss (pH) to vss (ohm)
====== ================================== ============= =========== ============
q1     Q1's emitter, to the e1 pin        6.45          6.4         0.23
q2     Q2's emitter                       2.34          24.8        1.00
q3     Q3's emitter                       2.71          36.0        1.33
switch low-gain switch branch, at Rsh     0.49          45.3        1.41
rout   output damping resistor            0.14          71.1        2.02
qref1  stage-1 reference emitter resistor 0.55          12.4        0.49
qref2  stage-2 reference emitter          2.88          24.2        1.13
qref3  stage-3 reference emitter          2.88          35.1        1.43
rsref1 stage-1 slope resistor             2.88          19.1        2.20
cref1  stage-1 reference decoupling       1.69 + 1.69   14.2        0.91
cref2  stage-2 reference decoupling       1.69 + 1.69   30.8        1.48
cref3  stage-3 reference decoupling       1.69 + 1.69   47.4        1.85
cg     switch gate decoupling             1.69 + 1.69   63.0        2.05
====== ================================== ============= =========== ============

Q1's lead is 2.5 pH of emitter plate and 3.9 pH of via stack. The straps of Q2 and Q3 are 2.3 and 2.7 pH, and the rest of their returns is the bus. All of them share it on their way to the one vss pin, so the coils go into a copy of the extracted core as one network, with a coil on each device's own bars, on each segment of the bus and the rail and on each join, and the mutual couplings along and between the two lines.

``make crossings-ground`` runs every testbench with that copy and on the extracted core alone, at tt and ss_hot, on the cells of commit b0391d9 with the coils of ``make retune`` (page Crossing corners, section Ground inductance in the core). Every gating row holds with the coils at both corners.

======== ============ ====================== ====== ======== ======== ====== =========== ===========
corner   netlist      gain HG                step   S11 HG   S11 LG   NF HG  mu HG / LG  P1dB LG
======== ============ ====================== ====== ======== ======== ====== =========== ===========
tt       extracted    20.41 dB               7.91   -9.99    -10.76   4.04   1.58 / 1.53 -19.19 dBm
tt       with coils   19.48 dB               7.07   -10.83   -11.52   4.00   1.59 / 1.63 -18.37 dBm
ss_hot   extracted    15.58 dB               6.65   -10.66   -10.92   5.85   1.53 / 1.50 -17.42 dBm
ss_hot   with coils   15.06 dB               6.02   -10.91   -11.03   5.74   1.60 / 1.60 -16.20 dBm
======== ============ ====================== ====== ======== ======== ====== =========== ===========

Step and S11 are in dB, the noise figure in dB at 60 GHz, P1dB on the transistors from the model testbench. The step at ss_hot keeps 0.02 dB to its 6 dB limit (0.09 dB with the coils before the retune). The mismatch samples at ss_hot spread the step by up to 0.6 dB below its nominal value (see Mismatch at ss_hot and ff_cold), and they were not run with the coils. At tt the coils raise Q1's current from 3.11 to 3.30 mA, because the stage-1 reference sits on the bus 23 um from the pin while Le returns outside the core, and lower Q2's and Q3's by 1 and 1.5%.

What-if runs at tt, with the coils before the retune, split the loss up. They run the sparam deck that signoff wrote for the extracted core, without the kick transient, on copies of the core with part of the network, outside the project.

================================================================ ======= ====== =====
coils                                                            gain HG step   mu HG
================================================================ ======= ====== =====
none                                                             20.72   8.00   1.573
own bars only, the bus and the rail ideal                        20.23   7.93   1.576
emitters, references and slope resistor on the network           19.12   7.97   1.335
Rsh alone on the network                                         20.71   7.68   1.573
every return but the output damping resistor                     19.49   7.38   1.509
every return                                                     19.76   7.15   1.585
10 pH in each of Q2's and Q3's emitters, lossless, no bus        19.57   7.73   1.585
================================================================ ======= ====== =====

Most of the loss is the bus between the stages and the pin, not the straps. The emitter returns on the shared bus cost 1.6 dB and pull mu down to 1.34, and Rsh's 45 pH to the pin takes 0.3 dB off the step. With every return in place mu reads 1.59, against 1.51 without the return of the output damping resistor, which crosses the same bus. The drawing has one vss pin. Ground contacts on the bus next to Q2, Q3 and Rsh, or a ground plane in the top metals strapped to the bus at each stage, would leave each return near its own bars, 0.5 dB of gain and 0.07 dB of step at tt. The estimate leaves out the substrate's return path, the ground of the level above and the skin effect, and the coils were not retuned with the network in place.

A drawing with five vss pins was tried: the left pin as before, TopMetal2 pins at the top edge over Q2 and Q3 with a via stack to each emitter plate, one over the switch reached by a 5 um TopMetal1 column between Cs and Cout, and one at the right edge beside the output damping resistor. It passed DRC and LVS, and the estimate fell to 3.0 pH for Q2, 3.2 pH for Q3, 4.9 pH at Rsh and 3.8 pH for the output damping resistor. With the coils in place the high-gain gain at tt read 19.46 dB and the step 7.69 dB, against 19.90 dB and 7.71 dB on that extracted core alone. The switch column runs under the c3 strap and added 1.6 fF to c3 (1.3 fF of it from the column), which detuned the third load and cost 0.5 dB of gain at tt and 15.07 dB at ss_hot on the extracted core without coils. The drawing was not taken, because it needs the coils retuned on it and the switch column moved off the c3 strap. It is the next layout step, since the single pin leaves 0.02 dB of step margin at ss_hot with the ground coils.

Crossings as sign-off rows
--------------------------

signoff/vetal_range.toml runs the sparam and noise testbenches at the nine crossings of scripts/crossings.py and holds the specification's limits there, with the kick and below-band rows. Its run on the extracted core (cells and layout of eb62595, ``signoff run signoff/vetal_range.toml``) misses four rows, the same as ``make crossings`` found.

============= ============ ======= =========== =========== ==================
crossing      gain HG (dB) NF (dB) S11 HG (dB) S11 LG (dB) abs(S11) below, HG
============= ============ ======= =========== =========== ==================
ss_rcbcs_cold 13.95        5.39    -13.36      -11.99      0.979
ss_rcbcs_hot  14.26        6.22    -12.11      -12.95      0.951
ff_rcwcs_hot  24.71        3.76    -7.33       -7.73       0.945
ff_rcwcs      25.82        3.09    -7.34       -7.93       0.959
ff_cold_1v14  22.13        3.52    -12.82      -10.38      0.993
============= ============ ======= =========== =========== ==================

Q1's current is the PTAT mirror current less Vbe / R of the rppd slope resistor, so it follows the resistor's spread. Fast passives lower R, which takes more of the mirror current, and with slow transistors Q1 runs below its current at the slow sign-off corners (0.68 mA at ss_rcbcs_cold), so the gain and the noise figure miss. Slow passives with fast transistors leave Q1 at up to 6.2 mA (ff_rcwcs_hot on the page Crossing corners), and its input resistance leaves the match. The rows stay open in signoff/pending, since one coil set does not centre the match over both cases (see Coils retuned with the low-gain cut). The step reads 7.21 to 8.74 dB and mu at least 1.48 over the nine crossings.

Mismatch at the slow corners
----------------------------

Ten samples at ss_hot and ss_cold now hold the high-gain gain, and thirty at ss_hot the noise figure. signoff runs one seed once for every row that asks for it at a corner, so the first ten noise samples at ss_hot and the sparam samples there are shared with the rows of Mismatch at ss_hot and ff_cold. On the extracted core of eb62595 (``signoff sim signoff/vetal.toml sparam --corner ss_hot,ss_cold`` and ``signoff sim signoff/vetal.toml noise --corner ss_hot``) sample 7 reads 13.58 dB of gain at ss_cold and 13.89 dB at ss_hot, against 15.19 dB in the next lowest sample. Five of the thirty noise samples read above 6 dB: 6.37 (sample 7), 6.35 (29), 6.15 (28), 6.08 (12) and 6.03 dB (30). Each stage current is the ratio of a stage transistor to its one-emitter reference, two kit instances with one 10% area draw each, so it spreads by about 14%. In sample 7 Q3's term of F - 1 rises from 0.75 to 1.17, which points at Q3's current. The rows are open in signoff/pending.

Noise split by device
---------------------

With a summary count, ngspice 45's ``.noise`` lists in its spectral plot the output noise of every device and of each of its sources, under the flattened instance name. Q1 of the extracted core is onoise_q.xlna.xcore.xstage1_xq.qnpn13g2, the kit's VBIC transistor inside its npn13G2 subcircuit, and an rppd is onoise_n.xlna.xcore.x137.nr1, the Verilog-A r3_cmc model, with its body and end sources beside it. The device totals add up to the output noise, but the sources of one device need not, because the PSP MOS lists its flicker source twice. A summary of the whole 21-point sweep would write about 3200 vectors at each point, so the noise testbench runs a second ``.noise`` at 60 GHz alone for the split. noise_post.py places each device total by its path in the deck. An npn13G2 instance of vetal_core whose collector is c1, c2 or c3 counts to Q1, Q2 or Q3, whatever the number of instances, an instance of vetal_coil is a coil, and every other device is the rest, the reference diodes and the rppd resistors among them. A device missing from the deck, a stage with no transistor, totals that miss the output noise by more than 0.1% or a split whose noise figure differs from the sweep's by more than 0.01 dB stop the testbench. The rppd resistors do show their noise (Q2's 2.62 um base resistor gives 2.1% of F - 1 at tt).

The terms of F - 1 at 60 GHz in high gain on the extracted core of eb62595 (``signoff sim signoff/vetal.toml noise`` at each corner) are:

=============== ===== ==== ==== ==== ===== ======== ================
corner          F - 1 Q1   Q2   Q3   coils the rest Q2 and Q3, share
=============== ===== ==== ==== ==== ===== ======== ================
tt              1.54  0.68 0.37 0.25 0.18  0.06     0.40
ss_hot          2.84  1.04 0.73 0.75 0.25  0.08     0.52
ff_cold         1.09  0.56 0.22 0.10 0.15  0.06     0.30
ss_cold         1.87  0.69 0.45 0.51 0.16  0.06     0.52
ss_hot sample 7 3.33  1.02 0.80 1.17 0.26  0.08     0.59
=============== ===== ==== ==== ==== ===== ======== ================

Q2 and Q3 carry half of F - 1 at the slow corners, because the gain ahead of them is too low (the c1 load with C12, and the 70 fF C23 tap on the c2 tank).

Model fitted over the band
--------------------------

The model testbench fitted the tank to S21 from 50 to 70 GHz and then set the centre gain so that the model met the transistors at 60 GHz. The model's gain rows at 60 GHz therefore read 0.000 dB at every corner and checked nothing, while its S21 departed from the transistors' by up to 0.90 dB over 57 to 64 GHz in high gain. The tank is now fitted by least squares to S21 in dB over 57 to 64 GHz, with its gain, centre and bandwidth free, and project rows hold the largest error over that band to 1 dB in both modes. A test fits a known tank and moves one point at 60 GHz, which must move the fitted curve there by that point's leverage and not by the whole step. On the extracted core of eb62595 (``signoff sim signoff/vetal.toml model`` at each corner) the largest error over the band reads 0.016 to 0.048 dB in high gain and 0.008 to 0.016 dB in low gain, and the error at 60 GHz at most 0.0016 dB. One tank over the 7 GHz band follows three tuned stages well. Outside the band it is not judged.

The core now has a pin for each return (see Ground returns as pins), and the coils on a copy of the extracted core have left ``make crossings``.

Stage-1 bias from the mirror alone
----------------------------------

The slope resistor across the stage-1 reference magnified the spread of the rppd at the crossings (0.68 to 6.20 mA in Q1). It is gone, and Q1's reference takes the whole PTAT mirror current: two diodes of one emitter against Q1's four instances of two, with a base lead of 12 kohm and an emitter resistor of 9 ohm, four times the 2.26 ohm series resistance of Le. Q2 and Q3 each have a pair of one-emitter diodes, the mirror outputs were doubled, and a second low-gain shunt loads c1 ahead of C12. The function testbench reads on the extracted core of commit 041410d, with the lumped ground returns and the coils of the last retune:

======= ========= ========= ========= ========================= =============== ==========
corner  Q1 (mA)   Q2 (mA)   Q3 (mA)   mirror outputs (mA)       PMOS margin (V) power (mW)
======= ========= ========= ========= ========================= =============== ==========
tt      3.88      2.84      4.05      0.95, 2.72, 2.62          0.156           20.65
ss_hot  4.77      3.44      4.94      1.20, 3.41, 3.29          0.063           24.20
ss_cold 2.71      1.92      2.75      0.66, 1.88, 1.81          0.089           13.53
======= ========= ========= ========= ========================= =============== ==========

The low-gain sink still takes 0.45 mA at 27 C, which is now 0.15 of Q2's current where it was 0.31, so Q2 keeps 0.85 of its current in low gain at tt. The stage grounds' returns lift both a stage and its references, so they leave the ratios alone, but their 8 to 9 mV lowers the PMOS margin at ss_hot from 0.072 V without them (commit 7c9ebd0) to 0.063 V.

Wide mirror fingers
-------------------

The mirror was redrawn in fingers of 60 um, twice the former width, so that the doubled currents of the paired references keep the extracted mirror at 137 fingers. In the kit's PSP model a 60 um finger needs about 0.1 V more gate voltage than a 30 um finger at the same current per micron: at tt, 100 uA through 120 um reads a source-gate voltage of 0.679 V as two fingers of 60 um and 0.574 V as four of 30 um (ngspice operating points of single diodes outside the project). The function testbench still read the mirror through a replica of one 30 um finger at the mirror's gate voltage, which then carried four times its share and reported the PMOS headroom as 0.026 V at ss_hot on the core of commit 7c9ebd0. The replica is now one 60 um finger, and the same run reads 0.072 V, with the mirror outputs at 1.20, 3.42 and 3.31 mA (``signoff sim signoff/vetal.toml function --corner ss_hot``, extracted core).

Mirror row and latch-up
-----------------------

The first drawing of the 60 um row, with an ntap along each long side only, failed LU.a: the middle of a 60 um finger lies 30 um from either ntap, over the 20 um that the rule allows. The row is now three groups of fingers with an upright ntap between them and at each end, which keeps every point of the row within about 15 um of an ntap.

Settling with the doubled references
------------------------------------

With the mirror's gate capacitance nearly doubled, the function testbench voided its power at ss_cold on the core of commit 7c9ebd0: the supply current still moved by 5.4% over the last 5 ns of the 120 ns settle, and Q1 reached its final 2.71 mA only after about 180 ns. The testbench now settles for 200 ns, with the mode edges and the end moved by the same 80 ns, and the drift reads 0.06% at ss_cold and 0.05% at tt.

Split devices in the extracted core
-----------------------------------

Q1 is drawn as four npn13G2 instances of two emitters, Q2 as two and Q3 as three of one emitter, and each reference as two of one emitter, so that the kit's one area draw per instance averages out. The netlist that signoff extracts rebuilds each transistor from Magic's emitters, grouped by their nets, in units of the largest emitter count of the schematic that divides the group. It keeps Q1 as four instances of two and Q3 as three of one, but writes Q2 and each reference pair as one instance of two emitters (``signoff extract signoff/vetal_core.toml vetal_core`` on commit 041410d), so the mismatch samples of the sign-off runs draw one area for Q2 and one for each reference.

The base regions of the instances are apart in the drawing, and each holds the emitters of its own instance only (15 regions for the 15 instances of the layout of commit 32f76e9), so no spacing changes the result. The extraction takes a group of emitters on the same nets as drawn only when their count is not an emitter count of the schematic, and Q1's instances of two make two such a count, so a group of two becomes one instance of two. A copy whose schematic gave Q1 as eight instances of one emitter, extracted against the same drawing (which LVS would refuse), wrote Q2 and each reference as two instances of one and Q1 still as four of two. Q2 and the references can be split in the extracted core only with Q1 drawn and described as instances of one emitter. Eight of them at their 6.7 um pitch take 53.6 um, against the 34.2 um of Q1's column between the ground bus and the e1 pin, so Q1 would need a second column and the stage-1 wiring would have to be drawn again.

Gate capacitor beside Cs3
-------------------------

The c1 shunt's 1 pF gate capacitor first lay below the RF line from under C12 to under Cs3, as a flat rectangle. Its top plate ran 1.5 um below Cs3's plate on the same TopMetal1 level and added 0.73 fF to c3 (``signoff extract``, layout of commit 7c9ebd0 with that capacitor). Both gate capacitors are now taller, with their bottom plates over the ground bus, and end before Cs3, and c3 reads 12.40 fF on that layout and 12.49 fF on the layout of commit 041410d.

Ground returns as pins
----------------------

Every RF return reaches its own pin at the core edge, and vetal_lna joins each pin to vss through a lumped return, cells/vetal_return.spice, an inductance in series with its resistance. Q2 and Q3 return from the top end of their emitter plates through a stack of 4 by 5 um to TopMetal2 pins at the top edge, and their reference pairs and decoupling capacitors reach the same nets through spines on Metal3 that cross the bus. Each shunt's Rsh returns through a stack beside it to a pin at the top edge, and the output damping resistor to a pin at the right edge. The main vss, which carries the bias, the stage-1 reference, the gate capacitors and the substrate, has its pin along the left edge from the rail to the bus and four more pieces on substrate ties along the top edge.

scripts/ground.py estimates each return from the bars that scripts/layout_core.py records beside the GDS, with the bar inductance of Rosa and Grover and each metal's sheet resistance, as under Ground inductance in the core. A via stack counts each level's resistance per cut from the kit's typical interconnect stack (9 ohm for Via1 to Via4, 2.2 ohm for TopVia1, 1.1 ohm for TopVia2) over the cuts that the layout script draws in it. Each pin then reaches a Metal1 ground plane of the chip through a stack of every level, 6 um square, whose height between the centres of Metal1 and TopMetal2 is 11.44 um in that stack: 3.16 pH and 0.433 ohm, with 144 cuts on each level from Via1 to Via4, 36 TopVia1 and 9 TopVia2. The main pin's pieces count in parallel, with no coupling between them. ``make returns`` writes the values into cells/vetal_lna.spice (layout of commit 8b2989c):

========== ============================================= ============ ========== ========== ===========
pin        return of                                     in core (pH) stack (pH) total (pH) total (ohm)
========== ============================================= ============ ========== ========== ===========
vss        stage-1 reference and substrate ties, 5 paths 0.90         0.21       1.44       0.153
vss_stage2 Q2's emitters                                 6.03         3.16       9.19       1.428
vss_stage3 Q3's emitters                                 7.01         3.16       10.16      1.535
vss_shunt1 Rsh of the c1 shunt                           5.26         3.16       8.42       2.192
vss_shunt3 Rsh of the c3 shunt                           5.41         3.16       8.57       2.193
vss_output output damping resistor                       6.51         3.16       9.67       3.633
========== ============================================= ============ ========== ========== ===========

The stage returns first had stacks of 2 by 2 um, with one TopVia1 and one TopVia2, which put 3.3 ohm in each emitter and 10.8 ohm in each stage return with a stack of the pin's width to the plane. The stacks under the stage pins are now 4 by 5 um, and 0.72 ohm each.

The main vss first had its pin at the left end of the bus alone, and its return, the rail from the stage-1 reference to that pin, came to 6.25 pH. With it the amplifier oscillated near 80 GHz: on the extracted core of the layout before the substrate ties, with the coils of the last retune, the sparam testbench read mu of -0.33 in high gain at tt with |S11| of 1.45 at 79 GHz. The extraction joins the wiring capacitance of every RF node to the substrate, which is the main vss, so that node couples the output to the input. What-if runs on the same deck at tt read mu of 1.63 with the main return at 0.5 pH, 1.50 at 2 pH, 1.26 at 3 pH and -0.15 at 4 pH, and with the return of any one other pin made ideal the amplifier still oscillated. The substrate ties at the top edge, each up a stack to its own piece of the vss pin, bring the main return to 1.44 pH. With them the sparam testbench reads mu of 1.57 in high gain and 1.53 in low gain at tt, and 1.60 in both modes at ff_cold, with the coils of the last retune (``signoff sim signoff/vetal.toml sparam --corner CORNER --samples 0`` on commit 041410d). The estimate takes the substrate's return as the ties' stacks in parallel, which holds for wiring near a tie, and the retune must keep margin for it.

Low-gain step split ahead of Q3
-------------------------------

The landed core took the whole step at c3 and in the sink on Q2's bias. On the extracted core of eb62595 the 60 GHz drive at b2 was 0.3 to 0.6 dB higher in low gain than in high gain, because the sink lowers Q2's input capacitance on c1, so every dB of the step lay after Q2. What-if runs outside the project, on copies of that extracted core with the stage-1 slope resistor removed and a shunt added on c1 (Cs, switch, Rsh and the gate network of the c3 shunt), each with its own short coil search, gave three results that set the new structure.

- The drive at Q3 sets the low-gain P1dB once Q3 clips on its current. The output power at Q3's clip falls with every dB that a shunt at c3 takes, so a step taken at c3 lowers the clip power and the gain alike and buys no input P1dB. Only the part of the step taken ahead of Q3 raises it.
- A shunt on c1 lowers Q1's voltage gain and with it the Miller admittance of Q1's base-collector capacitance at the input. The largest change of input reflection between the modes grew by about 0.085 for each dB taken off the drive at b2 (0.29 for 3.3 dB at tt, before any retune). The c1 shunt is therefore held near 3 dB, and the target of 0.15 is missed.
- The sink still helps. With the c1 shunt and the coils searched for each case, keeping the sink read a low-gain P1dB of -17.19 dBm at tt and -16.98 dBm at ff_cold, against -18.00 and -19.86 dBm without it (drive sweeps of the model testbench on the copies). The sink is kept, deeper, at about 0.46 of ref2's current.

The shunts were then sized by ``make lowgain-whatif`` (scripts/lowgain_whatif.py, record in doc/lowgain_whatif.json): 160 evaluations of S-parameter and noise decks at the four corners and fast and cold at 1.14 V, over the six coils and both shunts, with C23 at 1.2 times its area and the sink at twelve of the landed core's sink fingers fixed by hand. It found Rsh 109 ohm, 96 fF and a 17 um switch at c1, and Rsh 193 ohm with 81 fF at c3. The search has no compression figure. The same copy with its coils read a transistor low-gain P1dB of -19.47 dBm at tt, -17.16 dBm at ss_hot, -19.54 dBm at ff_cold and -19.94 dBm at ss_cold, and a high-gain P1dB of -23.44 dBm at tt and -23.42 dBm at ss_cold (what-if drive sweeps outside the project). The coils of the drawn core come from ``make retune``, which carries the compression estimate.

Without the slope resistor the largest |S11| below the band fell from 0.987 to 0.975 at ff_cold before any retune, because Q1 runs at 3.1 mA there in place of 0.97 mA. The retunes that held in-band S11 at -10 dB pushed it back to 0.98 to 0.99 unless the below-band figure was part of their objective.

Final sizes of the low-gain parts
---------------------------------

The low-gain parts take their sizes from the low-gain search, a search of the six coils and both shunts on a copy of the extracted core with C23 at 1.2 times its former 70 fF and the sink's depth set by hand. Most of the step is now taken ahead of Q3.

============ ================================================ ===================================================================
part         size                                             reason
============ ================================================ ===================================================================
c1 shunt     Cs 95.5 fF (7.98 um), switch 17.4 um in two      about 3 dB off the drive at b2 in low gain, the most that holds the
             fingers, Rsh 109 ohm (4 by 1.683 um)             change of input reflection between the modes near 0.25
c3 shunt     Cs 81.4 fF (7.37 um), switch 20 um in four       a small share of the step, because a step taken after Q3 lowers its
             fingers, Rsh 193 ohm (4 by 2.965 um)             clip power as much as its gain
C23          84 fF (7.486 um)                                 more gain ahead of Q3, which lowers Q2's and Q3's share of the noise
sink         25 output fingers of 8 by 1 um, switch 28 um in  about 0.46 of ref2's mirror current in low gain, which takes about
             four fingers                                     1.5 dB more off the drive at b3 without loading a tank
============ ================================================ ===================================================================

The switch of the c1 shunt has fingers of 8.7 um, which no longer fit under the top edge above Cs1, so Cs1 now sits 3.7 um below the RF line, and the mode line runs 6 um above the ground bus, below the lower end of its gate resistor. The c3 shunt is wider than its capacitor, and its ground pin must keep the 2 um TopMetal2 space from the c3 pin, so Cs3 sits 3.3 um from Q3's collector stack. The larger C23 first failed DRC (TM2.b): its plate rose 0.77 um above the strap and left a notch 1.96 um wide against the c2 pin. C23 now sits 0.8 um low, inside the strap's edge. The sink's output row is 35 um long, and the switch's two drains are joined on Metal2.

The planted Rsh fault drew its drain vias at the middle of the switch. With the taller c1 switch that point fell below Rsh's head, which left the drains open in LVS and a Metal1 island under the area rule. The vias now sit at the height of Rsh's head, and the patched copy passes DRC and LVS.

Wiring capacitance of the tuned nodes and the shunt drains (``signoff extract signoff/vetal_core.toml vetal_core``):

===================== ================= =================
node                  layout of f3f449c layout of c91f8ca
===================== ================= =================
c1                    14.64 fF          14.56 fF
c2                    8.71 fF           8.22 fF
c3                    10.34 fF          12.49 fF
b1                    12.58 fF          12.58 fF
b2                    8.20 fF           8.24 fF
b3                    9.46 fF           9.14 fF
rfout                 10.25 fF          9.85 fF
drain of the c1 shunt 5.69 fF           5.46 fF
drain of the c3 shunt 5.79 fF           9.03 fF
===================== ================= =================

The smaller Cs3 takes 2.15 fF off c3. The larger C23 adds 0.21 fF between c2 and b3 and 0.26 fF between c2 and c3, and the longer TopMetal2 run from Cout to the right edge adds 0.40 fF to rfout.

The function testbench on the extracted core of commit df9241f (``signoff sim signoff/vetal.toml function --corner C``, with the coils of the last retune) reads:

======= ========================= ============ ============ ========== ===============
corner  PMOS margin HG / LG (V)   Q2 HG (mA)   Q2 LG (mA)   Q2 share   sink, LG (mA)
======= ========================= ============ ============ ========== ===============
tt      0.156 / 0.156             2.84         1.46         0.515      1.37
ss_hot  0.063 / 0.063             3.44         1.94         0.564      1.61
ff_cold 0.228 / 0.228             2.29         1.03         0.452      1.17
ss_cold 0.089 / 0.089             1.92         0.97         0.506      0.98
======= ========================= ============ ============ ========== ===============

The sink's current and voltages come from operating points of the same decks in low gain, with a zero-volt source in the switch's source lead, run outside the project. The sink takes 0.47 (ss_hot) to 0.55 (ff_cold) of ref2's mirror current, against the 0.46 aimed for. Its PMOS unit works at 0.36 to 0.52 V more source-drain voltage than ref2's outputs, and the NMOS output's drain sits 0.05 V (tt) and 0.19 V (ff_cold) above its diode's, which takes the most at ff_cold. Its output fingers keep 0.10 V over their saturation voltage at ss_hot (0.372 V against 0.268 V) and 0.24 V or more at the other corners, and the switch drops 0.33 to 0.52 V. With the coils tuned for the former sizes the high-gain tone gain reads 12.83 dB at ss_hot and 13.78 dB at ss_cold, so the coils must be retuned on these sizes before any gain figure counts.

Coils retuned on the redrawn core
---------------------------------

``make retune`` ran on the redrawn core with its lumped returns, from the coils of the low-gain what-if search, at the four corners and the nine crossings (150 evaluations on six processes, about 10 s each, doc/retune.rst). Two first starts stopped early and were mended: the model testbench at ff_cold stopped on its drift check with the start coils (0.052 dB in the second half of the 35 ns jump, now 50 ns), and the candidate folders lacked the ground-return cell that vetal_lna includes. With the start coils high-gain mu fell to 0.62 near 48 GHz at ff_rcwcs_cold and 0.96 at ff_cold, and the search took it back to 1.01 and 1.39.

Its final runs held every row but the gain step at ss_hot, 5.999 dB against 6 dB, with the step at 9.09 dB at ff_cold. The step spreads by about 3 dB between those corners, because both shunts take more where the tanks are least loaded. Two more sink fingers, 27 in all, were drawn without a new retune, since the sink is off in high gain. On the retune's extracted core three more fingers raised the step by 0.29 dB at ss_hot, 0.42 dB at tt and 0.65 dB at ff_cold (sparam decks of the retune's final point, run outside the project). The targets that the retune missed are listed in signoff/pending with their figures.

Settled power voided at ff_cold
-------------------------------

On the redrawn core the function testbench printed no supply power at ff_cold: its drift test compared the supply current under the -40 dBm tone with the current 5 ns before it, and read 0.72%. The bias had settled (each load-coil current moved less than 0.01% between 195 and 200 ns); under the tone each stage rectifies, and Q3 drew 5.35 mA against 3.23 mA at 24 dB of gain. The testbench now takes the power and its drift over the last 0.5 ns before the tone, which is the settled supply power that the specification's row asks for: 17.43 mW at ff_cold (``signoff sim signoff/vetal.toml function --corner ff_cold``, extracted core).

Gain step over the corners: a third attempt
-------------------------------------------

The gain step over ten samples each at ss_hot and ff_cold stays outside 6 to 10 dB after two attempts: the retune, which carried a step of 7 to 9 dB at the four corners as a target, and two more sink fingers. A third attempt looked for the spread in the low-gain sink, on edited copies of the sign-off run's extracted sparam decks at the four corners (run outside the project, 57 to 64 GHz, S21 at 60 GHz).

Taking each low-gain part out in turn (held off in low gain) gives its share of the step; each figure is the change of the step:

========  ======  ============  ============  ============  ===================
corner    step    c1 shunt off  c3 shunt off  sink off      Q2 low / high gain
========  ======  ============  ============  ============  ===================
tt        7.63    -3.26         -2.43         -2.22         0.477
ss_hot    6.19    -2.66         -2.10         -1.60         0.530
ff_cold   9.50    -3.89         -2.82         -3.18         0.411
ss_cold   7.57    -3.08         -2.41         -2.26         0.469
========  ======  ============  ============  ============  ===================

The sink carries half of the spread. Its current is 12.8 times the bench reference at ss_hot and 17.3 times at ff_cold against 13.5 drawn: its reference finger's drain sits 0.10 to 0.40 V lower than the mirror diode's and its output runs from 0.36 to 0.56 V, with the switch dropping 0.33 to 0.52 V, and both mirrors then follow their drain voltage. Three changes to the sink were tried:

=====================================================  ===========  ============  ======
change                                                 ss_hot (dB)  ff_cold (dB)  spread
=====================================================  ===========  ============  ======
as drawn                                               6.19         9.50          3.31
switch three times wider                               6.31         9.76          3.45
switch three times wider, sink 0.9 times as wide       5.99         8.99          3.00
6 kohm in the drain of the sink's reference finger     5.97         9.17          3.20
=====================================================  ===========  ============  ======

None brings the spread under the 3.2 dB that 6 to 10 dB over the samples leaves once the samples spread by about 0.4 dB at ss_hot and 0.7 dB at ff_cold. With the sink switched off the two shunts alone spread by 1.74 dB (4.59 dB at ss_hot, 6.33 dB at ff_cold), because each shunt works against a tank whose loss follows the high-gain gain, 15.6 dB at ss_hot against 24.2 dB at ff_cold. The lead for the next attempt is therefore a step taken by the shunts alone, sized by the low-gain search without the sink, at the cost of the 1.5 dB that the sink takes off the drive at b3; it needs a new layout and retune and was not done. The row stays in signoff/pending with its figure.

Output match and supply decoupling in the documents
---------------------------------------------------

The README and the datasheet gave rfout as a 50 ohm output and said that the L-section matched the third stage to it. The specification sets no S22 limit, and the coil search weighs only the locked rows and its own targets, none of which holds S22, so Cout and Lout were sized for gain, noise, S11 and mu and leave the output unmatched. The worst S22 over 57 to 64 GHz reads -5.4 to -4.7 dB in high gain and -5.3 to -4.9 dB in low gain over the four corners (``signoff run signoff/vetal.toml`` at ce55bdc, extracted core, from the sparam testbench's Touchstone files). Every gain row is judged into a 50 ohm load, so no row is missed. Both documents now describe rfout as an output into a 50 ohm load that is not matched to it, and the datasheet lists the worst S22 for information.

The documents also gave vdd as a voltage range alone. The three tank coils and the PMOS mirror return to vdd and the core holds no decoupling capacitor from vdd to vss, so any impedance in series with the vdd port is shared by the three stages and couples them. Every testbench drives vdd from an ideal source, and no run of the project places an impedance in the supply. The datasheet's operating conditions and both port tables now require vdd to be held at AC ground at the port from 1 to 120 GHz.

Substrate tie of the low-gain switch
------------------------------------

The kit's layout rule LU.b (SG13G2 layout rules, section 7.2, Latch-up) allows at most 20 um from any part of an N+ Activ outside NWell to a substrate tie. The low-gain switch stands over the sink, and the only tie near it was the ptap strip under the sink's fingers: the far end of the switch's Activ lay 21.65 um from that strip, around (143.18, -115.175) in the core's coordinates. The drc of ``signoff run signoff/vetal_core.toml`` at commit 7961dcf passed, because the kit's deck flags an N+ Activ only when no part of it lies within 20 um of a tie, and the near end of the switch's Activ does.

Since commit f032cc5 the switch has a tie of its own: a 1 um ptap 2.3 um above its Activ, beyond the gate strap, running right to the vss line on Metal3 at the edge, with a stack down onto it there. With the ties grown by 20 um and taken from the N+ Activ outside NWell, nothing is left, where 3.86 um2 of the switch's Activ was left at commit 7961dcf (a KLayout script run outside the project on build/gds/vetal_core.gds of each commit). In the extracted core the mode line gains 0.14 fF to vss and loses 0.003 fF to vdd, two capacitances of the bias nets move by less than 0.001 fF, and no other capacitance changes (``signoff run signoff/vetal_core.toml --only pex`` at 7961dcf and at f032cc5).
