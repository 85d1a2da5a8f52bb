#!/usr/bin/env python3
"""Wire loads of the phase multiplexer"""

import argparse
import collections
import re
import sys

SUPPLIES = {"vss", "vddd"}
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]?)[fF]?", text)
    if not match:
        raise ValueError(f"unreadable capacitance {text!r}")
    number, suffix = match.groups()
    return float(number) * SCALE[suffix.lower()]


def read_capacitors(path):
    """Capacitance on each net, split into the part to a supply and the part to other nets."""
    grounded = collections.defaultdict(float)
    coupled = collections.defaultdict(float)
    nets = set()
    with open(path) as netlist:
        for line in netlist:
            fields = line.split()
            if not fields:
                continue
            if fields[0].lower().startswith(".subckt"):
                nets.update(fields[2:])
                continue
            if fields[0][0] in "XxMm":
                nets.update(fields[1:5])
                continue
            if fields[0][0] not in "Cc":
                continue
            first, second, farads = fields[1], fields[2], value(fields[3])
            for net, other in ((first, second), (second, first)):
                if other in SUPPLIES:
                    grounded[net] += farads
                else:
                    coupled[net] += farads
    return nets, grounded, coupled


def area(path):
    """Bounding box of the top cell in the GDS, in square microns."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    box = top.dbbox()
    return box.width(), box.height()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", default="build/extracted/phase_mux.spice")
    parser.add_argument("--gds", default="build/layout/phase_mux.gds")
    parser.add_argument("--spread", type=float, default=2.0,
                        help="aim for the spread of the phase lines' loads, in percent")
    parser.add_argument("--check", action="store_true",
                        help="exit non-zero when the spread is over the aim")
    parser.add_argument("--also", nargs="*", default=["line0", "line1", "line2", "line3", "pulse"],
                        help="more nets to print")
    args = parser.parse_args()

    # Print the block's size
    try:
        width, height = area(args.gds)
        print(f"area: {width:.2f} x {height:.2f} um = {width * height:.0f} um2")
    except ImportError:
        print("area: no klayout module in this Python, size not read")

    # Sum the extracted capacitors on each phase line
    nets, grounded, coupled = read_capacitors(args.netlist)
    phases = [f"ph{k}" for k in range(8)]
    missing = [net for net in phases + args.also if net not in nets]
    if missing:
        sys.exit(f"wire_loads: {', '.join(missing)} not in {args.netlist}")
    print(f"{'net':8} {'to supply fF':>13} {'to nets fF':>11} {'total fF':>9}")
    for net in phases + args.also:
        total = grounded[net] + coupled[net]
        print(f"{net:8} {grounded[net] * 1e15:13.3f} {coupled[net] * 1e15:11.3f} {total * 1e15:9.3f}")

    # Judge the spread of the phase lines
    totals = [grounded[net] + coupled[net] for net in phases]
    mean = sum(totals) / len(totals)
    spread = (max(totals) - min(totals)) / mean * 100
    print(f"phase lines: mean {mean * 1e15:.3f} fF, spread {spread:.2f}% (aim {args.spread}%)")
    if spread > args.spread:
        message = f"wire_loads: phase line loads spread {spread:.2f}%, over {args.spread}%"
        if args.check:
            sys.exit(message)
        print(message)


if __name__ == "__main__":
    main()
