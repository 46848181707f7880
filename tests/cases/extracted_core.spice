* a cut of kv_core as signoff extracts it, two npn13G2 units among other devices
.subckt kv_core VDD VSS VB C1 C2
X0 D2 CAS C2 VSS sg13_hv_nmos ad=1.52p pd=8.38u as=1.52p ps=8.38u w=8u l=1u pre_layout=0
X1 net_1 net_2 VSS rppd l=20u w=1u b=0
X176 C1 VB eq1 VSS npn13g2 nx=1
X177 C2 VB E VSS npn13g2 nx=1
Cw0 C1 C2 1.899e-13
Cw1 VSS net_100_n29 2.94099e-15
Rfloat0 net_100_n29 0 1e15
.ends
