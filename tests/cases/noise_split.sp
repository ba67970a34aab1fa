vetal noise split on resistor stand-ins
* each stand-in is a resistor from the input node to ground, so its share of F - 1 is its
* conductance over the sum of all of them, and F - 1 is that sum times 50 ohm
.subckt npn13g2 c b e bn r=1k
rstand c e {r}
.ends npn13g2

.subckt vetal_coil a b r=1k
rcoil a b {r}
.ends vetal_coil

.subckt vetal_core rfin rfout c1 c2 c3 vss
xq1a c1 vss vss vss npn13g2 r=2k
xq1b c1 vss vss vss npn13g2 r=2k
xq2 c2 vss vss vss npn13g2 r=4k
xq3 c3 vss vss vss npn13g2 r=2.5k
xreference rfin vss vss vss npn13g2 r=10k
rbias rfout vss 40k
.ends vetal_core

.subckt vetal_lna rfin rfout vss
xcore rfin rfout rfin rfin rfin vss vetal_core
xlb rfin vss vetal_coil r=10k
xlc1 rfin vss vetal_coil r=20k
.ends vetal_lna

xlna in in 0 vetal_lna
vin src 0 dc 0 ac 1
rsource src in 50 noisy=0
.temp 16.85
.control
set num_threads=1
noise v(in) vin lin 21 50e9 70e9
setplot noise1
wrdata noise.txt inoise_spectrum
noise v(in) vin lin 1 60e9 60e9 1
set filetype=ascii
write noise_split.raw
.endc
.end
