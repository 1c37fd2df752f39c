import sys
import traceback
from decimal import Decimal
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent

# KIT LAYERS
# GDS layer and datatype of each layer the checks read and their test cases draw
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "li1_label": (67, 5),
    "li1_pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "hvtp": (78, 44),
    "standardc": (81, 4),
}


class Unreadable(Exception):
    pass


# CELL UNDER CHECK
class GdsCell:
    def __init__(self, name, gds):
        self.name = name
        self.findings = []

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


# RUN
def check_cells(tool, names, checked):
    """Prints the findings of checked(name) for every cell and returns the exit code."""
    findings = 0
    unreadable = 0
    for name in names:
        try:
            cell = checked(name)
        except Unreadable as error:
            print(f"{name} error: {error}", file=sys.stderr)
            unreadable += 1
            continue
        for line in cell.findings:
            print(line)
        findings += len(cell.findings)

    if unreadable:
        print(f"{tool}: {unreadable} of {len(names)} cells could not be checked", file=sys.stderr)
        return 2
    print(f"{tool}: {len(names)} cells, {findings} findings")
    return 1 if findings else 0


def run(main):
    # A crash exits 2 like an unreadable input, so it never reads as a list of findings.
    try:
        sys.exit(main())
    except Exception:
        traceback.print_exc()
        sys.exit(2)
