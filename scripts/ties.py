#!/usr/bin/env python3
import argparse
import sys
import traceback
from decimal import Decimal
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20),
    "tap": (65, 44),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}

# Port labels as Magic writes them, on the label and pin purposes of each conductor
LABELS = {
    "li1": [(67, 5), (67, 16)],
    "met1": [(68, 5), (68, 16)],
}

# Each tap type with the rail it must reach and the rail it must not
TIES = {
    "ptap": ("VGND", "VPWR"),
    "ntap": ("VPWR", "VGND"),
}

ROOT = Path(__file__).resolve().parent.parent


class Unreadable(Exception):
    pass


# CELL UNDER CHECK
class Cell:
    def __init__(self, name, gds):
        self.name = name
        self.findings = []
        self.ties = []

        if not gds.is_file():
            raise Unreadable(f"GDS {gds}: no such file")
        self.layout = db.Layout()
        try:
            self.layout.read(str(gds))
        except RuntimeError as error:
            raise Unreadable(f"GDS {gds} is not readable: {error}")
        self.cell = self.layout.cell(name)
        if self.cell is None:
            raise Unreadable(f"GDS {gds} has no top cell {name}")
        self.dbu = Decimal(repr(self.layout.dbu))

    def microns(self, value):
        return f"{Decimal(value) * self.dbu:.3f}"

    def place(self, box):
        return (f"({self.microns(box.left)}, {self.microns(box.bottom)})"
                f" to ({self.microns(box.right)}, {self.microns(box.top)})")

    def report(self, rule, message, box):
        self.findings.append(f"{self.name} {rule}: {message} at {self.place(box)}")


# CONNECTIVITY
def extract(cell):
    """Taps by type, each with the sorted labels of the net it lies on, and the untyped taps."""
    # Flatten, so that every shape lands on a net of the top circuit.
    cell.cell.flatten(-1, True)
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(cell.layout, cell.cell, []))
    regions = {name: netlist.make_polygon_layer(cell.layout.layer(*pair), name)
               for name, pair in LAYERS.items()}
    labels = {conductor: [netlist.make_text_layer(cell.layout.layer(*pair), "label_%d_%d" % pair)
                          for pair in pairs]
              for conductor, pairs in LABELS.items()}

    # Tap types
    tap = regions["tap"]
    types = {
        "ptap": (tap - regions["nwell"]) + (tap & regions["psdm"]),
        "ntap": (tap & regions["nwell"] & regions["nsdm"]) - regions["psdm"],
    }
    untyped = tap - types["ptap"] - types["ntap"]
    for kind, region in types.items():
        netlist.register(region, kind)

    # Stack
    stack = [types["ptap"], types["ntap"], regions["licon"], regions["li1"], regions["mcon"], regions["met1"]]
    for layer in stack:
        netlist.connect(layer)
    for tap_type in types.values():
        netlist.connect(tap_type, regions["licon"])
    for lower, upper in zip(stack[2:], stack[3:]):
        netlist.connect(lower, upper)
    for conductor, texts in labels.items():
        for text_layer in texts:
            netlist.connect(regions[conductor], text_layer)
    netlist.extract_netlist()

    taps = []
    circuit = netlist.netlist().circuit_by_name(cell.name)
    for net in circuit.each_net():
        names = set()
        for texts in labels.values():
            for text_layer in texts:
                names.update(text.string for text in netlist.shapes_of_net(net, text_layer, True).each())
        for kind, region in types.items():
            for polygon in netlist.shapes_of_net(net, region, True).each_merged():
                taps.append((kind, polygon.bbox(), sorted(names)))
    taps.sort(key=lambda tap: (tap[0], tap[1].bottom, tap[1].left))
    return taps, [polygon.bbox() for polygon in untyped.each_merged()]


# CHECKS
def check_ties(cell):
    taps, untyped = extract(cell)
    for box in untyped:
        cell.report("tap.type", "tap inside nwell under neither NSDM nor PSDM", box)

    for kind, box, names in taps:
        own, other = TIES[kind]
        reached = ", ".join(names) if names else "no labelled net"
        cell.ties.append(f"{cell.name} {kind} reaches {reached} at {cell.place(box)}")
        if not names:
            cell.report(f"{kind}.open", f"{kind} reaches no labelled net", box)
        elif own in names and other in names:
            cell.report(f"{kind}.short", f"{kind} reaches both {own} and {other}", box)
        elif own not in names:
            cell.report(f"{kind}.tie", f"{kind} reaches {reached} instead of {own}", box)


def main():
    parser = argparse.ArgumentParser(description="Check that each ptap reaches VGND and each ntap VPWR.")
    parser.add_argument("--gds-dir", type=Path, default=ROOT / "build" / "gds")
    parser.add_argument("--verbose", action="store_true", help="also print the labels every tap reaches")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    arguments = parser.parse_args()

    findings = 0
    unreadable = 0
    for name in arguments.cells:
        try:
            cell = Cell(name, arguments.gds_dir / f"{name}.gds")
            check_ties(cell)
        except Unreadable as error:
            print(f"{name} error: {error}", file=sys.stderr)
            unreadable += 1
            continue
        if arguments.verbose:
            for line in cell.ties:
                print(line)
        for line in cell.findings:
            print(line)
        findings += len(cell.findings)

    if unreadable:
        print(f"ties: {unreadable} of {len(arguments.cells)} cells could not be checked", file=sys.stderr)
        return 2
    print(f"ties: {len(arguments.cells)} cells, {findings} findings")
    return 1 if findings else 0


if __name__ == "__main__":
    # A crash exits 2 like an unreadable input, so it never reads as a list of findings.
    try:
        sys.exit(main())
    except Exception:
        traceback.print_exc()
        sys.exit(2)
