# ----------------------------------------------------------------------------
# rowfacts.py   row facts of sg13g2_stdcell from GDS and LEF
# ----------------------------------------------------------------------------
#
# Usage: $PYTHON_EXE scripts/rowfacts.py [--gds PATH] [--lef PATH]
#
# Prints one "name value" line per fact, in um, rounded to 0.001 um. The
# names are the keys of the row array in magic/template.tcl. Exits non-zero
# with a one-line error when an input is missing or unreadable, when a cell
# or layer is missing, or when the sample cells disagree.

import argparse
import os
import re
import sys

import klayout.db as kdb

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2",
                   "libs.ref", "sg13g2_stdcell")
DEFAULT_GDS = os.path.join(KIT, "gds", "sg13g2_stdcell.gds")
DEFAULT_LEF = os.path.join(KIT, "lef", "sg13g2_stdcell.lef")

CELLS = ["sg13g2_inv_1", "sg13g2_xor2_1", "sg13g2_mux2_1", "sg13g2_fill_1"]

LAYERS = {
    "prBoundary": (189, 4),
    "Metal1": (8, 0),
    "Activ": (1, 0),
    "pSD": (14, 0),
    "Cont": (6, 0),
    "NWell": (31, 0),
}

# output order, as in magic/template.tcl
NAMES = [
    "height", "site",
    "rail_vss_lo", "rail_vss_hi", "rail_vdd_lo", "rail_vdd_hi",
    "subtie_lo", "subtie_hi", "subtie_psd_lo", "subtie_psd_hi", "psd_side",
    "welltie_lo", "welltie_hi",
    "cont_size", "cont_first", "cont_pitch",
    "nwell_side", "nwell_lo", "nwell_hi",
    "psd_lo", "psd_hi",
]


class FactError(Exception):
    """A one-line reason to stop."""


# ----------------------------------------------------------------------------
# LEF reading
# ----------------------------------------------------------------------------

def read_lef(path, cells):
    """Return (site width, site height, {cell: (width, height)}) from LEF."""
    try:
        with open(path, encoding="utf-8", errors="strict") as handle:
            text = handle.read()
    except OSError as error:
        raise FactError(f"cannot read LEF {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise FactError(f"cannot read LEF {path}: not a text file")

    # core site
    site = re.search(r"^\s*SITE\s+CoreSite\s*$(.*?)^\s*END\s+CoreSite",
                     text, re.M | re.S)
    if not site:
        raise FactError(f"LEF {path} has no SITE CoreSite")
    size = re.search(r"SIZE\s+([-\d.]+)\s+BY\s+([-\d.]+)\s*;", site.group(1))
    if not size:
        raise FactError(f"LEF {path} has no SIZE in SITE CoreSite")
    site_size = (float(size.group(1)), float(size.group(2)))

    # cell sizes
    macros = {}
    for name in cells:
        macro = re.search(rf"^\s*MACRO\s+{re.escape(name)}\s*$(.*?)"
                          rf"^\s*END\s+{re.escape(name)}\s*$",
                          text, re.M | re.S)
        if not macro:
            raise FactError(f"LEF {path} has no MACRO {name}")
        size = re.search(r"SIZE\s+([-\d.]+)\s+BY\s+([-\d.]+)\s*;",
                         macro.group(1))
        if not size:
            raise FactError(f"LEF {path} has no SIZE for {name}")
        macros[name] = (float(size.group(1)), float(size.group(2)))
    return site_size[0], site_size[1], macros


# ----------------------------------------------------------------------------
# Geometry helpers
# ----------------------------------------------------------------------------

def bands(region, x_left, x_right):
    """Y intervals where [x_left, x_right] is fully covered by region."""
    if region.is_empty():
        return []
    box = region.bbox()
    bottom, top = box.bottom - 1, box.top + 1
    frame = kdb.Region(kdb.Box(x_left, bottom, x_right, top))
    gaps = sorted((p.bbox().bottom, p.bbox().top)
                  for p in (frame - region).each_merged())
    # covered = frame minus the open y spans of the gaps
    found, reach = [], bottom
    for low, high in gaps:
        if low > reach:
            found.append((reach, low))
        reach = max(reach, high)
    if top > reach:
        found.append((reach, top))
    return found


def band_at(region, x_left, x_right, y, what):
    """The covered band holding height y."""
    for low, high in bands(region, x_left, x_right):
        if low <= y <= high:
            return low, high
    raise FactError(f"no {what} band across the cell at y={y}")


def side_of(region, low, high, width, what):
    """How far a band of region passes both cell edges in x."""
    strip = region & kdb.Region(kdb.Box(-width - 10000, low,
                                        2 * width + 10000, high))
    for polygon in strip.each_merged():
        box = polygon.bbox()
        if box.left <= 0 and box.right >= width \
                and box.bottom <= low and box.top >= high:
            left, right = -box.left, box.right - width
            if left != right:
                raise FactError(f"{what} passes the cell edges unevenly "
                                f"({left} and {right} dbu)")
            return left
    raise FactError(f"no {what} band between y={low} and y={high}")


def tie_contacts(cont, low, high, width, what):
    """Size, first x and pitch of the contacts in a tie band."""
    inside = cont & kdb.Region(kdb.Box(0, low, width, high))
    boxes = []
    for polygon in inside.each_merged():
        box = polygon.bbox()
        if not polygon.is_box() or box.width() != box.height():
            raise FactError(f"{what} contact at x={box.left} is not square")
        boxes.append(box)
    if not boxes:
        raise FactError(f"no contacts in the {what}")
    sizes = {box.width() for box in boxes}
    if len(sizes) != 1:
        raise FactError(f"{what} contacts differ in size")
    size = sizes.pop()

    # centred in the tie
    for box in boxes:
        if box.bottom + box.top != low + high:
            raise FactError(f"{what} contact at x={box.left} is off centre")

    # regular spacing
    lefts = sorted(box.left for box in boxes)
    steps = {b - a for a, b in zip(lefts, lefts[1:])}
    if len(steps) > 1:
        raise FactError(f"{what} contacts are not evenly spaced")
    pitch = steps.pop() if steps else None
    return size, lefts[0], pitch, len(lefts)


# ----------------------------------------------------------------------------
# One cell
# ----------------------------------------------------------------------------

def cell_facts(layout, layers, name):
    """Row facts of one cell, in database units."""
    cell = layout.cell(name)
    if cell is None:
        raise FactError(f"GDS has no cell {name}")
    region = {}
    for layer, index in layers.items():
        region[layer] = kdb.Region(cell.begin_shapes_rec(index))
        if region[layer].is_empty():
            raise FactError(f"cell {name} has nothing on {layer}")

    # boundary
    boundary = region["prBoundary"].bbox()
    if boundary.left != 0 or boundary.bottom != 0:
        raise FactError(f"cell {name} boundary does not start at 0,0")
    width, height = boundary.right, boundary.top

    # rails
    metal = region["Metal1"]
    vss = band_at(metal, 0, width, 0, f"{name} Metal1 VSS rail")
    vdd = band_at(metal, 0, width, height, f"{name} Metal1 VDD rail")

    # ties
    active = region["Activ"]
    subtie = band_at(active, 0, width, 0, f"{name} Activ substrate tie")
    welltie = band_at(active, 0, width, height, f"{name} Activ well tie")

    # implant
    psd = region["pSD"]
    psd_bands = bands(psd, 0, width)
    subtie_psd = [b for b in psd_bands
                  if b[0] <= subtie[0] and b[1] >= subtie[1]]
    if not subtie_psd:
        raise FactError(f"cell {name} substrate tie is not under pSD")
    subtie_psd = subtie_psd[0]
    if any(b[0] < welltie[1] and b[1] > welltie[0] for b in psd_bands):
        raise FactError(f"cell {name} well tie is under pSD")
    pmos = [b for b in psd_bands if b != subtie_psd]
    if len(pmos) != 1:
        raise FactError(f"cell {name} has {len(pmos)} pSD bands over pMOS, "
                        f"expected 1")
    pmos = pmos[0]
    psd_side = side_of(psd, *subtie_psd, width, f"{name} pSD over the tie")
    if side_of(psd, *pmos, width, f"{name} pSD over pMOS") != psd_side:
        raise FactError(f"cell {name} pSD bands pass the edges differently")

    # well
    nwell = region["NWell"]
    well = [b for b in bands(nwell, 0, width)
            if b[0] <= welltie[0] and b[1] >= welltie[1]]
    if not well:
        raise FactError(f"cell {name} well tie is not inside NWell")
    well = well[0]
    nwell_side = side_of(nwell, *well, width, f"{name} NWell")

    # contacts
    cont = region["Cont"]
    low = tie_contacts(cont, *subtie, width, f"{name} substrate tie")
    high = tie_contacts(cont, *welltie, width, f"{name} well tie")
    if low != high:
        raise FactError(f"cell {name} tie contacts differ between the ties")
    size, first, pitch, count = low

    facts = {
        "height": height,
        "rail_vss_lo": vss[0], "rail_vss_hi": vss[1],
        "rail_vdd_lo": vdd[0], "rail_vdd_hi": vdd[1],
        "subtie_lo": subtie[0], "subtie_hi": subtie[1],
        "subtie_psd_lo": subtie_psd[0], "subtie_psd_hi": subtie_psd[1],
        "psd_side": psd_side,
        "welltie_lo": welltie[0], "welltie_hi": welltie[1],
        "cont_size": size, "cont_first": first, "cont_pitch": pitch,
        "nwell_side": nwell_side, "nwell_lo": well[0], "nwell_hi": well[1],
        "psd_lo": pmos[0], "psd_hi": pmos[1],
    }
    return facts, width, count


# ----------------------------------------------------------------------------
# Whole library
# ----------------------------------------------------------------------------

def row_facts(gds, lef):
    """Row facts in um, checked across the sample cells."""
    if not os.path.isfile(gds):
        raise FactError(f"GDS {gds} does not exist")
    if not os.path.isfile(lef):
        raise FactError(f"LEF {lef} does not exist")
    site_width, site_height, macros = read_lef(lef, CELLS)

    layout = kdb.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "read error"
        raise FactError(f"cannot read GDS {gds}: {reason}")
    dbu = layout.dbu

    # layers
    layers = {}
    for layer, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            raise FactError(f"GDS has no layer {layer} {number}/{datatype}")
        layers[layer] = index

    def units(um):
        return int(round(um / dbu))

    site = units(site_width)
    reference, first_cell = None, None
    for name in CELLS:
        facts, width, count = cell_facts(layout, layers, name)

        # sizes against LEF
        lef_width, lef_height = macros[name]
        if width != units(lef_width) or facts["height"] != units(lef_height):
            raise FactError(f"cell {name} GDS boundary disagrees with LEF "
                            f"SIZE {lef_width} BY {lef_height}")
        if facts["height"] != units(site_height):
            raise FactError(f"cell {name} height disagrees with CoreSite")
        if width % site:
            raise FactError(f"cell {name} width is not a whole number "
                            f"of sites")

        # contacts across the width
        if facts["cont_pitch"] is not None:
            expected = (width - facts["cont_first"] - facts["cont_size"]) \
                // facts["cont_pitch"] + 1
            if count != expected:
                raise FactError(f"cell {name} has {count} tie contacts, "
                                f"expected {expected}")

        # agreement
        if reference is None:
            reference, first_cell = facts, name
            continue
        for key, value in facts.items():
            if key == "cont_pitch" and value is None:
                continue
            if reference[key] is None:
                reference[key] = value
                continue
            if value != reference[key]:
                raise FactError(
                    f"cells disagree on {key}: {first_cell} "
                    f"{reference[key] * dbu:.3f}, {name} {value * dbu:.3f}")

    if reference["cont_pitch"] is None:
        raise FactError("no cell has two tie contacts to give a pitch")
    result = {key: round(value * dbu, 3) for key, value in reference.items()}
    result["site"] = round(site * dbu, 3)
    return result


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Row facts of sg13g2_stdcell from GDS and LEF, in um.")
    parser.add_argument("--gds", default=DEFAULT_GDS, help="library GDS")
    parser.add_argument("--lef", default=DEFAULT_LEF, help="library LEF")
    args = parser.parse_args(argv)
    try:
        facts = row_facts(args.gds, args.lef)
    except FactError as error:
        print(f"rowfacts: error: {error}", file=sys.stderr)
        return 1
    for name in NAMES:
        print(f"{name} {facts[name]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
