#!/usr/bin/env python3
# Extracted wiring capacitance of a block's signal nets

"""Sums the wiring capacitors that the extraction wrote on each named net of a
block: all of them, the part to vss and the part to every other net. The nets
are the arguments after the netlist, or the core's signal nets when none is
given. Device capacitances (junctions, gate overlap, the MIM dummy) are in the
models, not here. A net that has no wiring capacitor, or a capacitor line that
cannot be read, is an error.
"""

import sys

from merge_fingers import value

NETS = ("tia_out", "rep_out", "pd", "rep_in", "xslicer_n1p", "xslicer_n1m", "xslicer_a1p", "xslicer_a1m",
        "xslicer_a2p", "xslicer_a2m", "xslicer_limp", "xslicer_limm", "xslicer_conv")


def wiring(path, nets=NETS):
    """Total and to-vss capacitance of each of the nets, in fF."""
    total = {net: 0.0 for net in nets}
    to_vss = {net: 0.0 for net in nets}
    found = {net: 0 for net in nets}
    with open(path, encoding="utf-8") as handle:
        for line in handle:
            words = line.split()
            if not words or not words[0].upper().startswith("C"):
                continue
            if len(words) != 4:
                sys.exit(f"net_caps: cannot read {line.strip()!r} in {path}")
            try:
                a, b, femtofarads = words[1], words[2], value(words[3]) * 1e15
            except ValueError:
                sys.exit(f"net_caps: cannot read {line.strip()!r} in {path}")
            for net, other in ((a, b), (b, a)):
                if net in total:
                    total[net] += femtofarads
                    found[net] += 1
                    if other == "vss":
                        to_vss[net] += femtofarads
    missing = [net for net in nets if not found[net]]
    if missing:
        sys.exit(f"net_caps: no wiring capacitor on {', '.join(missing)} in {path}")
    return total, to_vss


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: net_caps.py EXTRACTED_SPICE [NET ...]")
    nets = tuple(sys.argv[2:]) or NETS
    total, to_vss = wiring(sys.argv[1], nets)
    print(f"wiring capacitance of {sys.argv[1]} (fF): net, total, to vss, to other nets")
    for net in nets:
        print(f"  {net:13s} {total[net]:6.1f} {to_vss[net]:6.1f} {total[net] - to_vss[net]:6.1f}")


if __name__ == "__main__":
    main()
