* kv_rail: internal rail VR from VDD, regulated to 1.8 times VO

.subckt kv_rail VDD VSS VR VO NBIAS PV FADE PASS NJ

* Pass device
* PASS, its drain, is wired to VR at the top level. It is a port of its own so that the loop
* bench can break every loop of the rail at one place.
* W/L 20 leaves 0.38 V over VDSAT at 2.7 V and -40 C, and a small gate keeps the PG pole high
XMP PASS PG VDD VDD sg13_hv_pmos w=20u l=1u ng=2
* Gate diode, 1/46 of XMP
* PG sits one VSG below VDD at every frequency, so the pass device's own conductance is all
* that couples the supply into VR. A Miller capacitor from PG to VR made it a diode above the
* rail loop's crossover instead, and VR followed VDD from 100 kHz up.
XMD PG PG VDD VDD sg13_hv_pmos w=0.5u l=1.3u ng=1
* Held on while FADE, the start-up's fade ramp, is low: through HOLD and the first
* microseconds after release, so that the bias and the amplifier on VR start, and the
* core loop has taken VO over before the rail regulates. Released on HOLD instead, VR
* came down from VDD while the injector faded, and its slope, through XCC into VO, pulled
* VO down with it.
XMHP VSS FADE PG VDD sg13_hv_pmos w=0.5u l=2u ng=1
* Undervoltage clamp: while FB is below about one NMOS threshold (VR under about 1.2 to
* 1.6 V) RK rises and XMUVK turns the pass device on. Without it, gmin stepping at ff_hot
* found a second state with VR at 0.71 V, where the bias on VR, and with it the amplifier's
* tail, was too weak to turn the pass device on. In regulation XMUVN holds RK at VSS against
* XMUVP, a 0.5/100 pull-up of a few tenths of a microampere. XMUVP's gate is on VSS: on FB,
* its 50 um2 of gate coupled the supply into FB and lifted VR's ripple from -52 to -32 dB.
XMUVP RK VSS VDD VDD sg13_hv_pmos w=0.5u l=100u ng=1
XMUVN RK FB VSS VSS sg13_hv_nmos w=4u l=1u ng=1
XMUVK PG RK VSS VSS sg13_hv_nmos w=1u l=1u ng=1

* Amplifier, NMOS pair at VO level
* Two and a half bias units, so that XMB's half exceeds the gate diode's current, XMP's over
* 46, at every corner, and XMX supplies the difference (the diode takes 0.4 to 0.6 of the half
* at ff_hot, tt and ss_cold). With 1.25 units and no XMX the halves had to carry the diode's
* current, 0.8 to 1.2 times the half over the corners, and VR sat at 1.77 to 1.84 VO.
XMT RT NBIAS VSS VSS sg13_hv_nmos w=10u l=8u ng=1
XMA RD FB RT VSS sg13_hv_nmos w=8u l=2u ng=1
XMB PG VOF RT VSS sg13_hv_nmos w=8u l=2u ng=1
* same as XMD, so that both drains ride on VDD alike and their drain conductances cancel
XMDA RD RD VDD VDD sg13_hv_pmos w=0.5u l=1.3u ng=1

* DC servo
* A slow second amplifier on the same inputs sets XMX, a current into PG beside XMD, so that
* FB meets VOF at DC whatever current the pass device carries. Its pair matches the main pair
* and its mirror sits on VDD, so that AX, and with it XMX's gate, follows the supply.
* A twentieth of a bias unit (a sixteenth by W/L), so that the servo is slow
XNT AT NBIAS VSS VSS sg13_hv_nmos w=0.5u l=16u ng=1
XNA AX FB AT VSS sg13_hv_nmos w=8u l=2u ng=1
XNB AXD VOF AT VSS sg13_hv_nmos w=8u l=2u ng=1
XPA AXD AXD VDD VDD sg13_hv_pmos w=2u l=4u ng=1
XPB AX AXD VDD VDD sg13_hv_pmos w=2u l=4u ng=1
* 0.55 of the bias copy XMV0 (4u/4u) on PV, the middle of the 0.48 to 0.73 of a bias unit
* that it carries at ss_cold, tt and ff_hot, so that the servo only trims it
XMX PG AX VDD VDD sg13_hv_pmos w=2.2u l=4u ng=1
* About 1 pF to VDD: AX holds XMX's VSG through supply steps, and the capacitor sets the
* servo's speed. With 2 pF the servo was still trimming XMX 40 us after release at ss, 3.6 V
* and 125 C, and VR, 70 mV low, climbed back through the injector's fade and lifted VO by 1%
* through XCC.
XCX VDD AX cap_cmim w=25.5u l=25.5u
* AX sits on PV, the bias copy's gate on VDD, while FADE is low, so that the servo starts
* from XMX near its working current when the pass device is released. Left free, the servo
* wound up while the pass device was held on (FB far above VOF), VR sagged to 2.07 V after
* release at tt and -40 C, and VREF settled after 55 us on the 1 us ramp (56 us at ss_cold).
* Held at VDD instead, with XMX off, the servo took VR down from a few per cent high for
* longer than the start-up bench's 150 us at -40 C.
XMXH AX FADE PV VDD sg13_hv_pmos w=0.5u l=1u ng=1

* Reference low-pass, corner near 20 kHz
* VR feeds the amplifier whose output is VO, so VO to VR and back is a positive loop. VO follows
* VR by up to 0 dB from 100 to 300 kHz, and this filter with the divider's speed-up capacitor
* keeps that loop 12 dB below unity.
XRF1 VO VF1 VSS rppd w=0.5u l=1920u b=0 m=1
XRF2 VF1 VOF VSS rppd w=0.5u l=1920u b=0 m=1
XCF VOF VSS cap_cmim w=52u l=52u

* Reference preset
* Through the filter alone VOF was still near 0.5 V at release at ss_cold and 125 C, the
* rail regulated toward it, VR sagged to 1.61 V and VREF took 59 us to settle. While the
* injector is on, XMOB ties VOF to VO for as long as both sit below about one threshold
* under NJ, the injector's reference (1.8 V at 125 C and 2.05 V at -40 C at ss_cold), so
* the rail takes over from a VOF close to VO's final value. NJ is at VSS once the injector
* has faded, and XMOB is off. Tied to VO through the whole fade instead, VOF followed VO's
* overshoot at -40 C and the loop through VR made VO ring. At 8u/1u it barely conducted
* with VO at 1.2 V and NJ at 1.85 V (ss, 2.7 V, 125 C), VOF lagged VO by 60 mV after
* release, and VR's climb as it caught up lifted VO by more than 1% through XCC.
XMOB VO NJ VOF VSS sg13_hv_nmos w=32u l=1u ng=1

* Rail capacitor
XCR VR VSS cap_cmim w=82u l=82u

* Feedback divider, 20 over 25 units for VR = 1.8 VO, 0.46 uA
* 2.5 pF across the upper 20 units, so that FB takes nearly all of VR above 50 kHz
XCFF VR FB cap_cmim w=41u l=41u
* begin generated divider
XRR_1 VR rr_1 VSS rppd w=0.5u l=200u b=0 m=1
XRR_2 rr_1 rr_2 VSS rppd w=0.5u l=200u b=0 m=1
XRR_3 rr_2 rr_3 VSS rppd w=0.5u l=200u b=0 m=1
XRR_4 rr_3 rr_4 VSS rppd w=0.5u l=200u b=0 m=1
XRR_5 rr_4 rr_5 VSS rppd w=0.5u l=200u b=0 m=1
XRR_6 rr_5 rr_6 VSS rppd w=0.5u l=200u b=0 m=1
XRR_7 rr_6 rr_7 VSS rppd w=0.5u l=200u b=0 m=1
XRR_8 rr_7 rr_8 VSS rppd w=0.5u l=200u b=0 m=1
XRR_9 rr_8 rr_9 VSS rppd w=0.5u l=200u b=0 m=1
XRR_10 rr_9 rr_10 VSS rppd w=0.5u l=200u b=0 m=1
XRR_11 rr_10 rr_11 VSS rppd w=0.5u l=200u b=0 m=1
XRR_12 rr_11 rr_12 VSS rppd w=0.5u l=200u b=0 m=1
XRR_13 rr_12 rr_13 VSS rppd w=0.5u l=200u b=0 m=1
XRR_14 rr_13 rr_14 VSS rppd w=0.5u l=200u b=0 m=1
XRR_15 rr_14 rr_15 VSS rppd w=0.5u l=200u b=0 m=1
XRR_16 rr_15 rr_16 VSS rppd w=0.5u l=200u b=0 m=1
XRR_17 rr_16 rr_17 VSS rppd w=0.5u l=200u b=0 m=1
XRR_18 rr_17 rr_18 VSS rppd w=0.5u l=200u b=0 m=1
XRR_19 rr_18 rr_19 VSS rppd w=0.5u l=200u b=0 m=1
XRR_20 rr_19 FB VSS rppd w=0.5u l=200u b=0 m=1
XRF_1 FB rf_1 VSS rppd w=0.5u l=200u b=0 m=1
XRF_2 rf_1 rf_2 VSS rppd w=0.5u l=200u b=0 m=1
XRF_3 rf_2 rf_3 VSS rppd w=0.5u l=200u b=0 m=1
XRF_4 rf_3 rf_4 VSS rppd w=0.5u l=200u b=0 m=1
XRF_5 rf_4 rf_5 VSS rppd w=0.5u l=200u b=0 m=1
XRF_6 rf_5 rf_6 VSS rppd w=0.5u l=200u b=0 m=1
XRF_7 rf_6 rf_7 VSS rppd w=0.5u l=200u b=0 m=1
XRF_8 rf_7 rf_8 VSS rppd w=0.5u l=200u b=0 m=1
XRF_9 rf_8 rf_9 VSS rppd w=0.5u l=200u b=0 m=1
XRF_10 rf_9 rf_10 VSS rppd w=0.5u l=200u b=0 m=1
XRF_11 rf_10 rf_11 VSS rppd w=0.5u l=200u b=0 m=1
XRF_12 rf_11 rf_12 VSS rppd w=0.5u l=200u b=0 m=1
XRF_13 rf_12 rf_13 VSS rppd w=0.5u l=200u b=0 m=1
XRF_14 rf_13 rf_14 VSS rppd w=0.5u l=200u b=0 m=1
XRF_15 rf_14 rf_15 VSS rppd w=0.5u l=200u b=0 m=1
XRF_16 rf_15 rf_16 VSS rppd w=0.5u l=200u b=0 m=1
XRF_17 rf_16 rf_17 VSS rppd w=0.5u l=200u b=0 m=1
XRF_18 rf_17 rf_18 VSS rppd w=0.5u l=200u b=0 m=1
XRF_19 rf_18 rf_19 VSS rppd w=0.5u l=200u b=0 m=1
XRF_20 rf_19 rf_20 VSS rppd w=0.5u l=200u b=0 m=1
XRF_21 rf_20 rf_21 VSS rppd w=0.5u l=200u b=0 m=1
XRF_22 rf_21 rf_22 VSS rppd w=0.5u l=200u b=0 m=1
XRF_23 rf_22 rf_23 VSS rppd w=0.5u l=200u b=0 m=1
XRF_24 rf_23 rf_24 VSS rppd w=0.5u l=200u b=0 m=1
XRF_25 rf_24 VSS VSS rppd w=0.5u l=200u b=0 m=1
* end generated divider

.ends kv_rail
