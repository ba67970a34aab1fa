* amplifier core: three stages, bias, low-gain shunts and coupling capacitors, coils off-core
.include vetal_stage1.spice
.include vetal_stage.spice
.include vetal_bias.spice
.include vetal_switch.spice

.subckt vetal_core rfin rfout xin b1 e1 c1 c2 c3 vdd vss vss_stage2 vss_stage3 vss_shunt1
+ vss_shunt3 vss_output iref mode
xbias iref mode ref1 ref2 ref3 vdd vss vss_stage2 vss_stage3 vetal_bias nref1=20

* input dc block, 62 fF, part of the series resonance with Lb
xcin rfin xin cap_cmim w=6.451u l=6.451u
xstage1 c1 b1 e1 ref1 vss vetal_stage1

* low-gain shunt at c1, ahead of Q2: 120 fF, a 10 um switch and 250 ohm
xswitch1 c1 mode vss_shunt1 vss vetal_switch cs=8.89u wsw=10u lsh=3.58u

* interstage coupling: 153 fF passes c1 to b2; 70 fF is a tap on the c2 tank into Q3's input
xc12 c1 b2 cap_cmim w=10.11u l=10.11u
xstage2 c2 b2 ref2 vss_stage2 vss vetal_stage2
xc23 c2 b3 cap_cmim w=6.834u l=6.834u
xstage3 c3 b3 ref3 vss_stage3 vss vetal_stage3

* series arm of the output L-section, 23 fF
xcout c3 rfout cap_cmim w=3.888u l=3.888u
* low-gain shunt at c3, with the defaults of the cell
xswitch c3 mode vss_shunt3 vss vetal_switch

* 151 ohm output damping: holds S22 off the unit circle out of band, which keeps mu above 1.5
xrout rfout vss_output vss rppd w=2u l=0.8911u

.ends vetal_core
