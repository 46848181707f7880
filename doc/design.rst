Kakvolt design notes
====================

Kakvolt is a Brokaw bandgap with a curvature branch and a unity-gain output
buffer. The error amplifier (EA) holds equal drops of 0.5 V across R_C1 and
R_C2, so Q2 (128 units) carries eight times the current of Q1 (1024 units) and
the density ratio is 64. The EA output VO feeds the npn bases through the
divider R_A/R_B, and the buffer copies VO to the VREF pin. Every figure below
is from the schematic at tt (3.3 V, 27 C) unless another corner is named.

Operating point
---------------

.. list-table::
   :header-rows: 1

   * - Node or branch
     - Value
   * - VO, VB, E at mid code
     - 1.202 V, 1.005 V, 0.392 V
   * - Collectors C1, C2
     - 1.30 V
   * - CAS
     - 2.25 V
   * - Q1, Q2, Q3 currents
     - 1.1 uA, 8.8 uA, 3.2 uA
   * - Divider current (R_A + R_B = 188 kohm)
     - 6.4 uA
   * - Supply current less the load
     - 37 uA

Cells and ports
---------------

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports
     - Contents
   * - kv_core
     - VDD VSS VB E CAS D1 D2 TAIL O1P O1N T1..T5 C1 C2 LK CD (VDD is wired
       to the rail VR at the top level)
     - npn array with its dummy ring, R1, R2 and the trim segments, R_C1 and
       R_C2, XCD2, the collector cascodes and the EA input pair
   * - kv_trim
     - VSS T1..T5 TRIM4..TRIM0
     - five NMOS switches across the binary segments
   * - kv_ea
     - VR VSS TAIL O1P O1N G6 VO VB ICONST IBUF NBIAS HOLD
     - tail (off while HOLD is low), cascoded load mirror, M6 and its
       copies, the G6 preset, compensation, divider
   * - kv_bias
     - VDD VR VSS VB VO CAS NBIAS PBIAS PV NREF C1 C2 LK CD HOLD
     - PTAT bias from QP on VR, its copy on VDD, the CAS feed and filter
       with their start-up boost, leakage replica mirror with floor currents
   * - kv_curv
     - VR VSS VB E CAS ICONST
     - Q3 with its cascode, R3 and the constant-current sink
   * - kv_start
     - VDD VSS VO PBIAS PV NREF HOLD F NJ
     - bias sense, HOLD with a release delay, a fading source-follower
       injector into VO and a sink that holds VO down while HOLD is low
   * - kv_buf
     - VDD VSS VO VREF FB IBUF
     - two-stage Miller follower
   * - kv_rail
     - VDD VSS VR VO NBIAS PV FADE PASS NJ
     - PMOS pass device, its amplifier and DC servo, reference low-pass
       from VO with its start-up preset, feedback divider, undervoltage
       clamp

Three ports differ from the plan. kv_ea has G6, the gate node of M6 and its
copies, which the top level ties to O1P. It is a port so that loop_core can
break every loop through the amplifier at one place (see below). kv_bias and
kv_start share NREF, the gate of the NMOS diode that carries the CAS follower's
current, which the start-up uses as its reference. kv_buf has FB, its inverting
input, which the top level ties to VREF so that loop_buf can break the buffer
loop. kv_start passes NJ, its injector's reference, to kv_rail, which uses it
to preset the rail's reference during start-up.

Changes from the plan
---------------------

Curvature branch
   I_CONST is two M6 units (3.2 uA) and Q3 has 24 units, so Q3 runs at the
   current density of Q2. R3 then carries only the V_T ln T term and a small
   constant part. With Q3 at half of Q2's density, the constant current in R3
   loaded Q3 and the correction saturated. R2/R3 is near 2 rather than 1.26
   because Q3's own V_T/I3 (8 kohm) sits in series with R3.

Input pair
   The plan asked for about 800 um2 per EA device. On the input pair that
   puts 2.3 pF on D1, whose pole behind R_C1 then sits at 150 kHz. The pair is
   200 um2 per device, which gives 0.33 pF on D1 and a pole near 1 MHz, and
   costs about 0.3 mV of sigma at VREF. The load mirror keeps 800 um2.

Compensation
   The cascode compensation of the plan is kept (XCC with XRZ into S4), with
   the matching XCCD and XRZD from S3 to VSS that cancel the supply current
   which XCC draws from S4. The cancellation is sharp: XCCD is 66 um a side
   (1.13 times XCC), and 4 um either way costs 5 dB at tt or ff_hot. The
   cascode at S4 runs at 0.5 uA, so the pole pair
   that XCC forms with it and the load on VO was nearly undamped. Smaller M6
   units and a 5.4 pF capacitor from G6 to VDD damp it. The capacitor is
   returned to VDD, so G6 keeps following the supply.

Where the core loop is broken
   ICONST is a copy of M6. Through Q3 and R3 it moves E, so the amplifier also
   closes a second loop around itself that does not pass through VB. A probe
   at VB sees only the ratio of the two paths (28 dB), so loop_core breaks the
   loop between O1P and G6, where the main loop, the curvature path and the
   compensation all pass.

Start-up
   The plan's start-up switched an injector into VO with HOLD and released
   HOLD in one step. Power-ups with it took over 12 minutes of simulation each
   on the 1 ms ramp. kv_start now works in three steps. While the PTAT bias is
   below a quarter of the CAS follower's current, HOLD is low, a source
   follower lifts VO toward 1.1 V and a sink keeps it there against the
   coupling of a fast supply ramp. Once the bias is up, a ramp on R (a tenth
   of a bias unit into 0.12 pF) releases HOLD about 2.5 us later. A slower
   ramp on F (a twentieth of a unit into 1.8 pF) then turns the injector off
   over some tens of microseconds, so the loop takes VO over without a step.
   After release the gate of M6 slews down from VDD through the 5.4 pF damping
   capacitor, which sets most of the start-up time: 18 us at tt and 27 us at
   ss_cold and -40 C on the 1 us ramp (``signoff sim signoff/kakvolt.toml
   startup``, schematic). Every node of kv_start is held by a device that is
   on in regulation (R by a keeper, NJ and NK by pull-downs from NREF, PK by a
   PMOS to VO), because nodes left to leakage made the operating point
   unsolvable at ss_cold.

   VREF itself stays near 0 V for about the first 20 us of a power-up at
   ss_cold, because the buffer's bias IBUF is a copy of M6, and HOLD keeps M6
   off until release. The buffer then starts with the loop, and the row is
   met (27 us against 50 us). We left it so, since an earlier bias for the
   buffer would need a second bias path into kv_buf.

Dummy ring cascode
   XMCL carries only the leakage of the dummy units, so a copy of XMC1
   ran at a far lower VGS and left the ring's collectors at 1.50 V at 125 C.
   A 0.5/10 um device raises its VGS and holds them near the collectors of Q1.

Curvature run
   ``make curvature`` runs trim_tc at tt on the schematic and again on a copy
   with R3 left open (``benches/r3_open.patch``). Opening R3 also takes away
   the PTAT share that the branch feeds into E, so the copy is first
   re-centred as a first-order reference would be: R2 for zero slope at mid
   range (42.5 C) and A for 1.2 V at mid code, and then trimmed as the product
   is. It took R2's fine part from 8.95 to 25.40 um and R_A from five units and
   18.10 um to four units and 10.28 um. After trim the box over -40 to 125 C
   is 0.64 mV (3.25 ppm/C) with the branch and 1.69 mV (8.54 ppm/C) with R3
   open. The V_BE(T) law of the kit's npn13G2 card (IS, EA, XIS, NF, TNF) with
   a PTAT current and the copy's A gives a residue of 3.44 mV, twice what the
   copy shows. The figures are from that run, which writes ``doc/curvature.csv``
   and ``doc/curvature.png``. Both curves turn up above 110 C, where the
   collector leakage that the replica does not return adds.

Process spread of the untrimmed VREF
------------------------------------

The trim code that trim_tc picks follows the HBT and rppd corners. The MOS
corners hardly move it. The table gives VREF at mid code and 27 C for one kit
corner at a time, with the others typical, as the shift from tt at the same
supply. The figures come from ``signoff sim CONFIG trim_span --corner NAME
--samples 0`` on the schematic, where CONFIG is a scratch copy of
``signoff/kakvolt.toml`` with these corners added.

.. list-table:: Shift of VREF at mid code, 27 C, 3.3 V
   :header-rows: 1

   * - Corner
     - Shift in mV
   * - MOS ss, ff
     - 0.00, -0.01
   * - MOS sf, fs
     - +0.07, -0.08
   * - rppd wcs, bcs
     - -3.57, +3.98
   * - npn13G2 wcs, bcs
     - +9.36, -6.67
   * - MIM wcs
     - 0.00
   * - rppd, MIM and npn13G2 all wcs, all bcs
     - +5.79, -3.17

The 2.7 V supply itself costs 0.08 mV and 3.6 V adds 0.03 mV. Against tt at
the same supply, MOS ss at 2.7 V and ff at 3.6 V read 0.02 mV low, and sf
and fs at 2.7 V +0.08 and -0.11 mV. With the passives and the HBT at wcs,
MOS ss reads what tt does (1.20574 V). The sums predict the codes. ss_cold
trims at 27 C from 1.2057 V at mid code and picks code 20, and ff_hot starts
from 1.1968 V and picks code 14. At the crossings, ss with fast passives adds
the npn13G2 and rppd shifts to about +13.3 mV, and ff with slow passives to
about -10.2 mV, which are the codes 25 and 9 of the design review (finding
T3). Both device shifts are ln(I) terms, through the saturation current or
through currents that scale with the rppd sheet resistance, so the trim
removes most of them. After trim the TC is 4.36 ppm/C at ss_cold and
4.13 ppm/C at ff_hot against 3.25 ppm/C at tt.

Where the MOS shift comes from
   We split the MOS shift at 3.3 V in scratch decks built from the header and
   netlists that signoff writes, with trim_tc's tolerances and zero-volt
   probes in series with the devices. Each carrier's sensitivity was found at
   tt from a small step: 1% on the width of XMS1, 1 mV in series with the
   gate of XM1, 50 mV on the gates of XMC1, XMC2 and XMCL (or XMC3 alone),
   and 0.1 mV in series with XS4. Each sensitivity times the carrier's change
   at a corner gives its share. The shares add up to the simulated shift
   within 7 uV.

   .. list-table:: Share of the MOS shift at VREF in uV, mid code, 27 C, 3.3 V
      :header-rows: 1

      * - Carrier
        - Sensitivity
        - ss
        - ff
        - sf
        - fs
      * - EA offset, V(D1) - V(D2)
        - 1.23 mV/mV
        - -31
        - +25
        - +44
        - -55
      * - Q3 current (XMS1, XM6C)
        - -0.48 mV/%
        - +32
        - -36
        - +12
        - -13
      * - C1 and C2 level (XMF, XMC1, XMC2)
        - -0.33 mV/V
        - +2
        - -2
        - +14
        - -15
      * - C3 level (XMC3)
        - +0.19 mV/V
        - -1
        - +1
        - -8
        - +8
      * - Trim switch XS4
        - 1.15 mV/mV
        - +5
        - -5
        - +2
        - -3
      * - Buffer offset
        - 1
        - -1
        - +2
        - -1
        - +1
      * - Sum
        -
        - +5
        - -16
        - +64
        - -76
      * - Simulated
        -
        - -2
        - -11
        - +66
        - -81

   The EA's offset is large in itself. O1N sits 0.46 V above O1P, and that
   difference in the input pair's VDS gives -0.57 mV between D1 and D2 at
   tt, which is -0.71 mV at VREF. R2 carries the currents of Q1 and Q2
   together, so an error in their ratio moves E in proportion, and every
   microvolt between D1 and D2 reaches VREF 1.23 times. The R2 centring
   absorbs the fixed part. With the pair's drains forced equal in a scratch
   deck the offset falls to -0.7 uV at tt. Its change across the corners
   then keeps about three quarters of its size at ss and ff, where the load
   mirror's cascodes carry it (S3 and S4 differ by 3.1 mV at tt, 0.7 mV at ss
   and 13.6 mV at ff), and about a fifth at sf and fs, where the pair's VDS
   carries it. The Q3 current is 0.85% short of XM6C's because XMS1 sits at
   0.41 V and XMS0 at 0.84 V, and that copy error moves by -0.06% at ss and
   +0.07% at ff. XM6C's copy of M6 moves by less than 0.01%. The CAS follower
   and the collector cascodes pull C1 and C2 in opposite directions at ss and
   ff and cancel there, but at sf and fs both move the collectors the same
   way (-43 and +44 mV). The leakage replica follows Q1's own leakage as the
   collectors move, and their difference changes by no more than 11 pA,
   about 6 uV at VREF.

   The largest MOS shift at any of these corners is 0.11 mV, under a tenth
   of an LSB, so we left the circuit as it is. Cascoding the input pair or
   XMS1 would buy tens of microvolts, and would cost headroom at 2.7 V and
   add nodes to both loops.

Layout
------

kv_core is drawn by ``layout/kv_core.py``, which ``make layout`` runs with
KLayout's Python to write ``build/gds/kv_core.gds`` (the GDS is built, never
committed). It places the kit's fixed npn13G2 cell from ``sg13g2_pr.gds`` and
the kit's rppd, sg13_hv nmos, cap_cmim and ptap1 PCells, and types every wire
as a straight line with its vias. ``make layout-plot`` draws the floor plan
below from the GDS, colouring each npn unit by the emitter track that its own
wiring reaches.

.. image:: kv_core_layout.png

Floor plan
   The npn array fills the top, 335 by 185 um. A row of substrate ties runs
   under it. Below that sit XCD2 and the row of load resistors, and along the
   bottom the input pair between its dummies, the three cascodes, the row of
   R1 and R2 and the trim segments, over a second row of ties. The core is 335
   by 253 um.

Array
   The 48 by 24 inner grid is cut into 3 by 3 tiles, each with one Q2 unit at
   its centre and eight Q1 units around it, so 16 by 8 tiles hold 128 Q2 and
   1024 Q1 units. Both devices have their centroid at the centre of the array,
   so a linear gradient in either direction cancels. Every unit is its own
   npn13G2 instance with its own mismatch draw, and the extracted netlist keeps
   1300 npn13G2 lines. Each row
   carries Metal3 tracks for C1, EQ1 and VB, and the rows with Q2 units also
   tracks for C2 and E. A unit reaches its tracks through short Metal2 stubs.
   Metal4 lines cross the array, join each net's tracks and run on down to the
   devices that they feed: C1 and C2 to the cascodes, EQ1 and E to the R1 and
   R2 row.

Dummy ring
   The 148 ring units have their collectors on CD and base and emitter on
   VSS, as in the schematic. CD and VSS each run around the ring, in Metal2
   along its columns and in Metal3 along its top and bottom rows, and CD runs
   down to XMCL in Metal4.

Substrate ties
   The pSD ring of each npn13G2 cell counts as a substrate tie for the kit's
   LU.b rule (N+ active within 20 um of a tie), so the array meets that rule by
   construction. Those rings have no contacts, so ptap1 rows under the array
   and along the bottom of the core, 4 um below the MOS row, tie the substrate
   to VSS. Every VSS piece also joins the ties in metal, because LVS does not
   accept a device that reaches its net only through the substrate.

Resistors
   R_C1 and R_C2 share one row of 99 units between two dummies, in which every
   nine units hold one R_C2 unit between four R_C1 units on each side. R1 and
   R2 share a second row, with the seven R2 units spread among the 19 of R1
   and the fine part of R2 (XR2F, 8.95 um) beside them. A string joins its units in row order,
   alternately at the top and the bottom, through Metal2 lanes above and below
   the row. The dummies have both ends on VSS, and the netlist compare drops
   them. The 31 trim units sit in one row with Metal1 links, and T1 to T4 are
   the links between the binary segments.

MOS row
   XM1 and XM2 are drawn as two 10 um fingers each, in separate PCells, in the
   order XMD1, XM1, XM2, XM2, XM1, XMD2. Each device has one finger with its
   source on the left and one with its source on the right, so the pair shares
   its centroid and its current direction. The compare merges parallel
   fingers, so the schematic keeps XM1 and XM2 as one device each. XMC2 keeps
   its four fingers. All MOS devices share one ThickGateOx region.

Sense nodes
   D1 and D2 leave the left end of the load resistor row and run straight down
   to the MOS row in Metal4, and XCD2 hangs on D2 through a TopMetal1 tab. The
   extraction adds 44 fF to D1 and 55 fF to D2. Ripple on VDD reaches D1 and D2
   through R_C1 and R_C2, so their difference is set by how well R_C1 C(D1)
   matches R_C2 C(D2). XCD2 is sized on the extracted layout: at 43.1 um the
   two time constants agree at tt (about 170 ns), and the MIM's own corners
   leave about 14 ns of difference at ss_cold and ff_hot. With 42 um the
   extraction read -57.8 dB at ff_hot.

``benches/core_ripple.sp`` measures this on the core alone, the row
core_ripple_10k of ``signoff/kv_core.toml``. It holds kv_core with kv_trim at
mid code, puts the ripple on VDD through 10 ohm, drives VB through 25 kohm (the
divider's source impedance) from a level that it first sets for V(D1) = V(D2),
drives CAS through 50 kohm, and loads O1N, O1P and TAIL with resistors that set
the amplifier's 0.5 uA a side. The bound is the -60 dB that the design review
(finding R2) asks of the time-constant match, and that sense_ripple_10k holds
the closed loop to.

.. list-table:: ``signoff run signoff/kv_core.toml`` (SIGNOFF PASS)
   :header-rows: 1

   * - Check
     - Result
   * - drc
     - no violation in the kit's KLayout decks, LU.b and the wide-metal rules
       included
   * - lvs
     - 1465 devices and 18 ports match
   * - pex
     - 3611 fF of wiring capacitance (parasitics "c")
   * - area
     - 84916 um2 (335 by 253 um)
   * - core_ripple_10k, extracted
     - -83.6 dB at tt, -61.1 dB at ss_cold, -61.2 dB at ff_hot
   * - core_ripple_10k, schematic
     - -55.8 dB at tt, -51.8 dB at ss_cold, -65.1 dB at ff_hot
   * - layout fault q2_collector_on_c1
     - caught by lvs

The schematic figures are from ``signoff sim signoff/kv_core.toml core_ripple
--schematic`` at each corner. The schematic no longer carries wire loads, so it
misses the drawn 44 fF on D1 and reads worse than the extraction.

What the drawn core does to the core loop
   The extraction puts the capacitance below on the core's inner nets. Each
   figure is the sum of the capacitors in ``build/extracted/kv_core.spice``
   that touch the net, as written by ``signoff extract signoff/kv_core.toml
   kv_core``. Much of it couples one array net to another rather than to VSS
   (0.40 pF from C1 to EQ1 and 0.19 pF from C1 to C2), and most sits in the
   units' own metal and stubs, since halving the width of the Metal3 tracks
   moved EQ1 and C1 by about 1%.

   .. list-table:: Extracted net capacitance in fF
      :header-rows: 1

      * - Net
        - to VSS
        - to VB
        - total
      * - EQ1
        - 404
        - 296
        - 1195
      * - C1
        - 320
        - 131
        - 1049
      * - C2
        - 69
        - 93
        - 388
      * - E
        - 78
        - 285
        - 490
      * - VB
        - 398
        -
        - 1212
      * - CD
        - 127
        - 10
        - 146
      * - D1
        - 30
        - 0
        - 44
      * - D2
        - 40
        - 0
        - 55

   The core loop is very sensitive to EQ1 and C1. With the extraction's
   0.40 pF from EQ1 and 0.32 pF from C1 to VSS, loop_core at tt gave 71.1
   degrees on the schematic and 35.6 degrees with the extracted core (``signoff sim`` on a copy of ``signoff/kakvolt.toml``
   that adds kv_core's layout key). Adding only 0.4 pF at EQ1 and 0.33 pF at
   C1 to the schematic gave 34.9 degrees. A compensation sized on the
   extracted core, XCC at 80 um a side (9.7 pF) and XRZ at 12 kohm with the
   diode-side copy at the same 1.13 area ratio (XCCD 85 um, XRZD 12 kohm),
   gave 95.1, 65.1 and 71.0 degrees at tt, ss_cold and ff_hot with the layout
   key. It is not in the design yet: on the 1 us ramp at ff_hot it let the
   collectors reach 1.73 V, and the start-up changes that held them to 1.42 V
   cost some operating points their convergence (see the failure notes).

The top level on the extracted core
   ``make extracted`` writes the project's own copy of signoff's extraction,
   ``build/extracted/kv_core_own.spice``, with two edits
   (``layout/own_extraction.py``). Each of the 1300 npn13G2 units gets
   ``selft=0``: signoff writes the units with nx alone, and the card's default
   would give every unit a thermal node that the schematic does not have.
   With rth near 11 K/mW per unit and at most 0.1 uW in a unit, self-heating
   is below a millikelvin. And the 163 nets that carry no device, pieces of
   wiring that only couple, are tied to ground through 1e12 ohm rather than
   signoff's 1e15 ohm, whose 1e-15 S is below ngspice's pivot tolerance. No
   dc solution moves, since no other current reaches those nets. signoff
   matches the copy against the schematic before it uses it.

   With that netlist as kv_core's layout key, every bench ran at tt, ss_cold
   and ff_hot with the schematic's compensation (figures in the failure
   notes), but some of the 30 mismatch samples of trim_tc at tt found no
   operating point. The cause is Newton at the fresh operating point that
   starts each sweep: it fails for some samples at some points and solves at
   their neighbours (tt sample 4 at 25 and 26 C but not at 27, 28 or 30 C;
   samples 13 and 21 at 27 C at every code), while a sweep that runs on
   through those points passes them. Gmin stepping restarts from zero rather
   than from the nodesets, and the transient fallback ran for ten minutes and
   more. trim_tc therefore tries each sweep's start as an operating point
   alone, by Newton only and then with gmin stepping, over fixed lists of
   starting codes and temperatures, stops any run at the note that starts the
   transient fallback, and reaches the trim point from the code sweep's start
   as the code sweep did. With it all 30 samples at tt solved on the extracted
   core (13.2 ppm/C at worst, 13.5 minutes on six cores; ``signoff sim
   signoff/kakvolt.toml trim_tc --corner tt --samples 30`` in a working copy
   with the layout key).

   The array puts 0.40 pF from EQ1 and 0.32 pF from C1 to VSS, mostly inside
   the kit's npn13G2 cell. With them the core loop's gain at tt lay within
   5 dB of unity from 200 kHz to 1 MHz, and the schematic's compensation of
   that time left 37.4 degrees (``loop_core`` at tt on copies of the
   extracted deck). The compensation is now sized on the extracted core
   (XCC of 15 pF into S4 with XRZ, and XCG of 25 pF from G6 to VR), and
   ``benches/benches.toml`` gives kv_core its layout key, so every bench runs
   the extracted core: the core loop holds 62.4, 61.3 and 65.2 degrees at tt,
   ss_cold and ff_hot (README, Results). The crossings record is older than
   this circuit, so the drawn core's loops have not been run at any crossing,
   fast MOS at 2.7 V and -40 C (ff_cold_lv in the crossings configuration)
   among them.

The internal rail, the quiet bias and the start-up on them
----------------------------------------------------------

The review after the drawn core (design review, findings V1 to V6) found that
the supply reached the sense nodes directly: R_C1, R_C2, the amplifier and the
bias sat on VDD. They now sit on VR, an internal rail.

Rail (kv_rail)
   A PMOS pass device XMP (20u/1u, two fingers) from VDD to VR. Its gate PG
   sits on a diode XMD, a forty-sixth of XMP, so PG follows VDD and only the
   pass device's own conductance couples the supply into VR. An NMOS pair
   with a matching diode load on its other side compares FB, 25/45 of VR, with
   VOF, VO through a two-section low-pass (two 1920 um rppd units and 4 pF,
   a corner near 20 kHz). VR therefore sits at 1.8 VO, about 2.16 V. The
   low-pass keeps the loop from VO through VR and the amplifier back to VO
   below unity: VR feeds the amplifier whose output is VO. XCR (10 pF) on VR
   sets the rail loop's dominant pole; XCFF across the upper divider makes FB
   follow VR above 50 kHz.

   The diode loads alone made the pair's halves carry the pass device's
   forty-sixth, 0.8 to 1.2 times the half of the old tail of 1.25 bias units
   over the corners, and VR sat at 1.77 VO at ss_cold and 1.84 VO at ff_hot
   (failure notes, Rail amplifier offset). A DC servo now sets that balance:
   a second pair on FB and VOF (XNA, XNB, about a twentieth of a bias unit
   in XNT) with a PMOS mirror on VDD drives XMX, a PMOS that adds current
   into PG beside XMD, so that FB meets VOF at DC whatever the pass device
   carries. The tail XMT is two and a half bias units, so that its half
   exceeds the diode's current at every corner. XMX must carry 0.48 to 0.73
   of a bias unit over the corners; at 2.2u/4u it carries about 0.55 of one
   with its gate on PV, the gate of the bias copy XMV0 on VDD, and XMXH
   holds AX on PV while FADE is low, so that the servo starts near its
   working point when the pass device is released and only trims XMX
   after that. AX carries 1 pF to VDD. With 2 pF a hand estimate put the
   servo's crossing with the main path below a few tens of kilohertz; 1 pF
   doubles it, still more than a decade and a half below the rail loop's
   crossover, and lets the servo finish trimming XMX within the start-up
   (design review, V9; failure notes, The rail's servo wound up during
   start-up, for the two starts tried before).
   The operating point with the first servo (XMX 1u/10u, an op on a copy of
   the psrr run at each corner, extracted core): XMX 0.35, 0.66 and 1.18 uA
   at ss_cold, tt and ff_hot, XMD 0.56, 0.66 and 0.81 uA, and FB 1.1, 1.8
   and 2.9 mV above VOF, the servo's own offset, so that VR is 1.802, 1.803
   and 1.804 VO.

   ``loop_rail`` breaks the loop at the pass device's drain (port PASS):
   63.2 degrees at 5.5 MHz with 31.7 dB of gain margin at tt, and the
   loop gain at DC is 90 dB (``signoff sim signoff/kakvolt.toml loop_rail
   --corner tt``, extracted core); with the first servo 70.8 degrees at
   4.4 MHz at ss_cold, where the pass device keeps 0.34 V over VDSAT, and
   56.5 degrees at 6.5 MHz at ff_hot.
   The doubled tail raised the main pair's transconductance, which moved the
   crossover up from 3.6 MHz and took 13 degrees from the margin.

   Supply rejection (``signoff sim signoff/kakvolt.toml psrr``, extracted
   core): at tt 75.0 dB at VREF, VR -62.0 dB, CAS -72.6 dB, D1-D2 -82.5 dB
   and at least 42.3 dB from 10 Hz to 10 MHz; at ss_cold 70.9 dB, VR
   -57.3 dB, CAS -69.0 dB, D1-D2 -75.4 dB and 42.1 dB. The core loop reads
   62.2 degrees at 362 kHz at tt and 61.1 degrees at 348 kHz at ss_cold,
   the buffer loop 76.5 and 80.4 degrees (``signoff sim ... loop_core`` and
   ``loop_buf``). The README's results table gives every corner.

   The pass device is held fully on while FADE, the start-up's fade ramp, is
   low, and an undervoltage clamp (XMUVP, XMUVN, XMUVK) turns it on whenever
   FB is below about one NMOS threshold. Through the same phase AX sits on
   PV, and VOF is preset from VO (next section).

CAS and the bias
   CAS is one diode VGS (XMF) above VO, fed from VDD by a cascoded PMOS copy
   of the bias (XMNC, XMNCC, XMPF, XMV1, XMV1C) and filtered by XRCAS and
   XCCAS. Q_P's collector goes to the PBIAS diode through the clamp XMCP,
   whose gate follows VB, so the bias starts from VB alone. The leakage
   mirror is a wide-swing cascode on VR with floor currents of about 2 nA
   (XMFR, XMFD, XMFK, XMF1, XMF2), so no node is set by leakage.

Start-up on the rail
   While HOLD is low the pass device is on (VR near VDD), the amplifier's
   tail is off, G6 sits on GH, the gate of an M6 unit at a quarter of an
   NBIAS unit, and CAS is charged through a bypass of its filter by a copy
   of four feed units. At release the first stage takes G6 over, and the
   pass device follows FADE, so the rail regulates only once the core loop
   holds VO. HOLD is released about 5 us after the bias is sensed (0.25 pF
   on R), so that CAS is up by then.

   The rail's reference VOF comes from VO through a 2 Mohm low-pass, which
   would leave it far behind VO at release: it charges from 0 V with the
   supply. While the injector is on, XMOB (gate on NJ, 32u/1u) ties VOF to
   VO until both pass about one threshold under NJ, so the rail takes over
   from a reference near VO's final value, and VR reaches 1.8 VO without the
   sag and slow climb that otherwise keep VREF out of its 1% band. XMOB stops
   short of VO's overshoot at -40 C, which a plain switch on FADE followed
   into VR and back. It is wide because at 2.7 V and 125 C NJ sits only
   about 0.65 V above VO at release; at 8u/1u VOF then lagged VO by about
   60 mV.

   A slow climb of VR reaches VO through XCC: S4 climbs with VR and draws
   current through XCC that the first stage has to supply with an offset, so VREF sits high by about 0.1 mV for each nanoampere (schematic
   runs at ss and 125 C). The late movements of VR after release (VOF
   catching up with VO, the servo trimming XMX) therefore have to be over
   well before the end of the fade. The end of the bias boost moves S4 the
   same way, as PCASC follows the bias back down; at 125 C this still lifts
   VREF by up to 0.7% between 35 and 45 us at tt and ss_cold, inside the
   band (the startup runs below).

   VREF settles within 1% on the 1 us ramp in 25.5 and 19.9 us at tt, 38.0
   and 18.7 us at ss_cold and 22.5 and 26.9 us at ff_hot, at -40 and 125 C;
   at the other end of the supply range (own rows startup_time_2v7 and
   startup_time_3v6) in 29.0 and 15.3 us at tt and 2.7 V, 28.6 and 26.8 us
   at tt and 3.6 V, 36.7 and 27.2 us at ss_cold and 3.6 V and 28.0 and
   12.6 us at ff_hot and 2.7 V; and before the supply reaches 2.7 V on every
   1 ms ramp. The collectors reach at most 1.41 V (ff_hot, 125 C, 1 us ramp)
   and HOLD is released once in every run on the 1 us ramp (``signoff sim
   signoff/kakvolt.toml startup``, extracted core). On the 1 ms ramps at
   125 C it is not: while the supply passes 1.1 to 1.7 V, before the
   reference starts, HOLD rises and falls again with VR swinging between
   0.7 and 1.1 V, four times at ss_cold and twice at tt and 2.7 V in the
   sign-off run of commit 43f4c65, so the supply sense does not hold the
   release back at that low a supply. It is not new: the circuit before
   XCX was halved and XMOB widened gave three and two releases at the same
   points (scratch copies of the deck, schematic). The settled VREF and
   the start-up time of those runs are unaffected. The failure notes give
   the runs that led here (The rail's pass
   device released with HOLD, G6 slewed on the tail current after release,
   CAS rose on the feed alone, The rail's servo wound up during start-up, VR
   sagged after release at ss_cold and 125 C).

Supply steps
   ``supply_step`` powers the reference up to 2.7 V, lets it settle for
   150 us, then steps the supply to 3.6 V and back with 1 us edges, 80 us
   apart, at each corner's process and temperature. VR and the amplifier
   on it see the step only through the pass device, whose gate follows VDD
   on its diode, and CAS is fed by a current. The collectors stay at or
   below 1.21 V, HOLD stays high, and VREF moves by at most 6.0 mV (ss_cold,
   step down) and stays within 1% (``signoff sim signoff/kakvolt.toml
   supply_step``, extracted core). The rows step_collector_max and
   step_hold hold the collectors to 1.5 V and HOLD high.

Headroom
   VDS less VDSAT of the stacked devices at the end of a 200 us power-up
   (``benches/headroom.sp`` with ``signoff sim ... --schematic`` on a scratch
   configuration that adds sf and fs at 2.7 V and -40 C; schematic core,
   since the deck reads kv_core's devices by name), in volts:

   .. list-table::
      :header-rows: 1

      * - Device
        - tt
        - ss_cold
        - ff_hot
        - sf, 2.7 V, -40 C
        - fs, 2.7 V, -40 C
      * - XMP (rail pass device)
        - 0.906
        - 0.378
        - 1.099
        - 0.387
        - 0.380
      * - XM2 (input pair, needs 0.2)
        - 0.403
        - 0.294
        - 0.572
        - 0.346
        - 0.250
      * - XMC1, XMC2 (collector cascodes)
        - 0.382
        - 0.485
        - 0.222
        - 0.476
        - 0.480
      * - XM3, XM4 (load mirror)
        - 0.145
        - 0.107
        - 0.211
        - 0.111
        - 0.113
      * - XM3C (diode-side cascode)
        - 0.300
        - 0.503
        - -0.001
        - 0.426
        - 0.475
      * - XM4C (output-side cascode)
        - 0.433
        - 0.626
        - 0.143
        - 0.548
        - 0.600
      * - XMV1 (CAS feed)
        - 0.162
        - 0.110
        - 0.241
        - 0.110
        - 0.109
      * - XML0, XML1, XML2 (leakage mirror)
        - 0.188
        - 0.133
        - 0.210
        - 0.137
        - 0.138
      * - XML0C (mirror input cascode)
        - 0.139
        - 0.389
        - -0.089
        - 0.311
        - 0.360
      * - XMCP (Q_P collector clamp)
        - 0.152
        - 0.109
        - 0.192
        - 0.197
        - 0.069
      * - XMS1 (curvature sink cascode)
        - 0.165
        - 0.083
        - 0.284
        - 0.079
        - 0.082

   Every other stacked device keeps at least 0.12 V (XMFD, 0.123 V at
   ff_hot), and the collectors sit 0.12 to 0.15 V above VB. Four devices
   miss the 0.1 V of the design review: XM3C at ff_hot sits at the edge of
   saturation, XML0C is in triode at 125 C as its comment allows (XML0 and
   XML1 keep equal drains), XMCP at fs and XMS1 at cold sit 0.07 to 0.08 V
   over VDSAT. They are open items of the headroom budget; XMTS, the tail
   switch, is meant to be in triode.

Operating points
   ``benches/op_guess.py`` runs the idd power-up at tt, ss_cold and ff_hot and
   writes the last point of every net of the cells (the drawn core's inner
   nets excepted) into ``benches/operating_point.inc``; ``--nets`` rewrites
   the idd deck's list of those nets from the cells. Every DC and ac bench
   includes the file, starts every npn13G2 unit off, runs Newton alone and
   checks its solution (VO above 1 V, the injector off and VR within 2% of
   1.8 VO), so a bench without an operating point fails within minutes
   (failure notes, Every unit starts Newton off).

Measured results
----------------

The results table in the README gives every figure with the run that made it.
