* a parameter without its equals sign
.subckt cell d g s b
X0 d g s b sg13_hv_nmos ad=2.28p w12u l=0.45u
.ends cell
