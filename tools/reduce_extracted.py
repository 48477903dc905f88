"""Reduce the core's flat extracted netlist to what a transient needs, keeping its circuit.

Two reductions that keep the circuit as extracted:
- Fingers: Magic extracts every finger of a drawn device as a device of its own. Fingers that
  share gate, bulk, length and the same pair of source and drain nets are one schematic
  device, so they are written back as one instance of m one-finger devices, with each net's
  share of the diffusion areas and perimeters (the kit's model with ng fingers instead read
  10 % less gate capacitance than the fingers as extracted). Dummies, whose every terminal
  sits on one net, become one device a rail.
- Floating conductors: pieces of metal or poly that reach no device terminal come out as
  nets of capacitors alone, each held by a 1e15 ohm resistor to ground. Each such net is
  eliminated by the star-mesh transform (capacitors C_i from the net to nodes i become
  C_i C_j / sum C between every pair i, j), exact for a net of capacitors alone. The 1e15 ohm
  holders go with them: with them a clocked transient of the stage ran ten times slower.
Each merged device takes the name of the schematic device with the same nets (XM11A in xff
becomes Xxff_XM11A), so a bench can address it on either netlist.
"""
import collections
import itertools
import os
import re
import sys

NUM = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
SUMMED = ("w", "as", "ad", "ps", "pd")  # a finger's own sizes, replaced in a merged device


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"unparsed number {text!r}")
    return float(match.group(1)) * NUM[match.group(2)]


def is_mos(words):
    return len(words) > 5 and words[0][0] in "Xx" and words[5].startswith("sg13_")


def schematic_devices(core):
    """Flat names of the schematic's MOS devices, keyed as merge_fingers keys its groups."""
    folder = os.path.dirname(core)
    text = open(core).read()
    leaves = {}
    for match in re.finditer(r"^\.include\s+(\S+)", text, re.M):
        body = open(os.path.join(folder, match.group(1))).read()
        head = re.search(r"^\.subckt\s+(\S+)\s+(.*)$", body, re.M)
        leaves[head.group(1)] = (head.group(2).split(), body)
    names = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "Xx" or words[-1] not in leaves:
            continue
        ports, body = leaves[words[-1]]
        outer = dict(zip(ports, words[1:-1]))
        def flat(net, prefix=words[0]):
            return outer.get(net, f"{prefix}_{net}")
        for inner in body.splitlines():
            parts = inner.split()
            if not is_mos(parts):
                continue
            drain, gate, source, bulk = (flat(n) for n in parts[1:5])
            params = dict(p.split("=", 1) for p in parts[6:] if "=" in p)
            key = (parts[5], gate, bulk, params["l"], frozenset((drain, source)))
            names[key] = f"X{words[0]}_{parts[0]}"
    return names


def merge_fingers(lines, names=None):
    """One instance of m one-finger devices for each group of fingers: the kit's model gives a device
    of ng fingers about 10 % less gate capacitance than as many one-finger devices of the same width
    (M1A, 144/0.3 um at its operating point: 271 fF with ng=24, 298 fF as 24 fingers or with m=24),
    so m keeps the fingers as extracted. Each diffusion's area and perimeter go to its own net."""
    out, groups = [], {}
    for line in lines:
        words = line.split()
        if not is_mos(words):
            out.append(line)
            continue
        name, drain, gate, source, bulk, model = words[:6]
        params = dict(word.split("=", 1) for word in words[6:])
        if params.get("ng", "1") not in ("1", "1.0"):
            raise ValueError(f"{name}: already has ng={params['ng']}")
        key = (model, gate, bulk, params["l"], frozenset((drain, source)), params["w"])  # dummies differ in w
        if key not in groups:
            groups[key] = {"name": (names or {}).get(key[:5], name), "d": drain, "s": source, "params": params,
                           "w": value(params["w"]), "area": collections.defaultdict(float),
                           "perim": collections.defaultdict(float), "m": 0}
            out.append(key)
        group = groups[key]
        for net, a, p in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][net] += value(params[a])
            group["perim"][net] += value(params[p])
        group["m"] += 1
    text = []
    for item in out:
        if not isinstance(item, tuple):
            text.append(item)
            continue
        group = groups[item]
        model, gate, bulk, length = item[:4]
        m, d, s = group["m"], group["d"], group["s"]
        share = 2 * m if d == s else m  # a dummy's drain and source sit on one net
        extra = "".join(f" {k}={v}" for k, v in group["params"].items() if k not in SUMMED + ("l", "ng", "m"))
        text.append(
            f"{group['name']} {d} {gate} {s} {bulk} {model} w={group['w']:.6g} l={length} ng=1 m={m}"
            f" as={group['area'][s] / share:.6g} ad={group['area'][d] / share:.6g}"
            f" ps={group['perim'][s] / share:.6g} pd={group['perim'][d] / share:.6g}{extra}\n"
        )
    return text, len(groups)


def element_nodes(words):
    if words[0][0] in "CcRr":
        return words[1:3]
    nodes = [word for word in words[1:] if "=" not in word]
    return nodes[:-1]


def drop_floating(lines, ports):
    """Eliminate nets that reach only capacitors and 1e15 ohm holders."""
    reach = collections.defaultdict(set)
    for line in lines:
        words = line.split()
        if not words or words[0][0] in "*.+":
            continue
        if words[0].startswith("Rfloat"):
            kind = "hold"
        elif words[0][0] in "Cc":
            kind = "cap"
        else:
            kind = "device"
        for node in element_nodes(words):
            reach[node].add(kind)
    floating = {n for n, kinds in reach.items() if kinds <= {"cap", "hold"} and n not in ports and n != "0"}

    caps = collections.defaultdict(float)
    kept = []
    for line in lines:
        words = line.split()
        if words and words[0].startswith("Rfloat"):
            if words[1] not in floating:
                raise ValueError(f"{words[0]} holds {words[1]}, which reaches a device")
            continue
        if words and words[0][0] in "Cc" and (words[1] in floating or words[2] in floating):
            a, b = sorted(words[1:3])
            caps[(a, b)] += value(words[3])
            continue
        kept.append(line)

    before = sum(caps.values())
    for net in sorted(floating):
        touching = {pair: c for pair, c in caps.items() if net in pair}
        for pair in touching:
            del caps[pair]
        others = {(a if b == net else b): c for (a, b), c in touching.items() if a != b}
        total = sum(others.values())
        for (n1, c1), (n2, c2) in itertools.combinations(sorted(others.items()), 2):
            caps[tuple(sorted((n1, n2)))] += c1 * c2 / total
    leftover = [pair for pair in caps if pair[0] in floating or pair[1] in floating]
    if leftover:
        raise ValueError(f"floating nets left after elimination: {leftover[:3]}")

    end = next(k for k in range(len(kept) - 1, -1, -1) if kept[k].lower().startswith(".ends"))
    # the transform fills in a mesh of attofarads between the pieces' neighbours; below 1 aF
    # a capacitor moves nothing, so those are left out and their sum reported
    added, small = [], 0.0
    for (a, b), c in sorted(caps.items()):
        if a == b or c <= 0:
            continue
        if c < 1e-18:
            small += c
            continue
        added.append(f"Cfl{len(added)} {a} {b} {c:.6g}\n")
    return kept[:end] + added + kept[end:], len(floating), before, sum(caps.values()) - small, small


def main(source, target, core):
    lines = open(source).read().splitlines(keepends=True)
    header = next(line for line in lines if line.lower().startswith(".subckt"))
    ports = set(header.split()[2:])
    fingers = sum(1 for line in lines if is_mos(line.split()))
    lines, floating, c_before, c_after, c_small = drop_floating(lines, ports)
    names = schematic_devices(core)
    text, devices = merge_fingers(lines, names)
    named = sum(1 for line in text if line.split() and line.split()[0] in names.values())
    if named != len(names):
        raise ValueError(f"{named} of the schematic's {len(names)} MOS devices found in {source}")
    with open(target, "w") as handle:
        handle.write(f"* Generated by tools/reduce_extracted.py from {source}\n")
        handle.writelines(text)
    print(f"{target}: {fingers} MOS fingers in {devices} devices; {floating} floating nets "
          f"eliminated ({c_before * 1e15:.1f} fF on them, {c_after * 1e15:.1f} fF left between other nets, "
          f"{c_small * 1e15:.3f} fF in capacitors under 1 aF left out)")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: reduce_extracted.py EXTRACTED.spice REDUCED.spice SCHEMATIC.spice")
    main(sys.argv[1], sys.argv[2], sys.argv[3])
