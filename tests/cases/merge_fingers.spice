* fingers of one device, one drawn the other way round and one given with m, then one wider finger
.subckt cell d g s b
X0 d g s b sg13_hv_nmos ad=2.28p pd=12.38u as=2.73p ps=15.455u w=12u l=0.45u pre_layout=0
X1 s g d b sg13_hv_nmos ad=2.73p pd=15.455u as=2.28p ps=12.38u w=12u l=0.45u pre_layout=0
X2 d g s b sg13_hv_nmos ad=2.28p pd=12.38u as=2.73p ps=15.455u w=12u l=0.45u pre_layout=0
X3 d g s b sg13_hv_nmos ad=2.28p pd=12.38u as=2.73p ps=15.455u w=10u l=0.45u pre_layout=0
X4 d g s b sg13_hv_nmos ad=2.28p pd=12.38u as=2.73p ps=15.455u w=12u l=0.45u m=2 pre_layout=0
X5 z g a b sg13_hv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.45u
+ pre_layout=0
X6 d s cap_cmim w=60u l=60u
Cw0 d s 1.5e-15
Cw1 g b 2.5e-16
.ends cell
