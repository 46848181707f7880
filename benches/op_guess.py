#!/usr/bin/env python3
"""Writes benches/operating_point.inc from one settled power-up per corner (the idd bench)."""

import argparse
import pathlib
import re
import subprocess
import tomllib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from kakvolt.spice import read_wrdata  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = "signoff/kakvolt.toml"
OUT = "build/guesses"
TARGET = ROOT / "benches" / "operating_point.inc"

# The three corners differ in supply, so a deck picks its guesses by vdd alone. A crossing
# takes the guesses of the corner whose supply it shares.
# Each corner's guesses serve the supplies below its bound (none for the last).
CORNERS = (("ss_cold", 3.0), ("tt", 3.45), ("ff_hot", None))
# The corners' temperatures come from the specification's corner table
LIMITS = ROOT / "signoff" / "kakvolt.limits.toml"

# A guess within this much of VDD is written relative to it, so that a sweep of the supply
# keeps the node at the rail
RAIL_BAND_V = 0.05

# The settled power-up must have VO at the reference and the start-up injector off
VO_RANGE_V = (1.15, 1.25)
STARTUP_GAP_V = 0.2


# The benches simulate the drawn core's extraction, so its nets are those of the extraction
# (make extracted). Generated resistor chains in the cells (lower-case names such as rr_12)
# follow from their ends.
DRAWN = {"kv_core": ROOT / "build" / "extracted" / "kv_core_own.spice"}
CHAIN_NODE = re.compile(r"^r[a-z0-9]*_[0-9]+$")
# Every npn13G2 unit starts the benches' Newton iterations off (its junctions at 0 V) rather
# than at ngspice's usual start near the critical V_BE, from which Newton cycles on single
# units at 20 C and above (failure notes). The list names each unit of the simulated
# netlists, so it follows the extraction.
OFF_SCRIPT = ROOT / "benches" / "npn_initially_off.ngs"
NPN = "npn13g2"
IDD_DECK = ROOT / "benches" / "idd.sp"
BEGIN = "* begin generated nets (benches/op_guess.py --nets)"
END = "* end generated nets"


class GuessError(Exception):
    pass


def condition(bound):
    """The .if condition of a corner's branch of the guesses, or None for the last branch."""
    return None if bound is None else f"vdd < {bound}"


def guess_corner(vdd):
    """The corner whose guesses a deck at this supply takes, as the .if lines choose."""
    for corner, bound in CORNERS:
        if bound is None or vdd < bound:
            return corner
    raise GuessError(f"no guesses for {vdd:g} V")


def guess_temperature(vdd, limits=LIMITS):
    """The temperature of the corner whose power-up gave the guesses for this supply."""
    corner = guess_corner(vdd)
    try:
        table = tomllib.loads(pathlib.Path(limits).read_text())["corner"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise GuessError(f"cannot read the corner table of {limits}: {error}") from None
    for row in table:
        if row.get("name") == corner:
            return float(row["temp"])
    raise GuessError(f"{limits} has no corner {corner}")


def _subckts(text):
    """Each subcircuit's name, ports and instance lines, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    found = {}
    for match in re.finditer(r"^\.subckt\s+(\S+)\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I):
        lines = [line.split() for line in match.group(3).splitlines()]
        found[match.group(1).lower()] = (match.group(2).split(), [f for f in lines if f and f[0][0] not in "*."])
    return found


def _nodes(fields):
    """The nodes of one instance line: a subcircuit's before its name, two for the rest."""
    if fields[0][0] in "Xx":
        return [field for field in fields[1:] if "=" not in field][:-1]
    return fields[1:3]


def netlists(cells, drawn=None):
    """Every subcircuit of the cells, with each drawn cell's extraction in place of its schematic."""
    drawn = DRAWN if drawn is None else drawn
    subckts = {}
    for path in sorted(pathlib.Path(cells).glob("*.spice")):
        subckts.update(_subckts(path.read_text()))
    for cell, path in drawn.items():
        try:
            found = _subckts(pathlib.Path(path).read_text())
        except OSError as error:
            raise GuessError(f"cannot read the extraction of {cell} ({error}); run make extracted") from None
        if cell not in found:
            raise GuessError(f"{path}: no subcircuit {cell}")
        subckts[cell] = found[cell]
    return subckts


def cell_nets(cells, drawn=None):
    """Every net of the top level and of each cell, the drawn cells' from their extraction, as saved names."""
    subckts = netlists(cells, drawn)
    if "kakvolt" not in subckts:
        raise GuessError(f"{cells}: no kakvolt subcircuit")
    ports, lines = subckts["kakvolt"]
    outer = {port.lower() for port in ports}
    nets = set()
    for fields in lines:
        nodes = [node.lower() for node in _nodes(fields)]
        nets.update(f"x1.{node}" for node in nodes if node not in outer and node != "0")
        cell = fields[-1].lower() if fields[0][0] in "Xx" else None
        if cell is None:
            continue
        if cell not in subckts:
            raise GuessError(f"{cells}: no subcircuit {cell}")
        inner_ports, inner_lines = subckts[cell]
        known = {port.lower() for port in inner_ports}
        for inner in inner_lines:
            for node in _nodes(inner):
                node = node.lower()
                if node in known or node == "0" or CHAIN_NODE.match(node):
                    continue
                nets.add(f"x1.{fields[0].lower()}.{node}")
    return ["vref"] + sorted(nets)


def npn_units(cells, drawn=None):
    """The flat ngspice name of every npn13G2 unit's transistor under the top-level instance x1."""
    subckts = netlists(cells, drawn)
    if "kakvolt" not in subckts:
        raise GuessError(f"{cells}: no kakvolt subcircuit")
    units = []

    def walk(prefix, cell):
        for fields in subckts[cell][1]:
            if fields[0][0] not in "Xx":
                continue
            name = fields[0].lower()
            inner = [field for field in fields[1:] if "=" not in field][-1].lower()
            if inner == NPN:
                units.append(f"q.{prefix}.{name}.qnpn13g2")
            elif inner in subckts:
                walk(f"{prefix}.{name}", inner)

    walk("x1", "kakvolt")
    if not units:
        raise GuessError("no npn13G2 unit in the netlists")
    return units


def off_script(units):
    """An ngspice command script that marks every unit initially off."""
    lines = [
        "*ng_script",
        "* Every npn13G2 unit of the top level starts Newton off (benches/op_guess.py --off).",
        "* Generated by benches/op_guess.py; do not edit.",
        ".control",
        *(f"alter @{unit}[off]=1" for unit in units),
        ".endc",
    ]
    return "\n".join(lines) + "\n"


def net_block(nets, prefix):
    """Lines that save (prefix .save) or write (prefix wrdata powerup.txt) every net."""
    names = [f"v({net})" for net in nets]
    rows = [" ".join(names[k:k + 6]) for k in range(0, len(names), 6)]
    return [f"{prefix} {rows[0]}"] + [f"+ {row}" for row in rows[1:]]


def write_nets(deck, nets):
    """Rewrite the two generated blocks of the idd deck: the .save and the wrdata."""
    lines = deck.read_text().splitlines()
    starts = [k for k, line in enumerate(lines) if line.strip() == BEGIN]
    ends = [k for k, line in enumerate(lines) if line.strip() == END]
    if len(starts) != 2 or len(ends) != 2 or not all(s < e for s, e in zip(starts, ends)):
        raise GuessError(f"{deck}: expected two generated blocks")
    out = lines[:starts[0] + 1] + net_block(nets, ".save")
    out += lines[ends[0]:starts[1] + 1] + net_block(nets, "wrdata powerup.txt")
    out += lines[ends[1]:]
    deck.write_text("\n".join(out) + "\n")


def last_point(path):
    """Every saved node's value at the end of a power-up, by node name."""
    try:
        data = read_wrdata(path)
    except (OSError, ValueError) as error:
        raise GuessError(f"cannot read {path}: {error}") from None
    names = list(data)
    values = {}
    for name in names[1:]:
        if not name.startswith("v(") or not name.endswith(")"):
            raise GuessError(f"{path}: {name} is not a node voltage")
        values[name[2:-1]] = float(data[name][-1].real)
    if not values:
        raise GuessError(f"{path}: no node voltages")
    return values


def check_settled(values, vdd, corner):
    for name in ("x1.vo", "x1.fade"):
        if name not in values:
            raise GuessError(f"{corner}: the power-up does not save {name}")
    vo = values["x1.vo"]
    if not VO_RANGE_V[0] <= vo <= VO_RANGE_V[1]:
        raise GuessError(f"{corner}: VO ends at {vo:.4f} V, so the power-up did not settle")
    if vdd - values["x1.fade"] > STARTUP_GAP_V:
        raise GuessError(f"{corner}: the start-up injector is still on at the end of the power-up")


def nodeset_lines(values, vdd):
    """Continuation lines of one .nodeset, four guesses a line."""
    guesses = []
    for name, value in sorted(values.items()):
        if abs(vdd - value) < RAIL_BAND_V:
            text = "{vdd}" if abs(vdd - value) < 1e-4 else f"{{vdd-{vdd - value:.4f}}}"
        else:
            text = f"{value:.4f}"
        guesses.append(f"v({name})={text}")
    return ["+ " + " ".join(guesses[k:k + 4]) for k in range(0, len(guesses), 4)]


def render(corner_values):
    lines = [
        "* Operating-point guesses for the top-level instance x1, from the last point of a settled",
        "* power-up at each corner (the idd bench). Generated by benches/op_guess.py; do not edit.",
    ]
    for index, (corner, bound) in enumerate(CORNERS):
        values, vdd = corner_values[corner]
        if bound is None:
            lines.append(".else")
        else:
            lines.append(f".{'if' if index == 0 else 'elseif'} ({condition(bound)})")
        lines.append(f"* {corner}, {vdd:g} V")
        lines.append(".nodeset")
        lines.extend(nodeset_lines(values, vdd))
    lines.append(".endif")
    return "\n".join(lines) + "\n"


def corner_vdd(folder):
    """The supply that signoff set for a run, from the deck it wrote."""
    for line in (folder / "run.sp").read_text().splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".param" and fields[1].startswith("vdd="):
            return float(fields[1][4:])
    raise GuessError(f"{folder}/run.sp sets no vdd")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reuse", action="store_true", help="read the power-ups of an earlier run")
    parser.add_argument("--nets", action="store_true", help="only rewrite the idd deck's list of nets")
    parser.add_argument("--off", action="store_true", help="only rewrite the script that starts every npn unit off")
    args = parser.parse_args(argv)

    if args.off:
        try:
            OFF_SCRIPT.write_text(off_script(npn_units(ROOT / "cells")))
        except (GuessError, OSError) as error:
            sys.exit(f"error: op_guess: {error}")
        print(f"wrote {OFF_SCRIPT.relative_to(ROOT)}")
        return

    if args.nets:
        try:
            write_nets(IDD_DECK, cell_nets(ROOT / "cells"))
        except (GuessError, OSError) as error:
            sys.exit(f"error: op_guess: {error}")
        print(f"wrote the nets of {IDD_DECK.relative_to(ROOT)}")
        return

    corners = ",".join(corner for corner, _ in CORNERS)
    if not args.reuse:
        command = ["signoff", "sim", CONFIG, "idd", "--corner", corners, "--out", OUT, "-j", "3"]
        subprocess.run(command, cwd=ROOT, check=False)

    corner_values = {}
    try:
        for corner, _ in CORNERS:
            folder = ROOT / OUT / "spec" / "idd" / corner
            values = last_point(folder / "powerup.txt")
            vdd = corner_vdd(folder)
            check_settled(values, vdd, corner)
            corner_values[corner] = (values, vdd)
    except (GuessError, OSError) as error:
        sys.exit(f"error: op_guess: {error}")

    TARGET.write_text(render(corner_values))
    print(f"wrote {TARGET.relative_to(ROOT)}")


if __name__ == "__main__":
    main(sys.argv[1:])
