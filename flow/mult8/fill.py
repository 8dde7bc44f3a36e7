# ----------------------------------------------------------------------------
# fill.py   fill and density report of the mult8 GDS
# ----------------------------------------------------------------------------

import json
import os
import pathlib
import re
import sys

import pya

# klayout -zz -rd output=OUT.gds -rd report=DENSITY.txt -r fill.py IN.gds


def fail(message):
    print(f"fill.py: {message}", file=sys.stderr)
    sys.exit(1)


try:
    output, report  # noqa: F821, defined by -rd
except NameError:
    fail("usage: klayout -zz -rd output=OUT.gds -rd report=DENSITY.txt -r fill.py IN.gds")

# ----------------------------------------------------------------------------
# Kit rules
# ----------------------------------------------------------------------------

if not os.environ.get("PDK_ROOT"):
    fail("PDK_ROOT is not set")
kit = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"
decks = kit / "drc" / "rule_decks"
try:
    with open(decks / "sg13g2_tech_default.json") as handle:
        rules = json.load(handle)["drc_rules"]
    extra_deck = (decks / "sg13g2_maximal.drc").read_text()
except (OSError, ValueError, KeyError) as error:
    fail(f"kit rules unreadable: {error}")


def rule(key):
    try:
        return float(rules[key])
    except (KeyError, ValueError):
        fail(f"no rule {key} in the kit's json")


# The extra deck checks the fill widths, spaces and end cap with values of
# its own, and the json's AFil_b, MFil_a1 and MFil_b differ from them, so
# these are read from the deck.
def deck_rule(pattern):
    found = re.search(pattern, extra_deck)
    if not found:
        fail(f"no {pattern} in sg13g2_maximal.drc")
    return float(found.group(1))


# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

trans = (26, 0)
wells = [(31, 0), (32, 0)]
no_metal_fill = (160, 0)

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

# layer: window size, lowest and highest coverage of any window
window_layers = [
    ("Activ",  "AFil_g_w", "AFil_g2", "AFil_g3"),
    ("Metal1", "MFil_h_w", "MFil_h",  "MFil_k"),
    ("Metal2", "MFil_h_w", "MFil_h",  "MFil_k"),
    ("Metal3", "MFil_h_w", "MFil_h",  "MFil_k"),
    ("Metal4", "MFil_h_w", "MFil_h",  "MFil_k"),
    ("Metal5", "MFil_h_w", "MFil_h",  "MFil_k"),
]

# name, drawn, fill, nofill, slit, number in the extra deck
metals = [
    ("Metal1", (8, 0),  (8, 22),  (8, 23),  (8, 24),  1),
    ("Metal2", (10, 0), (10, 22), (10, 23), (10, 24), 2),
    ("Metal3", (30, 0), (30, 22), (30, 23), (30, 24), 3),
    ("Metal4", (50, 0), (50, 22), (50, 23), (50, 24), 4),
    ("Metal5", (67, 0), (67, 22), (67, 23), (67, 24), 5),
]

# name, drawn, fill, nofill, slit, rule prefix
top_metals = [
    ("TopMetal1", (126, 0), (126, 22), (126, 23), (126, 24), "TM1"),
    ("TopMetal2", (134, 0), (134, 22), (134, 23), (134, 24), "TM2"),
]

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------

view = pya.CellView.active()
if not view.is_valid():
    fail("no layout given")
layout = view.layout()
tops = layout.top_cells()
if len(tops) != 1:
    fail(f"expected one top cell, found {[cell.name for cell in tops]}")
top = tops[0]
dbu = layout.dbu
grid = int(round(0.005 / dbu))


def units(value_um):
    return int(round(value_um / dbu))


def region(pairs):
    merged = pya.Region()
    for layer, datatype in pairs:
        index = layout.find_layer(layer, datatype)
        if index is not None:
            merged += pya.Region(top.begin_shapes_rec(index))
    return merged.merged()


# chip area as the kit's density deck takes it: prBoundary, seal boundary, extent
die = top.bbox()
for pair in [(189, 0), (39, 4)]:
    outline = region([pair])
    if not outline.is_empty():
        die = outline.bbox()
        break
if die.empty() or die.area() == 0:
    fail(f"top cell {top.name} is empty")
chip = pya.Region(die)
chip_area = chip.area()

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
# Placement
# ----------------------------------------------------------------------------


def keep_out(pairs, distance):
    return region(pairs).sized(units(distance))


def inside_die(space):
    # Fill keeps half its spacing from the die edge, so the fill of a block
    # that abuts this one keeps the whole spacing.
    inset = space // 2 + grid
    inset -= inset % grid
    return pya.Region(die.enlarged(-inset, -inset))


def tiles(free, parts, gap_x, gap_y, margin):
    # KLayout's multi-pass fill gives every piece of free area its own origin
    # and keeps passes a margin apart. Tiles in two pieces that touch at a
    # corner can still come too close, which the spacing check catches.
    footprint = pya.Box()
    for part in parts:
        footprint += part
    pattern = layout.create_cell("fill_pattern")
    scratch = layout.create_cell("fill_scratch")
    scratch.fill_region_multi(free, pattern.cell_index(), footprint,
                              pya.Vector(footprint.width() + gap_x, 0),
                              pya.Vector(0, footprint.height() + gap_y),
                              pya.Vector(margin, margin))
    placed = []
    for instance in scratch.each_inst():
        for placement in instance.cell_inst.each_trans():
            corner = placement.disp
            shift = pya.Vector(-(corner.x % grid), -(corner.y % grid))
            moved = pya.Region(footprint.transformed(placement).moved(shift))
            # a tile moved onto the drawing grid must still fit
            if shift == pya.Vector() or not moved.inside(free).is_empty():
                placed.append([part.transformed(placement).moved(shift) for part in parts])
    layout.delete_cell(scratch.cell_index())
    layout.delete_cell(pattern.cell_index())
    return placed


def crowded(new, placed, space):
    # boxes of new nearer than space to each other or to placed
    markers = (new + placed).space_check(space).polygons(1)
    return {polygon.bbox() for polygon in new.interacting(markers).each()}


def boxes(found):
    merged = pya.Region()
    for box in found:
        merged.insert(box)
    return merged


# ----------------------------------------------------------------------------
# Activ and GatPoly fill
# ----------------------------------------------------------------------------

activ_space = units(deck_rule(r"Activ_filler\.ext_space\(([\d.]+)\.um\)"))
end_cap = units(deck_rule(r"Activ_filler\.ext_enclosed\(GatPoly_filler, ([\d.]+)\.um\)"))
poly_space = units(rule("GFil_c"))
poly_width = units(rule("GFil_b"))

# A GatPoly bar crosses each large Activ square, 0.02 um past the end cap
# rule on either side, so GFil.j only ever sees whole crossings.
cap = end_cap + units(0.02)

# Every instance that holds a device layer is kept clear of front-end fill.
device_layers = [(1, 0), (5, 0), (6, 0), (7, 0), (14, 0), (31, 0)]
cells = pya.Region()
for instance in top.each_inst():
    for pair in device_layers:
        index = layout.find_layer(*pair)
        if index is not None and not instance.cell.bbox_per_layer(index).empty():
            cells.insert(instance.bbox())
            break

activ_blocked = (keep_out([(1, 0), (1, 20)], rule("AFil_c1"))
                 + keep_out([(6, 0), (5, 0)], rule("AFil_c"))
                 + keep_out(wells, rule("AFil_d"))
                 + keep_out([trans], rule("AFil_e"))
                 + keep_out([(46, 21)], rule("AFil_i"))
                 + region([(1, 23)])
                 + cells)
poly_blocked = (keep_out([(1, 0), (5, 0), (6, 0), (14, 0), (7, 21), (28, 0)], rule("GFil_d"))
                + keep_out(wells, rule("GFil_e"))
                + keep_out([trans], rule("GFil_f"))
                + region([(5, 23)])
                + cells)

# Activ square in um, crossed by a bar or not, largest first. The largest
# stays 0.4 um under AFil.a, clear of the rule's limit.
largest = rule("AFil_a") - 0.4
front_stages = [
    (largest,         True),
    (3.4,             True),
    (2.2,             True),
    (largest,         False),
    (2.2,             False),
    (rule("AFil_a1"), False),
]


def fill_front(gap):
    activ_free = inside_die(activ_space) - activ_blocked
    poly_free = inside_die(poly_space) - poly_blocked
    activ = pya.Region()
    poly = pya.Region()
    for size_um, crossed in front_stages:
        size = units(size_um)
        square = pya.Box(0, 0, size, size)
        if crossed:
            half = max(poly_width, size // 4)
            half -= half % grid
            bar = pya.Box(-cap, size // 2 - half, size + cap, size // 2 + half)
            gap_x = max(gap, poly_space)
            found = tiles(activ_free & poly_free, [square, bar], gap_x, gap, gap_x)
        else:
            found = tiles(activ_free, [square], gap, gap, gap)
        new_activ = boxes(tile[0] for tile in found)
        new_poly = boxes(tile[1] for tile in found if crossed)
        near = crowded(new_activ, activ, activ_space) | crowded(new_poly, poly, poly_space)
        kept = [tile for tile in found if not near.intersection(tile)]
        new_activ = boxes(tile[0] for tile in kept)
        new_poly = boxes(tile[1] for tile in kept if crossed)
        activ += new_activ
        poly += new_poly
        activ_free -= (new_activ + new_poly).sized(activ_space)
        poly_free -= new_poly.sized(poly_space) + new_activ.sized(activ_space)
    return activ, poly


# ----------------------------------------------------------------------------
# Metal fill
# ----------------------------------------------------------------------------


def fill_metal(free, existing, sizes, gap, space):
    free = free.dup()
    fill = pya.Region()
    for width, height in sizes:
        found = tiles(free, [pya.Box(0, 0, width, height)], gap, gap, gap)
        new = boxes(tile[0] for tile in found)
        near = crowded(new, existing + fill, space)
        new = boxes(box for box in (tile[0] for tile in found) if box not in near)
        fill += new
        free -= new.sized(gap)
    return fill


# ----------------------------------------------------------------------------
# Density aim
# ----------------------------------------------------------------------------


def coverage(pairs, added, cut_pair):
    total = (region(pairs) + added).merged() & chip
    if cut_pair is not None:
        total -= region([cut_pair])
    return total.area() / chip_area


def aim(low_key, high_key):
    # a quarter of the way into the allowed range, or 5 points over a lone minimum
    low = rule(low_key)
    if high_key is None:
        return low + 0.05
    return low + 0.25 * (rule(high_key) - low)


def pick(trials, reached):
    # No fill first, then sparser patterns before denser ones, and the first
    # to reach the aim is kept. Fill adds capacitance to the routing, so it
    # goes no denser than the rules need.
    for gap, trial in trials:
        result = trial()
        if reached(result):
            break
    return gap, result


def insert(pair, fill):
    index = layout.layer(*pair)
    for polygon in fill.each():
        top.shapes(index).insert(polygon)


# ----------------------------------------------------------------------------
# Fill
# ----------------------------------------------------------------------------

choices = []

# Activ and GatPoly
no_fill = (pya.Region(), pya.Region())
trials = [(None, lambda: no_fill)]
trials += [(gap, lambda gap=gap: fill_front(units(gap))) for gap in [1.2, 0.8, rule("AFil_c1")]]
gap, (activ, poly) = pick(trials, lambda result:
                          coverage([(1, 0), (1, 20)], result[0], None) >= aim("AFil_g", "AFil_g1")
                          and coverage([(5, 0)], result[1], None) >= aim("GFil_g", None))
insert((1, 22), activ)
insert((5, 22), poly)
choices += [("Activ", activ.count(), gap), ("GatPoly", poly.count(), gap)]


def fill_metal_layer(name, drawn, fill_pair, nofill, slit, sizes, space,
                     clearance, trans_clearance, gaps, low, high):
    sizes = [(units(width), units(height)) for width, height in sizes]
    existing = region([fill_pair])
    free = (inside_die(units(space))
            - region([drawn]).sized(units(rule(clearance)))
            - existing.sized(units(space))
            - keep_out([trans], rule(trans_clearance))
            - region([nofill, slit, no_metal_fill]))
    trials = [(None, lambda: pya.Region())]
    trials += [(gap, lambda gap=gap: fill_metal(free, existing, sizes, units(gap), units(space)))
               for gap in gaps]
    gap, fill = pick(trials, lambda result:
                     coverage([drawn, fill_pair], result, slit) >= aim(low, high))
    insert(fill_pair, fill)
    choices.append((name, fill.count(), gap))


# Metal1 to Metal5
for name, drawn, fill_pair, nofill, slit, number in metals:
    narrow = deck_rule(rf"Metal{number}_filler\.ext_width\(([\d.]+)\.um\)")
    space = deck_rule(rf"Metal{number}_filler\.ext_space\(([\d.]+)\.um\)")
    wide = rule("MFil_a2")
    middle = 2 * narrow
    sizes = [(wide, wide), (wide, middle), (middle, wide), (middle, middle),
             (wide, narrow), (narrow, wide), (narrow, narrow)]
    low, high = ("M1_j", "M1_k") if number == 1 else ("Mn_j", "Mn_k")
    fill_metal_layer(name, drawn, fill_pair, nofill, slit, sizes, space, "MFil_c", "MFil_d",
                     [3.0, 2.0, 1.4, 1.0, 0.7, space], low, high)

# TopMetal1 and TopMetal2
for name, drawn, fill_pair, nofill, slit, prefix in top_metals:
    narrow = rule(f"{prefix}Fil_a")
    wide = rule(f"{prefix}Fil_a1")
    space = rule(f"{prefix}Fil_b")
    sizes = [(wide, wide), (narrow, wide), (wide, narrow), (narrow, narrow)]
    fill_metal_layer(name, drawn, fill_pair, nofill, slit, sizes, space,
                     f"{prefix}Fil_c", f"{prefix}Fil_d",
                     [3 * space, 2 * space, 1.5 * space, space], f"{prefix}_c", f"{prefix}_d")

layout.write(output)
for name, count, gap in choices:
    spacing = "none" if gap is None else f"{gap:.2f} um apart"
    print(f"fill: {name:<10} {count:5d} shapes, {spacing}")
print(f"fill: {copied} pin shapes drawn, {output} written")

# ----------------------------------------------------------------------------
# Density
# ----------------------------------------------------------------------------

limits = f"{'min %':>6} {'max %':>6}  result"
lines = [f"die {die.width() * dbu:.2f} x {die.height() * dbu:.2f} um, "
         f"{chip_area * dbu * dbu:.1f} um2",
         "",
         f"{'layer':<10} {'drawn %':>8} {'fill %':>8} {'total %':>8} {limits}"]
failed = 0
totals = {}
for name, drawn_pairs, fill_pair, cut_pair, low_key, high_key in density_layers:
    drawn = region(drawn_pairs) & chip
    total = region(drawn_pairs + [fill_pair]) & chip
    if cut_pair is not None:
        cut = region([cut_pair])
        drawn -= cut
        total -= cut
    totals[name] = total
    drawn_pct = 100 * drawn.area() / chip_area
    total_pct = 100 * total.area() / chip_area
    low = 100 * rule(low_key)
    high = 100 * rule(high_key) if high_key else 100.0
    good = low <= total_pct <= high
    failed += not good
    lines.append(f"{name:<10} {drawn_pct:8.2f} {total_pct - drawn_pct:8.2f} {total_pct:8.2f} "
                 f"{low:6.1f} {high:6.1f}  {'pass' if good else 'FAIL'}")

# Windows step by half their size from the lower left corner of the die, a
# last row and column end on its upper and right edges, and each window is
# measured over its part inside the die, as in the kit's deck.
lines += ["",
          f"{'window':<10} {'count':>8} {'lowest %':>8} {'highest %':>9} {limits}"]
for name, size_key, low_key, high_key in window_layers:
    size = units(rule(size_key))
    corners = []
    for low_edge, high_edge in [(die.left, die.right), (die.bottom, die.top)]:
        starts = list(range(low_edge, max(high_edge - size, low_edge) + 1, size // 2))
        if starts[-1] + size < high_edge:
            starts.append(high_edge - size)
        corners.append(starts)
    ratios = []
    for x in corners[0]:
        for y in corners[1]:
            window = chip & pya.Region(pya.Box(x, y, x + size, y + size))
            ratios.append(100 * (totals[name] & window).area() / window.area())
    low = 100 * rule(low_key)
    high = 100 * rule(high_key)
    good = low <= min(ratios) and max(ratios) <= high
    failed += not good
    lines.append(f"{name:<10} {len(ratios):8d} {min(ratios):8.2f} {max(ratios):9.2f} "
                 f"{low:6.1f} {high:6.1f}  {'pass' if good else 'FAIL'}")

# Density out of range is reported, not an error, so that run.sh goes on to
# the kit's deck, which holds the same limits.
with open(report, "w") as handle:
    handle.write("\n".join(lines) + "\n")
print(f"fill: density report {report}, {failed} checks out of range")
