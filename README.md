# Kakvolt

Kakvolt is a curvature-corrected 1.2 V bandgap reference for IHP SG13G2, built at
transistor level for the ADCs and regulators of an automotive sensor-interface chip. It
runs from 2.7 to 3.6 V over -40 to 125 C and is trimmed once, at 27 C, through five
static pins. A Brokaw core sets the reference, a third npn biased at a constant current
cancels the curvature of V_BE, and a unity-gain buffer drives the VREF pin into 20 pF in
parallel with 240 kohm.

```
  VDD ──► rail (PMOS pass, amplifier with a DC servo, 25/45 of VR against low-passed VO) ──► VR ≈ 1.8·VO
          VR ──┬─────────────┬──────────────┬──────────────────┐
               R_C2          R_C1            │                  │
           D2 ─┤ (+C_D2)     ├─ D1 ──► EA on VR (two-stage, cascode-compensated) ──► VO ──► BUF (on VDD) ──► VREF
               M_C2          M_C1            │   M6 copies: I_CONST, I_BUF      │ R_A
           C2 ─┤  CAS = VO + VGS, fed from VDD by a cascoded copy of the bias    VB ──► bases of Q1, Q2, Q3, Q_P
               Q2, 128 units Q1, 1024 units  ▼                                  │ R_B
               │             R1         I_CONST ──► Q3 ──R3──┐                 VSS
               └──────┬──────┘                               │
                      E ◄──────────────── curvature current ─┘
                      R2 + 5-bit trim string (TRIM4..TRIM0)
                      VSS
```

The load resistors, the amplifier and the PTAT bias run on VR, an internal rail regulated
from VDD (`cells/kv_rail.spice`), so the supply reaches the sense nodes only through the
rail's own rejection. The cells are hand-written SPICE subcircuits in `cells/`, one block a file, and
`cells/kakvolt.spice` wires them into the top level. The npn array and the unit
resistor strings inside them are typed out by `cells/gen_units.py` between
`* begin generated` and `* end generated` lines. `doc/design.rst` explains the design
and where it departs from the plan, `doc/design_review.rst` keeps the review findings
and `doc/failures.rst` the failures met on the way.

## Results

The figures below are from the extracted core (kv_core's layout key, the other cells from
their netlists). The rows of supply rejection, the three loops, start-up and the supply
steps are from `signoff sim signoff/kakvolt.toml BENCH` for psrr, loop_core, loop_buf,
loop_rail, startup and supply_step at the three corners on the circuit of commit 7605b73,
which halved the rail servo's XCX and widened XMOB. The other rows are from the sign-off
run of `.ci/run` on a clean clone of commit 083e715 (25 minutes on this machine's 8
cores); their benches solve DC operating points, where XCX, a capacitor, and XMOB, off
with NJ at VSS, carry no current. Commit 083e715 added XMOB, the rail's start-up preset,
which also adds a mismatch draw ahead of every other cell in the netlist, so the 30
fixed-seed samples are not those of the circuit before it (trim_span's tt sample 1 read
1.20051 V, and 1.19737 V in a copy of that run with XMOB removed). In the sign-off run of
commit 27f991d, which gave the same figures, signoff's own table marks every row "met on the
schematic", while its notes name every cell but kv_core as simulated from its netlist, and
all 95 `cells.spice` files of the runs under `build/signoff/kakvolt/spec/` hold kv_core as
"extracted by the project"; the runs above are labelled the same way.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| TC after trim (tc_typical, tc_corners) | at most 15 (tt), 25 ppm/C | 5.75 | 3.81 | 6.88 | met |
| TC after trim, stretch | at most 8 ppm/C | 5.75 | | | met at tt |
| TC after trim, 30 mismatch samples | at most 40 ppm/C | 13.78 (worst) | | | met |
| V_REF at the picked code, 27 C | 1.199 to 1.201 V | 1.19953 | 1.19967 | 1.19955 | met |
| Untrimmed V_REF, mid code, 27 C | 1.19 to 1.21 V | 1.20093 | | | met |
| Sigma of untrimmed V_REF, 30 samples | at most 4 mV | 1.89 | | | met |
| Trim span above and below mid code | at least 20 mV | 23.5, 21.8 | | | met |
| Leakage replica residual at 125 C (own row) | within 0.05 % | -0.032 | -0.024 | -0.036 | met |
| PSRR at 10 kHz at VREF | at least 45 dB | 75.0 | 70.9 | 74.1 | met |
| PSRR at 10 kHz at VO (own row) | at least 45 dB | 76.2 | 71.4 | 76.5 | met |
| Sense-node ripple at 10 kHz (own row) | at most -60 dB | -82.5 | -75.4 | -84.0 | met |
| CAS ripple at 10 kHz (own row) | at most -60 dB | -72.6 | -69.0 | -72.8 | met |
| Lowest PSRR, 10 Hz to 10 MHz (own row) | at least 20 dB | 42.3 | 42.1 | 42.2 | met |
| Phase margin, core loop | at least 55 deg | 62.2 | 61.1 | 64.8 | met at the three corners; not run at the crossings, pending |
| Phase margin, buffer loop | at least 55 deg | 76.5 | 80.4 | 71.3 | met at the three corners; not run at the crossings, pending |
| Phase margin, rail loop (own row) | at least 55 deg | 63.2 | 70.6 | 56.2 | met at the three corners; not run at the crossings, pending |
| Supply current less the load | at most 50 uA | 45.1 | | | met |
| Start-up time to 1%, 1 us ramps, -40 and 125 C | at most 50 us | 25.5, 19.9 | 38.0, 18.7 | 22.5, 26.9 | met; every 1 ms ramp gives 0 |
| Start-up time to 1% at the other supply end, 1 us ramps, -40 and 125 C (own rows startup_time_2v7, startup_time_3v6) | at most 50 us | 29.0, 15.3 at 2.7 V; 28.6, 26.8 at 3.6 V | 36.7, 27.2 at 3.6 V | 28.0, 12.6 at 2.7 V | met; every 1 ms ramp gives 0 |
| Highest npn13G2 collector, power-up and regulation | at most 1.5 V | 1.22 | 1.20 | 1.41 | met |
| Highest npn13G2 collector, 1 us supply steps 2.7 to 3.6 V and back (own row) | at most 1.5 V | 1.21 | 1.20 | 1.16 | met |
| HOLD falls during the supply steps (own row) | none | 0 | 0 | 0 | met |
| Model against transistors | at most 0.5 mV | | | | not built, pending |

A 1 ms ramp settles before the supply reaches 2.7 V, so its start-up time is 0 us. The
settled, untrimmed VREF after power-up lies between 1.1964 and 1.2092 V over the 28
power-ups, and the highest collector of any of them is 1.41 V (ff_hot, 125 C, 1 us ramp).
In the supply steps VREF stays within 1% of its value before the steps at every corner.

`make curvature` shows what the curvature branch does: after trim at tt the box over -40
to 125 C is 0.64 mV (3.25 ppm/C) with the branch and 1.69 mV (8.54 ppm/C) on a copy with R3
left open and re-centred for zero slope at mid range (schematic, both from that run, which
writes `doc/curvature.csv` and `doc/curvature.png`).

![VREF after trim at tt, with the curvature branch and with R3 open](doc/curvature.png)

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 2.7 to 3.6 V | every block |
| VSS | ground | 0 V | substrate and ground |
| VREF | output | 1.2 V | buffered reference, 20 pF and 240 kohm load |
| TRIM4..TRIM0 | input | 0 V or VDD, static | trim code 0 to 31, mid code 16 |

A set trim bit shorts its segment of R2, so VREF falls as the code rises. One code step
is about 1.5 mV.

## Checks

`make test` runs the pytest suite of the project's own measurements and then `signoff
run` on each configuration in `signoff/`. `signoff/kakvolt.toml` takes its cells, benches
and own rows from `benches/benches.toml`, which the crossings configuration
(`crossings/kakvolt_crossings.toml`) includes too, with crossing corners and rows of its own:

| Configuration | What it judges |
|---|---|
| `signoff/kakvolt.toml` | every row of the specification and the project's own rows, at tt, ss_cold and ff_hot, with mismatch at tt, on the extracted core (kv_core's layout key), and the circuit faults `tests/faults/cc_diode_side.patch` and `tests/faults/loads_on_vdd.patch` |
| `signoff/kv_core.toml` | the drawn core: the kit's DRC deck, LVS against `cells/kv_core.spice`, the extraction, the row core_ripple_10k on the core alone, and the layout fault `tests/faults/q2_collector_on_c1.patch` |

One check has no second copy in the project, as an exception to writing our own. The
kit's KLayout DRC deck, which signoff runs on the drawn core, checks the latch-up tie
distance (LU.b) and the wide-metal spacing rules (M1.e, M1.f, Mn.e, Mn.f, TM2.bR), so
the project writes no rule script of its own for them, since it would only repeat a
check that signoff makes.

`.ci/run` on a clean clone of commit 083e715 took 25 minutes on this machine's 8 cores
(pytest 18 s; in the sign-off, side by side, trim_tc's 33 runs took 9 minutes, the twelve
start-up runs 11 minutes with 9 for the longest, a 1 ms ramp, and supply_step's three runs
3 minutes). The startup bench has since grown to 28 power-ups, 16 of them for the own rows at
the other end of the supply range. With a single own row at both supply ends, which also
repeated eight power-ups at the corners' own supply, it ran 36 power-ups in 36 minutes on
the 8 cores (254 processor-minutes, `signoff sim signoff/kakvolt.toml startup` on commit
7605b73), with 8 to 17 minutes for each 1 ms ramp.
The verdicts of the 083e715 run were SIGNOFF OPEN for `signoff/kakvolt.toml`, where
model_error and the loads-on-VDD fault, both in `signoff/pending`, are all that failed, and
SIGNOFF PASS for `signoff/kv_core.toml`.

## Commands

    make            # the typical-corner benches and the resulting VREF
    make test       # pytest, then signoff run on every configuration in signoff/
    make extracted  # build/extracted/kv_core_own.spice, the project's copy of the extracted core
    make guesses    # the benches' operating-point guesses from a settled power-up at each corner,
                    # and the script that starts every npn unit off (benches/op_guess.py)
    make crossings  # the project's own crossings and the 30-sample rows at ss_cold and ff_hot, into doc/crossings.rst

`make crossings` took 85 minutes on the 8 cores for the circuit before the rail's servo and
the benches' present operating points; its misses are listed in `doc/crossings.rst`, which
is from that run and has not been run again on this circuit. So none of the three loops has
been run at a crossing on the drawn core, fast MOS at 2.7 V and -40 C among them
(`signoff/pending`, crossings).

Every DC and ac bench finds its operating point by Newton alone, from
`benches/operating_point.inc` (every net of the cells and of the extraction, from a settled
power-up at each corner) with every npn13G2 unit started off
(`benches/npn_initially_off.ngs`), and a bench without one ends with ngspice's error within
minutes. Both files are generated by `make guesses`, which must run again when a cell's nets
or the drawn core change; a test fails when the script no longer names every unit.
`make curvature` runs the trimmed temperature sweep at tt with the curvature branch and
again on a copy with R3 left open, and writes `doc/curvature.png`.

The project needs ngspice 45 with the kit's OSDI models under `$PDK_ROOT/ihp-sg13g2`,
Python 3 with numpy, pytest and matplotlib (`make curvature` and the layout plot), and `signoff`, the sign-off command installed on this
machine. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, where
each open row gives its figure and reason.
