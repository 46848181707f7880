* kv_core: Brokaw core, trim string, cascodes and the error amplifier input pair

.subckt kv_core VDD VSS VB E CAS D1 D2 TAIL O1P O1N T1 T2 T3 T4 T5 C1 C2 LK

* Collector cascodes
* VGS near 0.75 V holds the collectors about 0.1 V above VO
XMC1 D1 CAS C1 VSS sg13_hv_nmos w=4u l=1u ng=1
* eight times XMC1 for the 8:1 current
XMC2 D2 CAS C2 VSS sg13_hv_nmos w=32u l=1u ng=4
* dummy ring collectors: only nanoamperes of leakage flow here, so a long, narrow device
* raises its VGS and holds CD near C1 (a 4u/1u copy of XMC1 left CD at 1.50 V at 125 C)
XMCL LK CAS CD VSS sg13_hv_nmos w=0.5u l=10u ng=1

* Input pair, 200 um2 each
* An 800 um2 pair puts 2.3 pF on D1, a 150 kHz pole behind R_C1 that the loop can't cross.
* At 200 um2 D1 carries 0.33 pF and the offset stays within the sigma budget.
XM1 O1N D1 TAIL VSS sg13_hv_nmos w=20u l=10u ng=2
XM2 O1P D2 TAIL VSS sg13_hv_nmos w=20u l=10u ng=2
* edge dummies
XMD1 VSS VSS VSS VSS sg13_hv_nmos w=10u l=10u ng=1
XMD2 VSS VSS VSS VSS sg13_hv_nmos w=10u l=10u ng=1

* Sense node time constants
* XCD2 makes RC2*C(D2) equal RC1*C(D1), whose capacitance is mostly the gate of XM1
XCD2 D2 VSS cap_cmim w=42u l=42u

* R2 fine part, sets the zero-TC point with the mid code
XR2F R2T T5 VSS rppd w=1u l=2.6u b=0 m=1

* Estimated wire loads
XWVB VB VSS cap_cmim w=5.8u l=5.8u
XWE E VSS cap_cmim w=5.8u l=5.8u
XWD1 D1 VSS cap_cmim w=3.7u l=3.7u
XWC1 C1 VSS cap_cmim w=5.8u l=5.8u
XWC2 C2 VSS cap_cmim w=3.7u l=3.7u

* Load resistors, 88 and 11 units for V_RC = 0.5 V
* begin generated loads
XRC1_1 VDD rc1_1 VSS rppd w=1u l=20u b=0 m=1
XRC1_2 rc1_1 rc1_2 VSS rppd w=1u l=20u b=0 m=1
XRC1_3 rc1_2 rc1_3 VSS rppd w=1u l=20u b=0 m=1
XRC1_4 rc1_3 rc1_4 VSS rppd w=1u l=20u b=0 m=1
XRC1_5 rc1_4 rc1_5 VSS rppd w=1u l=20u b=0 m=1
XRC1_6 rc1_5 rc1_6 VSS rppd w=1u l=20u b=0 m=1
XRC1_7 rc1_6 rc1_7 VSS rppd w=1u l=20u b=0 m=1
XRC1_8 rc1_7 rc1_8 VSS rppd w=1u l=20u b=0 m=1
XRC1_9 rc1_8 rc1_9 VSS rppd w=1u l=20u b=0 m=1
XRC1_10 rc1_9 rc1_10 VSS rppd w=1u l=20u b=0 m=1
XRC1_11 rc1_10 rc1_11 VSS rppd w=1u l=20u b=0 m=1
XRC1_12 rc1_11 rc1_12 VSS rppd w=1u l=20u b=0 m=1
XRC1_13 rc1_12 rc1_13 VSS rppd w=1u l=20u b=0 m=1
XRC1_14 rc1_13 rc1_14 VSS rppd w=1u l=20u b=0 m=1
XRC1_15 rc1_14 rc1_15 VSS rppd w=1u l=20u b=0 m=1
XRC1_16 rc1_15 rc1_16 VSS rppd w=1u l=20u b=0 m=1
XRC1_17 rc1_16 rc1_17 VSS rppd w=1u l=20u b=0 m=1
XRC1_18 rc1_17 rc1_18 VSS rppd w=1u l=20u b=0 m=1
XRC1_19 rc1_18 rc1_19 VSS rppd w=1u l=20u b=0 m=1
XRC1_20 rc1_19 rc1_20 VSS rppd w=1u l=20u b=0 m=1
XRC1_21 rc1_20 rc1_21 VSS rppd w=1u l=20u b=0 m=1
XRC1_22 rc1_21 rc1_22 VSS rppd w=1u l=20u b=0 m=1
XRC1_23 rc1_22 rc1_23 VSS rppd w=1u l=20u b=0 m=1
XRC1_24 rc1_23 rc1_24 VSS rppd w=1u l=20u b=0 m=1
XRC1_25 rc1_24 rc1_25 VSS rppd w=1u l=20u b=0 m=1
XRC1_26 rc1_25 rc1_26 VSS rppd w=1u l=20u b=0 m=1
XRC1_27 rc1_26 rc1_27 VSS rppd w=1u l=20u b=0 m=1
XRC1_28 rc1_27 rc1_28 VSS rppd w=1u l=20u b=0 m=1
XRC1_29 rc1_28 rc1_29 VSS rppd w=1u l=20u b=0 m=1
XRC1_30 rc1_29 rc1_30 VSS rppd w=1u l=20u b=0 m=1
XRC1_31 rc1_30 rc1_31 VSS rppd w=1u l=20u b=0 m=1
XRC1_32 rc1_31 rc1_32 VSS rppd w=1u l=20u b=0 m=1
XRC1_33 rc1_32 rc1_33 VSS rppd w=1u l=20u b=0 m=1
XRC1_34 rc1_33 rc1_34 VSS rppd w=1u l=20u b=0 m=1
XRC1_35 rc1_34 rc1_35 VSS rppd w=1u l=20u b=0 m=1
XRC1_36 rc1_35 rc1_36 VSS rppd w=1u l=20u b=0 m=1
XRC1_37 rc1_36 rc1_37 VSS rppd w=1u l=20u b=0 m=1
XRC1_38 rc1_37 rc1_38 VSS rppd w=1u l=20u b=0 m=1
XRC1_39 rc1_38 rc1_39 VSS rppd w=1u l=20u b=0 m=1
XRC1_40 rc1_39 rc1_40 VSS rppd w=1u l=20u b=0 m=1
XRC1_41 rc1_40 rc1_41 VSS rppd w=1u l=20u b=0 m=1
XRC1_42 rc1_41 rc1_42 VSS rppd w=1u l=20u b=0 m=1
XRC1_43 rc1_42 rc1_43 VSS rppd w=1u l=20u b=0 m=1
XRC1_44 rc1_43 rc1_44 VSS rppd w=1u l=20u b=0 m=1
XRC1_45 rc1_44 rc1_45 VSS rppd w=1u l=20u b=0 m=1
XRC1_46 rc1_45 rc1_46 VSS rppd w=1u l=20u b=0 m=1
XRC1_47 rc1_46 rc1_47 VSS rppd w=1u l=20u b=0 m=1
XRC1_48 rc1_47 rc1_48 VSS rppd w=1u l=20u b=0 m=1
XRC1_49 rc1_48 rc1_49 VSS rppd w=1u l=20u b=0 m=1
XRC1_50 rc1_49 rc1_50 VSS rppd w=1u l=20u b=0 m=1
XRC1_51 rc1_50 rc1_51 VSS rppd w=1u l=20u b=0 m=1
XRC1_52 rc1_51 rc1_52 VSS rppd w=1u l=20u b=0 m=1
XRC1_53 rc1_52 rc1_53 VSS rppd w=1u l=20u b=0 m=1
XRC1_54 rc1_53 rc1_54 VSS rppd w=1u l=20u b=0 m=1
XRC1_55 rc1_54 rc1_55 VSS rppd w=1u l=20u b=0 m=1
XRC1_56 rc1_55 rc1_56 VSS rppd w=1u l=20u b=0 m=1
XRC1_57 rc1_56 rc1_57 VSS rppd w=1u l=20u b=0 m=1
XRC1_58 rc1_57 rc1_58 VSS rppd w=1u l=20u b=0 m=1
XRC1_59 rc1_58 rc1_59 VSS rppd w=1u l=20u b=0 m=1
XRC1_60 rc1_59 rc1_60 VSS rppd w=1u l=20u b=0 m=1
XRC1_61 rc1_60 rc1_61 VSS rppd w=1u l=20u b=0 m=1
XRC1_62 rc1_61 rc1_62 VSS rppd w=1u l=20u b=0 m=1
XRC1_63 rc1_62 rc1_63 VSS rppd w=1u l=20u b=0 m=1
XRC1_64 rc1_63 rc1_64 VSS rppd w=1u l=20u b=0 m=1
XRC1_65 rc1_64 rc1_65 VSS rppd w=1u l=20u b=0 m=1
XRC1_66 rc1_65 rc1_66 VSS rppd w=1u l=20u b=0 m=1
XRC1_67 rc1_66 rc1_67 VSS rppd w=1u l=20u b=0 m=1
XRC1_68 rc1_67 rc1_68 VSS rppd w=1u l=20u b=0 m=1
XRC1_69 rc1_68 rc1_69 VSS rppd w=1u l=20u b=0 m=1
XRC1_70 rc1_69 rc1_70 VSS rppd w=1u l=20u b=0 m=1
XRC1_71 rc1_70 rc1_71 VSS rppd w=1u l=20u b=0 m=1
XRC1_72 rc1_71 rc1_72 VSS rppd w=1u l=20u b=0 m=1
XRC1_73 rc1_72 rc1_73 VSS rppd w=1u l=20u b=0 m=1
XRC1_74 rc1_73 rc1_74 VSS rppd w=1u l=20u b=0 m=1
XRC1_75 rc1_74 rc1_75 VSS rppd w=1u l=20u b=0 m=1
XRC1_76 rc1_75 rc1_76 VSS rppd w=1u l=20u b=0 m=1
XRC1_77 rc1_76 rc1_77 VSS rppd w=1u l=20u b=0 m=1
XRC1_78 rc1_77 rc1_78 VSS rppd w=1u l=20u b=0 m=1
XRC1_79 rc1_78 rc1_79 VSS rppd w=1u l=20u b=0 m=1
XRC1_80 rc1_79 rc1_80 VSS rppd w=1u l=20u b=0 m=1
XRC1_81 rc1_80 rc1_81 VSS rppd w=1u l=20u b=0 m=1
XRC1_82 rc1_81 rc1_82 VSS rppd w=1u l=20u b=0 m=1
XRC1_83 rc1_82 rc1_83 VSS rppd w=1u l=20u b=0 m=1
XRC1_84 rc1_83 rc1_84 VSS rppd w=1u l=20u b=0 m=1
XRC1_85 rc1_84 rc1_85 VSS rppd w=1u l=20u b=0 m=1
XRC1_86 rc1_85 rc1_86 VSS rppd w=1u l=20u b=0 m=1
XRC1_87 rc1_86 rc1_87 VSS rppd w=1u l=20u b=0 m=1
XRC1_88 rc1_87 D1 VSS rppd w=1u l=20u b=0 m=1
XRC2_1 VDD rc2_1 VSS rppd w=1u l=20u b=0 m=1
XRC2_2 rc2_1 rc2_2 VSS rppd w=1u l=20u b=0 m=1
XRC2_3 rc2_2 rc2_3 VSS rppd w=1u l=20u b=0 m=1
XRC2_4 rc2_3 rc2_4 VSS rppd w=1u l=20u b=0 m=1
XRC2_5 rc2_4 rc2_5 VSS rppd w=1u l=20u b=0 m=1
XRC2_6 rc2_5 rc2_6 VSS rppd w=1u l=20u b=0 m=1
XRC2_7 rc2_6 rc2_7 VSS rppd w=1u l=20u b=0 m=1
XRC2_8 rc2_7 rc2_8 VSS rppd w=1u l=20u b=0 m=1
XRC2_9 rc2_8 rc2_9 VSS rppd w=1u l=20u b=0 m=1
XRC2_10 rc2_9 rc2_10 VSS rppd w=1u l=20u b=0 m=1
XRC2_11 rc2_10 D2 VSS rppd w=1u l=20u b=0 m=1
* end generated loads

* R1 and R2, unit rppd
* begin generated ptat
XR1_1 EQ1 r1_1 VSS rppd w=1u l=20u b=0 m=1
XR1_2 r1_1 r1_2 VSS rppd w=1u l=20u b=0 m=1
XR1_3 r1_2 r1_3 VSS rppd w=1u l=20u b=0 m=1
XR1_4 r1_3 r1_4 VSS rppd w=1u l=20u b=0 m=1
XR1_5 r1_4 r1_5 VSS rppd w=1u l=20u b=0 m=1
XR1_6 r1_5 r1_6 VSS rppd w=1u l=20u b=0 m=1
XR1_7 r1_6 r1_7 VSS rppd w=1u l=20u b=0 m=1
XR1_8 r1_7 r1_8 VSS rppd w=1u l=20u b=0 m=1
XR1_9 r1_8 r1_9 VSS rppd w=1u l=20u b=0 m=1
XR1_10 r1_9 r1_10 VSS rppd w=1u l=20u b=0 m=1
XR1_11 r1_10 r1_11 VSS rppd w=1u l=20u b=0 m=1
XR1_12 r1_11 r1_12 VSS rppd w=1u l=20u b=0 m=1
XR1_13 r1_12 r1_13 VSS rppd w=1u l=20u b=0 m=1
XR1_14 r1_13 r1_14 VSS rppd w=1u l=20u b=0 m=1
XR1_15 r1_14 r1_15 VSS rppd w=1u l=20u b=0 m=1
XR1_16 r1_15 r1_16 VSS rppd w=1u l=20u b=0 m=1
XR1_17 r1_16 r1_17 VSS rppd w=1u l=20u b=0 m=1
XR1_18 r1_17 r1_18 VSS rppd w=1u l=20u b=0 m=1
XR1_19 r1_18 E VSS rppd w=1u l=20u b=0 m=1
XR2_1 E r2_1 VSS rppd w=1u l=20u b=0 m=1
XR2_2 r2_1 r2_2 VSS rppd w=1u l=20u b=0 m=1
XR2_3 r2_2 r2_3 VSS rppd w=1u l=20u b=0 m=1
XR2_4 r2_3 r2_4 VSS rppd w=1u l=20u b=0 m=1
XR2_5 r2_4 r2_5 VSS rppd w=1u l=20u b=0 m=1
XR2_6 r2_5 r2_6 VSS rppd w=1u l=20u b=0 m=1
XR2_7 r2_6 R2T VSS rppd w=1u l=20u b=0 m=1
* end generated ptat

* Trim segments, binary, LSB near 1.5 mV at VREF
* begin generated trim
XRS4_1 T5 rs4_1 VSS rppd w=2u l=0.72u b=0 m=1
XRS4_2 rs4_1 rs4_2 VSS rppd w=2u l=0.72u b=0 m=1
XRS4_3 rs4_2 rs4_3 VSS rppd w=2u l=0.72u b=0 m=1
XRS4_4 rs4_3 rs4_4 VSS rppd w=2u l=0.72u b=0 m=1
XRS4_5 rs4_4 rs4_5 VSS rppd w=2u l=0.72u b=0 m=1
XRS4_6 rs4_5 rs4_6 VSS rppd w=2u l=0.72u b=0 m=1
XRS4_7 rs4_6 rs4_7 VSS rppd w=2u l=0.72u b=0 m=1
XRS4_8 rs4_7 rs4_8 VSS rppd w=2u l=0.72u b=0 m=1
XRS4_9 rs4_8 rs4_9 VSS rppd w=2u l=0.72u b=0 m=1
XRS4_10 rs4_9 rs4_10 VSS rppd w=2u l=0.72u b=0 m=1
XRS4_11 rs4_10 rs4_11 VSS rppd w=2u l=0.72u b=0 m=1
XRS4_12 rs4_11 rs4_12 VSS rppd w=2u l=0.72u b=0 m=1
XRS4_13 rs4_12 rs4_13 VSS rppd w=2u l=0.72u b=0 m=1
XRS4_14 rs4_13 rs4_14 VSS rppd w=2u l=0.72u b=0 m=1
XRS4_15 rs4_14 rs4_15 VSS rppd w=2u l=0.72u b=0 m=1
XRS4_16 rs4_15 T4 VSS rppd w=2u l=0.72u b=0 m=1
XRS3_1 T4 rs3_1 VSS rppd w=2u l=0.72u b=0 m=1
XRS3_2 rs3_1 rs3_2 VSS rppd w=2u l=0.72u b=0 m=1
XRS3_3 rs3_2 rs3_3 VSS rppd w=2u l=0.72u b=0 m=1
XRS3_4 rs3_3 rs3_4 VSS rppd w=2u l=0.72u b=0 m=1
XRS3_5 rs3_4 rs3_5 VSS rppd w=2u l=0.72u b=0 m=1
XRS3_6 rs3_5 rs3_6 VSS rppd w=2u l=0.72u b=0 m=1
XRS3_7 rs3_6 rs3_7 VSS rppd w=2u l=0.72u b=0 m=1
XRS3_8 rs3_7 T3 VSS rppd w=2u l=0.72u b=0 m=1
XRS2_1 T3 rs2_1 VSS rppd w=2u l=0.72u b=0 m=1
XRS2_2 rs2_1 rs2_2 VSS rppd w=2u l=0.72u b=0 m=1
XRS2_3 rs2_2 rs2_3 VSS rppd w=2u l=0.72u b=0 m=1
XRS2_4 rs2_3 T2 VSS rppd w=2u l=0.72u b=0 m=1
XRS1_1 T2 rs1_1 VSS rppd w=2u l=0.72u b=0 m=1
XRS1_2 rs1_1 T1 VSS rppd w=2u l=0.72u b=0 m=1
XRS0_1 T1 VSS VSS rppd w=2u l=0.72u b=0 m=1
* end generated trim

* npn array: Q1 512 units, Q2 64 units, 100 dummy ring units as the leakage replica
* begin generated array
XQ1_1 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_2 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_3 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_4 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_5 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_6 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_7 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_8 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_9 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_10 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_11 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_12 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_13 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_14 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_15 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_16 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_17 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_18 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_19 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_20 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_21 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_22 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_23 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_24 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_25 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_26 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_27 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_28 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_29 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_30 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_31 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_32 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_33 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_34 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_35 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_36 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_37 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_38 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_39 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_40 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_41 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_42 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_43 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_44 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_45 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_46 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_47 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_48 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_49 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_50 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_51 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_52 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_53 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_54 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_55 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_56 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_57 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_58 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_59 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_60 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_61 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_62 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_63 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_64 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_65 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_66 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_67 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_68 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_69 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_70 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_71 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_72 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_73 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_74 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_75 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_76 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_77 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_78 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_79 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_80 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_81 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_82 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_83 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_84 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_85 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_86 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_87 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_88 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_89 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_90 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_91 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_92 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_93 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_94 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_95 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_96 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_97 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_98 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_99 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_100 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_101 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_102 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_103 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_104 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_105 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_106 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_107 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_108 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_109 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_110 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_111 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_112 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_113 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_114 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_115 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_116 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_117 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_118 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_119 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_120 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_121 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_122 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_123 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_124 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_125 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_126 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_127 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_128 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_129 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_130 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_131 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_132 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_133 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_134 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_135 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_136 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_137 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_138 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_139 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_140 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_141 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_142 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_143 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_144 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_145 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_146 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_147 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_148 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_149 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_150 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_151 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_152 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_153 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_154 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_155 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_156 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_157 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_158 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_159 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_160 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_161 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_162 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_163 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_164 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_165 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_166 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_167 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_168 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_169 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_170 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_171 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_172 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_173 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_174 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_175 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_176 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_177 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_178 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_179 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_180 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_181 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_182 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_183 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_184 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_185 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_186 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_187 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_188 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_189 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_190 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_191 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_192 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_193 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_194 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_195 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_196 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_197 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_198 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_199 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_200 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_201 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_202 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_203 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_204 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_205 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_206 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_207 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_208 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_209 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_210 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_211 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_212 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_213 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_214 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_215 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_216 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_217 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_218 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_219 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_220 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_221 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_222 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_223 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_224 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_225 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_226 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_227 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_228 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_229 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_230 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_231 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_232 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_233 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_234 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_235 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_236 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_237 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_238 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_239 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_240 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_241 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_242 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_243 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_244 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_245 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_246 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_247 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_248 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_249 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_250 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_251 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_252 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_253 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_254 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_255 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_256 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_257 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_258 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_259 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_260 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_261 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_262 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_263 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_264 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_265 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_266 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_267 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_268 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_269 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_270 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_271 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_272 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_273 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_274 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_275 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_276 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_277 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_278 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_279 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_280 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_281 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_282 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_283 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_284 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_285 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_286 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_287 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_288 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_289 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_290 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_291 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_292 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_293 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_294 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_295 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_296 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_297 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_298 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_299 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_300 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_301 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_302 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_303 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_304 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_305 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_306 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_307 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_308 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_309 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_310 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_311 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_312 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_313 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_314 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_315 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_316 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_317 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_318 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_319 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_320 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_321 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_322 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_323 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_324 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_325 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_326 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_327 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_328 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_329 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_330 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_331 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_332 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_333 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_334 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_335 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_336 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_337 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_338 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_339 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_340 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_341 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_342 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_343 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_344 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_345 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_346 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_347 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_348 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_349 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_350 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_351 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_352 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_353 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_354 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_355 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_356 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_357 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_358 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_359 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_360 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_361 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_362 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_363 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_364 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_365 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_366 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_367 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_368 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_369 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_370 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_371 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_372 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_373 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_374 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_375 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_376 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_377 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_378 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_379 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_380 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_381 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_382 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_383 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_384 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_385 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_386 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_387 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_388 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_389 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_390 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_391 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_392 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_393 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_394 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_395 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_396 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_397 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_398 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_399 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_400 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_401 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_402 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_403 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_404 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_405 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_406 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_407 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_408 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_409 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_410 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_411 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_412 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_413 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_414 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_415 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_416 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_417 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_418 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_419 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_420 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_421 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_422 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_423 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_424 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_425 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_426 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_427 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_428 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_429 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_430 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_431 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_432 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_433 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_434 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_435 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_436 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_437 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_438 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_439 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_440 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_441 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_442 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_443 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_444 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_445 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_446 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_447 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_448 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_449 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_450 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_451 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_452 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_453 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_454 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_455 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_456 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_457 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_458 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_459 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_460 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_461 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_462 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_463 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_464 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_465 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_466 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_467 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_468 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_469 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_470 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_471 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_472 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_473 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_474 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_475 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_476 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_477 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_478 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_479 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_480 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_481 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_482 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_483 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_484 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_485 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_486 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_487 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_488 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_489 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_490 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_491 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_492 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_493 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_494 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_495 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_496 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_497 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_498 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_499 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_500 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_501 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_502 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_503 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_504 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_505 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_506 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_507 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_508 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_509 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_510 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_511 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ1_512 C1 VB EQ1 VSS npn13G2 Nx=1 selft=0
XQ2_1 C2 VB E VSS npn13G2 Nx=1 selft=0
XQ2_2 C2 VB E VSS npn13G2 Nx=1 selft=0
XQ2_3 C2 VB E VSS npn13G2 Nx=1 selft=0
XQ2_4 C2 VB E VSS npn13G2 Nx=1 selft=0
XQ2_5 C2 VB E VSS npn13G2 Nx=1 selft=0
XQ2_6 C2 VB E VSS npn13G2 Nx=1 selft=0
XQ2_7 C2 VB E VSS npn13G2 Nx=1 selft=0
XQ2_8 C2 VB E VSS npn13G2 Nx=1 selft=0
XQ2_9 C2 VB E VSS npn13G2 Nx=1 selft=0
XQ2_10 C2 VB E VSS npn13G2 Nx=1 selft=0
XQ2_11 C2 VB E VSS npn13G2 Nx=1 selft=0
XQ2_12 C2 VB E VSS npn13G2 Nx=1 selft=0
XQ2_13 C2 VB E VSS npn13G2 Nx=1 selft=0
XQ2_14 C2 VB E VSS npn13G2 Nx=1 selft=0
XQ2_15 C2 VB E VSS npn13G2 Nx=1 selft=0
XQ2_16 C2 VB E VSS npn13G2 Nx=1 selft=0
XQ2_17 C2 VB E VSS npn13G2 Nx=1 selft=0
XQ2_18 C2 VB E VSS npn13G2 Nx=1 selft=0
XQ2_19 C2 VB E VSS npn13G2 Nx=1 selft=0
XQ2_20 C2 VB E VSS npn13G2 Nx=1 selft=0
XQ2_21 C2 VB E VSS npn13G2 Nx=1 selft=0
XQ2_22 C2 VB E VSS npn13G2 Nx=1 selft=0
XQ2_23 C2 VB E VSS npn13G2 Nx=1 selft=0
XQ2_24 C2 VB E VSS npn13G2 Nx=1 selft=0
XQ2_25 C2 VB E VSS npn13G2 Nx=1 selft=0
XQ2_26 C2 VB E VSS npn13G2 Nx=1 selft=0
XQ2_27 C2 VB E VSS npn13G2 Nx=1 selft=0
XQ2_28 C2 VB E VSS npn13G2 Nx=1 selft=0
XQ2_29 C2 VB E VSS npn13G2 Nx=1 selft=0
XQ2_30 C2 VB E VSS npn13G2 Nx=1 selft=0
XQ2_31 C2 VB E VSS npn13G2 Nx=1 selft=0
XQ2_32 C2 VB E VSS npn13G2 Nx=1 selft=0
XQ2_33 C2 VB E VSS npn13G2 Nx=1 selft=0
XQ2_34 C2 VB E VSS npn13G2 Nx=1 selft=0
XQ2_35 C2 VB E VSS npn13G2 Nx=1 selft=0
XQ2_36 C2 VB E VSS npn13G2 Nx=1 selft=0
XQ2_37 C2 VB E VSS npn13G2 Nx=1 selft=0
XQ2_38 C2 VB E VSS npn13G2 Nx=1 selft=0
XQ2_39 C2 VB E VSS npn13G2 Nx=1 selft=0
XQ2_40 C2 VB E VSS npn13G2 Nx=1 selft=0
XQ2_41 C2 VB E VSS npn13G2 Nx=1 selft=0
XQ2_42 C2 VB E VSS npn13G2 Nx=1 selft=0
XQ2_43 C2 VB E VSS npn13G2 Nx=1 selft=0
XQ2_44 C2 VB E VSS npn13G2 Nx=1 selft=0
XQ2_45 C2 VB E VSS npn13G2 Nx=1 selft=0
XQ2_46 C2 VB E VSS npn13G2 Nx=1 selft=0
XQ2_47 C2 VB E VSS npn13G2 Nx=1 selft=0
XQ2_48 C2 VB E VSS npn13G2 Nx=1 selft=0
XQ2_49 C2 VB E VSS npn13G2 Nx=1 selft=0
XQ2_50 C2 VB E VSS npn13G2 Nx=1 selft=0
XQ2_51 C2 VB E VSS npn13G2 Nx=1 selft=0
XQ2_52 C2 VB E VSS npn13G2 Nx=1 selft=0
XQ2_53 C2 VB E VSS npn13G2 Nx=1 selft=0
XQ2_54 C2 VB E VSS npn13G2 Nx=1 selft=0
XQ2_55 C2 VB E VSS npn13G2 Nx=1 selft=0
XQ2_56 C2 VB E VSS npn13G2 Nx=1 selft=0
XQ2_57 C2 VB E VSS npn13G2 Nx=1 selft=0
XQ2_58 C2 VB E VSS npn13G2 Nx=1 selft=0
XQ2_59 C2 VB E VSS npn13G2 Nx=1 selft=0
XQ2_60 C2 VB E VSS npn13G2 Nx=1 selft=0
XQ2_61 C2 VB E VSS npn13G2 Nx=1 selft=0
XQ2_62 C2 VB E VSS npn13G2 Nx=1 selft=0
XQ2_63 C2 VB E VSS npn13G2 Nx=1 selft=0
XQ2_64 C2 VB E VSS npn13G2 Nx=1 selft=0
XQD_1 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_2 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_3 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_4 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_5 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_6 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_7 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_8 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_9 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_10 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_11 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_12 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_13 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_14 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_15 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_16 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_17 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_18 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_19 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_20 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_21 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_22 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_23 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_24 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_25 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_26 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_27 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_28 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_29 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_30 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_31 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_32 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_33 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_34 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_35 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_36 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_37 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_38 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_39 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_40 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_41 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_42 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_43 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_44 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_45 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_46 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_47 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_48 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_49 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_50 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_51 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_52 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_53 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_54 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_55 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_56 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_57 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_58 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_59 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_60 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_61 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_62 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_63 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_64 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_65 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_66 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_67 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_68 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_69 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_70 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_71 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_72 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_73 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_74 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_75 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_76 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_77 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_78 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_79 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_80 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_81 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_82 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_83 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_84 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_85 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_86 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_87 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_88 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_89 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_90 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_91 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_92 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_93 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_94 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_95 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_96 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_97 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_98 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_99 CD VSS VSS VSS npn13G2 Nx=1 selft=0
XQD_100 CD VSS VSS VSS npn13G2 Nx=1 selft=0
* end generated array

.ends kv_core
