matched 6 dB pi pad, s-parameters
v1 in 0 dc 0 ac 1 portnum 1 z0 50
v2 out 0 dc 0 ac 1 portnum 2 z0 50
r1 in 0 150
r2 in out 37.5
r3 out 0 150
.control
set num_threads=1
sp lin 120 1e9 120e9
let Rbase = 50
wrs2p pad.s2p
.endc
.end
