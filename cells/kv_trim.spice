* kv_trim: trim switches across the binary segments of R2

.subckt kv_trim VSS T1 T2 T3 T4 T5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

* Every switch sits within 60 mV of VSS, so the full gate drive is VDD.
* 200 um keeps R_on under 10 ohm at 2.7 V and 125 C, below a quarter LSB segment
XS4 T5 TRIM4 T4 VSS sg13_hv_nmos w=200u l=0.45u ng=20
XS3 T4 TRIM3 T3 VSS sg13_hv_nmos w=200u l=0.45u ng=20
XS2 T3 TRIM2 T2 VSS sg13_hv_nmos w=200u l=0.45u ng=20
XS1 T2 TRIM1 T1 VSS sg13_hv_nmos w=200u l=0.45u ng=20
XS0 T1 TRIM0 VSS VSS sg13_hv_nmos w=200u l=0.45u ng=20

.ends kv_trim
