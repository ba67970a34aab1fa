vetal function from power-up, high gain, then low gain and back
.include cells/vetal_lna.spice

.param tsettle=200n
.param vtone={sqrt(8*50*1e-7)}
* mode edges after the tone, each followed by 80 ns in the new mode
.param tlow=202n
.param thigh=282n

xlna rfin rfout vdd 0 iref mode vetal_lna
vdd vdd 0 pwl(0 0 1n {vdd})
iref iref 0 pwl(0 0 1n {iref})
vmode modein 0 pwl(0 0 {tlow} 0 {tlow+100p} {vdd} {thigh} {vdd} {thigh+100p} 0)
rmode modein mode 1k

* -40 dBm available from 50 ohm for 1 ns, sixty whole periods, in high gain only
brf src 0 v=(time >= tsettle && time < tsettle+1n) ? vtone*sin(2*pi*60e9*(time-tsettle)) : 0
rsource src rfin 50
rload rfout 0 50

* one mirror finger per output, at that output's gate, source and drain voltages: extraction
* renames the mirror's own fingers, so these stand in for them
esrc rsrc 0 vdd 0 1
edrain1 rdrain1 0 xlna.xcore.ref1 0 1
edrain2 rdrain2 0 xlna.xcore.ref2 0 1
edrain3 rdrain3 0 xlna.xcore.ref3 0 1
xreplica1 rdrain1 iref rsrc rsrc sg13_lv_pmos w=60u l=0.25u ng=1 ad=5.7p as=5.7p pd=60.19u ps=60.19u
xreplica2 rdrain2 iref rsrc rsrc sg13_lv_pmos w=60u l=0.25u ng=1 ad=5.7p as=5.7p pd=60.19u ps=60.19u
xreplica3 rdrain3 iref rsrc rsrc sg13_lv_pmos w=60u l=0.25u ng=1 ad=5.7p as=5.7p pd=60.19u ps=60.19u

* steps of up to 10 ps while the bias settles; the tight truncation-error tolerance holds the
* tone within 0.02 dB of a run at 0.05 ps steps, where a fixed 0.2 ps step read 0.05 dB high
.options method=gear reltol=1e-4 trtol=0.05
.control
set num_threads=1
save v(rfout) i(vdd) v(vdd) v(xlna.xcore.ref1) v(xlna.xcore.ref2) v(xlna.xcore.ref3)
save i(l.xlna.xlc1.lcoil) i(l.xlna.xlc2.lcoil) i(l.xlna.xlc3.lcoil)
save i(edrain1) i(edrain2) i(edrain3)
save @n.xreplica1.nsg13_lv_pmos[vdss] @n.xreplica2.nsg13_lv_pmos[vdss] @n.xreplica3.nsg13_lv_pmos[vdss]
tran 0.2p 362n 0 10p
wrdata function_bias.txt i(l.xlna.xlc1.lcoil) i(l.xlna.xlc2.lcoil) i(l.xlna.xlc3.lcoil) v(vdd) v(xlna.xcore.ref1) v(xlna.xcore.ref2) v(xlna.xcore.ref3) @n.xreplica1.nsg13_lv_pmos[vdss] @n.xreplica2.nsg13_lv_pmos[vdss] @n.xreplica3.nsg13_lv_pmos[vdss]

* tone over the last 0.5 ns, 30 periods
meas tran vout_rms rms v(rfout) from=200.5n to=201n
let gain_hg_db = 10*log10(vout_rms^2/50/1e-7)
echo gain_hg_db = $&gain_hg_db

* quiescent supply over the last 0.5 ns before the tone: under the tone each stage rectifies
* (Q3 drew 5.35 mA against 3.23 mA at ff_cold, 24 dB of gain), which is not the settled power
meas tran idd_end avg i(vdd) from=199.5n to=200n
meas tran idd_early avg i(vdd) from=194.5n to=195n
meas tran vdd_end avg v(vdd) from=199.5n to=200n
let power_mw = -1e3*idd_end*vdd_end
let drift_pct = 100*abs(idd_end-idd_early)/abs(idd_end)
echo supply_drift_pct = $&drift_pct
if drift_pct < 0.5
  echo power_hg_mw = $&power_mw
else
  echo power voided: supply current still moving
end

let vsd1 = vdd_end - v(xlna.xcore.ref1)[length(time)-1]
let vsd2 = vdd_end - v(xlna.xcore.ref2)[length(time)-1]
let vsd3 = vdd_end - v(xlna.xcore.ref3)[length(time)-1]
* saved vdss vectors over the run; high gain again at its end
let satv1 = @n.xreplica1.nsg13_lv_pmos[vdss]
let satv2 = @n.xreplica2.nsg13_lv_pmos[vdss]
let satv3 = @n.xreplica3.nsg13_lv_pmos[vdss]
let sat1 = satv1[length(time)-1]
let sat2 = satv2[length(time)-1]
let sat3 = satv3[length(time)-1]
let headroom = min(min(vsd1-sat1, vsd2-sat2), vsd3-sat3)
echo pmos_headroom_v = $&headroom

* bias table, averaged over the tone: stage currents through their load coils, mirror
* outputs as finger count times the replica's current
meas tran q1_a avg i(l.xlna.xlc1.lcoil) from=200.5n to=201n
meas tran q2_a avg i(l.xlna.xlc2.lcoil) from=200.5n to=201n
meas tran q3_a avg i(l.xlna.xlc3.lcoil) from=200.5n to=201n
meas tran mirror1_a avg i(edrain1) from=200.5n to=201n
meas tran mirror2_a avg i(edrain2) from=200.5n to=201n
meas tran mirror3_a avg i(edrain3) from=200.5n to=201n
let q1_ma = -1e3*q1_a
let q2_ma = -1e3*q2_a
let q3_ma = -1e3*q3_a
let mirror1_ma = 20e3*mirror1_a
let mirror2_ma = 58e3*mirror2_a
let mirror3_ma = 56e3*mirror3_a
echo q1_ma = $&q1_ma
echo q2_ma = $&q2_ma
echo q3_ma = $&q3_ma
echo mirror1_ma = $&mirror1_ma
echo mirror2_ma = $&mirror2_ma
echo mirror3_ma = $&mirror3_ma
.endc
.end
