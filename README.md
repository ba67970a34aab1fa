# VETAL

VETAL is a two-mode 60 GHz low-noise amplifier for the receive path of an industrial radar chip on IHP SG13G2. Three common-emitter stages of npn13G2 amplify the echo. The first stage has inductive emitter degeneration, with its base and emitter coils set for a simultaneous noise and power match to 50 ohm. The second and third stages have tuned loads, and an L-section matches the third stage to the 50 ohm output. A current mirror biases every base from a reference current supplied by the bench. A static mode pin turns on an sg13_lv_nmos switch that shunts the third stage's load through an rppd resistor and, through a second switch, a sink mirrored from the reference that takes part of the second stage's bias, which together lower the gain by about 8 dB for strong reflections. The sink lets the stages ahead of the third compress later in low gain, and it is an addition to the topology of the specification.

The circuit is built from transistors and kit devices, with lumped coils. A KLayout script draws the core, which passes DRC and LVS, and every row of the sign-off runs on the extracted core over the four sign-off corners and mismatch. A Verilog-A behavioural model (model/vetal.va) carries gain, noise and input compression. The model testbench fits it to the transistors at each corner and judges it against them.

The datasheet, doc/datasheet.rst, describes VETAL for a receiver designer: ports, operating conditions, modes, the electrical characteristics over the corners, bias, core and model. `make datasheet` generates it with its plots from a sign-off run.

## Block diagram

```
                  vetal_core (drawn) .........................................................
rfin -- Cin --o xin  Lb  o b1 -- Q1 --o c1  Lc1 to vdd                 (Q1: four instances)
                             |    |
                           Rb1   o e1  Le to vss
                             |
          c1 -- Cs1 -- Msw1 -- Rsh1 --o vss_shunt1     (Msw1 gate: mode, MIM to vss)
          c1 -- C12 -- b2 -- Q2 --o c2  Lc2 to vdd      (Q2 emitters --o vss_stage2)
          c2 -- C23 -- b3 -- Q3 --o c3  Lc3 to vdd      (Q3 emitters --o vss_stage3)
                                   |
                                   +-- Cs3 -- Msw3 -- Rsh3 --o vss_shunt3   (Msw3 gate: mode, MIM to vss)
                                   +-- Cout --o rfout  Lout to vss, Rout --o vss_output
iref -- PMOS diode and mirror -- reference diode pairs -- Rb1, Rb2, Rb3 -- b1, b2, b3
        PMOS unit -- NMOS diode -- NMOS sink -- switch (gate: mode) -- stage-2 reference
every vss pin of the core -- its lumped return -- vss
```

Pins marked `o` are core pins. The six coils (Lb, Le, Lc1, Lc2, Lc3, Lout) are lumped models outside the core, with Q = 12 at 60 GHz and a self-resonance at 160 GHz, and so is each vss pin's return to the amplifier's ground.

## Results

Every figure below is from the extracted core (layout with its wiring capacitance), or from the model fitted to it where the testbench column says so, and comes from one run of `signoff run signoff/vetal.toml` on commit 6ff0068, over the corners tt (typical, 1.20 V, 27 C, 100 uA reference), ss_hot (1.14 V, 105 C), ff_cold (1.26 V, -40 C) and ss_cold (1.14 V, -40 C). The worst column names the corner where the figure is closest to its limit.

| figure | tt | worst | limit | testbench |
|---|---|---|---|---|
| gain S21 at 60 GHz, high gain | 20.4 dB | 15.6 dB (ss_hot) | at least 14 dB | sparam |
| gain S21 at 60 GHz, low gain | 12.5 dB | | | sparam |
| gain step | 7.9 dB | 6.6 dB (ss_hot) | 6 to 10 dB | sparam |
| worst S11, 57 to 64 GHz, high gain | -10.0 dB | -10.0 dB (tt) | at most -8 dB | sparam |
| worst S11, 57 to 64 GHz, low gain | -10.8 dB | -10.0 dB (ff_cold) | at most -8 dB | sparam |
| least mu, 1 to 120 GHz, high gain | 1.58 | 1.53 (ss_cold) | above 1 | sparam |
| least mu, 1 to 120 GHz, low gain | 1.53 | 1.49 (ss_cold) | above 1 | sparam |
| kick response after 1.5 ns, both modes | 0.12% of the first swing | 0.18% (ss_cold) | under 1% | sparam |
| input impedance at 60 GHz, high gain | 52.7 + j17.9 ohm | 61.4 + j14.2 ohm (ss_hot) | | sparam |
| input impedance at 60 GHz, low gain | 45.3 + j13.1 ohm | 42.2 - j1.2 ohm (ff_cold) | | sparam |
| noise figure at 60 GHz, high gain | 4.04 dB | 5.85 dB (ss_hot) | at most 6 dB | noise |
| 60 GHz tone gain from power-up, high gain | 20.4 dB | 15.5 dB (ss_hot) | at least 14 dB | function |
| supply power, high gain | 17.1 mW | | at most 25 mW at tt | function |
| PMOS mirror margin over saturation, high gain | 0.16 V | 0.068 V (ss_hot) | at least 0.05 V | function |
| PMOS mirror margin over saturation, low gain | 0.16 V | 0.072 V (ss_hot) | | function |
| Q2's low-gain share of its high-gain current | 0.69 | 0.65 (ff_cold) to 0.72 (ss_hot) | | function |
| stage currents settled within 1% after a mode change | 12.7 ns | 17.3 ns (ss_cold) | | function |
| input P1dB, low gain, transistors | -19.19 dBm | -19.51 dBm (ss_cold) | at least -20 dBm | model |
| input P1dB, high gain, transistors | -21.66 dBm | -24.20 dBm (ff_cold) | | model |
| input P1dB, low gain, model | -19.18 dBm | -19.51 dBm (ss_cold) | at least -20 dBm | model |
| model against transistors, P1dB, both modes | 0.006 dB | 0.006 dB (tt) | at most 0.2 dB | model |
| model against transistors, gain at 60 GHz, both modes | 0.000 dB | 0.000 dB | at most 1 dB | model |

The drawn core alone (`signoff run signoff/vetal_core.toml`, same commit) passes DRC, LVS, extraction, its gain row (15.6 dB at ss_hot) and its layout fault, with a core area of 18,567 um2 and 973 fF of wiring capacitance. Its verdict is SIGNOFF PASS. The verdict of the whole amplifier is SIGNOFF OPEN: every row of the specification is met at the four corners, and the rows still open are the project's own (Open items), the largest |S11| below the band at ff_cold and the noise figure in one of ten samples at ss_hot.

Over ten mismatch samples at tt, the high-gain gain reads 18.5 to 21.2 dB, the gain step 7.5 to 8.5 dB and the noise figure 3.96 to 4.38 dB. In low gain the mode pin also turns on a sink that takes part of the stage-2 reference current, so the low-gain input P1dB of the transistors reads -19.19 dBm at tt, -17.42 dBm at ss_hot, -17.98 dBm at ff_cold and -19.51 dBm at ss_cold, and the model follows within 0.007 dB. Over ten mismatch samples at tt the transistors' low-gain input P1dB reads -18.64 to -19.87 dBm (`make p1db-samples`, doc/p1db_samples.json, outside the sign-off). The stretch S11 of -10 dB is missed by 0.01 dB in high gain at tt. Across 57 to 64 GHz high-gain S21 lies between 18.3 and 20.7 dB at tt, with its peak at 58.5 GHz. The coils are the ones that `make retune` wrote (doc/retune.rst).

![S-parameters at tt](doc/plots/sparam.png)

The plot is drawn by scripts/plot_sparam.py from the sparam run at tt of the sign-off run above (`make typical` redraws it from a run at tt alone).

## Behavioural model

model/vetal.va is a two-port with a mode input, compiled by OpenVAF (`make model`). Its input is 50 ohm with a noise current that refers the amplifier's noise figure to a 50 ohm source at 290 K. A transconductance with Rapp saturation, x / (1 + (x / vsat)^(2p))^(1 / 2p), drives a parallel tank at the centre frequency with its 3 dB bandwidth, and the output is a Norton source behind 50 ohm. Each mode has its own gain, centre, bandwidth, noise figure, vsat and p.

The model testbench (benches/model.py, with vetal/model.py) runs the transistors at the corner: `.sp` and `.noise` in both modes and the stepped drive sweep in both modes. It fits the tank's gain, centre and bandwidth to S21 in dB over 57 to 64 GHz by least squares, takes the noise figure at 60 GHz, and fits vsat and p so that the Rapp curve has the transistors' input P1dB, read against the same reference step, and follows their other steps. It then runs the same three analyses on the compiled model and prints each figure with a name that says whether it comes from the model or the transistors. In the run above the fit still set the centre gain to meet the transistors at 60 GHz, so the gain rows read 0.000 dB and the S21 error over 57 to 64 GHz reached 0.90 dB in high gain. With the least-squares fit, `signoff sim signoff/vetal.toml model` at each corner on the extracted core of the same cells reads a largest error over the band of 0.016 to 0.048 dB in high gain and 0.008 to 0.016 dB in low gain, and at most 0.0016 dB at 60 GHz. The same runs print the transistors' low-gain input P1dB over the high-gain one (transistor_p1db_margin_db): 2.48 dB at tt, 1.21 dB at ss_hot, 6.22 dB at ff_cold and 0.38 dB at ss_cold. Long records on the model (compression curves at every corner, two-tone intercept, S-parameters and noise figure against the transistors) are written by `make records` to doc/records.rst.

## Bias

Currents are from the settled function testbench at tt in the same run, with self-heating on. The stage currents are read through the load coils, and each mirror output as its finger count times the current of one 30 um finger at that output's voltages. Each stage has its own reference diode, fed by its own PMOS mirror output. A 1.55 kohm resistor across the stage-1 reference takes about Vbe / R from its mirror current, so that Q1's current rises faster than the PTAT bench reference: 0.98 mA at ff_cold, 3.1 mA at tt and 5.1 mA at ss_hot.

| device | emitters or fingers | current (mA) | per emitter (mA) |
|---|---|---|---|
| Q1 | 8 | 3.11 | 0.39 |
| Q2 | 2 | 2.97 | 1.48 |
| Q3 | 3 | 4.32 | 1.44 |
| mirror output to the stage-1 reference | 38 | 0.94 | |
| mirror output to the stage-2 reference | 58 | 1.41 | |
| mirror output to the stage-3 reference | 56 | 1.36 | |
| bench reference, into the 4-finger diode | 4 | 0.10 | |

## Ports

| port | direction | description |
|---|---|---|
| rfin | input | 50 ohm RF input, DC-blocked inside the core |
| rfout | output | 50 ohm RF output, DC path to vss through Lout |
| vdd | supply | 1.14 to 1.26 V |
| vss | ground | |
| iref | bias | reference current sunk by the bench, 100 uA at 27 C and proportional to absolute temperature; the pin sits one PMOS gate voltage below vdd |
| mode | input | static; 0 selects high gain, vdd selects low gain |

The core adds the coil pins xin, b1, e1, c1, c2 and c3, and has a ground pin for each RF return. vetal_lna joins each of them to vss through its own lumped return (cells/vetal_return.spice), an inductance in series with its resistance, which `make returns` estimates from the drawing and a via stack down to a Metal1 ground plane of the chip (design notes, Ground returns as pins).

| core pin | return of | L (pH) | R (ohm) |
|---|---|---|---|
| vss | bias, stage-1 reference, gate capacitors of the shunts, substrate | 1.44 | 0.153 |
| vss_stage2 | Q2, its reference pair and their decoupling | 9.19 | 1.428 |
| vss_stage3 | Q3, its reference pair and their decoupling | 10.16 | 1.535 |
| vss_shunt1 | Rsh of the c1 shunt | 8.42 | 2.192 |
| vss_shunt3 | Rsh of the c3 shunt | 8.57 | 2.193 |
| vss_output | output damping resistor | 9.67 | 3.633 |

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
| `make retune` | measures the transistors' input P1dB in both modes at the search's start point with the model testbench, searches the six coils on the extracted core against the rows and design targets at the four corners and the nine crossings from that start point, checks the result through `signoff sim` there, and writes the values with doc/retune.json and doc/retune.rst (`RETUNE_EVALUATIONS=N` caps the search, `RETUNE_PROCESSES=N` sets the ngspice runs at a time, two or more, and `RETUNE_CROSSINGS` narrows the crossings searched to a list with commas between them) |
| `make p1db-samples` | runs the model testbench's low-gain transistor sweep on the extracted core at tt and at ten mismatch samples with signoff's fixed seeds, two ngspice processes at once, through build/p1db-samples/p1db_samples.toml (signoff/vetal.toml and the p1db_lg bench), and writes doc/p1db_samples.json (`P1DB_SAMPLES=N`, `P1DB_JOBS=N`). Under mismatch the mirror fingers are not joined, so a sample takes about 8 processor-minutes and ten take about 40 minutes. A sample without a figure is recorded as a failure |
| `make model` | compiles model/vetal.va with OpenVAF into build/model/vetal.osdi |
| `make records` | writes doc/records.rst, the long records on the model, outside CI |
| `make datasheet` | writes doc/datasheet.rst and its plots (doc/plots/datasheet_*.png) from build/signoff/vetal, build/signoff/vetal_core and build/signoff/vetal_range, the folders of the last `signoff run` on each configuration (`RUN=`, `CORE_RUN=` and `RANGE_RUN=` point elsewhere); a missing or partial run stops it |
| `make gds` | draws the core with KLayout into build/gds/vetal_core.gds, with the bars of its ground returns beside it (vetal_core.ground.json) |
| `make returns` | estimates each vss pin's return from those bars and writes them into cells/vetal_lna.spice (scripts/ground.py) |
| `make layout-plot` | redraws doc/plots/layout.png from the GDS |
| `.ci/run` | everything that CI runs: installs, tests, the GDS and `signoff run` on each configuration |

## Sign-off

The sign-off of VETAL is `signoff run` on signoff/vetal.toml (the whole amplifier), on signoff/vetal_core.toml (the drawn core alone) and on signoff/vetal_range.toml (the whole amplifier at the crossings of the specification's ranges). The last line of each is the verdict, and only SIGNOFF PASS is signed off. The limits of the specification are in signoff/vetal.limits.toml and signoff/vetal_core.limits.toml, which are copied unchanged and included. Every row runs at the corners tt, ss_hot, ff_cold and ss_cold, and the gain, gain step and noise rows also over ten mismatch samples at tt, and the gain step, S11 in both modes and the noise figure over ten samples at ss_hot and ff_cold. The project adds rows for the kick response, the PMOS mirror margin, the transistors' low-gain input P1dB from the model testbench, the model's P1dB against the transistors', and the model's low-gain P1dB at the three corners where it is met. Two circuit faults are planted, each in the schematic and the layout script: Rsh moved between Cs and the switch drain, which the gain-step row must catch, and the c1 shunt's gate resistor tied to vss in place of the mode pin, which leaves the c1 shunt off in low gain and which the held model row must catch (its P1dB has not yet been measured on the model testbench). signoff/vetal_core.toml plants a second fault in the layout script (the switch branch's ground via left out), which LVS must catch.

VETAL has no logic, because the mode pin is a static level. There is therefore no logic testbench, flow or logic fault.

The project also holds the high-gain gain to at least 14 dB over ten mismatch samples at ss_hot and at ss_cold, and the noise figure to at most 6 dB over thirty samples at ss_hot, where each has least margin. signoff runs each sample once for all the rows that ask for it at a corner, so these rows add ten sparam runs at ss_cold and twenty noise runs at ss_hot. On the extracted core of eb62595 (`signoff sim` of the sparam and noise testbenches at those corners) sample 7 reads 13.58 dB of gain at ss_cold and 13.89 dB at ss_hot, and five of the thirty noise samples read 6.03 to 6.37 dB, all listed in signoff/pending.

Two project rows hold the model's largest S21 error against the transistors over 57 to 64 GHz (band_error_hg_db and band_error_lg_db of the model testbench) to at most 1 dB in each mode, beside the specification's rows at 60 GHz. They read 0.048 dB in high gain and 0.016 dB in low gain at ff_cold, the worst of the four corners.

The noise testbench also prints each group's share of F - 1 at 60 GHz in high gain (share_q1_hg, share_q2_hg, share_q3_hg, share_coils_hg and share_rest_hg), from a second `.noise` run at 60 GHz that lists every device. A stage is every npn13G2 of vetal_core with its collector on c1, c2 or c3, and a device that cannot be placed stops the testbench. On the extracted core of eb62595 Q2 and Q3 carry 0.52 of F - 1 at ss_hot and ss_cold, 0.40 at tt and 0.30 at ff_cold (design notes, Noise split by device).

signoff/vetal_range.toml takes the nine crossings of the specification's ranges that scripts/crossings.py defines (slow and cold at 1.26 V, fast and hot or cold at 1.14 V, and passives against transistors) as its corners, each with its PTAT iref, and runs the sparam and noise testbenches there on the extracted core. It holds the specification's limits on high-gain gain, noise figure, in-band S11 in both modes, step and mu at every crossing, with the kick and below-band rows of signoff/vetal.toml, and CI runs it with the other configurations. Its run on the cells and layout of eb62595 misses the gain (13.95 dB at ss_rcbcs_cold), the noise figure (6.22 dB at ss_rcbcs_hot), in-band S11 (-7.33 dB in high gain and -7.73 dB in low gain at ff_rcwcs_hot, -7.34 and -7.93 dB at ff_rcwcs) and the largest |S11| below the band (0.993 at ff_cold_1v14), all listed in signoff/pending. The least mu there is 1.48 (ff_rcwcs_cold, low gain) and the step reads 7.21 to 8.74 dB.

The low-gain input P1dB at the crossings needs the drive sweep, which is too long for CI, so `make crossings` runs every testbench there outside CI, through configurations under build/crossings/ that include signoff/vetal.toml and add one corner each. doc/crossings.rst holds its run on the extracted core with the cells of commit b0391d9, where the low-gain input P1dB misses -20 dBm at five crossings, from -20.03 dBm at ff_rcwcs_cold to -21.16 dBm at ff_rcwcs_hot (listed in signoff/pending).

Magic extracts no inductance, so the ground returns inside the core are carried by the lumped returns of vetal_lna (Ports), and every run on the amplifier has them.

## Layout

scripts/layout_core.py draws vetal_core from the kit's PCells with KLayout (`make gds`, into build/gds/vetal_core.gds), by hand placement and straight wires. The RF line runs from rfin at the left edge to rfout at the right, close to the top edge, where the coil pins and the ground pins of the RF returns are on TopMetal2. Each stage transistor is a column of instances with their bars and emitter plates joined, and its collector leaves through one stack of 6 um to TopMetal2. Each low-gain shunt's capacitor sits on the RF line (Cs1 between Q1's collector and C12, Cs3 between Q3 and Cout), with the switch, Rsh and the shunt's ground pin above the capacitor, so that the drain drops straight onto its bottom plate and no metal of the shunt runs under the c1 or c3 strap.

Below the RF line lie the drain bleeds, the gate resistors in the gaps after Cs1 and Cs3 and the two gate capacitors over the ground bus, then the bus, the reference pairs under their stages in the same orientation, the rail, the decoupling row and the PMOS mirror. The mirror is one row of 137 fingers of 60 um in three groups, with an upright ntap between the groups and at each end and one along each long side, the largest output outermost and the diode in the middle, and the single finger of the sink's diode at the right end. Q2's and Q3's reference pairs reach their stage's ground pin through Metal3 spines across the bus, and the main vss pin runs along the left edge, with four more pieces on substrate ties along the top edge.

`signoff run signoff/vetal_core.toml --only drc,lvs,pex,faults` on commit df9241f, with the final sizes of the low-gain parts, passed DRC, LVS, extraction and the planted layout fault. The core is 28,789 um2 (158 by 182.2 um), with 1,549 fF of wiring capacitance from the extraction with capacitance only. The full run of that configuration, which adds the gain row, was not made here, and the coils have not yet been retuned on these sizes. The extracted netlist is what every row of both configurations simulates, and the table gives the wiring capacitance of the tuned nodes and the shunt drains (`signoff extract signoff/vetal_core.toml vetal_core`) against the core before those sizes (commit 041410d).

| node | commit df9241f (fF) | commit 041410d (fF) |
|---|---|---|
| c1 | 14.64 | 14.56 |
| c2 | 8.71 | 8.22 |
| c3 | 10.34 | 12.49 |
| b1 | 12.58 | 12.58 |
| b2 | 8.20 | 8.24 |
| b3 | 9.46 | 9.14 |
| rfout | 10.25 | 9.85 |
| drain of the c1 shunt | 5.69 | 5.46 |
| drain of the c3 shunt | 5.79 | 9.03 |

![Layout of vetal_core](doc/plots/layout.png)

The picture is drawn by scripts/plot_layout.py (`make layout-plot`).

## Open items

Every limit not yet met and every part not yet built is listed in signoff/pending with its reason, and CI prints that list. The design failures met so far are in doc/design_notes.rst and the review of the plan is in doc/design_review.rst.
