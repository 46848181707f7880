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

Review after the drawn core
---------------------------

The third review measured why supply rejection missed at every corner once the
core was drawn: the collectors, the sense loads and the amplifier rode on VDD,
and several nodes were biased by leakage alone. These findings are numbered V1
to V8. The structure below is in the design; where a row still misses, the last
column says so and signoff/pending carries it with its best figure. Figures are
from runs on the extracted core (``signoff sim signoff/kakvolt.toml BENCH``,
which simulates kv_core from its layout key) unless the schematic is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 14 28 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - R_C1, R_C2, the whole amplifier and the bias sat on VDD, so the supply
       entered the sense nodes directly and the loop multiplied only about
       6 dB of the path's own rejection (psrr_10k 39.6, 32.2 and 42.8 dB).
     - Blocks psrr_10k, psrr_vo_10k and sense_ripple_10k.
     - kv_rail: a PMOS pass device from VDD to VR, its gate on a diode that
       follows VDD, driven by an NMOS pair that compares 25/45 of VR with a
       low-passed VO; the loads, the amplifier, M6 and its copies, the PTAT
       bias and the leakage mirror are on VR. XCCD and XRZD are gone.
     - ``psrr`` (one ``signoff sim`` run at each corner, with the rail's
       servo of V7): psrr_10k 72.3, 65.5 and 72.9 dB at tt, ss_cold and
       ff_hot, psrr_vo_10k 73.2, 65.9 and 74.8 dB, sense -77.9, -68.9 and
       -80.9 dB, CAS -70.2, -64.0 and -71.5 dB, lowest PSRR 42.3, 42.1 and
       42.3 dB.
   * - V2
     - On the drawn core the core loop fell to 37 degrees with the schematic's
       compensation.
     - Blocks pm_core on the extracted core.
     - XCC 15 pF with XRZ about 4 kohm into S4, XCG 25 pF from G6 to VR,
       M6 units 16u/4u; loop_core probes between O1P and G6 referred to VR.
     - ``loop_core`` (one run at each corner): 62.6, 61.4 and 65.3 degrees
       at tt, ss_cold and ff_hot; ``loop_buf``: 76.5, 80.5 and 71.4 degrees.
   * - V3
     - On a 1 us ramp the collectors reached 1.73 V, and the top level still
       ran the core's schematic.
     - Blocks collector_max and the drawn-core rows.
     - kv_core has its layout key in benches/benches.toml. While HOLD is
       low the CAS filter is bypassed and a copy of four feed units charges
       CAS, the amplifier's tail is off and G6 sits on a preset a few tens
       of millivolts from its working point; the pass device stays on until
       the fade ramp FADE rises.
     - ``startup`` at every corner: 1 us ramps 25.5 and 19.9 us at tt, 38.0
       and 18.7 us at ss_cold, 22.5 and 26.9 us at ff_hot (-40 and 125 C),
       collectors at most 1.41 V; VOF is preset from VO through XMOB (failure
       notes, VR sagged after release at ss_cold and 125 C).
   * - V4
     - CAS came from a resistor on VDD and carried the supply into every
       collector cascode; the PTAT bias started through CAS.
     - Blocks psrr at every corner, start-up order.
     - CAS is one diode VGS above VO, fed by a cascoded PMOS copy of the
       bias from VDD, filtered by XRCAS and XCCAS; Q_P's collector goes to
       the PBIAS diode through the clamp XMCP.
     - ``psrr`` (cas_10k_db, row cas_ripple_10k): -66.7 dB at tt.
   * - V5
     - Nodes biased by leakage alone (LK, the mirror's outputs, the start-up's
       latch nodes) made Newton fail or land anywhere, and the DC benches
       leaned on the transient fallback.
     - Blocks every DC and ac bench at ff_hot and some mismatch samples.
     - Floor currents of about 2 nA in the leakage mirror; every DC bench
       rejects an operating point from the fallback; guesses for every
       cell net and every net of the extraction from one settled power-up
       per corner (``benches/op_guess.py``). The rail has an undervoltage
       clamp, since gmin stepping found a second state at ff_hot with VR at
       0.71 V. Newton from ngspice's usual initial junction state cycles on
       single npn13G2 units at 20 C and above (the card's quasi-saturation
       branch), so every unit starts Newton off
       (benches/npn_initially_off.ngs), and the DC and ac benches run Newton
       alone and stop on the first analysis without a solution. trim_tc
       reaches 27 C from the guesses' own temperature at 2.7 V and 3.6 V.
     - ``psrr``, ``loop_core``, ``loop_buf`` and ``loop_rail`` solve at
       ff_hot by Newton in about a minute each, trim_span solves all 30
       mismatch samples at tt (vref_sigma 2.87 mV) and the failed psrr run
       at ff_hot before the units started off ended in 1.9 minutes (failure
       notes, Every unit starts Newton off).
   * - V6
     - The rail needs headroom: every stacked device at least 0.1 V over
       VDSAT and XM2 at least 0.2 V, at 2.7 V and -40 C.
     - Blocks the rail's level.
     - VR = 1.8 VO (about 2.15 V); the pass device keeps 0.9 V over VDSAT at
       tt (``loop_rail`` prints pass_margin_v).
     - ``benches/headroom.sp`` on the schematic at tt, ss_cold, ff_hot and
       sf and fs at 2.7 V and -40 C (design notes, Headroom): XM2 keeps at
       least 0.25 V; XM3C at ff_hot, XML0C at 125 C, XMCP at fs and XMS1 at
       cold keep less than 0.1 V and stay open.
   * - V7
     - The rail amplifier's diode loads set the balance of its pair by the
       pass device's current, so VR sat at 1.77 VO at ss_cold and 1.84 VO at
       ff_hot, outside the benches' 2% check.
     - Blocks every DC and ac bench at ss_cold and ff_hot.
     - A slow DC servo (XNA, XNB, their mirror and XMX) adds current into PG
       beside the gate diode, so that FB meets VOF at DC; the tail is two and
       a half bias units. XMX's gate sits on PV while FADE is low, so that the
       servo starts near its working current (design notes, Rail; failure
       notes, The rail's servo wound up during start-up).
     - Every DC and ac bench at every corner passes the 2% check of VR
       against 1.8 VO (``.ci/run``); ``loop_rail`` 63.2 degrees at tt.
   * - V8
     - A 1 us step between 2.7 and 3.6 V on a running reference put the
       collectors at 1.75 V and re-armed the start-up.
     - Blocks collector_max.
     - Internal rail VR, current-fed CAS.
     - ``supply_step`` at each corner: collectors 1.21 V at most, HOLD high.
   * - V9
     - Slow MOS, 3.6 V, 125 C: VR climbed back late, VREF 1% high, 51.7 us.
     - Blocks startup_time_3v6.
     - XCX 1 pF, XMOB 32u/1u.
     - ``startup``: 27.2 us there, 38.0 us worst.
