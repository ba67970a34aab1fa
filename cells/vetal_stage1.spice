* first stage: inductively degenerated npn13G2 with its base feed
.subckt vetal_stage1 c b e ref vss
* 8 emitters at 0.45 mA each at 27 C, on the flat NFmin part of the fT sweep; with Le they set the input real part
xq c b e vss npn13G2 Nx=8
* 3 kohm keeps the feed noise and loading off b1
xrb ref b vss rppd w=0.5u l=5.5u
* 3.3 kohm and 50 ff from c1: damps the negative input resistance that cbc reflects from the
* inductive c1 tank below the band (|s11| 0.975 at fast and cold, 1.14 v, against 0.99998), and
* costs 0.1 db of noise figure at ss_hot, half of a shunt to ground at b1 for the same damping
xrf b f vss rppd w=0.5u l=6u
xcf f c cap_cmim w=5.75u l=5.75u
.ends vetal_stage1
