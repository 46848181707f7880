* kv_start: bias sense, HOLD with a release delay, and a self-disabling injector into VO
*
* While the PTAT bias is dead, SN is low, HOLD is low (kv_ea keeps the gate of M6 and its
* copies at VDD), and a source follower against a sink holds VO near 1.1 V. Once the bias
* is up, R ramps for a few microseconds before HOLD goes high, then F ramps over some tens
* of microseconds and fades the injector out. In regulation every branch here is off but
* the sense pair.

.subckt kv_start VDD VSS VO PBIAS NREF HOLD

* Bias sense
* PBIAS copy of one bias unit (XMP0 is 4u/4u) against a quarter of the follower current.
* The follower current flows from VDD through XRF as soon as the supply rises, so SN is
* held low until the PTAT bias carries more than a quarter of it.
XMS SN PBIAS VDD VDD sg13_hv_pmos w=4u l=4u ng=1
* a quarter of XMNF (4u/8u)
XMR SN NREF VSS VSS sg13_hv_nmos w=1u l=8u ng=1
* estimated wire load
XWSN SN VSS cap_cmim w=3.7u l=3.7u
* minimum inverter, drives one gate
XMI1P X SN VDD VDD sg13_hv_pmos w=1u l=1u ng=1
XMI1N X SN VSS VSS sg13_hv_nmos w=1u l=1u ng=1

* Release delay
* R is reset while the bias is dead and charged by a weak PBIAS copy once it is up:
* about a tenth of a bias unit into 0.12 pF gives about 2.5 us to the switch point of Y,
* time for the core and its cascodes to settle before the second stage is let go.
XMRN R X VSS VSS sg13_hv_nmos w=1u l=1u ng=1
* W/L 0.1 of the 4u/4u unit
XMRP R PBIAS VDD VDD sg13_hv_pmos w=1u l=10u ng=1
XCR R VSS cap_cmim w=9u l=9u
* skewed 1:16 toward the NMOS, so Y switches near 0.9 V whatever the supply
XMI2P Y R VDD VDD sg13_hv_pmos w=1u l=4u ng=1
XMI2N Y R VSS VSS sg13_hv_nmos w=4u l=1u ng=1
* keeper: once Y is low it holds R at VDD through an on device, so that in regulation R
* is not left to a PMOS near its threshold, which made the operating point hard to solve.
* F has no keeper: one that switched near VDD - |VT| cut the injector off in a step and
* cost 13 us of settling at ss_cold.
XMRK R Y VDD VDD sg13_hv_pmos w=1u l=1u ng=1

* HOLD driver, one XMH gate (2u/0.5u) in kv_ea
XMI3P HOLD Y VDD VDD sg13_hv_pmos w=1u l=1u ng=1
XMI3N HOLD Y VSS VSS sg13_hv_nmos w=1u l=1u ng=1

* Injector fade
* F is reset while HOLD is low and rises at about 0.1 V/us after release (a twentieth of a
* bias unit into 1.8 pF), so XMJ turns off over some tens of microseconds and the injector
* lets go of VO without a step that the loop would have to recover from.
XMFN F Y VSS VSS sg13_hv_nmos w=1u l=1u ng=1
* W/L 0.05 of the 4u/4u unit
XMFP F PBIAS VDD VDD sg13_hv_pmos w=0.5u l=10u ng=1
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
* Pull-downs, an eighth of XMNF each (about 0.14 uA): they take 3% of the injector current,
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
