Design failures
===============

Each entry is a failure met while designing, with its cause and its fix. The
figures are from the schematic at tt unless another corner is named.

Curvature correction too weak
   With Q3 at 32 units and 1.6 uA, Q3 ran at half the current density of Q2,
   so R3 carried a large constant current and Q3's own current moved with it.
   The V_T ln T part of the injection then saturated and the box TC stayed
   near 4.4 ppm/C whatever R3 was. Q3 is now 24 units at 3.2 uA, the density
   of Q2, so R3 carries little constant current.

Start-up never released HOLD
   The sense pull-down in kv_start had its gate on a PMOS diode node near VDD,
   so it was always fully on and HOLD stayed low with the injector holding VO.
   NREF is now the gate of the NMOS diode that carries the CAS follower's
   current, and the pull-down copies a quarter of it.

Collectors below the bases
   Cascodes of 1/4 um needed 1.1 V of VGS with the body effect, which left the
   collectors at 0.81 V with the bases at 1.0 V. The cascodes are now 4/1 um
   units and the follower a 2/4 um PMOS, which put the collectors at 1.30 V.

Loop gain at VB read 28 dB
   ICONST is a copy of M6, so the amplifier output also drives Q3's sink and,
   through R3, the emitter node E. That second loop is strong, and with it
   closed the gain seen at VB was only the ratio of the two paths. kv_ea got a
   port G6 for the second-stage gates, and loop_core breaks the loop there,
   where every path through the amplifier passes.

Cascode compensation rang at 4.5 MHz
   The pole pair formed by XCC, the weak cascode at S4 and the load on VO had
   0.3 degrees of margin, and a 100 mV supply step rang for tens of
   microseconds. The M6 units were shrunk to 2/4 um to lower gm6, and a 5.4 pF
   capacitor from G6 to VDD damps the pair (82 degrees at 395 kHz now).

Sense node pole at 150 kHz
   An 800 um2 input pair put 2.3 pF on D1, a pole at 150 kHz behind the
   464 kohm of R_C1 that the core loop could not cross. The pair is 200 um2 per
   device (0.33 pF on D1) and XCD2 matches R_C2 to it.

Supply rejection of 31 dB
   XCD2 was sized for a D1 capacitance that we had guessed, so the two sense
   nodes had different time constants and common ripple became a differential
   signal. After measuring the node capacitance and with the compensation copy
   on S3, the rejection at 10 kHz is 45.3 dB at tt.

Replica returned too much leakage
   The replica mirror gave 46.6 nA into C1 against 44.1 nA leaked by Q1 at
   125 C, because the mirror's own junctions add current. Its C1 output went
   from 128 to 121 units, which leaves 4 pA.

Trim sweep took minutes
   An operating point for each of the 32 codes took 7 s each, and .param vdd
   is not visible inside the control block. trim_span now sweeps one code
   voltage in a dc analysis and splits it into pin levels in the testbench.

Deck temperature overrode the corner
   A deck that set its own .temp ran at 27 C at every corner, and signoff
   refused the result. The decks leave the temperature to the corner.
