"""Copy signoff's extracted kv_core for simulation: self-heating off, floating nets tied to ground."""
import re
import sys

# signoff writes each extracted unit with nx alone, so the card's default selft = 1 would give
# every unit a thermal node that the schematic does not have. With rth near 11 K/mW and at
# most 0.1 uW in a unit, self-heating is below a millikelvin.
NPN = re.compile(r"^(X\S+(?:\s+\S+){4}\s+npn13g2\b.*?)\s*$", re.IGNORECASE)

# Nets with no device on them (pieces of wiring that only couple) come with 1e15 ohm to
# ground. 1e-15 S is below ngspice's pivot tolerance, and Newton failed on mismatch samples
# of trim_tc. 1e12 ohm keeps the matrix regular and moves no dc solution, since no other
# current reaches those nets, and with their 0.3 to 4.7 fF it only acts below 600 Hz.
FLOAT = re.compile(r"^(Rfloat\S*\s+\S+\s+0)\s+1e15\s*$", re.IGNORECASE)
FLOAT_OHM = "1e12"


def add_selft(lines):
    out = []
    count = 0
    for line in lines:
        match = NPN.match(line)
        if match:
            if re.search(r"\bselft\s*=", line, re.IGNORECASE):
                raise ValueError(f"selft already set: {line.strip()}")
            line = match.group(1) + " selft=0\n"
            count += 1
        out.append(line)
    if count == 0:
        raise ValueError("no npn13G2 instance found")
    return out, count


def tie_floating(lines):
    out = []
    count = 0
    for line in lines:
        match = FLOAT.match(line)
        if match:
            line = f"{match.group(1)} {FLOAT_OHM}\n"
            count += 1
        elif line.lower().startswith("rfloat"):
            raise ValueError(f"unexpected floating-net resistor: {line.strip()}")
        out.append(line)
    return out, count


def main(source, target):
    with open(source) as handle:
        lines = handle.readlines()
    out, units = add_selft(lines)
    out, nets = tie_floating(out)
    with open(target, "w") as handle:
        handle.writelines(out)
    print(f"{target}: selft=0 on {units} npn13G2 units, {nets} floating nets tied through {FLOAT_OHM} ohm")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: own_extraction.py EXTRACTED.spice OUT.spice")
    try:
        main(sys.argv[1], sys.argv[2])
    except (OSError, ValueError) as error:
        sys.exit(f"error: {error}")
