vetal function from power-up, high gain
.include cells/vetal_lna.spice

.param tsettle=30n
.param vtone={sqrt(8*50*1e-7)}

xlna rfin rfout vdd 0 iref mode vetal_lna
vdd vdd 0 pwl(0 0 1n {vdd})
iref iref 0 pwl(0 0 1n {iref})
rmode mode 0 1k

* -40 dBm available from 50 ohm for the last 1 ns
vrf src 0 dc 0 sin(0 {vtone} 60e9 {tsettle})
rsource src rfin 50
rload rfout 0 50

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(rfout) i(vdd) v(vdd) v(xlna.xcore.ref1) v(xlna.xcore.ref23)
save @q.xlna.xcore.xstage1.xq.qnpn13g2[ic] @q.xlna.xcore.xstage2.xq.qnpn13g2[ic] @q.xlna.xcore.xstage3.xq.qnpn13g2[ic]
save @q.xlna.xcore.xbias.xq1.qnpn13g2[ic] @q.xlna.xcore.xbias.xq23.qnpn13g2[ic]
tran 0.2p 31n 0 0.2p

* tone over the last 0.5 ns, 30 periods
meas tran vout_rms rms v(rfout) from=30.5n to=31n
let gain_hg_db = 10*log10(vout_rms^2/50/1e-7)
echo gain_hg_db = $&gain_hg_db

meas tran idd_end avg i(vdd) from=30.5n to=31n
meas tran idd_early avg i(vdd) from=25.5n to=26n
meas tran vdd_end avg v(vdd) from=30.5n to=31n
let power_mw = -1e3*idd_end*vdd_end
let drift_pct = 100*abs(idd_end-idd_early)/abs(idd_end)
echo supply_drift_pct = $&drift_pct
if drift_pct < 0.5
  echo power_hg_mw = $&power_mw
else
  echo power voided: supply current still moving
end

let vsd1 = vdd_end - v(xlna.xcore.ref1)[length(time)-1]
let vsd23 = vdd_end - v(xlna.xcore.ref23)[length(time)-1]
let sat1 = @n.xlna.xcore.xbias.xmp1.nsg13_lv_pmos[vdss]
let sat23 = @n.xlna.xcore.xbias.xmp2.nsg13_lv_pmos[vdss]
let headroom = min(vsd1-sat1, vsd23-sat23)
echo pmos_headroom_v = $&headroom

* bias table, averaged over the tone
meas tran q1_a avg @q.xlna.xcore.xstage1.xq.qnpn13g2[ic] from=30.5n to=31n
meas tran q2_a avg @q.xlna.xcore.xstage2.xq.qnpn13g2[ic] from=30.5n to=31n
meas tran q3_a avg @q.xlna.xcore.xstage3.xq.qnpn13g2[ic] from=30.5n to=31n
meas tran ref1_a avg @q.xlna.xcore.xbias.xq1.qnpn13g2[ic] from=30.5n to=31n
meas tran ref23_a avg @q.xlna.xcore.xbias.xq23.qnpn13g2[ic] from=30.5n to=31n
let q1_ma = 1e3*q1_a
let q2_ma = 1e3*q2_a
let q3_ma = 1e3*q3_a
let ref1_ma = 1e3*ref1_a
let ref23_ma = 1e3*ref23_a
echo q1_ma = $&q1_ma
echo q2_ma = $&q2_ma
echo q3_ma = $&q3_ma
echo ref1_ma = $&ref1_ma
echo ref23_ma = $&ref23_ma
.endc
.end
