# ----------------------------------------------------------------------------
# test_rail_bands.py   no shape above Metal1 near the rails
# ----------------------------------------------------------------------------
#
# Usage, from the repository root: $PYTHON_EXE tests/test_rail_bands.py
#
# Prints one line per file and per case and exits 0 when every one passes.

import glob
import os
import re
import tempfile

import klayout.db as kdb

import cases_main

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LEF_DIR = os.path.join(ROOT, "views", "lef")
GDS_DIR = os.path.join(ROOT, "build", "gds")
CASES = os.path.join(ROOT, "tests", "cases", "rail_bands")
KIT_LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2",
                          "libs.tech", "klayout", "tech", "sg13g2.lyp")

RAIL = 0.22     # um, half width of a rail band about y = 0 and y = height
SPACING = 0.24  # um, Metal2 and Metal3 space to a via pad on the rail
GRID = 0.005    # um, Magic's grid

# layers above Metal1: LEF name, GDS layer of every datatype
UPPER = [
    ("Via1",      19),
    ("Metal2",    10),
    ("Via2",      29),
    ("Metal3",    30),
    ("Via3",      49),
    ("Metal4",    50),
    ("Via4",      66),
    ("Metal5",    67),
    ("TopVia1",   125),
    ("TopMetal1", 126),
    ("TopVia2",   133),
    ("TopMetal2", 134),
]
BOUNDARY = (189, 4)

# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------


def nm(value):
    return int(round(float(value) * 1000))


def read_lef(path):
    """Macros of a LEF file as (name, bottom, top, shapes above Metal1), in nm."""
    with open(path, encoding="utf-8") as handle:
        words = [(number, word) for number, line in enumerate(handle, 1)
                 for word in line.split("#", 1)[0].split()]
    upper = {name for name, _ in UPPER}
    macros, macro, layer = [], None, None
    position = 0
    while position < len(words):
        number, word = words[position]
        position += 1
        if word == "MACRO":
            macro = {"name": words[position][1], "size": None,
                     "origin": (0, 0), "shapes": []}
            macros.append(macro)
            position += 1
        elif macro is None:
            continue
        elif word == "PIN":
            position += 1
        elif word == "END" and position < len(words) and words[position][1] == macro["name"]:
            macro = None
            position += 1
        elif word in ("SIZE", "ORIGIN", "LAYER", "RECT", "POLYGON", "VIA"):
            end = position
            while end < len(words) and words[end][1] != ";":
                end += 1
            values = [value for _, value in words[position:end]]
            position = end + 1
            if values[:1] == ["MASK"]:
                values = values[2:]
            try:
                if end == len(words) or word == "VIA":
                    raise ValueError
                if word == "LAYER":
                    layer = values[0]
                elif word == "SIZE":
                    if len(values) != 3 or values[1] != "BY":
                        raise ValueError
                    macro["size"] = (nm(values[0]), nm(values[2]))
                elif word == "ORIGIN":
                    if len(values) != 2:
                        raise ValueError
                    macro["origin"] = tuple(nm(value) for value in values)
                else:
                    points = [nm(value) for value in values]
                    if (word == "RECT" and len(points) != 4) or \
                            (word == "POLYGON" and (len(points) < 6 or len(points) % 2)):
                        raise ValueError
                    if layer in upper:
                        xs, ys = points[0::2], points[1::2]
                        macro["shapes"].append((layer, (min(xs), min(ys), max(xs), max(ys))))
            except (ValueError, IndexError):
                raise ValueError(f"{path}:{number}: cannot read {word} {' '.join(values)}") from None
    if not macros:
        raise ValueError(f"{path}: no MACRO")
    if macro is not None:
        raise ValueError(f"{path}: no END {macro['name']}")
    cells = []
    for macro in macros:
        if macro["size"] is None:
            raise ValueError(f"{path}: MACRO {macro['name']} has no SIZE")
        bottom = -macro["origin"][1]
        cells.append((macro["name"], bottom, bottom + macro["size"][1], macro["shapes"]))
    return cells


def read_gds(path):
    """The top cell of a GDS as (name, bottom, top, shapes above Metal1), in nm, flattened."""
    if not os.path.isfile(path):
        raise FileNotFoundError(f"{path}: no such file")
    layout = kdb.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells")
    top = tops[0]
    scale = layout.dbu * 1000
    boundary = layout.find_layer(*BOUNDARY)
    if boundary is None or top.bbox_per_layer(boundary).empty():
        raise ValueError(f"{path}: no prBoundary {BOUNDARY[0]}/{BOUNDARY[1]}")
    frame = top.bbox_per_layer(boundary)
    names = {number: name for name, number in UPPER}
    shapes = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer not in names:
            continue
        # texts are left out of a Region
        for polygon in kdb.Region(top.begin_shapes_rec(index)).each():
            box = polygon.bbox()
            shapes.append((f"{names[info.layer]} {info.layer}/{info.datatype}",
                           tuple(int(round(value * scale))
                                 for value in (box.left, box.bottom, box.right, box.top))))
    return [(top.name, int(round(frame.bottom * scale)), int(round(frame.top * scale)), shapes)]


# ----------------------------------------------------------------------------
# Rule
# ----------------------------------------------------------------------------


def offences(cells):
    """(layer, box, band) of every shape within a rail band or its spacing."""
    clear = nm(RAIL + SPACING)
    found = []
    for _, bottom, top, shapes in cells:
        for layer, box in shapes:
            if box[1] < bottom + clear:
                found.append((layer, box, "VSS"))
            if box[3] > top - clear:
                found.append((layer, box, "VDD"))
    return found


def file_case(cells):
    """Pass when no shape above Metal1 is near a rail."""
    found = offences(cells)
    count = sum(len(shapes) for _, _, _, shapes in cells)
    note = f"{count} shapes above Metal1, {len(found)} in a rail band"
    for layer, box, band in found:
        corners = " ".join(f"{value / 1000:.3f}" for value in box)
        note += f"\n    {layer} ({corners}) {band} band"
    return not found, note


def committed_cases():
    paths = sorted(glob.glob(os.path.join(LEF_DIR, "*.lef")))
    if not paths:
        return [("views/lef", lambda: (False, "no LEF in views/lef"))]
    cases = []
    for path in paths:
        cell = os.path.splitext(os.path.basename(path))[0]
        gds = os.path.join(GDS_DIR, cell + ".gds")
        cases.append((f"views/lef/{cell}.lef", lambda path=path: file_case(read_lef(path))))
        cases.append((f"build/gds/{cell}.gds", lambda gds=gds: file_case(read_gds(gds))))
    return cases


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------


def expect(cells, wanted):
    """Pass when the offences are exactly the wanted (layer, band) pairs."""
    found = sorted((layer, band) for layer, _, band in offences(cells))
    if found != sorted(wanted):
        return False, f"found {found}, expected {sorted(wanted)}"
    return True, f"{len(found)} in a rail band, as expected"


def lef_case(name, wanted):
    return lambda: expect(read_lef(os.path.join(CASES, name)), wanted)


def refused(read, name):
    def case():
        try:
            read(os.path.join(CASES, name))
        except (OSError, ValueError) as error:
            return True, str(error).replace(ROOT + os.sep, "")
        return False, f"{name} was read without an error"
    return case


def case_every_layer():
    path = os.path.join(CASES, "every_layer.lef")
    with open(path, encoding="utf-8") as handle:
        names = re.findall(r"LAYER\s+(\w+)", handle.read().split("OBS", 1)[1])
    return expect(read_lef(path), [(name, "VSS") for name in names if name != "Metal1"])


def case_kit_layers():
    with open(KIT_LAYERS, encoding="utf-8") as handle:
        pairs = re.findall(r"<name>(\w+)\.drawing</name>\s*<source>(\d+)/0", handle.read())
    kit = {name: int(number) for name, number in pairs}
    wrong = [f"{name} {number}, kit {kit.get(name)}" for name, number in UPPER
             if kit.get(name) != number]
    if wrong:
        return False, "; ".join(wrong)
    return True, f"{len(UPPER)} layers above Metal1 as in the kit's layer properties"


def case_compressor_before_redraw():
    cells = read_lef(os.path.join(ROOT, "tests", "cases", "arc_cmp42_1_3046725.lef"))
    found = offences(cells)
    layers = {layer for layer, _, band in found if band == "VSS"}
    lowest = min((box[1] for _, box, _ in found), default=None)
    if not {"Metal2", "Metal3"} <= layers or lowest != nm(0.11):
        return False, f"VSS band layers {sorted(layers)}, lowest bottom {lowest} nm"
    return True, f"{len(found)} shapes in a rail band, Metal2 and Metal3 down to 0.110 um"


def write_gds(path, boxes):
    """A 4.8 um cell with rails, a label on each band and (layer, box, shift) boxes."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("arc_band")
    top.shapes(layout.layer(*BOUNDARY)).insert(kdb.DBox(0, 0, 4.8, 3.78))
    for y in (0, 3.78):
        top.shapes(layout.layer(8, 0)).insert(kdb.DBox(0, y - RAIL, 4.8, y + RAIL))
        top.shapes(layout.layer(10, 25)).insert(kdb.DText("VDD" if y else "VSS", 1, y))
    for pair, box, shift in boxes:
        # a shifted box sits in a subcell, so only a flattened read finds it
        child = layout.create_cell(f"part{layout.cells()}")
        child.shapes(layout.layer(*pair)).insert(box)
        top.insert(kdb.DCellInstArray(child.cell_index(), kdb.DTrans(0, shift)))
    layout.write(path)


def gds_case(boxes, wanted):
    def case():
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "arc_band.gds")
            write_gds(path, boxes)
            return expect(read_gds(path), wanted)
    return case


def case_gds_without_boundary():
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "no_boundary.gds")
        layout = kdb.Layout()
        layout.create_cell("arc_band").shapes(layout.layer(10, 0)).insert(kdb.DBox(0, 1, 1, 2))
        layout.write(path)
        return refused(read_gds, path)()


# layer, box, shift up in um
CLEAN_GDS = [((10, 0), kdb.DBox(1, 0.46, 1.2, 3.32), 0),
             ((30, 2), kdb.DBox(2, 1.5, 2.2, 2.5), 0)]
BAND_GDS = [((30, 0), kdb.DBox(3, 1.0, 3.2, 1.5), -0.9),
            ((30, 2), kdb.DBox(4, 2.0, 4.2, 3.32 + GRID), 0)]

CASE_LIST = committed_cases() + [
    ("compressor_before_redraw", case_compressor_before_redraw),
    ("metal2_vss_0.455", lef_case("metal2_vss_0455.lef", [("Metal2", "VSS")])),
    ("metal2_vss_0.460", lef_case("metal2_vss_0460.lef", [])),
    ("metal2_vdd_3.325", lef_case("metal2_vdd_3325.lef", [("Metal2", "VDD")])),
    ("metal2_vdd_3.320", lef_case("metal2_vdd_3320.lef", [])),
    ("every_layer", case_every_layer),
    ("kit_layers", case_kit_layers),
    ("no_size", refused(read_lef, "no_size.lef")),
    ("garbled_rect", refused(read_lef, "garbled_rect.lef")),
    ("no_macro", refused(read_lef, "no_macro.lef")),
    ("missing_lef", refused(read_lef, "absent.lef")),
    ("gds_clean", gds_case(CLEAN_GDS, [])),
    ("gds_metal3_in_bands", gds_case(BAND_GDS, [("Metal3 30/0", "VSS"), ("Metal3 30/2", "VDD")])),
    ("gds_without_boundary", case_gds_without_boundary),
    ("missing_gds", refused(read_gds, "absent.gds")),
]

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

if __name__ == "__main__":
    cases_main.main(CASE_LIST)
