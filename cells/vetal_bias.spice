* current-mirror bias from the bench reference into two npn reference diodes
.subckt vetal_bias iref ref1 ref23 vdd vss
* pmos diode: 100 uA from the bench; 0.25 um keeps the gate node fast enough to settle in 30 ns
xmp0 iref iref vdd vdd sg13_lv_pmos w=40u l=0.25u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u
* 4 x iref, 0.4 mA, into the stage-1 reference, one emitter at Q1's density
xmp1 ref1 iref vdd vdd sg13_lv_pmos w=160u l=0.25u ng=32 ad=30.4p as=31.9p pd=172.2u ps=182.8u
* 25 x iref into the shared reference, one emitter at peak-fT density; 1 mm wide for saturation at low supply
xmp2 ref23 iref vdd vdd sg13_lv_pmos w=1000u l=0.25u ng=200 ad=190p as=191.5p pd=1076u ps=1087u

* stage-1 reference: base lead 8 x 3 kohm, emitter 15 ohm, 8 x the series resistance of Le
xq1 ref1 b1 e1 vss npn13G2 Nx=1
xrb1 ref1 b1 vss rppd w=0.5u l=45.88u
xre1 e1 vss vss rppd w=20u l=0.88u
* 2 pF decoupling
xc1 ref1 vss cap_cmim w=36.46u l=36.46u

* shared reference: base lead 3 kohm, equal to 2 x 1.5 kohm at Q2 and at Q3
xq23 ref23 b23 vss vss npn13G2 Nx=1
xrb23 ref23 b23 vss rppd w=0.5u l=5.5u
xc23 ref23 vss cap_cmim w=36.46u l=36.46u
.ends vetal_bias
