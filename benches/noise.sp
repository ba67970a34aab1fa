vetal noise figure, high gain
.include cells/vetal_lna.spice

xlna rfin rfout vdd 0 iref mode vetal_lna
vdd vdd 0 dc {vdd}
iref iref 0 dc {iref}
rmode mode 0 1k

* source and load are noiseless, so the source term is 290 K at every corner
vin src 0 dc 0 ac 1
rsource src rfin 50 noisy=0
rload rfout 0 50 noisy=0

.options sparse
.control
set num_threads=1
noise v(rfout) vin lin 21 50e9 70e9
setplot noise1
wrdata noise.txt inoise_spectrum

* every device's contribution at 60 GHz alone, since the summary of the whole sweep would
* write some 3000 vectors at each of its points
noise v(rfout) vin lin 1 60e9 60e9 1
set filetype=ascii
write noise_split.raw
.endc
.end
