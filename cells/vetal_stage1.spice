* first stage: inductively degenerated npn13G2 with its base feed
.subckt vetal_stage1 c b e ref vss
* 8 emitters at 0.5 mA each at 27 C, on the flat NFmin part of the fT sweep; with Le they set the
* input real part. Four instances of two: the kit draws one area for each instance, so the ratio
* to the two-instance reference spreads by about 9% where one instance of eight spread by 14%
xq1 c b e vss npn13G2 Nx=2
xq2 c b e vss npn13G2 Nx=2
xq3 c b e vss npn13G2 Nx=2
xq4 c b e vss npn13G2 Nx=2
* 3 kohm keeps the feed noise and loading off b1
xrb ref b vss rppd w=0.5u l=5.5u
.ends vetal_stage1
