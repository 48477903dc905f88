"""Wiring capacitance of an extracted netlist, per net and between named pairs of nets.

    python3 tools/net_caps.py build/extracted/todra_core.spice NET... [--pair A:B ...]

Sums the C elements that touch each named net (to any other net, in fF), and the part of
each sum that goes to each listed pair partner or rail.
"""
import re
import sys
from collections import defaultdict

NUM = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "": 1.0}


def value(text):
    m = re.fullmatch(r"([-+0-9.eE]+)([afpnu]?)\w*", text)
    return float(m.group(1)) * NUM[m.group(2).lower()]


def caps(path):
    total, between = defaultdict(float), defaultdict(float)
    for line in open(path):
        w = line.split()
        if len(w) >= 4 and w[0][0] in "Cc":
            a, b, c = w[1], w[2], value(w[3]) * 1e15
            total[a] += c
            total[b] += c
            between[frozenset((a, b))] += c
    return total, between


def main(argv):
    path, args = argv[1], argv[2:]
    pairs = [a.split(":") for a in args[args.index("--pair") + 1:]] if "--pair" in args else []
    nets = args[:args.index("--pair")] if "--pair" in args else args
    total, between = caps(path)
    for n in nets:
        print(f"{n:14s} {total[n]:7.1f} fF  (vss {between[frozenset((n, 'vss'))]:5.1f}, vdd {between[frozenset((n, 'vdd'))]:5.1f})")
    for a, b in pairs:
        print(f"{a + ' - ' + b:28s} {between[frozenset((a, b))]:6.1f} fF")


if __name__ == "__main__":
    main(sys.argv)
