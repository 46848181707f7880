# Kakvolt

Kakvolt is a curvature-corrected 1.2 V bandgap reference for IHP SG13G2, built at
transistor level for the ADCs and regulators of an automotive sensor-interface chip. It
runs from 2.7 to 3.6 V over -40 to 125 C and is trimmed once, at 27 C, through five
static pins. A Brokaw core sets the reference, a third npn biased at a constant current
cancels the curvature of V_BE, and a unity-gain buffer drives the VREF pin into 20 pF in
parallel with 240 kohm.

```
          VDD ──┬─────────────┬──────────────┬──────────────────┐
               R_C2          R_C1            │                  │
           D2 ─┤ (+C_D2)     ├─ D1 ──► EA (two-stage, cascode-compensated) ──► VO ──► BUF ──► VREF
               M_C2          M_C1            │   M6 copies: I_CONST, I_BUF      │ R_A
           C2 ─┤             ├─ C1 ◄── leakage replica (dummy ring, mirrored)  VB ──► bases of Q1, Q2, Q3, Q_P
               Q2, 128 units Q1, 1024 units  ▼                                  │ R_B
               │             R1         I_CONST ──► Q3 ──R3──┐                 VSS
               └──────┬──────┘                               │
                      E ◄──────────────── curvature current ─┘
                      R2 + 5-bit trim string (TRIM4..TRIM0)
                      VSS
```

The cells are hand-written SPICE subcircuits in `cells/`, one block a file, and
`cells/kakvolt.spice` wires them into the top level. The npn array and the unit
resistor strings inside them are typed out by `cells/gen_units.py` between
`* begin generated` and `* end generated` lines. `doc/design.rst` explains the design
and where it departs from the plan, `doc/design_review.rst` keeps the review findings
and `doc/failures.rst` the failures met on the way.

## Results

Every figure below is from the schematic (transistors, with estimated wire loads), from one
whole run of `.ci/run` on a clean clone of this circuit. kv_core is drawn, extracted and
signed off on its own (see Checks), but the top-level rows still simulate its schematic.
Start-up rows give the worst of both ramps (1 us and 1 ms) and both temperature ends at
each corner; mismatch rows use 30 fixed-seed samples at tt.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| TC after trim (tc_typical, tc_corners) | at most 15 (tt), 25 ppm/C | 3.25 | 4.36 | 4.13 | met, schematic |
| TC after trim, stretch | at most 8 ppm/C | 3.25 | | | met, schematic |
| TC after trim, worst of 30 mismatch samples | at most 40 ppm/C | 17.84 | | | met, schematic |
| V_REF at the picked code, 27 C | 1.199 to 1.201 V | 1.19995 | 1.20002 | 1.19997 | met |
| Untrimmed V_REF at mid code | 1.19 to 1.21 V | 1.19995 | | | met |
| Sigma of untrimmed V_REF, 30 samples | at most 4 mV | 1.54 | | | met |
| Trim span above mid code | at least 20 mV | 23.38 | | | met |
| Trim span below mid code | at least 20 mV | 21.76 | | | met |
| PSRR at 10 kHz at VREF | at least 45 dB | 39.55 | 32.19 | 42.80 | missed, pending |
| PSRR at 10 kHz at VO (own row) | at least 45 dB | 39.52 | 32.15 | 42.65 | missed, pending |
| Sense-node ripple at 10 kHz (own row) | at most -60 dB | -45.9 | -45.0 | -46.7 | missed, pending |
| Supply current less the load | at most 50 uA | 37.3 | | | met |
| Start-up time to 1% | at most 50 us | 26.0 | 29.8 | 18.8 | met |
| Settled V_REF after power-up | 1.17 to 1.23 V | 1.1991 to 1.1997 | 1.2027 to 1.2078 | 1.1951 to 1.1970 | met |
| Highest npn13G2 collector voltage | at most 1.5 V | 1.362 | 1.231 | 1.480 | met |
| Phase margin, core loop | at least 55 deg | 71.6 | 83.0 | 67.0 | met |
| Phase margin, buffer loop | at least 55 deg | 76.4 | 80.9 | 71.5 | met |
| Leakage replica residual at 125 C (own row) | within 0.05 % | -0.013 | 0.002 | -0.015 | met |
| Model against transistors | at most 0.5 mV | | | | not built, pending |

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
run` on each configuration in `signoff/`:

| Configuration | What it judges |
|---|---|
| `signoff/kakvolt.toml` | every row of the specification and the project's own rows, at tt, ss_cold and ff_hot, with mismatch at tt, and the circuit fault `tests/faults/cc_diode_side.patch` |
| `signoff/kv_core.toml` | the drawn core: the kit's DRC deck, LVS against `cells/kv_core.spice`, the extraction, the row core_ripple_10k on the core alone, and the layout fault `tests/faults/q2_collector_on_c1.patch` |

One check has no second copy in the project, as an exception to writing our own. The
kit's KLayout DRC deck, which signoff runs on the drawn core, checks the latch-up tie
distance (LU.b) and the wide-metal spacing rules (M1.e, M1.f, Mn.e, Mn.f, TM2.bR), so
the project writes no rule script of its own for them, since it would only repeat a
check that signoff makes.

`.ci/run` on a clean clone took 18.5 minutes on this machine's 8 cores, with the arrays
doubled and the core still simulated from its schematic. Of the 106 core-minutes that the
benches of `signoff/kakvolt.toml` took (from the first to the last file of each run
folder), trim_tc used 63% (30 mismatch samples at tt, each start now tried as an operating
point first), startup 16%, trim_span 7%, psrr 5%, loop_core and loop_buf 3 to 4% each,
leakage 2% and idd 1%.

## Commands

    make            # the typical-corner benches and the resulting VREF
    make test       # pytest, then signoff run on every configuration in signoff/
    make extracted  # build/extracted/kv_core_own.spice, the project's copy of the extracted core
    make crossings  # the project's own crossings and the 30-sample rows at ss_cold and ff_hot, into doc/crossings.rst

`make crossings` took 85 minutes on the 8 cores; its misses are listed in `doc/crossings.rst`.
`make curvature` runs the trimmed temperature sweep at tt with the curvature branch and
again on a copy with R3 left open, and writes `doc/curvature.png`.

The project needs ngspice 45 with the kit's OSDI models under `$PDK_ROOT/ihp-sg13g2`,
Python 3 with numpy, pytest and matplotlib (`make curvature` and the layout plot), and `signoff`, the sign-off command installed on this
machine. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, where
each open row gives its figure and reason.
