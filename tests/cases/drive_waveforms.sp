known waveforms for the drive measures
* output tone, 60 GHz, phase 0.3 rad, 0.1 V peak then 0.2 V peak from 3.2 ns
bamplitude amplitude 0 v=0.1+0.1*u(time-3.2n)
brfout rfout 0 v=v(amplitude)*sin(2*pi*60e9*time+0.3)
rrfout rfout 0 1k

* collector currents as voltages: 20%, 75% and a half-clipped swing
bq1 q1 0 v=1e-3+0.2e-3*sin(2*pi*60e9*time)
bq2 q2 0 v=2e-3+1.5e-3*sin(2*pi*60e9*time)
bq3 q3 0 v=max(0,1e-3+2e-3*sin(2*pi*60e9*time))
rq1 q1 0 1k
rq2 q2 0 1k
rq3 q3 0 1k

* c3 between 0.7 V and 1.7 V
bc3 c3 0 v=1.2+0.5*sin(2*pi*60e9*time)
rc3 c3 0 1k
