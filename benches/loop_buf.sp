* loop_buf: buffer loop gain, Tian probe between the VREF pin and the buffer's inverting input

* kakvolt with the buffer's feedback FB split from VREF at the probe. The probe sits inside,
* so that the nodes keep the names that benches/operating_point.inc gives them.
.subckt loop_buf_dut VDD VSS VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
Xrail VDD VSS VR VO NBIAS PV FADE VR NJ kv_rail
Xcore VR VSS VB E CAS D1 D2 TAIL O1P O1N T1 T2 T3 T4 T5 C1 C2 LK CD kv_core
Xtrim VSS T1 T2 T3 T4 T5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 kv_trim
Xea VR VSS TAIL O1P O1N O1P VO VB ICONST IBUF NBIAS HOLD kv_ea
Xbias VDD VR VSS VB VO CAS NBIAS PBIAS PV NREF C1 C2 LK CD HOLD kv_bias
Xcurv VR VSS VB E CAS ICONST kv_curv
Xstart VDD VSS VO PBIAS PV NREF HOLD FADE NJ kv_start
Xbuf VDD VSS VO VREF FB IBUF kv_buf
vprobe FB VREF dc 0 ac 1
iinj VSS VREF dc 0 ac 0
.ends loop_buf_dut

* supply and mid code through source impedances
vsup sup 0 {vdd}
rsup sup vdd 10
csup vdd 0 100n
rt4 sup trim4 1k
rt3 0 trim3 1k
rt2 0 trim2 1k
rt1 0 trim1 1k
rt0 0 trim0 1k
x1 vdd 0 vref trim4 trim3 trim2 trim1 trim0 loop_buf_dut
rload vref 0 240k
cload vref 0 20p

.include benches/operating_point.inc

.control
* Newton alone, every npn unit started off, and an error where no solution is found
source benches/newton_start.ngs
op
if v(x1.vo) < 1
  echo "error: VO below 1 V: no operating point by Newton or stepping, or the dead state"
  quit 1
end
if v(x1.fade) < v(vdd) - 0.2
  echo "error: the start-up injector is not off at the operating point"
  quit 1
end
if abs(v(x1.vr) / v(x1.vo) - 1.8) > 0.02
  echo "error: VR is not in regulation at the operating point"
  quit 1
end
set wr_singlescale
set wr_vecnames
ac dec 40 10 100meg
let vx = v(vref)
let vy = v(x1.fb)
alter v.x1.vprobe acmag = 0
alter i.x1.iinj acmag = 1
ac dec 40 10 100meg
let ip = i(v.x1.vprobe)
wrdata loop.txt ac1.vx ac1.vy ip
.endc
.end
