* kv_ea: error amplifier load, second stage, compensation and divider

.subckt kv_ea VDD VSS TAIL O1P O1N G6 VO VB ICONST IBUF NBIAS HOLD

* Tail, one NBIAS unit
XMT TAIL NBIAS VSS VSS sg13_hv_nmos w=4u l=8u ng=1

* Load mirror, 800 um2 each for offset
XM3 S3 O1N VDD VDD sg13_hv_pmos w=80u l=10u ng=8
XM4 S4 O1N VDD VDD sg13_hv_pmos w=80u l=10u ng=8
* low-voltage cascodes, sources about 0.2 V below VDD
XM3C O1N PCASC S3 VDD sg13_hv_pmos w=20u l=2u ng=2
XM4C O1P PCASC S4 VDD sg13_hv_pmos w=20u l=2u ng=2

* Cascode bias
XMPN PCASC NBIAS VSS VSS sg13_hv_nmos w=4u l=8u ng=1
* 200 times the cascode current density for about 0.2 V more VSG
XMPP PCASC PCASC VDD VDD sg13_hv_pmos w=1u l=10u ng=1

* Second stage and its copies, 1.6 uA units
* Units of 2u/4u keep gm6 low, which damps the pole pair of the cascode compensation
* G6 is wired to O1P at the top level. It is a port of its own so that the loop bench can
* break every loop through the amplifier at one place.
XM6 VO G6 VDD VDD sg13_hv_pmos w=8u l=4u ng=4
* two units for the curvature current
XM6C ICONST G6 VDD VDD sg13_hv_pmos w=4u l=4u ng=2
* one unit for the buffer
XM6B IBUF G6 VDD VDD sg13_hv_pmos w=2u l=4u ng=1

* Start-up hold, pulls the second stage off while HOLD is low
XMH G6 HOLD VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1

* Cascode compensation into S4, 5.8 pF with 50 kohm
XRZ VO CZ VSS rppd w=0.5u l=96u b=0 m=1
XCC CZ S4 cap_cmim w=62u l=62u
* Same network from S3 to VSS. S4 follows VDD, so XCC alone would draw supply ripple
* current into the output side. The copy on the diode side is mirrored onto S4 and cancels it.
* XCCD is about 1.13 times XCC. A sweep of its side from 56 to 84 um gave the best rejection
* at 10 kHz at tt and ff_hot at 66 um; the optimum is sharp, within 2 um.
XRZD S3 CZD VSS rppd w=0.5u l=96u b=0 m=1
XCCD CZD VSS cap_cmim w=66u l=66u

* Divider fine part, sets A near 1.196
XRAF RAT VB VSS rppd w=1u l=18.1u b=0 m=1

* Estimated wire loads
XWVO VO VSS cap_cmim w=5.8u l=5.8u
XWO1P O1P VSS cap_cmim w=3.7u l=3.7u

* Gate damping, 5.4 pF to VDD
* It lowers the pole pair of the cascode compensation below the cascode pole at S4, and
* being returned to VDD it lets G6 follow the supply.
XCG G6 VDD cap_cmim w=60u l=60u

* Divider, R_A 5 units plus the fine part over R_B 30 units
* begin generated divider
XRA_1 VO ra_1 VSS rppd w=1u l=20u b=0 m=1
XRA_2 ra_1 ra_2 VSS rppd w=1u l=20u b=0 m=1
XRA_3 ra_2 ra_3 VSS rppd w=1u l=20u b=0 m=1
XRA_4 ra_3 ra_4 VSS rppd w=1u l=20u b=0 m=1
XRA_5 ra_4 RAT VSS rppd w=1u l=20u b=0 m=1
XRB_1 VB rb_1 VSS rppd w=1u l=20u b=0 m=1
XRB_2 rb_1 rb_2 VSS rppd w=1u l=20u b=0 m=1
XRB_3 rb_2 rb_3 VSS rppd w=1u l=20u b=0 m=1
XRB_4 rb_3 rb_4 VSS rppd w=1u l=20u b=0 m=1
XRB_5 rb_4 rb_5 VSS rppd w=1u l=20u b=0 m=1
XRB_6 rb_5 rb_6 VSS rppd w=1u l=20u b=0 m=1
XRB_7 rb_6 rb_7 VSS rppd w=1u l=20u b=0 m=1
XRB_8 rb_7 rb_8 VSS rppd w=1u l=20u b=0 m=1
XRB_9 rb_8 rb_9 VSS rppd w=1u l=20u b=0 m=1
XRB_10 rb_9 rb_10 VSS rppd w=1u l=20u b=0 m=1
XRB_11 rb_10 rb_11 VSS rppd w=1u l=20u b=0 m=1
XRB_12 rb_11 rb_12 VSS rppd w=1u l=20u b=0 m=1
XRB_13 rb_12 rb_13 VSS rppd w=1u l=20u b=0 m=1
XRB_14 rb_13 rb_14 VSS rppd w=1u l=20u b=0 m=1
XRB_15 rb_14 rb_15 VSS rppd w=1u l=20u b=0 m=1
XRB_16 rb_15 rb_16 VSS rppd w=1u l=20u b=0 m=1
XRB_17 rb_16 rb_17 VSS rppd w=1u l=20u b=0 m=1
XRB_18 rb_17 rb_18 VSS rppd w=1u l=20u b=0 m=1
XRB_19 rb_18 rb_19 VSS rppd w=1u l=20u b=0 m=1
XRB_20 rb_19 rb_20 VSS rppd w=1u l=20u b=0 m=1
XRB_21 rb_20 rb_21 VSS rppd w=1u l=20u b=0 m=1
XRB_22 rb_21 rb_22 VSS rppd w=1u l=20u b=0 m=1
XRB_23 rb_22 rb_23 VSS rppd w=1u l=20u b=0 m=1
XRB_24 rb_23 rb_24 VSS rppd w=1u l=20u b=0 m=1
XRB_25 rb_24 rb_25 VSS rppd w=1u l=20u b=0 m=1
XRB_26 rb_25 rb_26 VSS rppd w=1u l=20u b=0 m=1
XRB_27 rb_26 rb_27 VSS rppd w=1u l=20u b=0 m=1
XRB_28 rb_27 rb_28 VSS rppd w=1u l=20u b=0 m=1
XRB_29 rb_28 rb_29 VSS rppd w=1u l=20u b=0 m=1
XRB_30 rb_29 VSS VSS rppd w=1u l=20u b=0 m=1
* end generated divider

.ends kv_ea
