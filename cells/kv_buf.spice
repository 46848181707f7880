* kv_buf: unity-gain Miller buffer from VO to VREF

.subckt kv_buf VDD VSS VO VREF FB IBUF

* Bias from IBUF
* diode of two 10u fingers, sets the unit for XM7
XM6 IBUF IBUF VSS VSS sg13_hv_nmos w=20u l=10u ng=2
* one finger, half of IBUF into bias_p
XM7 bias_p IBUF VSS VSS sg13_hv_nmos w=10u l=10u ng=1
* PMOS unit, short L keeps bias_p light
XM8 bias_p bias_p VDD VDD sg13_hv_pmos w=2u l=2u ng=1
* one unit, 0.8 uA tail
XM9 tail bias_p VDD VDD sg13_hv_pmos w=2u l=2u ng=1
* 13 units, 10.4 uA pull-up
* At the lowest IBUF (1.4 uA) the pull-up still gives 9.1 uA, which leaves about 4 uA in XM5
* after the 5 uA load. With less current in XM5 the output pole moves down toward the crossover.
XM10 VREF bias_p VDD VDD sg13_hv_pmos w=26u l=2u ng=13

* Input pair
* Gate lengths stay at or below 10 um, the fitted range of the hv models, so the offset
* area comes from width. The n-well sits on tail to avoid the body effect, which leaves
* XM9 0.67 V across it with VO at 1.23 V and VDD at 2.7 V (ss, -40 C).
* 400 um2 for offset
XM1 stage1 VO tail tail sg13_hv_pmos w=50u l=8u ng=5
* 400 um2 for offset
XM2 mirror FB tail tail sg13_hv_pmos w=50u l=8u ng=5
* 400 um2 for offset
XM3 mirror mirror VSS VSS sg13_hv_nmos w=40u l=10u ng=4
* 400 um2 for offset
XM4 stage1 mirror VSS VSS sg13_hv_nmos w=40u l=10u ng=4

* Output stage
* short L keeps the load on stage1 small
XM5 VREF stage1 VSS VSS sg13_hv_nmos w=60u l=1u ng=6

* Compensation
* 58.5 kohm puts the left-half-plane zero near the output pole
XR1 stage1 zero VSS rppd w=0.5u l=115u b=0 m=1
* 3.5 pF for a 200 to 400 kHz crossover
* Keep it above about 3 pF. A smaller cap lets the input stage slew faster than the pull-up
* can charge 20 pF, so stage1 winds down during power-up and VREF overshoots (5 % at 2.2 pF).
* The bottom plate goes to VREF, where its substrate capacitance is harmless.
XC1 zero VREF cap_cmim w=48u l=48u
* 20 fF wire load on stage1
* This one is placed as a real cmim so the pre-layout margins hold. The wiring of mirror,
* tail and zero is left out because the device capacitance on those nodes is far larger
* (20 fF on each moves the phase margin by 0.1 degree).
XC2 stage1 VSS cap_cmim w=3.65u l=3.65u

.ends kv_buf
