* kv_bias: PTAT bias on VR, its copy on VDD, the cascode gate CAS and the leakage replica mirror

.subckt kv_bias VDD VR VSS VB VO CAS NBIAS PBIAS PV NREF C1 C2 LK CD HOLD

* PTAT replica, 16 units at the Q2 density
* begin generated replica
XQP_1 CP VB EP VSS npn13G2 Nx=1 selft=0
XQP_2 CP VB EP VSS npn13G2 Nx=1 selft=0
XQP_3 CP VB EP VSS npn13G2 Nx=1 selft=0
XQP_4 CP VB EP VSS npn13G2 Nx=1 selft=0
XQP_5 CP VB EP VSS npn13G2 Nx=1 selft=0
XQP_6 CP VB EP VSS npn13G2 Nx=1 selft=0
XQP_7 CP VB EP VSS npn13G2 Nx=1 selft=0
XQP_8 CP VB EP VSS npn13G2 Nx=1 selft=0
XQP_9 CP VB EP VSS npn13G2 Nx=1 selft=0
XQP_10 CP VB EP VSS npn13G2 Nx=1 selft=0
XQP_11 CP VB EP VSS npn13G2 Nx=1 selft=0
XQP_12 CP VB EP VSS npn13G2 Nx=1 selft=0
XQP_13 CP VB EP VSS npn13G2 Nx=1 selft=0
XQP_14 CP VB EP VSS npn13G2 Nx=1 selft=0
XQP_15 CP VB EP VSS npn13G2 Nx=1 selft=0
XQP_16 CP VB EP VSS npn13G2 Nx=1 selft=0
* end generated replica
* Collector clamp
* VR follows VDD while HOLD is low, and a collector straight on the PBIAS diode would then
* sit near VDD less one VSG. XMCP keeps CP a little above VB whatever VR does, and in
* regulation it sits near triode. Its gate comes from VB and VR alone, so the bias still
* starts from VB without CAS.
XMCP PBIAS GP CP VSS sg13_hv_nmos w=4u l=1u ng=1
XMGP VSS VB GP GP sg13_hv_pmos w=2u l=4u ng=1
XRGP VR GP VSS rppd w=0.5u l=1920u b=0 m=1

* PMOS bias mirror on VR
XMP0 PBIAS PBIAS VR VR sg13_hv_pmos w=4u l=4u ng=1
XMP1 NBIAS PBIAS VR VR sg13_hv_pmos w=4u l=4u ng=1
* NBIAS unit, copied by the tail, the cascode bias, the CAS feed and its sink
XMN0 NBIAS NBIAS VSS VSS sg13_hv_nmos w=4u l=8u ng=1

* Bias copy on VDD for the start-up
XMNV PV NBIAS VSS VSS sg13_hv_nmos w=4u l=8u ng=1
XMV0 PV PV VDD VDD sg13_hv_pmos w=4u l=4u ng=1
* start-up reference, a quarter unit at the unit density
XMVN NREF PV VDD VDD sg13_hv_pmos w=1u l=4u ng=1
XMNF NREF NREF VSS VSS sg13_hv_nmos w=1u l=8u ng=1

* CAS feed, half a bias unit from VDD, cascoded
* XMNC is cascoded because its drain follows VDD, and its output conductance put about
* -60 dB of the supply on CAS at ff_hot. The cascode gate is VR rather than VO: with VO held
* near 1 V during start-up, a gate on VO left XMNC in triode at ss_cold and the feed off.
XMNC PFN NBIAS VSS VSS sg13_hv_nmos w=2u l=8u ng=1
XMNCC PF VR PFN VSS sg13_hv_nmos w=4u l=2u ng=1
XMPF PF PF VDD VDD sg13_hv_pmos w=16u l=4u ng=1
XMV1 VC1 PF VDD VDD sg13_hv_pmos w=16u l=4u ng=1
XMV1C CASR PFC VC1 VC1 sg13_hv_pmos w=16u l=4u ng=1

* Feed cascode gate
* PFC sits one feed VSG and one drop across XRFC below VDD, which leaves XMV1 0.21 to
* 0.41 V across it from -40 to 125 C. The drop has its own diode: the capacitance of XRFC to the
* substrate, carried by XMPF, put -62 dB of the supply on CAS at 10 kHz. XMV1C sits in its
* own well so that body effect does not eat into XMV1's drop.
XMPB PB PB VDD VDD sg13_hv_pmos w=8u l=4u ng=1
XRFC PB PFC VSS rppd w=0.5u l=2400u b=0 m=1
XMNFC PFC NBIAS VSS VSS sg13_hv_nmos w=1u l=8u ng=1

* CAS level
* XMF is a diode at a quarter of XMC1's current density, so CAS sits one collector-cascode
* VGS above VO less about 50 mV, and the collectors about 0.15 V above VB at every process
* and temperature. XMSK takes the feed back out of VO, so M6 and its copies don't see it.
XMF CASR CASR VO VSS sg13_hv_nmos w=8u l=1u ng=1
XMSK VO NBIAS VSS VSS sg13_hv_nmos w=2u l=8u ng=1

* CAS filter, pole near 30 kHz
* Without it the collectors and the ring follow VO near the core loop's crossover, and the
* ring's collector capacitance, charged through XMCL, is mirrored into C1. At 125 C the
* mirror is fast enough to pass that current, and the drawn core oscillated near 185 kHz at
* tt. The 1 pF is charged by the feed alone, so it is kept small.
XRCAS CASR CAS VSS rppd w=0.5u l=9600u b=0 m=1
XCCAS CAS VSS cap_cmim w=26u l=26u

* CAS start-up
* While HOLD is low the filter is bypassed and four more feed units charge CAS, so CAS is at
* its level when HOLD is released. On the feed alone, through the filter, CAS took about
* 20 us to rise after the bias came up, and the core's collectors sat in saturation. The
* boost is a copy of the feed, so CAS rises only to VO plus XMF's VGS at five times the
* feed: a boost on a PMOS with its gate at VSS put the collectors at 1.72 V at ff and -40 C.
* XMCS is small and sits in a well of its own on CASR: with its well on VDD, its junctions
* put the supply on CAS at -49 dB.
XMCS CAS HOLD CASR CASR sg13_hv_pmos w=0.5u l=1u ng=1
XMCB CB PF VDD VDD sg13_hv_pmos w=64u l=4u ng=4
XMCBS CASR HOLD CB VDD sg13_hv_pmos w=2u l=1u ng=1

* Leakage replica mirror, wide-swing cascode, 37 units in and 250 and 31 out
* The outputs are 2.3% short of the unit ratio (148 ring units against 1024 and 128). With their
* bases on VSS the ring units leak about 5 pA each across the collector-base junction at 125 C,
* against 3 pA for Q1 and Q2, whose collectors sit only 0.15 V above their bases.
XML0 LA LK VR VR sg13_hv_pmos w=3.7u l=4u ng=1
XML0C LK LCB LA VR sg13_hv_pmos w=3.7u l=4u ng=1
XML1 LB1 LK VR VR sg13_hv_pmos w=25.0u l=4u ng=4
XML1C C1 LCB LB1 VR sg13_hv_pmos w=25.0u l=4u ng=4
XML2 LB2 LK VR VR sg13_hv_pmos w=3.1u l=4u ng=1
XML2C C2 LCB LB2 VR sg13_hv_pmos w=3.1u l=4u ng=1
* Cascode gate
* A quarter unit on a 1u/6u diode leaves the mirror devices 0.13 V over VDSAT at -40 C. At
* 125 C the input cascode XML0C then sits in triode, which moves the replica current by
* less than 0.01%, since XML0 and XML1 keep equal drains.
XMLB LCB LCB VR VR sg13_hv_pmos w=1u l=6u ng=1
XMNLB LCB NBIAS VSS VSS sg13_hv_nmos w=1u l=8u ng=1

* Floor currents
* About 2 nA into LK and the same share of each output, so that no node of the mirror is
* set by leakage alone at 27 C and below. The sinks on C1 and C2 take back what the mirror
* returns of the LK floor, and their error is PTAT, which the trim removes.
XMFR NF PBIAS VR VR sg13_hv_pmos w=0.5u l=10u ng=1
XMFD NF NF VSS VSS sg13_hv_nmos w=92.5u l=10u ng=10
XMFK CD NF VSS VSS sg13_hv_nmos w=3.7u l=10u ng=1
XMF1 C1 NF VSS VSS sg13_hv_nmos w=25.0u l=10u ng=4
XMF2 C2 NF VSS VSS sg13_hv_nmos w=3.1u l=10u ng=1

* R_P, 76 units for about 1 uA
* begin generated ptat
XRP_1 EP rp_1 VSS rppd w=1u l=20u b=0 m=1
XRP_2 rp_1 rp_2 VSS rppd w=1u l=20u b=0 m=1
XRP_3 rp_2 rp_3 VSS rppd w=1u l=20u b=0 m=1
XRP_4 rp_3 rp_4 VSS rppd w=1u l=20u b=0 m=1
XRP_5 rp_4 rp_5 VSS rppd w=1u l=20u b=0 m=1
XRP_6 rp_5 rp_6 VSS rppd w=1u l=20u b=0 m=1
XRP_7 rp_6 rp_7 VSS rppd w=1u l=20u b=0 m=1
XRP_8 rp_7 rp_8 VSS rppd w=1u l=20u b=0 m=1
XRP_9 rp_8 rp_9 VSS rppd w=1u l=20u b=0 m=1
XRP_10 rp_9 rp_10 VSS rppd w=1u l=20u b=0 m=1
XRP_11 rp_10 rp_11 VSS rppd w=1u l=20u b=0 m=1
XRP_12 rp_11 rp_12 VSS rppd w=1u l=20u b=0 m=1
XRP_13 rp_12 rp_13 VSS rppd w=1u l=20u b=0 m=1
XRP_14 rp_13 rp_14 VSS rppd w=1u l=20u b=0 m=1
XRP_15 rp_14 rp_15 VSS rppd w=1u l=20u b=0 m=1
XRP_16 rp_15 rp_16 VSS rppd w=1u l=20u b=0 m=1
XRP_17 rp_16 rp_17 VSS rppd w=1u l=20u b=0 m=1
XRP_18 rp_17 rp_18 VSS rppd w=1u l=20u b=0 m=1
XRP_19 rp_18 rp_19 VSS rppd w=1u l=20u b=0 m=1
XRP_20 rp_19 rp_20 VSS rppd w=1u l=20u b=0 m=1
XRP_21 rp_20 rp_21 VSS rppd w=1u l=20u b=0 m=1
XRP_22 rp_21 rp_22 VSS rppd w=1u l=20u b=0 m=1
XRP_23 rp_22 rp_23 VSS rppd w=1u l=20u b=0 m=1
XRP_24 rp_23 rp_24 VSS rppd w=1u l=20u b=0 m=1
XRP_25 rp_24 rp_25 VSS rppd w=1u l=20u b=0 m=1
XRP_26 rp_25 rp_26 VSS rppd w=1u l=20u b=0 m=1
XRP_27 rp_26 rp_27 VSS rppd w=1u l=20u b=0 m=1
XRP_28 rp_27 rp_28 VSS rppd w=1u l=20u b=0 m=1
XRP_29 rp_28 rp_29 VSS rppd w=1u l=20u b=0 m=1
XRP_30 rp_29 rp_30 VSS rppd w=1u l=20u b=0 m=1
XRP_31 rp_30 rp_31 VSS rppd w=1u l=20u b=0 m=1
XRP_32 rp_31 rp_32 VSS rppd w=1u l=20u b=0 m=1
XRP_33 rp_32 rp_33 VSS rppd w=1u l=20u b=0 m=1
XRP_34 rp_33 rp_34 VSS rppd w=1u l=20u b=0 m=1
XRP_35 rp_34 rp_35 VSS rppd w=1u l=20u b=0 m=1
XRP_36 rp_35 rp_36 VSS rppd w=1u l=20u b=0 m=1
XRP_37 rp_36 rp_37 VSS rppd w=1u l=20u b=0 m=1
XRP_38 rp_37 rp_38 VSS rppd w=1u l=20u b=0 m=1
XRP_39 rp_38 rp_39 VSS rppd w=1u l=20u b=0 m=1
XRP_40 rp_39 rp_40 VSS rppd w=1u l=20u b=0 m=1
XRP_41 rp_40 rp_41 VSS rppd w=1u l=20u b=0 m=1
XRP_42 rp_41 rp_42 VSS rppd w=1u l=20u b=0 m=1
XRP_43 rp_42 rp_43 VSS rppd w=1u l=20u b=0 m=1
XRP_44 rp_43 rp_44 VSS rppd w=1u l=20u b=0 m=1
XRP_45 rp_44 rp_45 VSS rppd w=1u l=20u b=0 m=1
XRP_46 rp_45 rp_46 VSS rppd w=1u l=20u b=0 m=1
XRP_47 rp_46 rp_47 VSS rppd w=1u l=20u b=0 m=1
XRP_48 rp_47 rp_48 VSS rppd w=1u l=20u b=0 m=1
XRP_49 rp_48 rp_49 VSS rppd w=1u l=20u b=0 m=1
XRP_50 rp_49 rp_50 VSS rppd w=1u l=20u b=0 m=1
XRP_51 rp_50 rp_51 VSS rppd w=1u l=20u b=0 m=1
XRP_52 rp_51 rp_52 VSS rppd w=1u l=20u b=0 m=1
XRP_53 rp_52 rp_53 VSS rppd w=1u l=20u b=0 m=1
XRP_54 rp_53 rp_54 VSS rppd w=1u l=20u b=0 m=1
XRP_55 rp_54 rp_55 VSS rppd w=1u l=20u b=0 m=1
XRP_56 rp_55 rp_56 VSS rppd w=1u l=20u b=0 m=1
XRP_57 rp_56 rp_57 VSS rppd w=1u l=20u b=0 m=1
XRP_58 rp_57 rp_58 VSS rppd w=1u l=20u b=0 m=1
XRP_59 rp_58 rp_59 VSS rppd w=1u l=20u b=0 m=1
XRP_60 rp_59 rp_60 VSS rppd w=1u l=20u b=0 m=1
XRP_61 rp_60 rp_61 VSS rppd w=1u l=20u b=0 m=1
XRP_62 rp_61 rp_62 VSS rppd w=1u l=20u b=0 m=1
XRP_63 rp_62 rp_63 VSS rppd w=1u l=20u b=0 m=1
XRP_64 rp_63 rp_64 VSS rppd w=1u l=20u b=0 m=1
XRP_65 rp_64 rp_65 VSS rppd w=1u l=20u b=0 m=1
XRP_66 rp_65 rp_66 VSS rppd w=1u l=20u b=0 m=1
XRP_67 rp_66 rp_67 VSS rppd w=1u l=20u b=0 m=1
XRP_68 rp_67 rp_68 VSS rppd w=1u l=20u b=0 m=1
XRP_69 rp_68 rp_69 VSS rppd w=1u l=20u b=0 m=1
XRP_70 rp_69 rp_70 VSS rppd w=1u l=20u b=0 m=1
XRP_71 rp_70 rp_71 VSS rppd w=1u l=20u b=0 m=1
XRP_72 rp_71 rp_72 VSS rppd w=1u l=20u b=0 m=1
XRP_73 rp_72 rp_73 VSS rppd w=1u l=20u b=0 m=1
XRP_74 rp_73 rp_74 VSS rppd w=1u l=20u b=0 m=1
XRP_75 rp_74 rp_75 VSS rppd w=1u l=20u b=0 m=1
XRP_76 rp_75 VSS VSS rppd w=1u l=20u b=0 m=1
* end generated ptat

.ends kv_bias
