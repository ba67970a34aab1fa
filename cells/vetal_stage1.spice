* first stage: inductively degenerated npn13G2 with its base feed
.subckt vetal_stage1 c b e ref vss
* 8 emitters at 0.45 mA each at 27 C, on the flat NFmin part of the fT sweep; with Le they set the input real part
xq c b e vss npn13G2 Nx=8
* 3 kohm keeps the feed noise and loading off b1
xrb ref b vss rppd w=0.5u l=5.5u
.ends vetal_stage1
