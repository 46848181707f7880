* kv_ea: error amplifier load, second stage, compensation and divider, on VR

.subckt kv_ea VR VSS TAIL O1P O1N G6 VO VB ICONST IBUF NBIAS HOLD

* Tail, one NBIAS unit, off while HOLD is low
* so that the first stage does not drive G6 to VR while the core is still starting and the
* preset below holds G6 near its working point
XMT TN NBIAS VSS VSS sg13_hv_nmos w=4u l=8u ng=1
XMTS TAIL HOLD TN VSS sg13_hv_nmos w=4u l=1u ng=1

* Load mirror, 800 um2 each for offset
XM3 S3 O1N VR VR sg13_hv_pmos w=80u l=10u ng=8
XM4 S4 O1N VR VR sg13_hv_pmos w=80u l=10u ng=8
* low-voltage cascodes
XM3C O1N PCASC S3 VR sg13_hv_pmos w=20u l=2u ng=2
XM4C O1P PCASC S4 VR sg13_hv_pmos w=20u l=2u ng=2

* Cascode bias
XMPN PCASC NBIAS VSS VSS sg13_hv_nmos w=4u l=8u ng=1
* S4 sits about 0.26 V below VR, which splits VSG6 between XM4 and XM4C. At ff and 125 C
* VSG6 is only about 0.65 V, and a 1u/10u diode here left XM4C in triode.
XMPP PCASC PCASC VR VR sg13_hv_pmos w=2u l=4u ng=1

* Second stage and its copies, 1.6 uA units
* Units of 16u/4u keep VSG6 near 0.85 V, which leaves XM2 0.25 V over VDSAT at 2.7 V and
* -40 C with fs MOS. Their larger gm6 is why XCG is large.
* G6 is wired to O1P at the top level. It is a port of its own so that the loop bench can
* break every loop through the amplifier at one place.
XM6 VO G6 VR VR sg13_hv_pmos w=64u l=4u ng=4
* two units for the curvature current
XM6C ICONST G6 VR VR sg13_hv_pmos w=32u l=4u ng=2
* one unit for the buffer
XM6B IBUF G6 VR VR sg13_hv_pmos w=16u l=4u ng=1

* Start-up preset of G6
* While HOLD is low, G6 sits on GH, the gate of an M6 unit at a quarter of an NBIAS unit,
* so M6 runs near a sixth of its current and only a few tens of millivolts separate G6 from
* its working point at release. Held at VR instead, G6 had to slew about 0.85 V through XCG
* on the tail current alone after release, which took 45 us at ss_cold and -40 C. The
* cascode sources are no longer held at VR: through XM4C that pulled G6 to VR as well.
XMH G6 HOLD GH VR sg13_hv_pmos w=2u l=0.5u ng=1
XMGH GH GH VR VR sg13_hv_pmos w=16u l=4u ng=1
XMGS GH NBIAS VSS VSS sg13_hv_nmos w=1u l=8u ng=1

* Cascode compensation into S4, 15 pF with about 4 kohm
* On the drawn array the path from VO through the core to O1P has a right-half-plane zero
* near 140 kHz, because Q1's 1024 units run at 2 nA each and respond late. XCC's current
* into S4 has to outweigh that path from about 50 kHz up, so XCC is large and XRZ small.
XRZ VO CZ VSS rppd w=0.5u l=8u b=0 m=1
XCC CZ S4 cap_cmim w=100u l=100u
* Divider fine part, sets A near 1.196
XRAF RAT VB VSS rppd w=1u l=18.1u b=0 m=1

* Estimated wire loads
XWVO VO VSS cap_cmim w=5.8u l=5.8u
XWO1P O1P VSS cap_cmim w=3.7u l=3.7u

* Dominant capacitance, 25 pF to VR
* Above a few kHz the loop gain at G6 is close to gm6/(2 pi f C(G6)), so this sets the
* crossover near 160 kHz. It goes to VR so that G6 follows the rail.
XCG G6 VR cap_cmim w=130u l=130u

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
