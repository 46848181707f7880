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

Review of the first circuit
---------------------------

The first complete circuit was reviewed at tt, ss_cold and ff_hot on the
schematic, and at crossings of its own. These findings are numbered T1 to T8.

.. list-table::
   :header-rows: 1
   :widths: 5 30 14 28 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - The core loop gain at 10 kHz is about 40 dB at every corner, so the
       path itself rejected little. After the arrays were doubled psrr_10k
       reads 39.6, 32.2 and 42.8 dB at tt, ss_cold and ff_hot, and near
       200 kHz the ripple reaches VREF amplified (-3.1 dB at ss_cold). The
       XCCD copy is a cancellation whose optimum is within 2 um.
     - Blocks psrr_10k, psrr_vo_10k and sense_ripple_10k.
     - Open. An internal 2.34 V rail for the core, amplifier and bias (PMOS
       pass device referred to VO) gave 55.5 dB at tt. At ss_cold it found
       an operating point only with the fallback's supply ramp on, which is
       known to corrupt the ac analysis, and read 23.4 dB there, so the rail
       is not confirmed and stays out. Feeding the CAS follower from a copy
       of the bias (XRF only as a start current) gave 48.1, 33.3 and 44.6 dB
       but raised the peak near 200 kHz to -22.6 dB at tt. At ss_cold the
       rejection was 24 dB below tt from 10 Hz to 1 kHz. That path is the
       leakage replica mirror, which leaves XMCL in triode there. With every
       mirror gate on LK psrr_10k read 39.8, 36.7 and 42.5 dB, but the change
       is not in the design, because trim_tc's mismatch samples did not all
       find an operating point with it. The design failures notes record the
       attempts.
     - ``psrr`` at every corner, writing its curve from 10 Hz to 10 MHz;
       the three rows stand in the pending list with these figures.
   * - T2
     - vref_sigma read 4.08 mV over 30 samples against 4 mV with 64 and 512
       units, mostly from the npn area draws of Q2.
     - Blocks vref_sigma.
     - Q2 and Q1 doubled to 128 and 1024 units, Q3 and QP with them, R2
       re-centred for zero slope at mid code, and the dummy ring and the
       replica mirror re-sized for the doubled leakage.
     - ``trim_span`` with 30 samples at tt: sigma 1.54 mV, and 1.70 mV with
       ``--seed 2``. ``trim_tc`` at tt picks code 16 (mid code), so its
       sweep at mid code shows the slope before any trim.
       ``leakage`` at 125 C on every corner.
   * - T3
     - At tt the picked code was 18 and the 30 samples spread from code 13 to
       26, and at ss_cold the nominal code was 22, so a sample beyond about
       1.3 sigma could not reach 1.2 V.
     - Threatens vref_trimmed under mismatch at the process extremes.
     - With the doubled arrays tt picks code 16 and sigma is 1.70 mV. The
       HBT corners move VREF by about +9 and -7 mV, which the trim removes
       as PTAT, so 9 mV plus 4 sigma (15.8 mV) fits in the 21.8 mV below mid
       code and 23.4 mV above it. At the seven crossings without mismatch the
       trim picks codes 9 (ff with slow passives) to 25 (ss with fast
       passives), and every one lands within 1.1994 to 1.2001 V. Code 25
       leaves 8.7 mV below it, 5.1 sigma. The MOS corners alone move the
       untrimmed VREF by at most 0.11 mV at 27 C, so the codes follow the
       npn13G2 (+9.4 and -6.7 mV) and rppd (-3.6 and +4.0 mV) corners, and
       ss_cold now picks code 20. The design notes (Process spread of the
       untrimmed VREF) split the MOS part among its carriers. No circuit
       change.
     - ``trim_tc`` at every corner (rows vref_trimmed and tc_mismatch), and
       ``signoff sim crossings/kakvolt_crossings.toml trim_tc`` at the seven
       crossings. In the crossings record (``make crossings``) every one of
       the 30 mismatch samples at ss_cold and at ff_hot trims into 1.19924
       to 1.20072 V. ``trim_span`` with one kit corner at a time at 27 C.
   * - T4
     - ``make curvature`` compared the design with a copy whose R3 was open but
       not re-centred, so the copy showed a 134 ppm/C slope rather than the
       parabolic residue of a first-order reference.
     - Misleads the design notes, no row.
     - The copy is re-centred at mid code with R2 for zero slope at 42.5 C
       and with A (dropping R_A units where its fine part runs out), then
       trimmed as the product is. Its residue is 1.69 mV (8.54 ppm/C) against
       0.64 mV (3.25 ppm/C) with the branch. The card's V_BE(T) law (IS, EA,
       XIS, NF, TNF) with a PTAT current gives 3.44 mV, twice the copy's, and
       the difference is not yet explained.
     - ``make curvature`` on the schematic at tt, which writes
       ``doc/curvature.csv`` and ``doc/curvature.png``; the tests of its sweep
       reader and divider edit.
   * - T5
     - The DC and AC benches start from node guesses taken at three corners.
       At ss with 2.7 V and 125 C loop_buf found no operating point and ran
       for 30 minutes.
     - A crossing can stall a run without a verdict.
     - Open in part. Every bench now stops after its own minutes (20, and
       30 for trim_tc) with signoff's time-out message. trim_tc tries each
       sweep's start as an operating point alone, by Newton and then with
       gmin stepping, over fixed lists of starting codes and temperatures,
       and stops a run where it falls back to a transient; with it all 30
       mismatch samples at tt solve on the extracted core as on the
       schematic. The decks cannot stop ngspice at its fallback, and with
       the drawn core's compensation loop_core at ss_cold still finds no
       operating point (see the failure notes), which keeps the layout key
       out of the top level. Guesses that follow the supply and
       temperature did not help: with an internal rail the operating point at 125 C failed
       even from every node's settled voltage, while the same circuit solved
       at 27 C and along a dc sweep of the temperature. ngspice's transient
       operating point with its supply ramp on finds a point within a minute
       but corrupts the ac analysis that follows (psrr read -18 dB at
       ss_cold), so it stays off. At the seven crossings 5 of 21 ac runs
       found no operating point within 10 minutes (psrr at ss_hot_lv and
       sf_cold_lv, loop_core at fs_hot_lv, loop_buf at ss_cold_hv and
       ss_hot_lv).
     - ``make crossings`` (the crossings record), where psrr gave no value
       at 2 of its 10 corners and at 4 of 60 mismatch samples, and two
       ss_cold samples whose operating point came from the transient
       fallback read -10.2 and 2.7 dB; ``signoff sim
       crossings/kakvolt_crossings.toml`` with psrr,
       loop_core, loop_buf, trim_tc and startup at the seven crossings;
       ``signoff sim signoff/kakvolt.toml trim_tc`` with 30 samples at tt
       on the extracted core and on the schematic; the tests of trim_tc's
       starts and of the stop at the fallback.
   * - T6
     - The pending list planned a rule script for LU.b and the wide-metal
       spacing rules, which the kit's KLayout deck already checks when
       signoff runs it on the drawn core.
     - A second checker of a check that signoff makes.
     - The key is gone, and the README's checks section states the exception
       and its reason.
     - ``signoff run signoff/kv_core.toml`` (drc).
   * - T7
     - At ss_cold VREF stays near 0 V for about 20 us after the supply
       reaches 2.7 V, because the buffer's bias is a copy of M6, which HOLD
       keeps off.
     - None, startup_time is met (27 us against 50).
     - No change. The design notes explain the delay under Start-up.
     - ``startup`` at every corner.
   * - T8
     - On a clean clone ``make`` stopped after psrr, because ``signoff sim``
       exits 1 when a row misses, so loop_core, loop_buf, idd and startup
       never ran, and ``make curvature`` needed matplotlib, which nothing
       installed.
     - The main job hid most of the typical corner.
     - ``make`` runs every tt bench, prints VREF and the table with each miss
       marked, and fails only when a bench gives no figure. The README's
       set-up and ``.ci/run`` install matplotlib.
     - ``make`` on a clean clone.
