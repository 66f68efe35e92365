* one device drawn as five fingers: three inner ones and two at the array's edges with larger drain
* junctions, one of them drawn source first, and a sixth finger whose junctions are left to the kit
.subckt cell d g s b
X0 d g s b sg13_hv_nmos ad=5p pd=10u as=1p ps=4u w=12u l=0.45u pre_layout=0
X1 d g s b sg13_hv_nmos ad=2p pd=6u as=1p ps=4u w=12u l=0.45u pre_layout=0
X2 d g s b sg13_hv_nmos ad=2p pd=6u as=1p ps=4u w=12u l=0.45u pre_layout=0
X3 d g s b sg13_hv_nmos ad=2p pd=6u as=1p ps=4u w=12u l=0.45u pre_layout=0
X4 s g d b sg13_hv_nmos ad=3p pd=4u as=5p ps=10u w=12u l=0.45u pre_layout=0
X5 d g s b sg13_hv_nmos ad=0 pd=0 as=0 ps=0 w=12u l=0.45u pre_layout=0
.ends cell
