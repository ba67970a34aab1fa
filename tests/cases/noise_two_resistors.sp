two resistors, noise split
* r1 in series and r2 to ground each reach the output through a divider of one half, so
* their shares are 25 / 100 and 75 / 100, and F - 1 is 100 / 50
vin src 0 dc 0 ac 1
rsource src in 50 noisy=0
r1 in out 25
r2 out 0 75
.temp 16.85
.control
set num_threads=1
noise v(out) vin lin 1 60e9 60e9 1
set filetype=ascii
write noise_split.raw
.endc
.end
