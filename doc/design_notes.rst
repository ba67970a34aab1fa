Design notes
============

These are the design failures met while building the first cut of VETAL, each with its cause and its fix. Figures come from ngspice runs on the schematic at the typical corner unless a corner is named.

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

PMOS mirror at ss_hot
---------------------

At ss_hot (1.14 V, 105 C, 126 uA reference) the mirror outputs sit 0.033 V below their saturation voltage. The shared reference then carries 2.57 mA instead of about 3.1 mA, and the stage-1 reference 0.46 mA instead of 0.50 mA. At typical both already run about 10% below the width ratio, from the channel-length modulation of 0.25 um devices at unequal drain voltages. Every row is still met at ss_hot, and the fix (wider or cascoded mirror outputs) is open.

Low-gain compression
--------------------

The drive sweep puts the input 1 dB compression point in low gain at -22.5 dBm at tt and -27.6 dBm at ff_cold, below the -20 dBm that the specification asks of the model. Q3 runs at 4.8 mA, below the 7.5 mA of the budget, and the gain ahead of it is too high. At ff_cold, where the high-gain gain is 6.6 dB above typical, the point is 7.6 dB short. It stays open with the gain window of the corners.
