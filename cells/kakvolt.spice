* kakvolt: top level wiring

.subckt kakvolt VDD VSS VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
Xrail VDD VSS VR VO NBIAS PV FADE VR NJ kv_rail
Xcore VR VSS VB E CAS D1 D2 TAIL O1P O1N T1 T2 T3 T4 T5 C1 C2 LK CD kv_core
Xtrim VSS T1 T2 T3 T4 T5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 kv_trim
Xea VR VSS TAIL O1P O1N O1P VO VB ICONST IBUF NBIAS HOLD kv_ea
Xbias VDD VR VSS VB VO CAS NBIAS PBIAS PV NREF C1 C2 LK CD HOLD kv_bias
Xcurv VR VSS VB E CAS ICONST kv_curv
Xstart VDD VSS VO PBIAS PV NREF HOLD FADE NJ kv_start
Xbuf VDD VSS VO VREF VREF IBUF kv_buf
.ends kakvolt
