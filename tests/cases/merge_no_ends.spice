* the subcircuit is cut off
.subckt cell d g s b
X0 d g s b sg13_hv_nmos w=12u l=0.45u
