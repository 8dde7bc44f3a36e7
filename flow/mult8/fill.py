# ----------------------------------------------------------------------------
# fill.py   kit fill and density report of the mult8 GDS
# ----------------------------------------------------------------------------

import json
import os
import pathlib
import sys

import pya

# klayout -zz -rd output=OUT.gds -rd report=DENSITY.txt -r fill.py IN.gds
kit = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
fillers = ["ActGatP", "Metal", "TopMetal"]

# fill stays this far inside the die, so a neighbour's fill keeps its spacing
inset_um = 1.0

# TM1Fil.b and TM2Fil.b, as the kit's filler spaces its own top-metal fill
top_fill_space_um = 3.05

edge_seal = (39, 0)
# Metal1 to Metal5, TopMetal1, TopMetal2
pin_layers = [8, 10, 30, 50, 67, 126, 134]

# layer: drawn, fill, cut out, global limits in the kit's rule values
density_layers = [
    ("Activ",     [(1, 0), (1, 20)], (1, 22),   None,       "AFil_g", "AFil_g1"),
    ("GatPoly",   [(5, 0)],          (5, 22),   None,       "GFil_g", None),
    ("Metal1",    [(8, 0)],          (8, 22),   (8, 24),    "M1_j",   "M1_k"),
    ("Metal2",    [(10, 0)],         (10, 22),  (10, 24),   "Mn_j",   "Mn_k"),
    ("Metal3",    [(30, 0)],         (30, 22),  (30, 24),   "Mn_j",   "Mn_k"),
    ("Metal4",    [(50, 0)],         (50, 22),  (50, 24),   "Mn_j",   "Mn_k"),
    ("Metal5",    [(67, 0)],         (67, 22),  (67, 24),   "Mn_j",   "Mn_k"),
    ("TopMetal1", [(126, 0)],        (126, 22), (126, 24),  "TM1_c",  "TM1_d"),
    ("TopMetal2", [(134, 0)],        (134, 22), (134, 24),  "TM2_c",  "TM2_d"),
]


def fail(message):
    print(f"fill.py: {message}", file=sys.stderr)
    sys.exit(1)


def region(layout, cell, pairs):
    merged = pya.Region()
    for layer, datatype in pairs:
        index = layout.find_layer(layer, datatype)
        if index is not None:
            merged += pya.Region(cell.begin_shapes_rec(index))
    return merged.merged()


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

try:
    output, report  # noqa: F821, defined by -rd
except NameError:
    fail("usage: klayout -zz -rd output=OUT.gds -rd report=DENSITY.txt -r fill.py IN.gds")

view = pya.CellView.active()
if not view.is_valid():
    fail("no layout given")
layout = view.layout()
tops = layout.top_cells()
if len(tops) != 1:
    fail(f"expected one top cell, found {[cell.name for cell in tops]}")
top = tops[0]
dbu = layout.dbu

# chip area as the kit's density deck takes it: prBoundary, seal boundary, extent
die = top.bbox()
for pair in [(189, 0), (39, 4)]:
    outline = region(layout, top, [pair])
    if not outline.is_empty():
        die = outline.bbox()
        break

# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

# The flow streams the block's pins on the pin datatype alone, and the deck
# wants drawn metal under every pin, so each pin is copied to drawing.
copied = 0
for layer in pin_layers:
    source = layout.find_layer(layer, 2)
    if source is None:
        continue
    target = layout.layer(layer, 0)
    for shape in top.shapes(source).each():
        top.shapes(target).insert(shape)
        copied += 1

# ----------------------------------------------------------------------------
# Fill
# ----------------------------------------------------------------------------

# The kit's fillers fill the holes of EdgeSeal, so a frame around the die
# stands in for the seal ring while they run and is removed after.
frame_layer = layout.layer(*edge_seal)
inner = die.enlarged(-int(round(inset_um / dbu)), -int(round(inset_um / dbu)))
frame = pya.Region(die.enlarged(int(round(2 / dbu)), int(round(2 / dbu)))) - pya.Region(inner)
frame_shapes = [top.shapes(frame_layer).insert(polygon) for polygon in frame.each()]

# The kit's top-metal filler keeps no spacing to fill that is already there,
# so the flow's top-metal fill gets a keep-out (nofill) while it runs.
keep_out = []
for layer in [126, 134]:
    index = layout.find_layer(layer, 22)
    if index is None:
        continue
    grown = pya.Region(top.begin_shapes_rec(index)).sized(int(round(top_fill_space_um / dbu)))
    target = layout.layer(layer, 23)
    keep_out += [(target, top.shapes(target).insert(polygon)) for polygon in grown.merged().each()]

before = {cell.cell_index() for cell in layout.each_cell()}
for name in fillers:
    print(f"fill: {name}")
    pya.Macro(str(kit / "macros" / f"sg13g2_filler_{name}.lym")).run()

for shape in frame_shapes:
    top.shapes(frame_layer).erase(shape)
for target, shape in keep_out:
    top.shapes(target).erase(shape)

# fill pattern cells are flattened into the top cell
patterns = {cell.cell_index() for cell in layout.each_cell()} - before
for instance in list(top.each_inst()):
    if instance.cell_index in patterns:
        instance.flatten()
for index in patterns:
    layout.delete_cell(index)

layout.write(output)
print(f"fill: {copied} pin shapes drawn, {output} written")

# ----------------------------------------------------------------------------
# Density
# ----------------------------------------------------------------------------

with open(kit / "drc" / "rule_decks" / "sg13g2_tech_default.json") as handle:
    rules = json.load(handle)["drc_rules"]

chip = pya.Region(die)
chip_area = chip.area() * dbu * dbu
lines = [f"die {die.width() * dbu:.2f} x {die.height() * dbu:.2f} um, {chip_area:.1f} um2",
         "",
         f"{'layer':<10} {'drawn %':>8} {'fill %':>8} {'total %':>8} {'min %':>6} {'max %':>6}  result"]
failed = 0
for name, drawn_pairs, fill_pair, cut_pair, low_key, high_key in density_layers:
    drawn = region(layout, top, drawn_pairs) & chip
    total = region(layout, top, drawn_pairs + [fill_pair]) & chip
    if cut_pair is not None:
        cut = region(layout, top, [cut_pair])
        drawn -= cut
        total -= cut
    drawn_pct = 100 * drawn.area() * dbu * dbu / chip_area
    total_pct = 100 * total.area() * dbu * dbu / chip_area
    low = 100 * float(rules[low_key])
    high = 100 * float(rules[high_key]) if high_key else 100.0
    good = low <= total_pct <= high
    failed += not good
    lines.append(f"{name:<10} {drawn_pct:8.2f} {total_pct - drawn_pct:8.2f} {total_pct:8.2f} "
                 f"{low:6.1f} {high:6.1f}  {'pass' if good else 'FAIL'}")

with open(report, "w") as handle:
    handle.write("\n".join(lines) + "\n")
print(f"fill: density report {report}, {failed} layers out of range")
