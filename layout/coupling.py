# ----------------------------------------------------------------------------
# coupling.py  Supply-to-input capacitance of the extracted core
# ----------------------------------------------------------------------------
"""Usage: python layout/coupling.py [build/extracted/core.spice] [--limit FF]

Sums the extracted wiring capacitance from each supply net to in_lit and to
in_dark and prints both with their difference, in fF. A capacitance C from
vdd to an input shows up at the TIA output as omega C |Zt|, so the two sides
must match. Exit status 1 when a difference exceeds the limit, or when the
netlist is missing, holds no core or no capacitor, or lacks an input net.
"""
import argparse
import re
import sys
from pathlib import Path

SUPPLIES = ("vdd", "vss", "pbias", "tail")
INPUTS   = ("in_lit", "in_dark")
SCALE    = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "meg": 1e6, "k": 1e3, "": 1.0}
NUMBER   = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk]?)[a-z]*$", re.I)


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a capacitance: {text}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def capacitors(path, cell="core"):
    """Every capacitor of the cell's subcircuit as (net, net, farads)."""
    lines, inside = [], False
    for raw in Path(path).read_text().splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
            continue
        words = line.lower().split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif words[:1] == [".ends"]:
            inside = False
        elif inside:
            lines.append(line)
    found = []
    for line in lines:
        words = line.split()
        if words and words[0][0] in "cC":
            if len(words) < 4:
                raise ValueError(f"unparsed capacitor line: {line}")
            found.append((words[1].lower(), words[2].lower(), value(words[3])))
    return found


def between(found, first, second):
    return sum(farads for a, b, farads in found if {a, b} == {first, second})


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python layout/coupling.py")
    parser.add_argument("netlist", nargs="?", default="build/extracted/core.spice")
    parser.add_argument("--limit", type=float, default=1.0, help="largest lit-dark difference, fF")
    args = parser.parse_args(argv)
    try:
        found = capacitors(args.netlist)
    except (OSError, ValueError) as error:
        print(f"coupling: {args.netlist}: {error}", file=sys.stderr)
        return 1
    nets = {net for a, b, _ in found for net in (a, b)}
    missing = [net for net in INPUTS if net not in nets]
    if not found or missing:
        print(f"coupling: {args.netlist}: no capacitor on {' '.join(missing) or 'any net'}", file=sys.stderr)
        return 1

    # table
    status = 0
    print(f"{'supply':<8} {'in_lit fF':>10} {'in_dark fF':>11} {'difference fF':>14}")
    for supply in SUPPLIES:
        lit, dark = (between(found, supply, net) * 1e15 for net in INPUTS)
        print(f"{supply:<8} {lit:>10.4f} {dark:>11.4f} {lit - dark:>14.4f}")
        status |= abs(lit - dark) > args.limit
    return int(status)


if __name__ == "__main__":
    sys.exit(main())
