.subckt vetal_stage c b vss
xq c b vss vss npn13G2 Nx=1
.ends vetal_stage
