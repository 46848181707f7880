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

Start-up transients took tens of minutes
   The first start-up released HOLD in one step and switched its injector
   (a PMOS and 160 kohm into VO) with HOLD. On the 1 ms ramp each run took
   over 12 minutes of simulation, and the sense node sat near its threshold
   for long stretches. kv_start now waits about 2.5 us after the bias is up
   before it releases HOLD, and fades a source-follower injector out over
   some tens of microseconds. Each power-up takes about 30 s.

Dummy ring collector at 1.50 V
   XMCL, which holds the dummy ring's collectors below CAS, was a copy of
   XMC1 but carries only the ring's leakage, nanoamperes. Its VGS was 0.2 V
   lower than XMC1's, and CD reached 1.50 V at 125 C, at the limit of
   collector_max. XMCL is now 0.5/10 um, which holds CD at 1.36 V at tt
   and 125 C. The replica still returns Q1's leakage to within 0.03%.

Operating points fell back to a transient
   The new start-up left nodes that only leakage sets in regulation (the
   injector's NJ and NK, the sink's PK, and R and F behind PMOS sources near
   their threshold). Newton failed from the nodesets, ngspice fell back to its
   10 us transient operating point, and that left F low and the injector on:
   loop_core read a loop gain of 0.014 at 10 Hz at tt, and loop_core failed at
   ss_cold. R got a keeper, NJ and NK pull-downs from NREF, and the sink a
   PMOS that ties PK to VO in regulation. The nodesets now come from
   settled power-ups at the three corners, every DC bench checks that F sits at
   VDD, and the fallback, where Newton still fails, is a 200 us transient.

Keeper on F cut the injector off in a step
   A keeper on F, switched by an inverter one PMOS threshold below VDD, snapped F to VDD
   while the follower still carried current at ss_cold. VREF stepped out of
   its 1% band at 48 us and the settling time grew from 28 to 50 us. F has no
   keeper.

VO at 2.2 V without the sink
   With the sink left out, coupling from the 1 us supply ramp lifted VO to
   2.2 V and the collectors to 2.0 V before the loop ran. The sink is back,
   with a PMOS that ties its middle node to VO in regulation. A version with
   the switch above the diode and the middle node pulled to VSS made the
   ff_hot power-ups at -40 C run for minutes, and was dropped.

Power-ups stopped on 'timestep too small'
   The npn13G2 arrays stopped single power-ups (ss_cold at 125 C on the 1 us
   ramp, tt at -40 C on the 1 ms ramp). chgtol=1e-16 and abstol=1e-13 get
   every run through without changing the circuit.

The fallback's supply ramp zeroed the next analysis
   With the supply ramp of ngspice's transient operating point switched on,
   the ac analysis that followed the op in the same run solved to every node
   at zero, and loop_core read no loop gain at ss_cold. The fallback runs with
   its ramp off.

Trim sweeps from code 0 did not converge
   A code sweep that started cold at code 0 failed on some mismatch samples,
   and with reltol=1e-4 VREF settled up to 0.8 mV away from the solution
   depending on the starting guess, more than the TC budget. trim_tc sweeps
   in two halves from mid code (and from 25 C) with reltol=1e-6, and checks
   that both halves start from the same solution. trim_span met the same
   failure on one of its 30 samples, whose transient fallback moved sigma from
   4.08 to 4.29 mV, and now sweeps the same way.

Buffer overshoot at power-up
   With a Miller capacitor of 2.2 pF the buffer's input stage slewed faster
   than the pull-up could charge 20 pF, stage1 wound down, and VREF overshot
   by 5% at power-up. XC1 is 3.5 pF.

Dummy bases bare in Metal2 (M2.c)
   The kit's deck flagged 148 Via1 cuts, one on the base of every ring unit,
   where the Metal2 that shorts base to emitter ended flush with the cut. It
   now ends 0.05 um past it.

A lone via pad under the 0.144 um2 Metal2 area (M2.d)
   The LK lane under XMCL holds one via only, and its Metal2 was a 0.3 um
   square. Every lane in the MOS row now runs 0.2 um past its outer vias.

D2 open in LVS
   A resistor string always began at the left end of its row, so R_C2 ended at
   the right end while the lane to XCD2 and the MOS row ran from the left, and
   the compare found D2 in two pieces. The load resistors now run from VDD at
   the right to D1 and D2 at the left.

Wire loads in the drawn schematic
   LVS counted six cap_cmim in the schematic and one in the layout: the five
   estimated wire loads. They left kv_core.spice once the extraction brought
   the real ones.

Sense-node time constants on the extraction
   With XCD2 at 42 um, core_ripple_10k on the extracted core read -67.0 dB at
   tt, -71.5 dB at ss_cold and -57.8 dB at ff_hot against -60 dB. The drawn
   wiring adds 44 fF to D1, and the MIM's corners move R_C2 C(D2) by about
   10% against the gate capacitance that dominates D1. At 43.1 um the time
   constants agree at tt and the corners read -61.1 and -61.2 dB (both from
   ``signoff run signoff/kv_core.toml``).

Core loop margin with the drawn core (open)
   loop_core at tt gave 35.6 degrees with the extracted core against 71.1 on
   the schematic. The array's capacitance from EQ1 and C1 to VSS (0.40 and
   0.32 pF) accounts for it, and narrower tracks barely reduce it, so the fix
   belongs in the amplifier's compensation. After the arrays were doubled the
   extracted core gave 37.4 degrees at tt. XRZ at 12 kohm alone gave 48.1
   degrees, and with XCC at 80 um a side as well (the diode-side copy scaled
   to match) 95.1 degrees at tt, 65.1 at ss_cold and 71.0 at ff_hot, at a
   cost of 2.4 dB of psrr_10k at tt (``signoff sim signoff/kakvolt.toml
   loop_core`` and ``psrr`` with the layout key). On the rail design of a
   later note these runs found no operating point at ss_cold and ff_hot in
   30 minutes. On signoff's extraction with selft=0 on every npn13G2 unit,
   every bench solved at all three corners without mismatch.

Collectors at 1.73 V after the compensation grew (open)
   With XCC at 9.7 pF, the compensation sized on the drawn core, the 1 us
   ramp at ff_hot and 125 C took the collectors to 1.73 V (schematic) and
   1.75 V (extracted) against 1.5 V, and tt at 125 C to 1.51 V (extracted).
   Two things let XCC kick VO once the sink that holds it let go. S4 floated
   while the tail was off and rose by about 2.5 V when it came up, and HOLD
   was released at 1.95 us, before the ramp ended. A PMOS holding S4 at VDD
   with G6 (XMHS) alone left 1.55 V. With it, skewing the inverter after R
   toward the PMOS, or doubling the side of XCR, brought the collectors to
   1.42 V. But the skewed inverter made the operating point at tt fail
   Newton, gmin and source stepping in psrr, and with XMHS, the larger XCR
   and the replica mirror of a later note, loop_buf at ss_cold, psrr at
   ff_hot and trim_span at ss_cold were still in ngspice's transient
   fallback after ten minutes (``signoff sim signoff/kakvolt.toml``,
   schematic). Without XMHS and the larger XCR those three solved. On the
   extracted core with the new compensation and XMHS alone the 1 us ramp at
   ff_hot gave 1.513 V at 125 C and 1.413 V at -40 C, and the 1 ms ramp at
   125 C stopped on 'timestep too small' at the first Q1 unit
   (``signoff sim signoff/kakvolt.toml startup --corner ff_hot`` with the
   layout key). The design keeps its compensation and start-up until the
   drawn core lands.

Timestep too small on the extracted core (open)
   The power-ups at tt and -40 C stopped on both ramps with 'timestep too
   small' at an inner node of a unit resistor string of the extracted core,
   where a few fF of wiring sit between two units. rshunt=1e12, 1 Tohm from
   every node to ground, got them through, and looser charge and current
   tolerances or a tighter truncation tolerance did not. It is not in the
   startup deck while the top level runs the core's schematic.

An internal rail did not lift ss_cold (open)
   We fed the core, the amplifier and the bias from a 2.34 V rail, a 60/2 um
   PMOS pass device in a small loop referred to VO through a 10 kHz low-pass
   (78 degrees of margin at 1.2 MHz at tt). At tt psrr_10k rose from 39.6 to
   55.5 dB. At ss_cold no operating point was found within 30 minutes by the
   usual fallback, and with the fallback's supply ramp on it read 23.4 dB,
   worse than without the rail (32.2 dB). That ramp corrupts the ac analysis
   on the design without the rail (psrr read -18 dB at ss_cold), so the
   ss_cold figures of the rail are not confirmed. In those runs, with the rail
   replaced by a quiet source, VO still moved by 0.11 V per volt of VDD, and
   feeding XRF, the CAS follower's resistor, from the quiet source removed
   10 dB of it. The rail also made Newton fail at 125 C and at -40 C even from
   the settled node voltages, and left pm_core at 54.3 degrees at ss_cold
   (same ramp). The rail stays out of the design (all runs ``signoff sim`` of
   psrr, loop_core and loop_rail at the corner named, on the schematic).

Newton failed at 125 C from the settled solution
   With the rail, the operating point at 125 C failed Newton, gmin stepping
   and source stepping even when every node of the circuit was given its
   settled voltage from a power-up as a nodeset, while the same circuit
   solved at once at 27 C and a dc sweep of the temperature from 27 to 125 C
   converged at every step. The guesses are therefore not what fails. Every
   bench now stops after its own minutes, so a lost operating point fails
   within minutes and is reported. The units of Q1 turned out to be what fails
   (No operating point at ff_hot): a sweep step starts from the last
   solution, while an operating point starts every junction afresh.

A bias copy for the CAS follower raised a peak at 200 kHz (open)
   Feeding the CAS follower from a PMOS copy of the bias unit on PBIAS, with
   XRF four times longer as a start current only, took psrr_10k to 48.1,
   33.3 and 44.6 dB at tt, ss_cold and ff_hot (from 39.6, 32.2 and 42.8 dB),
   but CAS, now fed from a current source, let the ripple near 200 kHz reach
   VREF amplified 13 times (-22.6 dB at tt). 2 pF from CAS to VSS brought that
   to -7.0 dB. ss_cold hardly moved, so the path that limits it there is
   still another one, and the change is not in the design (``signoff sim
   psrr`` at each corner on a copy).

loop_buf lost its operating point at ss_cold
   With every bench bound to its minutes, loop_buf at ss_cold failed Newton,
   gmin and source stepping and was still in the transient fallback after 20
   minutes, while psrr, wired as the top level with the shared guesses,
   solved there in 86 s. loop_buf now wraps the same wiring in a subcircuit
   with the probe inside and takes benches/operating_point.inc, and at
   ss_cold it solves by gmin stepping in under two minutes with the same
   margins (76.4, 80.9 and 71.5 degrees at tt, ss_cold and ff_hot).

Supply rejection at ss_cold through the leakage replica (open)
   At ss_cold psrr_10k was 7 dB below tt, and 20 to 24 dB below it from 10 Hz
   to 1 kHz. We gave the supply pin of every device its own 0 V source from
   VDD and summed their shares of the ripple at VO. At ss_cold the leakage
   mirror alone gave -34.6 dB at 10 kHz, against -65 dB at tt. Its input
   stacked two PMOS diodes, which at 2.7 V and -40 C left LK at 1.15 V, below
   what XMCL needs. XMCL ran in triode, the 148 ring collectors followed LK
   and so VDD, and the mirror copied the current that charged them into C1.
   With every gate of the mirror on LK, and each cascode at ten times the
   W/L of the device below it, LK sat at 1.97 V at ss_cold. psrr_10k read
   36.7 dB at ss_cold, 39.8 dB at tt and 42.5 dB at ff_hot, and at 1 kHz
   ss_cold came within 2.4 dB of tt. The leakage residual was within
   0.017% at every corner (schematic, without mismatch). The change is not
   in the design: with it, one guess set for LK and LA left sample 1 of
   trim_tc's 30 mismatch samples at tt without an operating point for over
   17 minutes, and the other left sample 20 stuck, so the sign-off could not
   finish its rows.

What limits psrr_10k at every corner (open)
   With the replica mirror changed as above, the same split at 10 kHz gives
   two large shares at every corner. XRF feeds supply ripple into CAS through the follower's
   1/g_m (0.19 V per volt at ss_cold), and CAS moves the collectors of Q1 and
   Q2 by the same amount. The share grows with frequency, so it is most
   likely the collector capacitances, which stand 8:1 while the currents
   stand 1:8. It is -36.2 dB at tt and -33.4 dB at ss_cold. The load
   resistors, the EA load mirror with XCCD and the cascode bias XMPP together give -42.2 and
   -39.1 dB at nearly the opposite phase, so the two partly cancel. M6 with
   XCG gives -53.6 dB at tt.

   We fed the follower from a PBIAS copy with XRF four times longer, as in
   the bias-copy attempt above. Its peak near 200 kHz (-22 dB at tt) comes
   from the loop through CAS, XMCP, PBIAS and the copy back into CAS, and
   5 pF from PBIAS to VDD brought it to -5.4 dB. psrr_10k was then 47.6,
   44.0 and 44.5 dB at tt, ss_cold and ff_hot (ngspice on copies of the psrr
   deck), but part of the gain is the remaining XRF share cancelling the EA
   share, so the change is not in the design.

The leakage bench lost its operating point with the drawn core (open)
   At 125 C on the extracted core the leakage deck failed Newton, gmin and
   source stepping at tt and ss_cold, and ngspice's transient fallback had
   not finished after 20 minutes. 1 Tohm from every node to ground got the
   fallback through in two minutes, but it also reaches each npn unit's inner
   nodes, and the residual read -0.065% at tt, beyond the row's 0.05%. A
   deck that powers the circuit up on a 1 us ramp and reads the currents at
   200 us, once the residual moves by less than 0.005% over the last 20 us,
   read 0.0003, 0.0118 and 0.0001% at tt, ss_cold and ff_hot on the extracted
   core. It comes in with the drawn core.

Mismatch samples of trim_tc hung on the drawn core
   In a crossings run with the extracted core, five of the 30
   mismatch samples of trim_tc at tt were still in gmin and source stepping
   at the start of their temperature sweep after 7 to 20 minutes. Tying the
   163 device-free nets through 1e12 ohm instead of signoff's 1e15 got one of
   them through (``layout/own_extraction.py`` keeps that); rshunt of 1e12 or
   1e14 ohm on every node, a nodeset of every node from the solved trim
   point, and looser tolerances each left some stuck. The cause is Newton at
   the fresh operating point that starts each sweep: for tt sample 4 it failed
   at 25 and 26 C and solved directly at 27, 28 and 30 C, while a temperature
   sweep from 27 C passed 25 C in a few Newton steps; samples 13 and 21 failed
   at 27 C at every code, and gmin stepping solved them. Dynamic gmin stepping
   starts from zero rather than from the nodesets, and ngspice's transient
   fallback ran for ten minutes and more, even when given 10 ns. Fix: trim_tc
   tries each sweep's start as an operating point alone, by Newton only over
   fixed lists of starting codes (16, 14, 18) and temperatures (25, 30, 20,
   35, 15 C) and then the same with gmin stepping, stops a run at the note
   that starts the transient fallback, and reaches the trim point from the
   code sweep's start. All 30 samples at tt then solved on the extracted core
   (13.5 minutes on six cores) and all 33 runs on the schematic gave the
   figures of the sign-off before (``signoff sim signoff/kakvolt.toml
   trim_tc``, with and without the layout key in a working copy). On the
   schematic too three samples needed gmin stepping at 27 C.

Singular matrices in the rppd units at a fresh operating point
   With the layout key and the drawn core's compensation (XCC 80 um, XRZ
   12 kohm, and XMHS), loop_core at ss_cold found no operating point: Newton
   and dynamic and true gmin stepping met singular matrices at inner nodes of
   the kit's rppd units (the divider's ra_4, the buffer's XR1, XRZ), and the
   transient fallback's end gave a loop gain that was not real at 10 Hz.
   Guesses for LK, EQ1 and CD did not change it (on copies of the
   deck, ``signoff sim signoff/kakvolt.toml loop_core``). The same runs gave
   95.1 degrees at tt and 71.0 at ff_hot. With the rail and every cell net
   guessed, ss_cold solves by Newton; what remains fails at ff_hot (see No
   operating point at ff_hot below).

idd read before VREF had settled
   On the extracted core the 150 us power-up of the idd deck left VREF moving
   by 0.11 mV over its last 20 us at tt, which the deck refuses. LK settles
   with a time constant near 50 us there and VREF follows it by about 0.2 mV.
   A 300 us run read 37.3 uA at tt. The deck keeps 150 us while the top
   level runs the core's schematic. With the floor currents in the leakage
   mirror LK no longer settles on leakage, and the 150 us run now settles at
   tt, ss_cold and ff_hot on the extracted core (idd_ua 43.0 at tt).

The rail's positive loop
   VR feeds the amplifier whose output is VO, and the rail holds VR at 1.8
   VO, so VO to VR and back through XCC and S4 is a positive loop. With the
   rail's OTA referred straight to VO, a 50 mV step on the supply at tt lifted
   VO by 20 mV within 0.2 us and the circuit fell to its dead state within
   15 us (schematic, a transient from the operating point). The rail now
   refers to VO through a low-pass, so it follows VO only where the core
   loop keeps VO's share of VR small.

VR collapsed at release
   The low-pass made the rail's reference 5.5 us slow, and at release it had
   reached only 0.55 V, so the rail pulled VR from VDD down to 1.3 V at tt,
   the bias on VR died and HOLD came back. The reference was then preset
   while HOLD was low, until the pass device was held by FADE instead (see
   The rail's pass device released with HOLD).

The supply sense never released at ff_hot
   The first supply sense drove the reset device on R from the output of a
   single-stage comparator, whose low level sat at the tail node, about
   0.5 V. At ff_hot and 125 C that held the NMOS on and R low, so HOLD was
   never released. A second stage now gives LOW a full swing. At ss_cold an
   overshoot of VO to 1.33 V after release also tripped the sense and brought
   HOLD back, so the sense now acts only until R is high.

The core loop probe saw a positive loop
   With the Tian probe at G6 referred to ground, loop_core read 43 dB at
   -180 degrees at 10 Hz. The probe held G6 still while VR moved, and the
   path from VO through the rail into the sources of M6 is a loop of its own
   that the first stage normally cancels by carrying G6 with VR. The probe is
   now referred to VR (current injected from VR, voltages read against it),
   which breaks the loop in the second stage's VSG, where every path through
   the amplifier passes.

Newton failed at mid code in the trim benches
   trim_span and trim_tc drive the trim pins from B-sources on the swept code
   voltage. With guesses on about 40 nodes Newton, gmin and source stepping
   all failed at tt, while the psrr deck, whose pins come from plain sources,
   solved from the same guesses. With a guess on every net of the cells but
   the drawn core (72 nets) both solve directly, so benches/operating_point.inc
   now carries every such net from a settled power-up.

The rail's pass device released with HOLD
   With the pass device held on by HOLD alone and VOF preset to VDD, VR came
   down from VDD over about 70 us after release, and its slope, through S4
   and XCC, pulled VO down while the injector faded. At ff_hot and -40 C on
   the 1 us ramp VO fell to 0.66 V and VR to 1.10 V before the start-up
   restarted (startup_time 104.5 us, two releases); at ss_cold the start-up
   took 74.5 us. The pass device is now held by FADE, the start-up's fade
   ramp, and VOF has no preset (``signoff sim signoff/kakvolt.toml startup``
   and copies of its runs with the changes applied).

G6 slewed on the tail current after release
   XCG grew to 25 pF for the drawn core's loop, and G6 was held at VR while
   HOLD was low, so after release the first stage's tail, about 0.5 uA at
   ss_cold and -40 C, had to carry G6 down about 0.85 V: 45 us in which the
   buffer, biased from a copy of M6, kept VREF at 0 V. A weak preset on G6
   did not help at first, because XMH4 held S4 at VR and the cascode XM4C
   then pulled G6 to VR too. The tail is now switched off while HOLD is low,
   S3 and S4 are no longer held, and G6 sits on the gate of an M6 unit at a
   quarter of an NBIAS unit: 46.6 us at ss_cold and -40 C and 30.9 us at
   ff_hot and -40 C in those runs, from 82 and 104 us.

CAS rose on the feed alone
   The CAS feed is half a bias unit into about 2.5 pF behind the filter's
   5.8 Mohm, so CAS took about 20 us to rise after the bias came up and the
   collectors sat in saturation. While HOLD is low the filter is now
   bypassed and a copy of four feed units charges CAS. A first boost from a
   PMOS with its gate on HOLD (at VSS) put the collectors at 1.72 V at ff_hot
   and -40 C, because its current followed VDD.

A second state at ff_hot with VR collapsed
   Gmin stepping at ff_hot found a solution with VR at 0.71 V and VO at
   0.79 V: the bias on VR was too weak to bias the rail amplifier's tail, so
   the pass device stayed off, while the start-up's bias sense, whose
   reference follows VO, read the weak bias as up. An undervoltage clamp in
   kv_rail turns the pass device on while FB is below about one NMOS
   threshold. With it gmin stepping no longer lands on that state; it fails
   instead (next note).

No operating point at ff_hot, the first runs
   The DC and ac benches find no operating point at ff_hot: Newton, gmin
   stepping and source stepping all fail (``signoff sim signoff/kakvolt.toml
   psrr --corner ff_hot``), and before the undervoltage clamp gmin stepping
   landed on the collapsed rail. With each block's ports held at their
   values from the ff_hot power-up and Newton alone (copies of the psrr run,
   ``optran 1 0 0``), the rail, the bias and the amplifier each solve, the
   core with the trim does not, and the core without Q1's 1024 units does.
   A single npn13G2 unit with its terminals held at Q1's ff_hot bias
   (V_BE 0.284 V, 125 C, hbt_bcs) fails Newton even after 2000 iterations
   and with any of the tolerances tried, and solves by gmin or source
   stepping; at 125 C it fails below about 0.29 V of V_BE, and the pattern
   is irregular: at 27 C a unit with its base at 0 to 0.2 V fails and one at
   0.3 V solves, at -40 C all of these solve, and neither bypass, node
   damping, gmin or the tolerances change it (``ngspice -b`` on a deck with
   one unit and three sources, ``optran 1 0 0``). Q1's units run at about 0.7 nA each
   there, just below that edge. In the whole circuit dynamic gmin stepping
   stalls near a gmin of 3.4e-8 S, where a node at 1 V draws about as much
   through gmin as the start-up's weak charging devices and the leakage
   mirror's 2 nA floors carry (``set ngdebug`` on a copy of the run); true
   gmin stepping then meets singular matrices at rppd chain nodes, where the
   kit's r3_cmc model warns that a voltage exceeds its vmax, and source
   stepping meets a NaN at VDD. With the start-up's HOLD and FADE tied to
   VDD gmin stepping completes, on a state with VR at 0.83 V and VO at
   0.79 V: the rail's undervoltage clamp, at about one NMOS threshold on FB,
   does not catch a rail that low at 125 C.
   A first round of these experiments used ``optran 0 0 0``, which skips
   Newton itself, and its conclusions are not kept. psrr, loop_core,
   loop_buf, loop_rail, trim_span and trim_tc give no value at ff_hot until
   this is solved; raising Q1's current density would cost supply current
   that the idd row does not leave. The same starts fail a mismatch sample
   at tt: trim_span's first sample found no operating point by Newton,
   gmin or source stepping from the nominal guesses, while the transient
   fallback ended within 0.1 mV of the nominal VO, so vref_sigma and the
   mismatch rows lose samples too. With guesses from a settled power-up of
   the same sample (a 150 us transient with the sample's seed, its last
   point written as nodesets for every cell net) Newton alone solved that
   sample at once, with VO 3.1 mV below the nominal guess (on a copy
   of the run). The mismatch benches therefore need a power-up per sample
   before their sweeps, which a deck bench can't do within one run.
   Slow ramps meet the same units in transient: the supply sweep from 0 to
   3.6 V over 2 ms stopped on 'timestep too small' in a Q1 unit at 1.07 ms
   at ss_cold and at 0.58 ms at ff_hot (``signoff sim
   crossings/kakvolt_crossings.toml supply_sweep``), and the 1 ms power-ups
   at 125 C crawled past the bench's 20 minutes on a loaded machine.
   The dc sweep of the opened loop (``loop_dc``) at ss_cold was still in
   gmin stepping after 10 minutes and was stopped, so neither record of a
   single state stands yet for this circuit.

Rail amplifier offset
   The rail's two diode loads carry the tail's half and the pass device's
   forty-sixth, which differ from corner to corner, so FB sat 20 mV below
   VOF at ss_cold and 25 mV above it at ff_hot, and VR was 1.77 to 1.84 times
   VO. The DC benches check VR against 1.8 VO within 2%, which refused
   ss_cold's solution (1.77 VO). For a while they allowed 5%, and earlier
   ss_cold figures came from runs with that check; it went back to 2%, since
   the fix belongs in the rail amplifier, not in the check. Fixed with a DC
   servo: a slow second pair with a mirror load sets XMX, a current into PG
   beside the gate diode, and the tail grew to two and a half bias units so
   that its half always exceeds the diode's current. The settled power-ups
   now end at 1.802, 1.803 and 1.805 VO at ss_cold, tt and ff_hot (``make
   guesses``), and psrr and loop_rail pass the 2% check at tt and ss_cold
   (``signoff sim`` at those corners). Its first runs gave no operating
   point at tt or ss_cold, because the three new nets had no guesses; the
   guesses were regenerated with them.

Newton fails on single npn13G2 units from their initial junction state
   A single npn13G2 unit (Nx = 1, selft = 0) with its terminals held by
   sources, ``optran 1 0 0 0 1n 0`` (Newton alone), the project's
   tolerances: at -40 C and 0 C it solved at every bias tried (V_BE 0 to
   0.7 V, V_CB 0 to 1.2 V, hbt_bcs), at 10 C too; at 20 C it failed below
   about V_BE 0.1 V, at 27 C below about 0.2 V (hbt_typ) or 0.3 V
   (hbt_bcs), and at 60 C and 125 C over most of the range, in a pattern
   that changes with the HBT corner and V_CB (at 125 C, hbt_bcs, V_CB
   0.2 V: every V_BE from 0.2 to 0.4 V failed). Q1's ff_hot bias (V_BE
   0.284 V, V_CB 0.12 V) and an unbiased dummy unit at 27 C (V_BE 0) both
   fail. Looser tolerances (reltol 1e-2, abstol 1e-9), gmin 1e-15 to 1e-9,
   rshunt 1e12 to 1e15, node damping, KLU and other pivot tolerances leave it
   failing. A copy of the card with RCI at 0, HRCF at 1 or VO at 0, each of
   which turns off the card's quasi-saturation (Kull) branch of the internal
   collector, solves, so the failure lies in that branch under Newton from
   ngspice's initial junction state, not in the circuit (decks in a scratch
   folder, ``ngspice -b``; the copies of the card only served this test). A
   dc sweep, whose every point starts from the last solution, passes these
   biases: a temperature sweep of the whole circuit from -40 C solved every
   5 C step to 125 C at ff (3.6 V), from the ss_cold guesses (a copy of the
   ff_hot psrr run of the rail before its servo).

Every unit starts Newton off
   The note above gave the way out: ngspice's ``off`` flag of the npn13G2's
   transistor, set on every unit by ``alter`` before the first analysis
   (benches/npn_initially_off.ngs, generated from the cells and the
   extraction by ``benches/op_guess.py --off``), starts the unit's junctions
   at 0 V rather than near its critical V_BE. It changes no solution, only
   where Newton starts. With it the single units above solved at every bias
   that had failed at 125 C (V_BE 0.2 to 0.45 V). In the whole circuit the
   units held off in the first iterations left extracted emitter nets
   without a conductance ('singular matrix' at x1.xcore.net_70_n29_43), so
   the guesses now hold every net of the extraction too. Then psrr solved at
   ff_hot by Newton alone in 39 s and read 72.9 dB at 10 kHz (a copy of the
   ff_hot run with both changes, ``ngspice -b``).

   Before that, the DC benches were tried with cold starts: Newton at -43 C
   from the ss_cold power-up, and each trim code reached by a temperature
   sweep of its own (-43, -8 and 27 C), since a sweep of the codes at -43 C
   stopped at its first step on a singular matrix at a trim-string node.
   trim_span passed at tt that way but took 5.5 minutes, against about one,
   and an ac analysis always solves its operating point afresh, so the ac
   benches could not follow. A short transient from a swept solution, tried
   as the ac analysis's operating point (``optran 0 0 0``), ran 10 minutes
   for 10 ns at tt and stopped on 'timestep too small'. Neither is in the
   benches.

   Every DC and ac bench now runs Newton alone with ngspice's strict error
   handling, so a bench without an operating point fails within minutes
   with ngspice's message, rather than in gmin stepping, source stepping and
   the transient fallback for the bench's whole 20 minutes (psrr at ff_hot
   failed in 1.9 minutes that way before the units started off).

The trim at 27 C from guesses taken at 125 C
   With every unit starting off, trim_tc at ff_hot still found no operating
   point at 27 C from any of its three code starts: the guesses at 3.6 V
   come from the ff_hot power-up at 125 C (``signoff sim
   signoff/kakvolt.toml trim_tc --corner ff_hot``, 1.4 minutes). trim_tc now
   starts where its guesses were taken, and reaches each code at 27 C by an
   inner temperature sweep under the code sweep (125, 76 and 27 C at 3.6 V;
   -40, -6.5 and 27 C at 2.7 V; a plain code sweep at 3.3 V), reading only
   the points at 27 C; its temperature sweep starts at the grid point
   nearest the guesses' temperature. ff_hot then gave code 15, 1.19955 V and
   6.88 ppm/C in 15 minutes and ss_cold code 21, 1.19967 V and 3.81 ppm/C in
   10.5 minutes, on a loaded machine (same command at each corner).

The rail's servo wound up during start-up
   In the first sign-off run with the servo, start-up to 1% on the 1 us ramp
   took 54.6 us at tt and 56.4 us at ss_cold, both at -40 C, against 50 us
   (``.ci/run`` on a clean clone). While the pass device is held on, FB sits
   far above VOF, so the servo drove XMX on; after release XMX's current
   pulled PG up, VR sagged from 3.29 V to 2.07 V at 40 us (target 2.16 V)
   and recovered only as the servo unwound, and VREF overshot to 1.2135 V at
   55 us on the way. VREF follows VR by about a tenth in such slow moves.
   Three starts were tried (``signoff sim signoff/kakvolt.toml startup
   --corner tt`` and ``ss_cold``, ``--at temp=-40 --at ramp=1e-6``):

   * AX held at VDD while FADE is low, XMX off at release, 2 pF: 25.3 and
     43.1 us, but VR came down from a few per cent high for longer than the
     bench's 150 us, VR ended 24 mV high at tt and VREF at 1.19795 V, 2.8 mV
     below the settled 1.20076 V, and the settled power-ups of ``make
     guesses`` failed their drift check at tt and ss_cold.
   * The same with 0.5 pF: VR came back between 20 and 80 us and VREF with
     it, 81 and 103 us.
   * AX held on PV while FADE is low, with XMX at 2.2u/4u so that it then
     carries about its working current: 27.3 and 46.0 us, VR settled by 53
     and 73 us, VREF ending at 1.2007 and 1.2051 V, and every power-up of
     ``make guesses`` settled. This is the design, with XCX since halved
     (design review, V9). In the sign-off run that
     followed (``.ci/run`` on a clean clone), ss_cold at 125 C on the 1 us
     ramp read 59.4 us (next note), and the two 1 ms ramps at ss_cold ran
     past the bench's 20 minutes on the loaded machine; alone, the two took
     7.5 minutes (``signoff sim ... startup --corner ss_cold --at
     ramp=1e-3``), and the bench now has 45.
   * XMX at 1.2u/4u, about 0.3 of a bias unit at release: 58.4 us at ss_cold
     and 125 C, 55.0 us at tt and -40 C and 48.4 us at tt and 125 C, so the
     sag at ss_cold and 125 C does not come from too large a preset, and a
     smaller one brings back the slow rise at -40 C. Not in the design.

VR sagged after release at ss_cold and 125 C
   On the 1 us ramp at ss_cold and 125 C VREF settled within 1% after
   59.4 us. VOF charges from 0 V through the reference filter's 2 Mohm, so
   at release it stood near 0.5 V while VO sat at the injector's 0.97 V.
   XMHP, whose body is on VDD, did not outweigh XMD and XMX, so the rail
   already regulated toward 1.8 VOF and VR fell to 1.61 V. VR then climbed
   with VOF's time constant, and S4, rising with it at about 9 mV/us, drew
   about 140 nA through XCC, which the first stage supplied only with some
   15 mV between D1 and D2, so VREF sat 13 to 19 mV high until VR had
   settled. XMOB now ties VOF to VO while both are below about one threshold
   under NJ: 18.1 us at ss_cold and 125 C and 40.2 us at ss_cold and -40 C
   (``signoff sim signoff/kakvolt.toml startup``). On the way, in copies of
   the two ss_cold runs (settling at 125 and -40 C): VOF tied to VO while
   FADE is low, 24.7 and 71.7 us, since VOF followed VO's overshoot at
   -40 C and the loop through VR made VO ring; only half the filter bypassed
   so, 28.5 and 50.6 us; tied only while HOLD is low, 53.8 and 42.4 us; a
   stronger XMHP in its own well, which released the rail in a step onto the
   lagging VOF and restarted the reference; AX held on PV until FADE passes
   half the supply, 59.1 us at 125 C; the bias boost started at bias sense,
   which put the collectors at 1.52 V at ff_hot and 125 C; and a G6 preset
   eight times stronger, which raised VO's overshoot at -40 C to 1.6 V.

The loads-on-VDD fault gives no figure
   The fault that returns R_C1 and R_C2 to VDD (tests/faults/loads_on_vdd.patch)
   was not caught: psrr found no operating point at tt, ss_cold or ff_hot
   under it, and signoff counts only a figure that goes from pass to fail
   (``.ci/run``). With the loads on VDD the sense nodes sit about 1.1 V above
   VR, where the amplifier on VR can't follow; the power-ups of ``make
   guesses`` on a copy with the patch ended with VO below 1 V at tt and
   ff_hot and still moving at ss_cold, so there is no working state to
   guess from and psrr_10k has no value to fail. The slip breaks the
   circuit rather than its supply rejection; the fault stays in the
   sign-off as a listed miss (open).
