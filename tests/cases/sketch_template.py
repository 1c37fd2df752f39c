import argparse
import sys
import tkinter
from decimal import Decimal
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DBU = Decimal("0.001")
SEED = 7

# The cases draw on the layer table of the checks they feed.
sys.path.insert(0, str(ROOT / "scripts"))
from gds_cell import LAYERS


# TEMPLATE
class Template:
    def __init__(self, path):
        self.tcl = tkinter.Tcl()
        self.tcl.call("source", str(path))
        self.grid = Decimal(self.tcl.eval("set imvt::grid"))
        self.height = self.row("height")
        self.site = self.row("site_width")

    def row(self, key):
        return Decimal(self.tcl.eval(f"dict get $imvt::row {key}"))

    def span(self, key):
        return tuple(Decimal(part) for part in self.tcl.eval(f"dict get $imvt::row {key}").split())

    def rule(self, key):
        return Decimal(self.tcl.eval(f"dict get $imvt::rule {key}"))

    def device(self, kind, key):
        return self.tcl.eval(f"dict get $imvt::device {kind} {key}")

    def gate_span(self, kind):
        return tuple(Decimal(part) for part in self.tcl.eval(f"imvt::gate_span {kind}").split())

    def down(self, value):
        return Decimal(self.tcl.eval(f"imvt::down {value}"))


# DRAWING
def units(value):
    count = value / DBU
    if count != count.to_integral_value():
        raise ValueError(f"{value} is off the {DBU} um grid")
    return int(count)


# COMMAND LINE
def case_arguments(description):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--template", type=Path, default=ROOT / "tech" / "template.tcl")
    parser.add_argument("folder", type=Path)
    return parser.parse_args()
