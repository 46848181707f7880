#!/usr/bin/env python3
"""Types out the regular parts of the cells: npn unit arrays and unit resistor strings.

Each target file holds a block between '* begin generated <name>' and '* end generated <name>';
this script rewrites only those blocks. Run it from anywhere; `make netlist` calls it.
"""

import pathlib
import re
import sys

HERE = pathlib.Path(__file__).resolve().parent

# rppd units
UNIT = "rppd w=1u l=20u b=0 m=1"
TRIM_UNIT = "rppd w=2u l=0.72u b=0 m=1"
RAIL_UNIT = "rppd w=0.5u l=200u b=0 m=1"
SENSE_UNIT = "rppd w=0.5u l=96u b=0 m=1"

# npn13G2 unit, one instance per emitter so that every unit draws its own mismatch
NPN = "npn13G2 Nx=1 selft=0"


def npn_array(prefix, count, collector, base, emitter):
    return [f"X{prefix}_{k} {collector} {base} {emitter} VSS {NPN}" for k in range(1, count + 1)]


def string(prefix, count, start, end, unit=UNIT):
    nodes = [start] + [f"{prefix.lower()}_{k}" for k in range(1, count)] + [end]
    return [f"X{prefix}_{k} {nodes[k - 1]} {nodes[k]} VSS {unit}" for k in range(1, count + 1)]


BLOCKS = {
    "kv_core.spice": {
        "array": (
            npn_array("Q1", 1024, "C1", "VB", "EQ1")
            + npn_array("Q2", 128, "C2", "VB", "E")
            + npn_array("QD", 148, "CD", "VSS", "VSS")
        ),
        "loads": string("RC1", 88, "VDD", "D1") + string("RC2", 11, "VDD", "D2"),
        "ptat": string("R1", 19, "EQ1", "E") + string("R2", 7, "E", "R2T"),
        "trim": (
            string("RS4", 16, "T5", "T4", TRIM_UNIT)
            + string("RS3", 8, "T4", "T3", TRIM_UNIT)
            + string("RS2", 4, "T3", "T2", TRIM_UNIT)
            + string("RS1", 2, "T2", "T1", TRIM_UNIT)
            + string("RS0", 1, "T1", "VSS", TRIM_UNIT)
        ),
    },
    "kv_ea.spice": {
        "divider": string("RA", 5, "VO", "RAT") + string("RB", 30, "VB", "VSS"),
    },
    "kv_bias.spice": {
        "replica": npn_array("QP", 16, "CP", "VB", "EP"),
        "ptat": string("RP", 76, "EP", "VSS"),
    },
    "kv_rail.spice": {
        "divider": string("RR", 20, "VR", "FB", RAIL_UNIT) + string("RF", 25, "FB", "VSS", RAIL_UNIT),
    },
    "kv_start.spice": {
        "supply": string("RSU", 27, "VDD", "SUP", SENSE_UNIT) + string("RSL", 25, "SUP", "VSS", SENSE_UNIT),
    },
    "kv_curv.spice": {
        "q3": npn_array("Q3", 48, "C3", "VB", "E3"),
        "r3": string("R3", 3, "E3", "R3T"),
    },
}


def rewrite(path, blocks):
    text = path.read_text()
    for name, lines in blocks.items():
        pattern = re.compile(
            rf"(\* begin generated {name}\n).*?(\* end generated {name}\n)", re.S
        )
        if not pattern.search(text):
            sys.exit(f"{path.name}: no generated block '{name}'")
        body = "\n".join(lines) + "\n"
        text = pattern.sub(lambda m: m.group(1) + body + m.group(2), text)
    path.write_text(text)


if __name__ == "__main__":
    for file_name, blocks in BLOCKS.items():
        rewrite(HERE / file_name, blocks)
