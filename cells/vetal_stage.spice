* tuned-load stage: grounded-emitter npn13G2 with its base feed
.subckt vetal_stage c b ref vss nx=2 rbl=2.62u
* 2.4 mA per emitter, the peak-fT density of the sweep, as in the shared reference
xq c b vss vss npn13G2 Nx={nx}
* nx times this resistance equals the reference's 3 kohm base lead, so the base drops match
xrb ref b vss rppd w=0.5u l={rbl}
.ends vetal_stage
