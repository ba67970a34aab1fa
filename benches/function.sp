vetal function from power-up, high gain
.include cells/vetal_lna.spice

.param tsettle=120n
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
save v(rfout) i(vdd) v(vdd) v(xlna.xcore.ref1) v(xlna.xcore.ref2) v(xlna.xcore.ref3)
save @q.xlna.xcore.xstage1.xq.qnpn13g2[ic] @q.xlna.xcore.xstage2.xq.qnpn13g2[ic] @q.xlna.xcore.xstage3.xq.qnpn13g2[ic]
save @q.xlna.xcore.xbias.xq1.qnpn13g2[ic] @q.xlna.xcore.xbias.xq2.qnpn13g2[ic] @q.xlna.xcore.xbias.xq3.qnpn13g2[ic]
tran 0.2p 121n 0 0.2p

* tone over the last 0.5 ns, 30 periods
meas tran vout_rms rms v(rfout) from=120.5n to=121n
let gain_hg_db = 10*log10(vout_rms^2/50/1e-7)
echo gain_hg_db = $&gain_hg_db

meas tran idd_end avg i(vdd) from=120.5n to=121n
meas tran idd_early avg i(vdd) from=115.5n to=116n
meas tran vdd_end avg v(vdd) from=120.5n to=121n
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
let sat1 = @n.xlna.xcore.xbias.xmp1.nsg13_lv_pmos[vdss]
let sat2 = @n.xlna.xcore.xbias.xmp2.nsg13_lv_pmos[vdss]
let sat3 = @n.xlna.xcore.xbias.xmp3.nsg13_lv_pmos[vdss]
let headroom = min(min(vsd1-sat1, vsd2-sat2), vsd3-sat3)
echo pmos_headroom_v = $&headroom

* bias table, averaged over the tone
meas tran q1_a avg @q.xlna.xcore.xstage1.xq.qnpn13g2[ic] from=120.5n to=121n
meas tran q2_a avg @q.xlna.xcore.xstage2.xq.qnpn13g2[ic] from=120.5n to=121n
meas tran q3_a avg @q.xlna.xcore.xstage3.xq.qnpn13g2[ic] from=120.5n to=121n
meas tran ref1_a avg @q.xlna.xcore.xbias.xq1.qnpn13g2[ic] from=120.5n to=121n
meas tran ref2_a avg @q.xlna.xcore.xbias.xq2.qnpn13g2[ic] from=120.5n to=121n
meas tran ref3_a avg @q.xlna.xcore.xbias.xq3.qnpn13g2[ic] from=120.5n to=121n
let q1_ma = 1e3*q1_a
let q2_ma = 1e3*q2_a
let q3_ma = 1e3*q3_a
let ref1_ma = 1e3*ref1_a
let ref2_ma = 1e3*ref2_a
let ref3_ma = 1e3*ref3_a
echo q1_ma = $&q1_ma
echo q2_ma = $&q2_ma
echo q3_ma = $&q3_ma
echo ref1_ma = $&ref1_ma
echo ref2_ma = $&ref2_ma
echo ref3_ma = $&ref3_ma
.endc
.end
