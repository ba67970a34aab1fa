* lumped coil: q of 12 at 60 GHz, self-resonance at 160 GHz
.subckt vetal_coil a b l=100p
.param f0=60e9 q0=12 fself=160e9
.param w0={2*3.14159265358979*f0}
.param cself={1/((2*3.14159265358979*fself)**2*l)}
* series loss solved so that the terminal q, shunt c included, is exactly q0 at f0
.param rloss={(sqrt(q0*q0+4*w0*cself*w0*l*(1-w0*w0*l*cself))-q0)/(2*w0*cself)}
lcoil a mid {l}
rcoil mid b {rloss}
cself a b {cself}
.ends vetal_coil
