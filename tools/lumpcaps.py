"""Moves the extraction's coupling capacitors under 1 fF to ground, on both of their nets.

Magic's netlist of the core has about 1,300 coupling capacitors of a few aF between the resistor
segments' joints. They change no figure, but they fill the circuit matrix, and a power-up run
takes about ten times as long with them. Each one is replaced by its full value from each net to
vss, so no net loses capacitance.
"""
import sys

COUPLING_MIN = 1e-15
GROUNDS = ("vss", "0")
SCALE = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9}


def farads(text):
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def lump(lines):
    kept, grounded, moved = [], {}, 0
    for line in lines:
        words = line.split()
        if not words or not words[0].upper().startswith("C"):
            if words and words[0].lower() == ".ends":
                kept += ["Cl%d %s vss %.6g" % (index, net, value)
                         for index, (net, value) in enumerate(sorted(grounded.items()))]
                grounded = {}
            kept.append(line)
            continue
        if len(words) != 4:
            raise SystemExit("lumpcaps: unexpected capacitor line: %s" % line)
        first, second, value = words[1], words[2], farads(words[3])
        if first in GROUNDS or second in GROUNDS or value >= COUPLING_MIN:
            kept.append(line)
            continue
        grounded[first] = grounded.get(first, 0) + value
        grounded[second] = grounded.get(second, 0) + value
        moved += 1
    return kept, moved


def main(source, target):
    with open(source) as text:
        lines = text.read().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise SystemExit("lumpcaps: no subcircuit in %s" % source)
    kept, moved = lump(lines)
    with open(target, "w") as text:
        text.write("* %s with its coupling capacitors under 1 fF moved to ground by tools/lumpcaps.py\n" % source)
        text.write("\n".join(kept) + "\n")
    print("lumpcaps: %d coupling capacitors moved to ground" % moved)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: lumpcaps.py EXTRACTED.spice LUMPED.spice")
    main(sys.argv[1], sys.argv[2])
