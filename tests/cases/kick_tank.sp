tuned tank kicked at 50 ps, lossy and with negative resistance
.param rshunt=2k
l1 tank 0 100p
c1 tank 0 70f
r1 tank 0 {rshunt}
ikick 0 tank dc 0 pulse(0 1m 50p 1p 1p 1p 1)
.control
set num_threads=1
set wr_singlescale
tran 0.2p 2n 0 0.2p
wrdata lossy.txt v(tank)
alterparam rshunt=-2k
reset
tran 0.2p 2n 0 0.2p
wrdata growing.txt v(tank)
.endc
.end
