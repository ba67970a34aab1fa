# VETAL

VETAL is a two-mode 60 GHz low-noise amplifier for the receive path of an industrial radar chip on IHP SG13G2. Three common-emitter stages of npn13G2 amplify the echo. The first stage has inductive emitter degeneration, with its base and emitter coils set for a simultaneous noise and power match to 50 ohm. The second and third stages have tuned loads, and an L-section (Cout and Lout) couples the third stage to the output, which is not matched to 50 ohm. Every gain figure is into a 50 ohm load. A current mirror biases every base from a reference current supplied by the bench.

A static mode pin selects low gain for strong reflections. It closes two low-gain shunts, each an rppd resistor behind a DC block and an sg13_lv_nmos switch. The c3 shunt on the third stage's load is the one that the specification asks for. The c1 shunt on the first stage's load, ahead of Q2, is an addition, and so is a sink, mirrored from the reference behind a third switch, that takes about half of the stage-2 reference current in low gain. With most of the step taken ahead of the third stage, the stages ahead of it see less drive in low gain and compress later.

The circuit is built from transistors and kit devices, with lumped coils. A KLayout script draws the core, which passes DRC and LVS, and every row of the sign-off runs on the extracted core over the four sign-off corners and mismatch, with a lumped return from each ground pin of the core. A Verilog-A behavioural model (model/vetal.va) carries gain, noise and input compression. The model testbench fits it to the transistors at each corner and judges it against them.

The datasheet, doc/datasheet.rst, describes VETAL for a receiver designer: ports, operating conditions, modes, the electrical characteristics over the corners and crossings, bias, core, model and planted faults. `make datasheet` generates it with its plots from the folders of a sign-off run.

## Block diagram

```
                  vetal_core (drawn) .........................................................
rfin -- Cin --o xin  Lb  o b1 -- Q1 --o c1  Lc1 to vdd           (Q1: four instances of two emitters)
                             |    |
                           Rb1   o e1  Le to vss
                             |
          c1 -- Cs1 -- Msw1 -- Rsh1 --o vss_shunt1     (Msw1 gate: mode, MIM to vss)
          c1 -- C12 -- b2 -- Q2 --o c2  Lc2 to vdd      (Q2: two instances, emitters --o vss_stage2)
          c2 -- C23 -- b3 -- Q3 --o c3  Lc3 to vdd      (Q3: three instances, emitters --o vss_stage3)
                                   |
                                   +-- Cs3 -- Msw3 -- Rsh3 --o vss_shunt3   (Msw3 gate: mode, MIM to vss)
                                   +-- Cout --o rfout  Lout to vss, Rout --o vss_output
iref -- PMOS diode and mirror -- reference diode pairs -- Rb1, Rb2, Rb3 -- b1, b2, b3
        PMOS unit -- NMOS diode -- NMOS sink -- switch (gate: mode) -- stage-2 reference
every vss pin of the core -- its lumped return -- vss
```

Pins marked `o` are core pins. The six coils (Lb, Le, Lc1, Lc2, Lc3, Lout) are lumped models outside the core, with Q = 12 at 60 GHz and a self-resonance at 160 GHz, and so is each vss pin's return to the amplifier's ground. The output damping resistor Rout, which holds S22 off the unit circle out of band, is a third addition to the topology of the specification.

## Results

The figures of VETAL are those of the datasheet, which `make datasheet` generates from the folders of the last `signoff run` on each configuration. The committed datasheet comes from `signoff run` on signoff/vetal.toml, signoff/vetal_core.toml and signoff/vetal_range.toml at commit f032cc5, on the redrawn core as extracted with its lumped ground returns. The main rows of that run:

| row | figure | limit |
|---|---|---|
| high-gain gain at 60 GHz | 15.58 dB at ss_hot, 14.02 dB at the worst crossing (ss_rcbcs_hot) | at least 14 dB |
| noise figure at 60 GHz | 5.49 dB at ss_hot, 5.79 dB at the worst crossing | at most 6 dB |
| in-band S11, high / low gain | -10.98 / -11.23 dB at ff_cold | at most -8 dB |
| gain step at 60 GHz | 6.19 (ss_hot) to 9.50 dB (ff_cold); 5.80 to 10.21 dB over ten samples each at ss_hot and ff_cold, **not met** | 6 to 10 dB |
| low-gain input P1dB | -19.49 dBm at ss_cold | at least -20 dBm |
| mu, 1 to 120 GHz | 1.39 at ff_cold, 1.011 at the worst crossing (ff_rcwcs_cold) | at least 1 |
| supply power, high gain | 20.93 mW at tt | at most 25 mW |

The gain step over the samples at the extreme corners is the one row that the run does not meet; it stands in signoff/pending with its three recorded attempts (design notes, Gain step over the corners: a third attempt). `make crossings` was rerun on the redrawn core (cells of 7d85608, doc/crossings.rst): the low-gain input P1dB misses -20 dBm at ff_rcwcs (-20.11 dBm) and ff_rcwcs_hot (-20.99 dBm), and the function testbench's tone gain reads 13.975 dB against 14 dB at ss_rcbcs_hot; both stand in signoff/pending. The drive sweep (`make drive`), the P1dB over samples (`make p1db-samples`) and the long records (`make records`) were not rerun on the redrawn core; their pages still hold the earlier core and say which commit they ran on. The work on the redrawn core is recorded in doc/design_notes.rst, from Stage-1 bias from the mirror alone on, each figure with the run that made it.

![S-parameters at tt](doc/plots/sparam.png)

The plot is drawn by scripts/plot_sparam.py from the sparam run at tt of the sign-off run on commit b593610, on the earlier core (`make typical` redraws it from a run at tt alone).

## Behavioural model

model/vetal.va is a two-port with a mode input, compiled by OpenVAF (`make model`). Its input is 50 ohm with a noise current that refers the amplifier's noise figure to a 50 ohm source at 290 K. A transconductance with Rapp saturation, x / (1 + (x / vsat)^(2p))^(1 / 2p), drives a parallel tank at the centre frequency with its 3 dB bandwidth, and the output is a Norton source behind 50 ohm, so the model's output is matched to 50 ohm where the amplifier's is not. Each mode has its own gain, centre, bandwidth, noise figure, vsat and p.

The model testbench (benches/model.py, with vetal/model.py) runs the transistors at the corner: `.sp` and `.noise` in both modes and the stepped drive sweep in both modes. It fits the tank's gain, centre and bandwidth to S21 in dB over 57 to 64 GHz by least squares, takes the noise figure at 60 GHz, and fits vsat and p so that the Rapp curve has the transistors' input P1dB, read against the same reference step, and follows their other steps. It then runs the same three analyses on the compiled model and prints each figure with a name that says whether it comes from the model or the transistors. Among them are the model's largest S21 error over 57 to 64 GHz in each mode (band_error_hg_db, band_error_lg_db) and the transistors' low-gain input P1dB over the high-gain one (transistor_p1db_margin_db). Long records on the model (compression curves at every corner, two-tone intercept, S-parameters and noise figure against the transistors) are written by `make records` to doc/records.rst.

## Bias

Each stage has a reference of one-emitter npn13G2 diodes, fed by its own output of one PMOS mirror from the bench reference, and each base is fed from its reference through an rppd resistor. Q1 is four instances of two emitters against a reference of two diodes. The resistor that took Vbe / R from the stage-1 reference is gone, so the reference takes the whole mirror output and Q1's current follows the bench reference, which is proportional to absolute temperature (design notes, Stage-1 bias from the mirror alone). Q2 is two instances and Q3 three, each against a pair of diodes.

The kit draws one area for each npn13G2 instance, so splitting a stage and its reference into instances averages the mismatch of the stage current. The extraction keeps Q1 and Q3 as drawn but writes Q2 and each reference pair as one instance of two emitters, because Q1's instances of two make two an emitter count of the schematic. The mismatch samples of the sign-off runs therefore draw one area for Q2 and one for each reference pair (design notes, Split devices in the extracted core).

In low gain the sink, an NMOS mirror fed from its own PMOS finger of the mirror row and switched by the mode pin, takes current away from the stage-2 reference. Its 27 output fingers are sized to take about half of the stage-2 mirror output, which lowers Q2's current without loading a tank (design notes, Final sizes of the low-gain parts). The datasheet gives every stage and mirror current from the settled function testbench, and each stage's collector current at the high-gain operating point of the sparam testbench, at the four corners and the nine crossings.

## Ports

| port | direction | description |
|---|---|---|
| rfin | input | 50 ohm RF input, DC-blocked inside the core |
| rfout | output | RF output into a 50 ohm load, not matched to it, DC path to vss through Lout |
| vdd | supply | 1.14 to 1.26 V, held at AC ground at the port (no vdd decoupling inside) |
| vss | ground | |
| iref | bias | reference current sunk by the bench, 100 uA at 27 C and proportional to absolute temperature; the pin sits one PMOS gate voltage below vdd |
| mode | input | static; 0 selects high gain, vdd selects low gain |

The core adds the coil pins xin, b1, e1, c1, c2 and c3, and a ground pin for each RF return. vetal_lna joins each ground pin to vss through its own lumped return (cells/vetal_return.spice), an inductance in series with its resistance. `make returns` estimates each return from the drawing and a via stack down to a Metal1 ground plane of the chip and writes the values into cells/vetal_lna.spice, and the datasheet lists them (design notes, Ground returns as pins). Magic extracts no inductance, so these returns carry the ground inductance inside the core, and every run on the amplifier has them.

| core pin | return of |
|---|---|
| vss | bias, stage-1 reference, gate capacitors of the shunts, substrate |
| vss_stage2 | Q2, its reference pair and their decoupling |
| vss_stage3 | Q3, its reference pair and their decoupling |
| vss_shunt1 | Rsh of the c1 shunt |
| vss_shunt3 | Rsh of the c3 shunt |
| vss_output | output damping resistor |

## Set-up and use

The project needs ngspice, KLayout, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 and the sign-off command `signoff`. Python packages are pinned in requirements.txt and installed into .venv by the Makefile.

| command | what it does |
|---|---|
| `make typical` | installs the Python packages, draws the GDS, compiles the model, runs the sparam, noise, function and model testbenches at tt side by side (about a minute and a half on eight cores), prints the table of results and redraws doc/plots/sparam.png; a failing testbench's own log is shown |
| `make test` | installs the Python packages and runs the measurement tests (pytest) |
| `make ft` | npn13G2 fT and minimum noise figure against current density at the four corners (doc/ft_table.rst) |
| `make crossings` | runs the model and function testbenches, which signoff/vetal_range.toml leaves out, once at each of the nine crossings and judges their figures against the rows that apply there (doc/crossings.rst). `CROSSINGS_PROCESSES=N` sets the ngspice processes at a time, two or more, and a model testbench counts as two |
| `make drive` | runs the drive testbench in both modes at the four corners, through build/drive/drive.toml (signoff/vetal.toml and the drive bench), and writes doc/drive.rst with its plot |
| `make drive-page` | writes doc/drive.rst and its plot from a folder of drive records, one folder per corner (`RECORDS=DIR`, by default those that the model testbench left in the last `signoff run signoff/vetal.toml`) |
| `make drive-check` | compares the stepped drive sweep with one transient per power (30 ns of tone each) in low gain at tt and ff_cold, at most three ngspice processes at once (doc/drive_check.json), and writes doc/drive.rst and its plot from those two corners |
| `make substitutions` | runs the drive sweep at ff_cold on copies of the extracted core from the last `signoff run`, with the low-gain switch as a linear resistor and with Q2's current halved (doc/substitutions.json, shown in doc/drive.rst) |
| `make lowgain-whatif` | the search that sized the two low-gain shunts, on a copy of the extracted core of eb62595 edited to the split-step structure, and its record doc/lowgain_whatif.json (`WHATIF_RUN` names the sparam run folder at tt of a `signoff sim` on that commit) |
| `make retune` | measures the transistors' input P1dB in both modes at the search's start point with the model testbench, searches the six coils on the extracted core against the rows and design targets at the four corners and the nine crossings from that start point, checks the result through `signoff sim` there, and writes the values with doc/retune.json and doc/retune.rst (`RETUNE_EVALUATIONS=N` caps the search, `RETUNE_PROCESSES=N` sets the ngspice runs at a time, two or more, and `RETUNE_CROSSINGS` narrows the crossings searched to a list with commas between them) |
| `make p1db-samples` | runs the model testbench's low-gain transistor sweep on the extracted core at tt and at ten mismatch samples with signoff's fixed seeds, two ngspice processes at once, through build/p1db-samples/p1db_samples.toml (signoff/vetal.toml and the p1db_lg bench), and writes doc/p1db_samples.json (`P1DB_SAMPLES=N`, `P1DB_JOBS=N`). Under mismatch the mirror fingers are not joined, so a sample takes about 8 processor-minutes and ten take about 40 minutes. A sample without a figure is recorded as a failure |
| `make model` | compiles model/vetal.va with OpenVAF into build/model/vetal.osdi |
| `make records` | writes doc/records.rst, the long records on the model, outside CI |
| `make datasheet` | writes doc/datasheet.rst and its plots (doc/plots/datasheet_*.png) from build/signoff/vetal, build/signoff/vetal_core and build/signoff/vetal_range, the folders of the last `signoff run` on each configuration (`RUN=`, `CORE_RUN=` and `RANGE_RUN=` point elsewhere), with the low-gain P1dB at the crossings from doc/crossings.rst; a missing or partial run or a missing figure stops it |
| `make gds` | draws the core with KLayout into build/gds/vetal_core.gds, with the bars of its ground returns beside it (vetal_core.ground.json) |
| `make returns` | estimates each vss pin's return from those bars and writes them into cells/vetal_lna.spice (scripts/ground.py) |
| `make layout-plot` | redraws doc/plots/layout.png from the GDS |
| `.ci/run` | everything that CI runs: installs, tests, the GDS and `signoff run` on each configuration |

## Sign-off

The sign-off of VETAL is `signoff run` on signoff/vetal.toml (the whole amplifier), on signoff/vetal_core.toml (the drawn core alone) and on signoff/vetal_range.toml (the whole amplifier at the crossings of the specification's ranges). The last line of each is the verdict, and only SIGNOFF PASS is signed off. The limits of the specification are in signoff/vetal.limits.toml and signoff/vetal_core.limits.toml, which are copied unchanged and included. Every row runs at the corners tt, ss_hot, ff_cold and ss_cold, and the gain, gain step and noise rows also over ten mismatch samples at tt, and the gain step, S11 in both modes and the noise figure over ten samples at ss_hot and ff_cold. The project adds rows for the kick response, the PMOS mirror margin, the transistors' low-gain input P1dB from the model testbench, the model's P1dB against the transistors', and the model's low-gain P1dB held at tt, ss_hot and ss_cold for the planted model fault.

Two circuit faults are planted, each as a patch to the schematic and the layout script. The first moves Rsh from the switch source to between Cs and the switch drain in the shunt cell, so both shunts carry it, and the gain-step row must catch it. The second ties the c1 shunt's gate resistor to vss in place of the mode pin. The c1 shunt then stays off in low gain and the stages ahead of Q3 see the whole drive, and the held model row must catch it. A copy with that patch passes DRC and LVS, and its low-gain input P1dB has not yet been measured on the model testbench (design notes, Second circuit fault). signoff/vetal_core.toml plants a fault in the layout script, the Via1 array under the ground stack of the c3 shunt left out, which LVS must catch.

VETAL has no logic, because the mode pin is a static level. There is therefore no logic testbench, flow or logic fault.

The project also holds the high-gain gain to at least 14 dB over ten mismatch samples at ss_hot and at ss_cold, and the noise figure to at most 6 dB over thirty samples at ss_hot, where each has least margin. signoff runs each sample once for all the rows that ask for it at a corner, so these rows add ten sparam runs at ss_cold and twenty noise runs at ss_hot. On the earlier core (extracted core of eb62595, `signoff sim` of the sparam and noise testbenches at those corners) sample 7 reads 13.58 dB of gain at ss_cold and 13.89 dB at ss_hot, and five of the thirty noise samples read 6.03 to 6.37 dB, all listed in signoff/pending.

Two project rows hold the model's largest S21 error against the transistors over 57 to 64 GHz (band_error_hg_db and band_error_lg_db of the model testbench) to at most 1 dB in each mode, beside the specification's rows at 60 GHz. On the earlier core (extracted core of eb62595, `signoff sim signoff/vetal.toml model` at each corner) they read at most 0.048 dB in high gain and 0.016 dB in low gain, both at ff_cold.

The noise testbench also prints each group's share of F - 1 at 60 GHz in high gain (share_q1_hg, share_q2_hg, share_q3_hg, share_coils_hg and share_rest_hg), from a second `.noise` run at 60 GHz that lists every device. A stage is every npn13G2 of vetal_core with its collector on c1, c2 or c3, and a device that cannot be placed stops the testbench. On the earlier core (extracted core of eb62595) Q2 and Q3 carry 0.52 of F - 1 at ss_hot and ss_cold, 0.40 at tt and 0.30 at ff_cold (design notes, Noise split by device).

signoff/vetal_range.toml takes the nine crossings of the specification's ranges that scripts/crossings.py defines (slow and cold at 1.26 V, fast and hot or cold at 1.14 V, and passives against transistors) as its corners, each with its PTAT iref, and runs the sparam and noise testbenches there on the extracted core. It holds the specification's limits on high-gain gain, noise figure, in-band S11 in both modes, step and mu at every crossing, with the kick and below-band rows of signoff/vetal.toml, and CI runs it with the other configurations. Its run on the earlier core (cells and layout of eb62595), with the slope resistor across the stage-1 reference, misses the gain (13.95 dB at ss_rcbcs_cold), the noise figure (6.22 dB at ss_rcbcs_hot), in-band S11 (-7.33 dB in high gain and -7.73 dB in low gain at ff_rcwcs_hot, -7.34 and -7.93 dB at ff_rcwcs) and the largest |S11| below the band (0.993 at ff_cold_1v14), all listed in signoff/pending. The least mu there is 1.48 (ff_rcwcs_cold, low gain) and the step reads 7.21 to 8.74 dB.

The low-gain input P1dB at the crossings needs the drive sweep of the model testbench, which is too long for CI. `make crossings` runs the model and function testbenches there outside CI, through configurations under build/crossings/ that include signoff/vetal.toml and add one corner each, and judges their figures against the rows that apply. A run that fails or prints no figure leaves its rows not measured on the page and fails the command. doc/crossings.rst holds the run on the redrawn core, with the cells of commit 7d85608: the low-gain input P1dB misses -20 dBm at ff_rcwcs and ff_rcwcs_hot, down to -20.99 dBm, and the tone gain of the function testbench misses 14 dB at ss_rcbcs_hot, 13.975 dB (both listed in signoff/pending).

## Layout

scripts/layout_core.py draws vetal_core from the kit's PCells with KLayout (`make gds`, into build/gds/vetal_core.gds), by hand placement and straight wires. The RF line runs from rfin at the left edge to rfout at the right, close to the top edge, where the coil pins and the ground pins of the RF returns are on TopMetal2. Each stage transistor is a column of instances with their bars and emitter plates joined, and its collector leaves through one stack of 6 um to TopMetal2. Each low-gain shunt's capacitor sits on the RF line (Cs1 between Q1's collector and C12, Cs3 between Q3 and Cout), with the switch, Rsh and the shunt's ground pin above the capacitor, so that the drain drops straight onto its bottom plate and no metal of the shunt runs under the c1 or c3 strap.

Below the RF line lie the drain bleeds, the gate resistors in the gaps after Cs1 and Cs3 and the two gate capacitors over the ground bus, then the bus, the reference pairs under their stages in the same orientation, the rail, the decoupling row and the PMOS mirror. The mirror is one row of 137 fingers of 60 um in three groups, with an upright ntap between the groups and at each end and one along each long side, the largest output outermost and the diode in the middle, and the single finger of the sink's diode at the right end. Right of the mirror lie the low-gain sink on a ptap strip and the switch over it, with a ptap of its own beyond its gate strap, joined to the vss line along the right edge. Q2's and Q3's reference pairs reach their stage's ground pin through Metal3 spines across the bus, and the main vss pin runs along the left edge, with four more pieces on substrate ties along the top edge.

`signoff run signoff/vetal_core.toml` at commit f032cc5 passed DRC, LVS, extraction, its gain row and the planted layout fault. The core is 28,789 um2 (158 by 182.2 um), with 1,553 fF of wiring capacitance from the extraction with capacitance only. The extracted netlist is what every row of both configurations simulates. The wiring capacitance of the tuned nodes and the shunt drains on the layout of commit df9241f is in the design notes (Final sizes of the low-gain parts).

![Layout of vetal_core](doc/plots/layout.png)

The picture is drawn by scripts/plot_layout.py (`make layout-plot`).

## Open items

Every limit not yet met and every part not yet built is listed in signoff/pending with its reason, and CI prints that list. The design failures met so far are in doc/design_notes.rst and the review of the plan is in doc/design_review.rst.
