* current-mirror bias from the bench reference into the stage reference diodes
.subckt vetal_bias iref mode ref1 ref2 ref3 vdd vss vss_stage2 vss_stage3 nref1=20
* pmos mirror: 60 um by 0.25 um fingers throughout; the width holds each output 50 mV over its
* saturation voltage at 1.14 V and 105 C, and the wide finger keeps the extracted mirror near
* 140 devices
xmp0 d0 iref vdd vdd sg13_lv_pmos w=120u l=0.25u ng=2 ad=11.4p as=22.8p pd=240.8u ps=246.5u
* 2.1 kohm in the diode's drain lowers its drain voltage toward the outputs', for the ratio
xrd d0 iref vss rppd w=0.5u l=3.8u
* nref1/2 x iref, 1.0 mA at 27 C for 20 fingers, into the two stage-1 reference diodes
xmp1 ref1 iref vdd vdd sg13_lv_pmos w={nref1*60u} l=0.25u ng={nref1} ad={nref1*5.7p}
+ as={(nref1+2)*5.7p} pd={nref1*120.38u} ps={nref1*120.38u+5.7u}
* 58/2 x iref, 2.9 mA, two diodes at Q2's density
xmp2 ref2 iref vdd vdd sg13_lv_pmos w=3480u l=0.25u ng=58 ad=330.6p as=342p pd=6982u ps=6988u
* 56/2 x iref, 2.8 mA, two diodes at Q3's density
xmp3 ref3 iref vdd vdd sg13_lv_pmos w=3360u l=0.25u ng=56 ad=319.2p as=330.6p pd=6741u ps=6747u
* 1/2 x iref, 50 uA at 27 C, into the diode of the low-gain sink; the single finger closes the row
xmp4 sinkgate iref vdd vdd sg13_lv_pmos w=60u l=0.25u ng=1 ad=11.4p as=11.4p pd=120.8u ps=120.8u

* low-gain sink: 27 x the diode current, 1.35 mA at 27 C, takes about half of ref2's mirror
* current while mode is high and follows iref at every corner; the deeper cut takes about 1.5 dB
* more off the drive at b3 in low gain without loading a tank, and the two fingers over the
* searched 25 hold the step at ss_hot over 6 dB with the retuned coils
* 8 um by 1 um fingers: about 0.2 V over threshold, so the output stays saturated with the switch
* in series, and a length that holds the threshold spread down
xmn0 sinkgate sinkgate vss vss sg13_lv_nmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xmn1 sink sinkgate vss vss sg13_lv_nmos w=216u l=1u ng=27 ad=42.3p as=42.3p pd=235.2u ps=235.2u
* switch gated by mode: 28 um for 1.5 mA at ss_hot; off in high gain
xmn2 ref2 mode sink vss sg13_lv_nmos w=28u l=0.13u ng=4 ad=5.32p as=7.42p pd=29.52u ps=44.12u

* stage-1 reference: two diodes against Q1's four instances of two emitters, base lead
* 4 x 3 kohm, emitter 9 ohm, 4 x the series resistance of Le (83.9 pH, 2.26 ohm)
xq1a ref1 b1 e1 vss npn13G2 Nx=1
xq1b ref1 b1 e1 vss npn13G2 Nx=1
xrb1 ref1 b1 vss rppd w=0.5u l=22.83u
xre1 e1 vss vss rppd w=30u l=0.77u
* 2 pF decoupling
xc1 ref1 vss cap_cmim w=30u l=44.31u

* stage-2 reference: two diodes, base lead 1.5 kohm, returned with Q2
xq2a ref2 b2 vss_stage2 vss npn13G2 Nx=1
xq2b ref2 b2 vss_stage2 vss npn13G2 Nx=1
xrb2 ref2 b2 vss rppd w=0.5u l=2.62u
xc2 ref2 vss_stage2 cap_cmim w=30u l=44.31u

* stage-3 reference: two diodes, base lead 1.5 x 1.05 kohm, returned with Q3
xq3a ref3 b3 vss_stage3 vss npn13G2 Nx=1
xq3b ref3 b3 vss_stage3 vss npn13G2 Nx=1
xrb3 ref3 b3 vss rppd w=0.5u l=2.763u
xc3 ref3 vss_stage3 cap_cmim w=30u l=44.31u
.ends vetal_bias
