* two primaries on one secondary half
.param k_own=0.8 k_pair=0.3
.subckt pair a b c d e f
Lp1 a b 0.8n
Lp2 c d 0.8n
Ls e f {3.8n/2}
K1 Lp1 Ls k_own
K2 Lp2 Ls {k_own}
K3 Lp1 Lp2 k_pair
.ends
.subckt pair_loose a b c d e f
Lp1 a b 0.8n
Lp2 c d 0.8n
Ls e f 1.9n
K1 Lp1 Ls 0.8
K2 Lp2 Ls 0.8
K3 Lp1 Lp2 0.2
.ends
