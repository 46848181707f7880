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
               Q2 (64 units) Q1 (512 units)  ▼                                  │ R_B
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

FIGURES_TABLE

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 2.7 to 3.6 V | every block |
| VSS | ground | 0 V | substrate and ground |
| VREF | output | 1.2 V | buffered reference, 20 pF and 240 kohm load |
| TRIM4..TRIM0 | input | 0 V or VDD, static | trim code 0 to 31, mid code 16 |

A set trim bit shorts its segment of R2, so VREF falls as the code rises. One code step
is about 1.5 mV.

## Commands

    make        # the typical-corner benches and the resulting VREF
    make test   # pytest, then signoff run on every configuration in signoff/

`make curvature` runs the trimmed temperature sweep at tt with the curvature branch and
again on a copy with R3 left open, and writes `doc/curvature.png`.

The project needs ngspice 45 with the kit's OSDI models under `$PDK_ROOT/ihp-sg13g2`,
Python 3 with numpy and pytest, and `signoff`, the sign-off command installed on this
machine. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, where
each open row gives its figure and reason.
