* kakvolt: top level wiring

.subckt kakvolt VDD VSS VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
Xcore VDD VSS VB E CAS D1 D2 TAIL O1P O1N T1 T2 T3 T4 T5 C1 C2 LK kv_core
Xtrim VSS T1 T2 T3 T4 T5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 kv_trim
Xea VDD VSS TAIL O1P O1N O1P VO VB ICONST IBUF NBIAS HOLD kv_ea
Xbias VDD VSS VB VO CAS NBIAS PBIAS NREF C1 C2 LK kv_bias
Xcurv VDD VSS VB E CAS ICONST kv_curv
Xstart VDD VSS VO PBIAS NREF HOLD kv_start
Xbuf VDD VSS VO VREF VREF IBUF kv_buf
.ends kakvolt
