* kv_curv: curvature branch, Q3 at a constant current injecting into E through R3

.subckt kv_curv VR VSS VB E CAS ICONST

* Q3, 48 units at the Q2 current density so that R3 carries little constant current
* begin generated q3
XQ3_1 C3 VB E3 VSS npn13G2 Nx=1 selft=0
XQ3_2 C3 VB E3 VSS npn13G2 Nx=1 selft=0
XQ3_3 C3 VB E3 VSS npn13G2 Nx=1 selft=0
XQ3_4 C3 VB E3 VSS npn13G2 Nx=1 selft=0
XQ3_5 C3 VB E3 VSS npn13G2 Nx=1 selft=0
XQ3_6 C3 VB E3 VSS npn13G2 Nx=1 selft=0
XQ3_7 C3 VB E3 VSS npn13G2 Nx=1 selft=0
XQ3_8 C3 VB E3 VSS npn13G2 Nx=1 selft=0
XQ3_9 C3 VB E3 VSS npn13G2 Nx=1 selft=0
XQ3_10 C3 VB E3 VSS npn13G2 Nx=1 selft=0
XQ3_11 C3 VB E3 VSS npn13G2 Nx=1 selft=0
XQ3_12 C3 VB E3 VSS npn13G2 Nx=1 selft=0
XQ3_13 C3 VB E3 VSS npn13G2 Nx=1 selft=0
XQ3_14 C3 VB E3 VSS npn13G2 Nx=1 selft=0
XQ3_15 C3 VB E3 VSS npn13G2 Nx=1 selft=0
XQ3_16 C3 VB E3 VSS npn13G2 Nx=1 selft=0
XQ3_17 C3 VB E3 VSS npn13G2 Nx=1 selft=0
XQ3_18 C3 VB E3 VSS npn13G2 Nx=1 selft=0
XQ3_19 C3 VB E3 VSS npn13G2 Nx=1 selft=0
XQ3_20 C3 VB E3 VSS npn13G2 Nx=1 selft=0
XQ3_21 C3 VB E3 VSS npn13G2 Nx=1 selft=0
XQ3_22 C3 VB E3 VSS npn13G2 Nx=1 selft=0
XQ3_23 C3 VB E3 VSS npn13G2 Nx=1 selft=0
XQ3_24 C3 VB E3 VSS npn13G2 Nx=1 selft=0
XQ3_25 C3 VB E3 VSS npn13G2 Nx=1 selft=0
XQ3_26 C3 VB E3 VSS npn13G2 Nx=1 selft=0
XQ3_27 C3 VB E3 VSS npn13G2 Nx=1 selft=0
XQ3_28 C3 VB E3 VSS npn13G2 Nx=1 selft=0
XQ3_29 C3 VB E3 VSS npn13G2 Nx=1 selft=0
XQ3_30 C3 VB E3 VSS npn13G2 Nx=1 selft=0
XQ3_31 C3 VB E3 VSS npn13G2 Nx=1 selft=0
XQ3_32 C3 VB E3 VSS npn13G2 Nx=1 selft=0
XQ3_33 C3 VB E3 VSS npn13G2 Nx=1 selft=0
XQ3_34 C3 VB E3 VSS npn13G2 Nx=1 selft=0
XQ3_35 C3 VB E3 VSS npn13G2 Nx=1 selft=0
XQ3_36 C3 VB E3 VSS npn13G2 Nx=1 selft=0
XQ3_37 C3 VB E3 VSS npn13G2 Nx=1 selft=0
XQ3_38 C3 VB E3 VSS npn13G2 Nx=1 selft=0
XQ3_39 C3 VB E3 VSS npn13G2 Nx=1 selft=0
XQ3_40 C3 VB E3 VSS npn13G2 Nx=1 selft=0
XQ3_41 C3 VB E3 VSS npn13G2 Nx=1 selft=0
XQ3_42 C3 VB E3 VSS npn13G2 Nx=1 selft=0
XQ3_43 C3 VB E3 VSS npn13G2 Nx=1 selft=0
XQ3_44 C3 VB E3 VSS npn13G2 Nx=1 selft=0
XQ3_45 C3 VB E3 VSS npn13G2 Nx=1 selft=0
XQ3_46 C3 VB E3 VSS npn13G2 Nx=1 selft=0
XQ3_47 C3 VB E3 VSS npn13G2 Nx=1 selft=0
XQ3_48 C3 VB E3 VSS npn13G2 Nx=1 selft=0
* end generated q3
* cascode keeps C3 near the other collectors
XMC3 VR CAS C3 VSS sg13_hv_nmos w=12u l=1u ng=2

* Constant current sink, 1:1 from ICONST
XMS0 ICONST ICONST VSS VSS sg13_hv_nmos w=8u l=8u ng=2
XMS1 E3 ICONST VSS VSS sg13_hv_nmos w=8u l=8u ng=2

* R3 fine part
XR3F R3T E VSS rppd w=1u l=10u b=0 m=1

* R3, unit rppd
* begin generated r3
XR3_1 E3 r3_1 VSS rppd w=1u l=20u b=0 m=1
XR3_2 r3_1 r3_2 VSS rppd w=1u l=20u b=0 m=1
XR3_3 r3_2 R3T VSS rppd w=1u l=20u b=0 m=1
* end generated r3

.ends kv_curv
