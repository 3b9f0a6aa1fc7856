"""Wiring capacitance of nets in an extracted netlist: the sum of every C card on the net, in fF."""

import sys

FEMTO = 1e-15


def wiring(path):
    total = {}
    with open(path) as deck:
        for line in deck:
            fields = line.split()
            if not fields or not fields[0].upper().startswith("C"):
                continue
            for net in fields[1:3]:
                total[net] = total.get(net, 0.0) + float(fields[3]) / FEMTO
    return total


if __name__ == "__main__":
    total = wiring(sys.argv[1])
    for net in sys.argv[2:]:
        print(f"{net} {total.get(net, 0.0):.1f} fF")
