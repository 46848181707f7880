* kv_start: self-disabling start-up injector and HOLD

.subckt kv_start VDD VSS VO PBIAS NREF HOLD

* Bias sense
* PBIAS copy against a quarter of the follower current from NREF
XMS SN PBIAS VDD VDD sg13_hv_pmos w=4u l=4u ng=1
XMR SN NREF VSS VSS sg13_hv_nmos w=1u l=8u ng=1
XWSN SN VSS cap_cmim w=3.7u l=3.7u

* HOLD driver
XMI1P X SN VDD VDD sg13_hv_pmos w=1u l=1u ng=1
XMI1N X SN VSS VSS sg13_hv_nmos w=1u l=1u ng=1
XMI2P HOLD X VDD VDD sg13_hv_pmos w=1u l=1u ng=1
XMI2N HOLD X VSS VSS sg13_hv_nmos w=1u l=1u ng=1

* Injector
* XRI against R_A plus R_B keeps VO below 1.35 V at 3.6 V while HOLD is low
XMJ NJ HOLD VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XRI NJ VO VSS rppd w=0.5u l=620u b=0 m=1

.ends kv_start
