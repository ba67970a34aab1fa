* tuned-load stages: grounded-emitter npn13G2 instances of one emitter with their base feed, each
* instance at 1.5 to 1.6 mA, about 60% of the peak-fT density, as in the stage's own reference

.subckt vetal_stage2 c b ref e vss
* two instances against a reference of two, ratio 1
xq1 c b e vss npn13G2 Nx=1
xq2 c b e vss npn13G2 Nx=1
* 1.5 kohm, equal to the reference's base lead, so the base drops match
xrb ref b vss rppd w=0.5u l=2.62u
.ends vetal_stage2

.subckt vetal_stage3 c b ref e vss
* three emitters: clip current for the low-gain compression, at a Cbc that keeps c3 above 100 ohm;
* three instances against a reference of two, ratio 1.5
xq1 c b e vss npn13G2 Nx=1
xq2 c b e vss npn13G2 Nx=1
xq3 c b e vss npn13G2 Nx=1
* 1.05 kohm; 1.5 times this is the reference's base lead, so the base drops match
xrb ref b vss rppd w=0.5u l=1.75u
.ends vetal_stage3
