Design review findings
======================

The plan was reviewed once before any design work, by reading it against the
specification and the kit's model cards. Each finding below names the case that
fails, how much it matters, what the design does about it and the bench or run
that now covers it. Figures are from the schematic at the corner named, from the
runs given in the last column.

.. list-table::
   :header-rows: 1
   :widths: 5 30 14 28 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - At 125 C each npn13G2 unit leaks about 85 pA from collector to substrate.
       The 512 Q1 units put 44 nA into R_C1, 2.7% of Q1's current, and VREF
       rises by tens of millivolts at 125 C.
     - Blocks tc_typical, tc_corners, tc_mismatch and model_error.
     - The 100 dummy ring units are a leakage replica on LK, held at the
       collector level by XMCL. A cascoded PMOS mirror returns their leakage
       into C1 and C2. The C1 output is 121 units rather than 128 because the
       mirror's own junctions add about 6%.
     - ``leakage`` at 125 C on every corner (row leakage_residual): 44.09 nA
       leaked and 43.87 nA returned at ff_hot, and at most 0.027% of Q1's
       current left (ss_cold). ``trim_tc`` prints VREF at 85, 105 and 125 C.
   * - R2
     - A plain Miller capacitor lets M6 pass supply ripple, and unequal time
       constants at D1 and D2 turn common ripple into a differential one.
     - Blocks psrr_10k at every corner.
     - Cascode compensation into S4, with a matching network from S3 to VSS
       (case S1 below), a 5.4 pF gate capacitor from G6 to VDD, and XCD2 sized
       to the measured 0.33 pF on D1.
     - ``psrr`` at every corner (rows psrr_10k and psrr_vo_10k),
       ``loop_core`` printing gain_10k_db, and ``psrr`` printing sense_10k_db
       (V(D1) - V(D2) with the loop closed).
   * - R3
     - The zero-TC point of VB sits near 1.0 V, so A is near 1.2 and an LSB
       sized for the wrong A leaves the trim span short of 20 mV.
     - Blocks trim_span_high and trim_span_low.
     - A set from a temperature sweep at mid code, LSB of 128 ohm (one rppd
       unit of 2 by 0.72 um), about 1.5 mV at VREF.
     - ``trim_span`` at tt, which also prints VB and E at mid code, and
       vref_trimmed from ``trim_tc`` at every corner.
   * - R4
     - With V_RC = 0.3 V the EA offset reaches VREF with a gain near 2.3, and
       the sigma budget misses Q2's full coefficient.
     - Eats margin on vref_sigma and tc_mismatch.
     - V_RC = 0.5 V, Q2/Q1 of 64/512 units, EA load mirror of 800 um2 per
       device. The input pair is 200 um2 per device (see the design notes).
     - ``trim_span`` with 30 mismatch samples at tt (row vref_sigma). A run
       with 1 mV in series with the gate of XM2 moved VREF by 1.19 mV.
   * - R5
     - On a 1 us ramp nothing holds the gate of M6 while the tail is off, so
       VO, CAS and the collectors follow the supply.
     - Blocks collector_max on the 1 us ramp.
     - kv_start drives HOLD, which keeps G6 at VDD through XMH until the
       PTAT bias runs and for about 2.5 us after. Meanwhile a source follower
       and a sink hold VO near 1.1 V; the follower then fades out.
     - ``startup`` at every corner, both ramps and both temperature ends,
       printing vc_max_v and the peaks of VO and CAS: at most 1.456 V at the
       collectors and 1.285 V at VO (ff_hot, 125 C, 1 us ramp).
   * - R6
     - At ss_cold VDD ends at 2.7 V, so a crossing of 2.7 V may never be found,
       and on the 1 ms ramp VREF settles before the crossing.
     - Blocks startup_time for a working circuit.
     - t0 is taken from the source's own ramp at the lower of 2.7 V and
       VDD - 1 mV, and the figure is the last entry into the 1% band less t0,
       or zero.
     - ``startup`` at ss_cold and tt on both ramps, and the tests of
       ``ramp_t0`` and ``settle_time`` (a ramp that ends at 2.7 V, settling
       before t0).
   * - R7
     - A PTAT-biased buffer output stage falls to about 0.71 of its current at
       ss_cold against the fixed 5 uA load, and its margin drops.
     - Eats margin on pm_buffer.
     - The buffer's bias comes from IBUF, one unit of M6, which carries a
       constant current.
     - ``loop_buf`` at ss_cold: 81.1 degrees.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 14 28 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The cascode compensation returns to S4, whose source follows VDD. XCC
       then draws ripple current from S4 that the cascode passes to G6, and the
       rejection is that of a plain Miller capacitor. At tt we measured 25.0 dB
       at 10 kHz both without the copy and with XCC moved to G6.
     - Blocks psrr_10k at every corner.
     - XRZD and XCCD from S3 to VSS. The load mirror copies their ripple current
       onto S4, where it cancels XCC's. A sweep of XCCD from 56 to 84 um a side
       gave the best rejection at tt and ff_hot at 66 um, 1.13 times XCC.
       ss_cold still misses, because a second path through kv_bias adds there,
       and stands in the pending list.
     - ``psrr`` at every corner, own row psrr_vo_10k at VO.
