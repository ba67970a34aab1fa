# VETAL

VETAL is a two-mode 60 GHz low-noise amplifier for the receive path of an industrial radar chip on IHP SG13G2. Three common-emitter stages of npn13G2 amplify the echo. The first stage has inductive emitter degeneration, with its base and emitter coils set for a simultaneous noise and power match to 50 ohm. The second and third stages have tuned loads, and an L-section matches the third stage to the 50 ohm output. A current mirror biases every base from a reference current supplied by the bench. A static mode pin turns on an sg13_lv_nmos switch that shunts the third stage's load through an rppd resistor, which lowers the gain by about 8 dB for strong reflections.

The circuit is built from transistors and kit devices, with lumped coils, and has been simulated on the schematic over the four sign-off corners, mismatch and the crossings of the supply, temperature and process ranges. A KLayout script draws the core, but the drawn core is not simulated yet, and the behavioural model is not built (see Open items).

## Block diagram

```
                  vetal_core (drawn) .........................................................
rfin -- Cin --o xin  Lb  o b1 -- Q1 --o c1  Lc1 to vdd
                             |    |
                           Rb1   o e1  Le to vss
                             |
          c1 -- C12 -- b2 -- Q2 --o c2  Lc2 to vdd
          c2 -- C23 -- b3 -- Q3 --o c3  Lc3 to vdd
                                   |
                                   +-- Cs -- Msw -- Rsh -- vss     (Msw gate: mode, MIM to vss)
                                   +-- Cout --o rfout  Lout to vss, Rout to vss
iref -- PMOS diode and mirror -- three reference diodes -- Rb1, Rb2, Rb3 -- b1, b2, b3
                                  (stage 1: less Vbe / R, faster than PTAT)
```

Pins marked `o` are core pins. The six coils (Lb, Le, Lc1, Lc2, Lc3, Lout) are lumped models outside the core, with Q = 12 at 60 GHz and a self-resonance at 160 GHz.

## Results at the typical corner

Corner tt is typical process, 1.20 V, 27 C and a 100 uA bench reference. Every figure below is from the schematic, made by `make typical`, which runs `signoff sim signoff/vetal.toml BENCH --corner tt` for the testbenches sparam, noise and function.

| figure | value | limit | testbench |
|---|---|---|---|
| gain S21 at 60 GHz, high gain | 22.8 dB | at least 14 dB | sparam |
| gain S21 at 60 GHz, low gain | 14.8 dB | | sparam |
| gain step | 7.9 dB | 6 to 10 dB | sparam |
| worst S11, 57 to 64 GHz, high gain | -12.3 dB | at most -8 dB | sparam |
| worst S11, 57 to 64 GHz, low gain | -11.7 dB | at most -8 dB | sparam |
| least mu, 1 to 120 GHz, high gain | 1.94 | above 1 | sparam |
| least mu, 1 to 120 GHz, low gain | 1.94 | above 1 | sparam |
| kick response after 1.5 ns, both modes | 0.11% of the first swing | under 1% | sparam |
| noise figure at 60 GHz, high gain | 3.89 dB | at most 6 dB | noise |
| 60 GHz tone gain from power-up, high gain | 22.7 dB | at least 14 dB | function |
| supply power, high gain | 18.7 mW | at most 25 mW | function |

![S-parameters at tt](doc/plots/sparam.png)

The plot is drawn by scripts/plot_sparam.py from the sparam run of `make typical`. High-gain S21 peaks at 54.5 GHz, 2.7 dB above its value at 60 GHz, and falls by 4.1 dB across 57 to 64 GHz. The rppd resistors carry their thermal noise in the noise run, and the base feeds of Q1 and Q2 are the largest resistor contributions at the output.

Over the four corners of `signoff run signoff/vetal.toml` (schematic), every transistor row but the low-gain input compression is met. The tightest of the others are the noise figure at ss_hot (5.80 dB against 6 dB), the gain step at ff_cold (9.69 dB against 10 dB) and the high-gain gain at ss_hot (16.3 dB against 14 dB). High-gain gain spans 16.3 dB at ss_hot to 29.4 dB at ff_cold. The drive testbench puts the low-gain input 1 dB compression point at -22.6 dBm at tt, -18.8 dBm at ss_hot, -27.5 dBm at ff_cold and -21.5 dBm at ss_cold, against at least -20 dBm, and Q3 cuts off first at every corner (doc/drive.rst and Open items).

## Bias

Currents are from the settled function testbench at tt, with self-heating on.

| device | emitters | current (mA) | per emitter (mA) |
|---|---|---|---|
| Q1 | 8 | 3.21 | 0.40 |
| Q2 | 2 | 4.80 | 2.40 |
| Q3 | 2 | 4.79 | 2.40 |
| stage-1 reference | 1 | 0.38 | 0.38 |
| shared reference | 1 | 2.25 | 2.25 |
| bench reference | | 0.10 | |

## Ports

| port | direction | description |
|---|---|---|
| rfin | input | 50 ohm RF input, DC-blocked inside the core |
| rfout | output | 50 ohm RF output, DC path to vss through Lout |
| vdd | supply | 1.14 to 1.26 V |
| vss | ground | |
| iref | bias | reference current sunk by the bench, 100 uA at 27 C and proportional to absolute temperature; the pin sits one PMOS gate voltage below vdd |
| mode | input | static; 0 selects high gain, vdd selects low gain |

The core adds the coil pins xin, b1, e1, c1, c2 and c3.

## Set-up and use

The project needs ngspice, KLayout, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 and the sign-off command `signoff`. Python packages are pinned in requirements.txt and installed into .venv by the Makefile.

| command | what it does |
|---|---|
| `make typical` | installs the Python packages, runs the testbenches at tt, prints the table of results and redraws doc/plots/sparam.png |
| `make test` | installs the Python packages and runs the measurement tests (pytest) |
| `make ft` | npn13G2 fT and minimum noise figure against current density at the four corners (doc/ft_table.rst) |
| `make crossings` | every testbench once at nine crossing corners outside the four sign-off corners, checked against the rows (doc/crossings.rst) |
| `make drive` | runs the drive testbench in both modes at the four corners and writes doc/drive.rst with its plot |
| `make drive-check` | compares the stepped drive sweep with one transient per power in low gain at tt and ff_cold (doc/drive_check.json, shown in doc/drive.rst) |
| `make gds` | draws the core with KLayout into build/gds/vetal_core.gds |
| `make layout-plot` | redraws doc/plots/layout.png from the GDS |
| `.ci/run` | everything that CI runs: installs, tests, the GDS and `signoff run` on each configuration |

## Sign-off

The sign-off of VETAL is `signoff run signoff/vetal.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. The limits of the specification are in signoff/vetal.limits.toml, which is copied unchanged and included by signoff/vetal.toml. Every row runs at the corners tt, ss_hot, ff_cold and ss_cold, and the gain row also over ten mismatch samples at tt.

The crossings of the specification's ranges (slow and cold at 1.26 V, fast and hot or cold at 1.14 V, and passives against transistors) are not sign-off corners. `make crossings` runs every testbench there outside CI, through configurations under build/crossings/ that include signoff/vetal.toml and add one corner each. On the first cut every applicable transistor row is met at the crossings except the low-gain S11, which reads -7.99 dB against -8 dB with ff transistors, wcs passives, -40 C and 1.26 V (doc/crossings.rst).

## Layout

scripts/layout_core.py draws vetal_core from the kit's PCells with KLayout (`make gds`, into build/gds/vetal_core.gds), by hand placement and straight wires. The RF path runs from rfin at the left edge to rfout at the right, with each stage's reference diode beside its transistor in the same orientation, the decoupling capacitors below, and the PMOS mirror at the bottom in four rows of equal 5 um fingers. The coil pins and the RF ports are on TopMetal2 at the core edge. The extraction of signoff matches the drawing to the schematic, but the drawn core is not yet simulated: signoff/vetal_core.toml and signoff/vetal.toml keep the schematic until it is (see Open items).

![Layout of vetal_core](doc/plots/layout.png)

The picture is drawn by scripts/plot_layout.py (`make layout-plot`).

## Open items

Every limit not yet met and every part not yet built is listed in signoff/pending with its reason, and CI prints that list. The design failures met so far are in doc/design_notes.rst and the review of the plan is in doc/design_review.rst.
