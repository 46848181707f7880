* loop_dc: the core loop opened at G6 and swept in DC, to count its closed-loop states

* kakvolt with G6 driven from VR by a swept source, so that the second stage's VSG is set
* while every other loop stays closed
.subckt loop_dc_dut VDD VSS VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
Xrail VDD VSS VR VO NBIAS PV FADE VR NJ kv_rail
Xcore VR VSS VB E CAS D1 D2 TAIL O1P O1N T1 T2 T3 T4 T5 C1 C2 LK CD kv_core
Xtrim VSS T1 T2 T3 T4 T5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 kv_trim
Xea VR VSS TAIL O1P O1N G6 VO VB ICONST IBUF NBIAS HOLD kv_ea
Xbias VDD VR VSS VB VO CAS NBIAS PBIAS PV NREF C1 C2 LK CD HOLD kv_bias
Xcurv VR VSS VB E CAS ICONST kv_curv
Xstart VDD VSS VO PBIAS PV NREF HOLD FADE NJ kv_start
Xbuf VDD VSS VO VREF VREF IBUF kv_buf
vdrive VR G6 dc 1
.ends loop_dc_dut

vsup sup 0 {vdd}
rsup sup vdd 10
rt4 sup trim4 1k
rt3 0 trim3 1k
rt2 0 trim2 1k
rt1 0 trim1 1k
rt0 0 trim0 1k
x1 vdd 0 vref trim4 trim3 trim2 trim1 trim0 loop_dc_dut
rload vref 0 240k
cload vref 0 20p

.include benches/operating_point.inc

.control
* From the working point down and up, so that each half starts where the nodesets hold
* Newton alone, every npn unit started off, and an error where no solution is found
source benches/newton_start.ngs
dc v.x1.vdrive 1.0 1.6 2m
let back = v(x1.vr) - v(x1.o1p)
let gap_up = back - v-sweep
set wr_singlescale
set wr_vecnames
wrdata loop_dc_up.txt gap_up v(x1.vo)
dc v.x1.vdrive 1.0 0.4 -2m
let back = v(x1.vr) - v(x1.o1p)
let gap_down = back - v-sweep
wrdata loop_dc_down.txt gap_down v(x1.vo)
.endc
.end
