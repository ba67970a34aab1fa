matched 6 dB pi pad, noise
vin src 0 dc 0 ac 1
rs src in 50 noisy=0
r1 in 0 150
r2 in out 37.5
r3 out 0 150
rl out 0 50 noisy=0
.temp 16.85
.control
set num_threads=1
noise v(out) vin lin 21 50e9 70e9
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
