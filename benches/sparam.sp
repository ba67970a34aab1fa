vetal s-parameters and kick response, both modes
.include cells/vetal_lna.spice

.param gmode=0
xlna rfin rfout vdd 0 iref mode vetal_lna
vdd vdd 0 dc {vdd}
iref iref 0 dc {iref}
emode modein 0 vdd 0 {gmode}
rmode modein mode 1k

v1 rfin 0 dc 0 ac 1 portnum 1 z0 50
v2 rfout 0 dc 0 ac 1 portnum 2 z0 50

* 2 fC into each base at 50 ps: an unstable loop between stages grows from it
ikick1 0 xlna.b1 dc 0 pulse(0 1m 50p 1p 1p 1p 1)
ikick2 0 xlna.xcore.b2 dc 0 pulse(0 1m 50p 1p 1p 1p 1)
ikick3 0 xlna.xcore.b3 dc 0 pulse(0 1m 50p 1p 1p 1p 1)

.control
set num_threads=1
set wr_singlescale

* stage currents through the load coils, from the DC operating point
op
set wr_vecnames
wrdata op_hg.txt i(l.xlna.xlc1.lcoil) i(l.xlna.xlc2.lcoil) i(l.xlna.xlc3.lcoil)
unset wr_vecnames

sp lin 239 1e9 120e9
let Rbase = 50
wrs2p hg.s2p
* below-band input on a 50 MHz grid
sp lin 501 25e9 50e9
let Rbase = 50
wrs2p below_hg.s2p
tran 0.2p 2n 0 0.2p
wrdata kick_hg.txt v(xlna.c1) v(xlna.c2) v(xlna.c3) v(rfout)

alterparam gmode=1
reset
sp lin 239 1e9 120e9
let Rbase = 50
wrs2p lg.s2p
sp lin 501 25e9 50e9
let Rbase = 50
wrs2p below_lg.s2p
tran 0.2p 2n 0 0.2p
wrdata kick_lg.txt v(xlna.c1) v(xlna.c2) v(xlna.c3) v(rfout)
.endc
.end
