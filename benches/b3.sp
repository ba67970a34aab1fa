vetal admittance at the base of Q3, both modes
.include cells/vetal_lna.spice

.param gmode=0
xlna rfin rfout vdd 0 iref mode vetal_lna
vdd vdd 0 dc {vdd}
iref iref 0 dc {iref}
emode modein 0 vdd 0 {gmode}
rmode modein mode 1k

* both ports terminated, 1 A of test current into b3
rsource rfin 0 50
rload rfout 0 50
itest 0 xlna.xcore.b3 dc 0 ac 1

.control
set num_threads=1
ac lin 31 40e9 70e9
wrdata b3_hg.txt v(xlna.xcore.b3)
alterparam gmode=1
reset
ac lin 31 40e9 70e9
wrdata b3_lg.txt v(xlna.xcore.b3)
.endc
.end
