* ground return of a core vss pin: the drawn bars and a via stack down to the chip's ground
* plane, as an inductance in series with its resistance
.subckt vetal_return a b l=10p r=1
lreturn a mid {l}
rreturn mid b {r}
.ends vetal_return
