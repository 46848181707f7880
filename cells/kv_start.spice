* kv_start: bias sense, HOLD with a release delay, and a self-disabling injector into VO
*
* While the PTAT bias is dead, SN is low, HOLD is low (kv_ea keeps the gate of M6 and its
* copies at VDD), and a source follower against a sink holds VO near 1.1 V. Once the bias
* is up, R ramps for a few microseconds before HOLD goes high, then F ramps over some tens
* of microseconds and fades the injector out. In regulation every branch here is off but
* the sense pair.

.subckt kv_start VDD VSS VO PBIAS PV NREF HOLD F NJ

* Bias sense
* PV copy of one bias unit against a long NMOS whose gate sits on VO. The injector holds VO
* near 1.1 V from the first volts of the ramp, so SN stays low until the bias carries more
* than the few hundred nanoamperes of XMR.
XMS SN PV VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XMR SN VO SR VSS sg13_hv_nmos w=0.5u l=10u ng=1
XMR2 SR VO VSS VSS sg13_hv_nmos w=0.5u l=10u ng=1
* estimated wire load
XWSN SN VSS cap_cmim w=3.7u l=3.7u
* minimum inverter, drives one gate
XMI1P X SN VDD VDD sg13_hv_pmos w=1u l=1u ng=1
XMI1N X SN VSS VSS sg13_hv_nmos w=1u l=1u ng=1

* Release delay
* R is reset while the bias is dead and charged by a weak PBIAS copy once it is up:
* about a tenth of a bias unit into 0.25 pF gives about 5 us to the switch point of Y,
* time for CAS to be charged (kv_bias) and the core and its cascodes to settle before the
* second stage is let go. With 0.12 pF CAS reached only 0.8 V at release at ss_cold and
* 125 C, and the start-up took 53.3 us.
XMRN R X VSS VSS sg13_hv_nmos w=1u l=1u ng=1
* W/L 0.1 of the 4u/4u unit
XMRP R PV VDD VDD sg13_hv_pmos w=1u l=10u ng=1
XCR R VSS cap_cmim w=13u l=13u
* skewed 1:16 toward the NMOS, so Y switches near 0.9 V whatever the supply
XMI2P Y R VDD VDD sg13_hv_pmos w=1u l=4u ng=1
XMI2N Y R VSS VSS sg13_hv_nmos w=4u l=1u ng=1
* keeper: once Y is low it holds R at VDD through an on device, so that in regulation R
* is not left to a PMOS near its threshold, which made the operating point hard to solve.
* F has no keeper: one that switched near VDD - |VT| cut the injector off in a step and
* cost 13 us of settling at ss_cold.
XMRK R Y VDD VDD sg13_hv_pmos w=1u l=1u ng=1

* Supply sense
* A new release waits until VDD has passed about 2.5 V (VO over 25 of 52 units), so that
* the loops start on a supply that the rail can regulate from. Once R is high the sense no
* longer acts, so a supply dip in regulation does not bring HOLD back.
XMUA UD SUP UT VSS sg13_hv_nmos w=4u l=2u ng=1
XMUB UO VO UT VSS sg13_hv_nmos w=4u l=2u ng=1
XMUT UT NREF VSS VSS sg13_hv_nmos w=1u l=8u ng=1
XMUL UD UD VDD VDD sg13_hv_pmos w=2u l=4u ng=1
XMULO UO UD VDD VDD sg13_hv_pmos w=2u l=4u ng=1
* second stage, so that LOW swings from VSS to VDD at every corner
XMUQ LOW UO VDD VDD sg13_hv_pmos w=1u l=1u ng=1
XMUK LOW NREF VSS VSS sg13_hv_nmos w=1u l=8u ng=1
XMRL R LOW RL VSS sg13_hv_nmos w=1u l=1u ng=1
XMRLH RL Y VSS VSS sg13_hv_nmos w=1u l=1u ng=1
* begin generated supply
XRSU_1 VDD rsu_1 VSS rppd w=0.5u l=96u b=0 m=1
XRSU_2 rsu_1 rsu_2 VSS rppd w=0.5u l=96u b=0 m=1
XRSU_3 rsu_2 rsu_3 VSS rppd w=0.5u l=96u b=0 m=1
XRSU_4 rsu_3 rsu_4 VSS rppd w=0.5u l=96u b=0 m=1
XRSU_5 rsu_4 rsu_5 VSS rppd w=0.5u l=96u b=0 m=1
XRSU_6 rsu_5 rsu_6 VSS rppd w=0.5u l=96u b=0 m=1
XRSU_7 rsu_6 rsu_7 VSS rppd w=0.5u l=96u b=0 m=1
XRSU_8 rsu_7 rsu_8 VSS rppd w=0.5u l=96u b=0 m=1
XRSU_9 rsu_8 rsu_9 VSS rppd w=0.5u l=96u b=0 m=1
XRSU_10 rsu_9 rsu_10 VSS rppd w=0.5u l=96u b=0 m=1
XRSU_11 rsu_10 rsu_11 VSS rppd w=0.5u l=96u b=0 m=1
XRSU_12 rsu_11 rsu_12 VSS rppd w=0.5u l=96u b=0 m=1
XRSU_13 rsu_12 rsu_13 VSS rppd w=0.5u l=96u b=0 m=1
XRSU_14 rsu_13 rsu_14 VSS rppd w=0.5u l=96u b=0 m=1
XRSU_15 rsu_14 rsu_15 VSS rppd w=0.5u l=96u b=0 m=1
XRSU_16 rsu_15 rsu_16 VSS rppd w=0.5u l=96u b=0 m=1
XRSU_17 rsu_16 rsu_17 VSS rppd w=0.5u l=96u b=0 m=1
XRSU_18 rsu_17 rsu_18 VSS rppd w=0.5u l=96u b=0 m=1
XRSU_19 rsu_18 rsu_19 VSS rppd w=0.5u l=96u b=0 m=1
XRSU_20 rsu_19 rsu_20 VSS rppd w=0.5u l=96u b=0 m=1
XRSU_21 rsu_20 rsu_21 VSS rppd w=0.5u l=96u b=0 m=1
XRSU_22 rsu_21 rsu_22 VSS rppd w=0.5u l=96u b=0 m=1
XRSU_23 rsu_22 rsu_23 VSS rppd w=0.5u l=96u b=0 m=1
XRSU_24 rsu_23 rsu_24 VSS rppd w=0.5u l=96u b=0 m=1
XRSU_25 rsu_24 rsu_25 VSS rppd w=0.5u l=96u b=0 m=1
XRSU_26 rsu_25 rsu_26 VSS rppd w=0.5u l=96u b=0 m=1
XRSU_27 rsu_26 SUP VSS rppd w=0.5u l=96u b=0 m=1
XRSL_1 SUP rsl_1 VSS rppd w=0.5u l=96u b=0 m=1
XRSL_2 rsl_1 rsl_2 VSS rppd w=0.5u l=96u b=0 m=1
XRSL_3 rsl_2 rsl_3 VSS rppd w=0.5u l=96u b=0 m=1
XRSL_4 rsl_3 rsl_4 VSS rppd w=0.5u l=96u b=0 m=1
XRSL_5 rsl_4 rsl_5 VSS rppd w=0.5u l=96u b=0 m=1
XRSL_6 rsl_5 rsl_6 VSS rppd w=0.5u l=96u b=0 m=1
XRSL_7 rsl_6 rsl_7 VSS rppd w=0.5u l=96u b=0 m=1
XRSL_8 rsl_7 rsl_8 VSS rppd w=0.5u l=96u b=0 m=1
XRSL_9 rsl_8 rsl_9 VSS rppd w=0.5u l=96u b=0 m=1
XRSL_10 rsl_9 rsl_10 VSS rppd w=0.5u l=96u b=0 m=1
XRSL_11 rsl_10 rsl_11 VSS rppd w=0.5u l=96u b=0 m=1
XRSL_12 rsl_11 rsl_12 VSS rppd w=0.5u l=96u b=0 m=1
XRSL_13 rsl_12 rsl_13 VSS rppd w=0.5u l=96u b=0 m=1
XRSL_14 rsl_13 rsl_14 VSS rppd w=0.5u l=96u b=0 m=1
XRSL_15 rsl_14 rsl_15 VSS rppd w=0.5u l=96u b=0 m=1
XRSL_16 rsl_15 rsl_16 VSS rppd w=0.5u l=96u b=0 m=1
XRSL_17 rsl_16 rsl_17 VSS rppd w=0.5u l=96u b=0 m=1
XRSL_18 rsl_17 rsl_18 VSS rppd w=0.5u l=96u b=0 m=1
XRSL_19 rsl_18 rsl_19 VSS rppd w=0.5u l=96u b=0 m=1
XRSL_20 rsl_19 rsl_20 VSS rppd w=0.5u l=96u b=0 m=1
XRSL_21 rsl_20 rsl_21 VSS rppd w=0.5u l=96u b=0 m=1
XRSL_22 rsl_21 rsl_22 VSS rppd w=0.5u l=96u b=0 m=1
XRSL_23 rsl_22 rsl_23 VSS rppd w=0.5u l=96u b=0 m=1
XRSL_24 rsl_23 rsl_24 VSS rppd w=0.5u l=96u b=0 m=1
XRSL_25 rsl_24 VSS VSS rppd w=0.5u l=96u b=0 m=1
* end generated supply

* HOLD driver, one XMH gate (2u/0.5u) in kv_ea
XMI3P HOLD Y VDD VDD sg13_hv_pmos w=1u l=1u ng=1
XMI3N HOLD Y VSS VSS sg13_hv_nmos w=1u l=1u ng=1

* Injector fade
* F is reset while HOLD is low and rises at about 0.1 V/us after release (a twentieth of a
* bias unit into 1.8 pF), so XMJ turns off over some tens of microseconds and the injector
* lets go of VO without a step that the loop would have to recover from. F is a port: it
* also holds the rail's pass device on until the loop has taken VO over (kv_rail).
XMFN F Y VSS VSS sg13_hv_nmos w=1u l=1u ng=1
* W/L 0.05 of the 4u/4u unit
XMFP F PV VDD VDD sg13_hv_pmos w=0.5u l=10u ng=1
XCF F VSS cap_cmim w=35u l=35u

* Injector
* XMJ feeds about 4 uA through XRJ (250 kohm) into a stacked NMOS and PMOS diode, which set
* NJ near 2.1 V. The follower XMO then drives VO toward NJ less one VGS, about 1.1 V: enough
* for the core to find its operating point, and below the 1.2 V that VO settles at, so the
* loop takes over without fighting it.
* long PMOS switch: limits the current when F is low and turns off gradually
XMJ NA F VDD VDD sg13_hv_pmos w=1u l=4u ng=1
XRJ NA NJ VSS rppd w=0.5u l=480u b=0 m=1
* NMOS diode, one VGS above NK
XDN NJ NJ NK VSS sg13_hv_nmos w=1u l=2.5u ng=1
* PMOS diode (gate and drain at VSS), puts NK one |VT| above VSS
XDP VSS VSS NK NK sg13_hv_pmos w=10u l=1u ng=1
* follower into VO, wide so that it can supply the divider and the core at start
XMO VDD NJ VO VSS sg13_hv_nmos w=10u l=1u ng=1
* Pull-downs, half of XMNF each (an eighth of a bias unit): they take 3% of the injector current,
* and in regulation they hold NJ and NK at VSS, where otherwise only leakage would set them
* and the operating point would be hard to solve
XMJS NJ NREF VSS VSS sg13_hv_nmos w=1u l=16u ng=1
XMKS NK NREF VSS VSS sg13_hv_nmos w=1u l=16u ng=1

* Sink while held
* While Y is high, a PMOS from VO with its gate at VSS and an enabled NMOS draw current
* from VO once it passes about one |VT|. Against the follower they hold VO near 1.1 V,
* whatever the second stage and the coupling from the supply do on a fast ramp; without
* them VO rose to 2.2 V and the collectors to 2.0 V on the 1 us ramp.
XMK PK VSS VO VO sg13_hv_pmos w=4u l=1u ng=1
XMKE PK Y VSS VSS sg13_hv_nmos w=2u l=1u ng=1
* In regulation Y is low and XMKH ties PK to VO, so XMK carries nothing and PK is not left
* to leakage between two devices that are off
XMKH PK Y VO VO sg13_hv_pmos w=4u l=1u ng=1

* Bias boost after release
* Between release (R high) and the end of the fade (NJ low) this pair draws extra current
* from PBIAS, so the PTAT bias, the tail and the cascode bias come up faster. Both gates
* are off in regulation, so it adds no current and no error then.
XMB2 PBIAS R PB1 VSS sg13_hv_nmos w=1u l=1u ng=1
XMB1 PB1 NJ NK VSS sg13_hv_nmos w=1u l=4u ng=1

.ends kv_start
