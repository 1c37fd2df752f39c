#!/usr/bin/env python3
import random
from decimal import Decimal

import klayout.db as db

from sketch_template import DBU, LAYERS, SEED, Template, case_arguments, units

FLAVOURS = {
    "fast": ("nfet_01v8_lvt", "pfet_01v8"),
    "medium": ("nfet_01v8", "pfet_01v8"),
    "slow": ("nfet_01v8", "pfet_01v8_hvt"),
}

# The tap sketch keeps the library's name, since conformance.py knows its select pieces by it.
TAP_CELL = "imvt__tap_1"


# DRAWING
class Sketch:
    def __init__(self, name, width, height):
        self.name = name
        self.width = width
        self.height = height
        self.shapes = {layer: [] for layer in LAYERS}

    def add(self, layer, left, bottom, right, top):
        self.shapes[layer].append((left, bottom, right, top))

    def set(self, layer, *boxes):
        self.shapes[layer] = list(boxes)

    def layout(self, cell_name=None):
        layout = db.Layout()
        layout.dbu = float(DBU)
        cell = layout.create_cell(cell_name or self.name)
        for layer, boxes in self.shapes.items():
            index = layout.layer(*LAYERS[layer])
            for box in boxes:
                cell.shapes(index).insert(db.Box(*(units(value) for value in box)))
        return layout

    def write(self, folder, cell_name=None):
        (folder / "gds").mkdir(parents=True, exist_ok=True)
        self.layout(cell_name).write(str(folder / "gds" / f"{self.name}.gds"))
        write_lef(folder, self.name, self.width, self.height, pins=getattr(self, "pins", ()))


def write_lef(folder, name, width, height, size_line=None, macro=None, pins=()):
    (folder / "lef").mkdir(parents=True, exist_ok=True)
    macro = macro or name
    if size_line is None:
        size_line = f"SIZE {width} BY {height} ;"
    pin_lines = []
    for pin, rect in pins:
        pin_lines += [f"  PIN {pin}", "    DIRECTION INPUT ;", "    USE SIGNAL ;", "    PORT",
                      "      LAYER li1 ;", f"        RECT {rect} ;", "    END", f"  END {pin}"]
    lines = [
        "VERSION 5.7 ;",
        f"MACRO {macro}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  {size_line}" if size_line else None,
        "  SYMMETRY X Y ;",
        *pin_lines,
        f"END {macro}",
        "END LIBRARY",
    ]
    (folder / "lef" / f"{name}.lef").write_text("\n".join(line for line in lines if line) + "\n")


# CELLS
def row_cell(template, name, width):
    sketch = Sketch(name, width, template.height)
    sketch.add("standardc", 0, 0, width, template.height)
    side = template.row("nwell_side")
    sketch.add("nwell", -side, template.row("nwell_bottom"), width + side, template.row("nwell_top"))
    return sketch


def fill_cell(template, name, width):
    sketch = row_cell(template, name, width)
    overhang = template.row("select_overhang")
    split = template.row("select_split")
    sketch.add("nsdm", 0, -overhang, sketch.width, split)
    sketch.add("psdm", 0, split, sketch.width, template.height + overhang)
    return sketch


def tap_cell(template, name=TAP_CELL):
    sketch = row_cell(template, name, template.site)
    inset = template.row("diff_side_edge")
    for layer in ("psdm", "nsdm"):
        bottom, top = template.span(f"tap_{layer}_span")
        sketch.add(layer, 0, bottom, sketch.width, top)
    for key in ("ptap_span", "ntap_span"):
        bottom, top = template.span(key)
        sketch.add("tap", inset, bottom, sketch.width - inset, top)
    return sketch


def logic_cell(template, name, flavour, nfet=None, pfet=None, gate_left=None):
    sketch = fill_cell(template, name, 3 * template.site)
    nfet_type, pfet_type = FLAVOURS[flavour]
    nfet = nfet or template.gate_span(nfet_type)
    pfet = pfet or template.gate_span(pfet_type)
    length = Decimal(template.device(nfet_type, "lmin"))
    if gate_left is None:
        gate_left = template.down((sketch.width - length) / 2)

    for kind in (nfet_type, pfet_type):
        implant = template.device(kind, "implant")
        if implant != "none":
            bottom, top = band(template, implant)
            sketch.add(implant, 0, bottom, sketch.width, top)

    inset = template.row("diff_side_edge")
    sketch.add("diff", inset, nfet[0], sketch.width - inset, nfet[1])
    sketch.add("diff", inset, pfet[0], sketch.width - inset, pfet[1])
    endcap = template.rule("poly.8")
    sketch.add("poly", gate_left, nfet[0] - endcap, gate_left + length, pfet[1] + endcap)
    return sketch


def band(template, layer):
    return template.span(f"{layer}_band")


# CASES
def logic_cases(template):
    grid = template.grid
    cases = []

    def case(name, flavour, **options):
        sketch = logic_cell(template, name, flavour, **options)
        cases.append(sketch)
        return sketch

    # Edge rule of the threshold bands
    for layer, flavour, rule in (("lvtn", "fast", "lvtn.2"), ("hvtp", "slow", "hvtp.2")):
        clearance = template.rule(rule)
        low, high = band(template, layer)
        insets = {
            "left_short2": (clearance - 2 * grid, clearance),
            "right_short2": (clearance, clearance - 2 * grid),
            "left_short1": (clearance - grid, clearance),
            "right_short1": (clearance, clearance - grid),
            "inset": (clearance, clearance),
            "touch_left": (0, clearance),
            "touch_right": (clearance, 0),
            "touch_left_right_short1": (0, clearance - grid),
            "cross_left": (-grid, 0),
            "cross_right": (0, -grid),
        }
        for suffix, (left, right) in insets.items():
            sketch = case(f"{layer}_{suffix}", flavour)
            sketch.set(layer, (left, low, sketch.width - right, high))

        extents = {
            "bottom_low1": (low - grid, high),
            "bottom_high1": (low + grid, high),
            "top_low1": (low, high - grid),
            "top_high1": (low, high + grid),
        }
        for suffix, (bottom, top) in extents.items():
            sketch = case(f"{layer}_{suffix}", flavour)
            sketch.set(layer, (0, bottom, sketch.width, top))

    # Gate distances from the row edges
    nfet_top = template.row("nfet_top")
    pfet_bottom = template.row("pfet_bottom")
    plain_edge = template.row("gate_row_edge")
    implant_edge = template.row("implant_gate_row_edge")
    case("fast_nfet_row_short2", "fast", nfet=(implant_edge - 2 * grid, nfet_top))
    case("fast_nfet_row_short1", "fast", nfet=(implant_edge - grid, nfet_top))
    case("fast_nfet_row_edge", "fast", nfet=(implant_edge, nfet_top))
    case("slow_pfet_row_short1", "slow", pfet=(pfet_bottom, template.height - implant_edge + grid))
    case("slow_pfet_row_edge", "slow", pfet=(pfet_bottom, template.height - implant_edge))
    case("medium_nfet_row_short1", "medium", nfet=(plain_edge - grid, nfet_top))
    case("medium_pfet_row_short1", "medium", pfet=(pfet_bottom, template.height - plain_edge + grid))
    case("medium_nfet_row_edge", "medium", nfet=(plain_edge, nfet_top))
    case("medium_nfet_implant_edge_short1", "medium", nfet=(implant_edge - grid, nfet_top))

    # Gate distances from the side edges
    side = template.row("gate_side_edge")
    length = Decimal(template.device("nfet_01v8", "lmin"))
    width = 3 * template.site
    case("medium_gate_left_short1", "medium", gate_left=side - grid)
    case("medium_gate_left", "medium", gate_left=side)
    case("medium_gate_right_short1", "medium", gate_left=width - side + grid - length)
    case("medium_gate_right", "medium", gate_left=width - side - length)

    # Gate heights shared by every flavour
    case("fast_nfet_top_high1", "fast", nfet=(implant_edge, nfet_top + grid))
    case("medium_nfet_top_high1", "medium", nfet=(plain_edge, nfet_top + grid))
    case("medium_pfet_bottom_low1", "medium", pfet=(pfet_bottom - grid, template.gate_span("pfet_01v8")[1]))
    case("slow_pfet_bottom_low1", "slow", pfet=(pfet_bottom - grid, template.gate_span("pfet_01v8_hvt")[1]))
    case("medium_gate_across_nwell", "medium",
         pfet=(template.row("nwell_bottom") - grid, template.gate_span("pfet_01v8")[1]))
    case("medium_gate_across_gap", "medium", nfet=(plain_edge, template.gate_span("pfet_01v8")[1]))
    sketch = case("medium_gate_in_gap", "medium")
    left, _, right, _ = sketch.shapes["diff"][0]
    sketch.add("diff", left, nfet_top + grid, right, pfet_bottom - grid)

    # A slow cell that keeps lvtn.9 between its own gates but puts them as low as the row allows.
    # Beside a fast cell its pfet_01v8_hvt gates come closer than lvtn.9 to the nfet_01v8_lvt gates.
    nfet_low = (plain_edge, plain_edge + Decimal(template.device("nfet_01v8", "wmin")))
    pfet_low = (nfet_low[1] + template.row("np_gate_gap"), template.gate_span("pfet_01v8_hvt")[1])
    sketch = case("lvtn9_slow", "slow", nfet=nfet_low, pfet=pfet_low)
    sketch.set("hvtp", (0, pfet_low[0] - template.rule("hvtp.5"), sketch.width, band(template, "hvtp")[1]))

    # Implants on the wrong gates
    sketch = case("lvtn_hvtp_gate", "fast")
    sketch.add("hvtp", 0, band(template, "lvtn")[0], sketch.width, band(template, "lvtn")[1])
    sketch = case("hvtp_on_nfet", "medium")
    sketch.add("hvtp", 0, band(template, "lvtn")[0], sketch.width, band(template, "lvtn")[1])
    sketch = case("lvtn_on_pfet", "medium")
    sketch.add("lvtn", 0, band(template, "hvtp")[0], sketch.width, band(template, "hvtp")[1])

    # Implants that Magic grows around devices, inside the bands
    for flavour in ("fast", "slow"):
        sketch = case(f"{flavour}_grown_implants", flavour)
        enclosure = template.rule("lvtn.4b")
        select = template.rule("nsd.5a")
        gate = sketch.shapes["poly"][0]
        for (left, bottom, right, top), layer, implant in zip(sketch.shapes["diff"], ("nsdm", "psdm"),
                                                              FLAVOURS[flavour]):
            sketch.add(layer, left - select, bottom - select, right + select, top + select)
            name = template.device(implant, "implant")
            if name != "none":
                sketch.add(name, gate[0] - enclosure, bottom - enclosure,
                           gate[2] + enclosure, top + enclosure)

    # Well and select bands
    overhang = template.row("select_overhang")
    split = template.row("select_split")
    well_bottom = template.row("nwell_bottom")
    well_top = template.row("nwell_top")
    side = template.row("nwell_side")
    layers = {
        "nwell_bottom_high1": ("nwell", (-side, well_bottom + grid, width + side, well_top)),
        "nwell_bottom_low1": ("nwell", (-side, well_bottom - grid, width + side, well_top)),
        "nwell_top_low1": ("nwell", (-side, well_bottom, width + side, well_top - grid)),
        "nwell_right_short1": ("nwell", (-side, well_bottom, width + side - grid, well_top)),
        "nwell_left_wide1": ("nwell", (-side - grid, well_bottom, width + side, well_top)),
        "nsdm_left_short1": ("nsdm", (grid, -overhang, width, split)),
        "nsdm_bottom_high1": ("nsdm", (0, -overhang + grid, width, split)),
        "nsdm_top_high1": ("nsdm", (0, -overhang, width, split + grid)),
        "psdm_bottom_high1": ("psdm", (0, split + grid, width, template.height + overhang)),
        "psdm_top_low1": ("psdm", (0, split, width, template.height + overhang - grid)),
        "psdm_right_short1": ("psdm", (0, split, width - grid, template.height + overhang)),
    }
    for name, (layer, box) in layers.items():
        sketch = case(name, "medium")
        sketch.set(layer, box)
    sketch = case("psdm_piece_below_split", "medium")
    sketch.add("psdm", 0, split - template.rule("nsdm.1"), width, split)

    sketch = case("medium_tap_pieces", "medium")
    for layer in ("nsdm", "psdm"):
        bottom, top = template.span(f"tap_{layer}_span")
        sketch.set(layer, (0, bottom, width, top))
    return cases


def clean_cases(template):
    return [
        logic_cell(template, "clean_fast", "fast"),
        logic_cell(template, "clean_medium", "medium"),
        logic_cell(template, "clean_slow", "slow"),
        tap_cell(template),
        fill_cell(template, "clean_fill_1", template.site),
        fill_cell(template, "clean_fill_2", 2 * template.site),
    ]


def tap_cases(template):
    overhang = template.row("select_overhang")
    split = template.row("select_split")
    low, high = template.span("tap_nsdm_span")
    row_bands = tap_cell(template)
    row_bands.set("nsdm", (0, -overhang, row_bands.width, split))
    row_bands.set("psdm", (0, split, row_bands.width, template.height + overhang))
    nsdm_high = tap_cell(template)
    nsdm_high.set("nsdm", (0, low, nsdm_high.width, high + template.grid))
    return {"tap_row_bands": row_bands, "tap_nsdm_top_high1": nsdm_high}


def pin_cases(template):
    """Signal pins on li1 around the first li1 track crossings of a clean logic cell."""
    x = template.span("li_track_x")[0]
    y_start, y_pitch = template.span("li_track_y")
    half = template.rule("ct.1") / 2
    grid = template.grid
    y = y_start + y_pitch
    rectangles = {
        "pin_on_track": (x - half, y - half, x + half, y + half),
        "pin_short1": (x - half, y - half + grid, x + half, y + half),
        "pin_off_track": (x - half + grid, y - half, x + half + grid, y + half),
        "pin_under_rail": (x - half, y_start - half, x + half, y - half - grid),
    }
    cases = {}
    for name, rectangle in rectangles.items():
        sketch = logic_cell(template, name, "medium")
        sketch.pins = [("A", " ".join(f"{value:.3f}" for value in rectangle))]
        cases[name] = sketch
    garbled = logic_cell(template, "pin_garbled_rect", "medium")
    garbled.pins = [("A", f"{x - half:.3f} {y - half:.3f} {x + half:.3f}")]
    cases["pin_garbled_rect"] = garbled
    return cases


def unreadable_cases(template, folder):
    def clean(name, **options):
        sketch = logic_cell(template, name, "medium")
        sketch.write(folder / name, **options)
        return sketch

    garbled = clean("garbled")
    (folder / "garbled" / "gds" / "garbled.gds").write_bytes(random.Random(SEED).randbytes(4096))

    clean("truncated")
    path = folder / "truncated" / "gds" / "truncated.gds"
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])

    clean("no_top_cell", cell_name="other_cell")

    clean("missing_lef")
    (folder / "missing_lef" / "lef" / "missing_lef.lef").unlink()

    clean("missing_gds")
    (folder / "missing_gds" / "gds" / "missing_gds.gds").unlink()

    width = garbled.width
    clean("lef_without_size")
    write_lef(folder / "lef_without_size", "lef_without_size", width, template.height, size_line="")
    clean("lef_garbled_size")
    write_lef(folder / "lef_garbled_size", "lef_garbled_size", width, template.height,
              size_line=f"SIZE {width} BY ;")
    clean("lef_other_macro")
    write_lef(folder / "lef_other_macro", "lef_other_macro", width, template.height, macro="other_cell")


def broken_templates(source, folder):
    text = source.read_text()
    (folder / "templates").mkdir(parents=True, exist_ok=True)
    cut = text.index("set imvt::device")
    (folder / "templates" / "unbalanced.tcl").write_text(text[: text.index("\n", cut) + 1])
    (folder / "templates" / "no_lvtn_band.tcl").write_text(text + "dict unset imvt::row lvtn_band\n")


def main():
    arguments = case_arguments("Write the GDS and LEF cases of the conformance test.")
    template = Template(arguments.template)
    folder = arguments.folder

    for sketch in clean_cases(template):
        sketch.write(folder / "clean")
    for sketch in logic_cases(template):
        sketch.write(folder / sketch.name)
    for name, sketch in tap_cases(template).items():
        sketch.write(folder / name)
    for name, sketch in pin_cases(template).items():
        sketch.write(folder / name)
    unreadable_cases(template, folder)
    broken_templates(arguments.template, folder)


if __name__ == "__main__":
    main()
