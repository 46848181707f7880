"""Copy signoff's extracted kv_core with self-heating off in every npn13G2 unit."""
import re
import sys

# signoff writes each extracted unit with nx alone, so the card's default selft = 1 would give
# every unit a thermal node that the schematic does not have. With rth near 11 K/mW and at
# most 0.1 uW in a unit, self-heating is below a millikelvin.
NPN = re.compile(r"^(X\S+(?:\s+\S+){4}\s+npn13g2\b.*?)\s*$", re.IGNORECASE)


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


def main(source, target):
    with open(source) as handle:
        lines = handle.readlines()
    out, count = add_selft(lines)
    with open(target, "w") as handle:
        handle.writelines(out)
    print(f"{target}: selft=0 on {count} npn13G2 units")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: selft0.py EXTRACTED.spice OUT.spice")
    try:
        main(sys.argv[1], sys.argv[2])
    except (OSError, ValueError) as error:
        sys.exit(f"error: {error}")
