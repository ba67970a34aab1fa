* tuned-load stage: grounded-emitter npn13G2 with its base feed
.subckt vetal_stage c b ref vss nx=2 rbl=2.62u
* 1.5 to 1.6 mA per emitter, about 60% of the peak-fT density, as in the stage's own reference
xq c b vss vss npn13G2 Nx={nx}
* nx times this resistance equals the reference's base lead, so the base drops match
xrb ref b vss rppd w=0.5u l={rbl}
.ends vetal_stage
