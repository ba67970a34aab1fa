* current-mirror bias from the bench reference into three npn reference diodes
.subckt vetal_bias iref mode ref1 ref2 ref3 vdd vss
* pmos mirror: 30 um by 0.25 um unit fingers throughout, in units of two; the width holds
* each output 50 mV over its saturation voltage at 1.14 V and 105 C, and the wide finger
* keeps the extracted mirror at 158 devices
xmp0 d0 iref vdd vdd sg13_lv_pmos w=120u l=0.25u ng=4 ad=11.4p as=17.1p pd=241.5u ps=247.2u
* 2.1 kohm in the diode's drain lowers its drain voltage toward the outputs', for the ratio
xrd d0 iref vss rppd w=0.5u l=3.8u
* 38/4 x iref, 0.95 mA at 27 C, into the stage-1 reference and its slope resistor
xmp1 ref1 iref vdd vdd sg13_lv_pmos w=1140u l=0.25u ng=38 ad=108.3p as=114p pd=2294u ps=2300u
* 58/4 x iref, 1.45 mA, one emitter at Q2's density
xmp2 ref2 iref vdd vdd sg13_lv_pmos w=1740u l=0.25u ng=58 ad=165.3p as=171p pd=3502u ps=3508u
* 56/4 x iref, 1.4 mA, one emitter at Q3's density
xmp3 ref3 iref vdd vdd sg13_lv_pmos w=1680u l=0.25u ng=56 ad=159.6p as=165p pd=3381u ps=3387u
* 2/4 x iref, 50 uA at 27 C, into the diode of the low-gain sink
xmp4 sinkgate iref vdd vdd sg13_lv_pmos w=60u l=0.25u ng=2 ad=5.7p as=11.4p pd=120.8u ps=126.5u

* low-gain sink: 8 x the diode current, 0.45 mA at 27 C, takes about 0.3 of Q2's current while mode
* is high and follows iref at every corner; a deeper cut moves the low-gain input match past -8 dB
* at ff_cold through Q2's input capacitance on c1
* 8 um by 1 um fingers: about 0.2 V over threshold, so the output stays saturated with the switch
* in series (0.38 V at its drain at ss_hot), and a length that holds the threshold spread down
xmn0 sinkgate sinkgate vss vss sg13_lv_nmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmn1 sink sinkgate vss vss sg13_lv_nmos w=64u l=1u ng=8 ad=6.08p as=10p pd=35.04u ps=59.64u
* switch gated by mode: 10 um passes 0.53 mA at ss_hot with ref2 at 0.87 V; off in high gain
xmn2 ref2 mode sink vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u

* stage-1 reference: base lead 8 x 3 kohm, emitter 15 ohm, 8 x the series resistance of Le
xq1 ref1 b1 e1 vss npn13G2 Nx=1
xrb1 ref1 b1 vss rppd w=0.5u l=45.88u
xre1 e1 vss vss rppd w=20u l=0.88u
* 1.55 kohm takes Vbe / R from the mirror current, so stage 1 rises faster than ptat:
* 0.45 mA of 0.95 mA reaches the diode at 27 C, 0.17 mA at -40 C and fast process
xrs1 ref1 vss vss rppd w=0.5u l=2.716u
* 2 pF decoupling
xc1 ref1 vss cap_cmim w=36.46u l=36.46u

* stage-2 reference: base lead 2 x 1.5 kohm
xq2 ref2 b2 vss vss npn13G2 Nx=1
xrb2 ref2 b2 vss rppd w=0.5u l=5.509u
xc2 ref2 vss cap_cmim w=36.46u l=36.46u

* stage-3 reference: base lead 3 x 1.05 kohm
xq3 ref3 b3 vss vss npn13G2 Nx=1
xrb3 ref3 b3 vss rppd w=0.5u l=5.788u
xc3 ref3 vss cap_cmim w=36.46u l=36.46u
.ends vetal_bias
