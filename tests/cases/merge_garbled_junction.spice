* a finger whose drain area is not a number
.subckt cell d g s b
X0 d g s b sg13_hv_nmos ad=2.2x8p pd=12.38u as=2.73p ps=15.455u w=12u l=0.45u pre_layout=0
.ends cell
