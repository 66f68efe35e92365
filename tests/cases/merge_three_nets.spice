* a MOS with a net missing
.subckt cell d g s
X0 d g s sg13_hv_nmos w=12u l=0.45u
.ends cell
