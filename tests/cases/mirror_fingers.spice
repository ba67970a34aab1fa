* a PMOS mirror in the form of an extracted netlist, for joining parallel fingers:
* X1 and X2 are one finger shape on out1, X2 drawn with drain and source swapped;
* X3 is on out1 too but has other drain and source areas; X4 to X6 are one shape on out2,
* X6 written over a continuation line; the npn line is left as it is
.subckt mirror iref out1 out2 vdd
X0 iref iref vdd vdd sg13_lv_pmos ad=5.7p pd=30.38u as=5.7p ps=30.38u w=30u l=0.25u
X1 out1 iref vdd vdd sg13_lv_pmos ad=10.2p pd=60.68u as=5.7p ps=30.38u w=30u l=0.25u
X2 vdd iref out1 vdd sg13_lv_pmos ad=5.7p pd=30.38u as=10.2p ps=60.68u w=30u l=0.25u
X3 out1 iref vdd vdd sg13_lv_pmos ad=5.7p pd=30.38u as=5.7p ps=30.38u w=30u l=0.25u
X4 out2 iref vdd vdd sg13_lv_pmos ad=5.7p pd=30.38u as=5.7p ps=30.38u w=30u l=0.25u
X5 out2 iref vdd vdd sg13_lv_pmos ad=5.7p pd=30.38u as=5.7p ps=30.38u w=30u l=0.25u
X6 out2 iref vdd vdd sg13_lv_pmos ad=5.7p pd=30.38u
+ as=5.7p ps=30.38u w=30u l=0.25u
X7 out2 out1 0 0 npn13g2 nx=1
.ends
