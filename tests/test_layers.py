# ----------------------------------------------------------------------------
# test_layers.py   layers above Metal1, pin landings and rail bands
# ----------------------------------------------------------------------------
#
# Usage, from the repository root: $PYTHON_EXE tests/test_layers.py
#
# Prints one line per view and rule and per case, and exits 0 when every one
# passes.

import collections
import functools
import glob
import os
import re
import tempfile

import klayout.db as kdb

import cases_main

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LEF_DIR = os.path.join(ROOT, "views", "lef")
GDS_DIR = os.path.join(ROOT, "build", "gds")
CASES = os.path.join(ROOT, "tests", "cases", "layers")
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
KIT_LAYERS = os.path.join(KIT, "libs.tech", "klayout", "tech", "sg13g2.lyp")
TECH_LEF = os.path.join(KIT, "libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef")

RAIL = 0.22             # um, half width of a rail band about y = 0 and y = height
SPACING = 0.24          # um, Metal2 and Metal3 space to a via pad on the rail
GRID = 0.005            # um, Magic's grid
LANDING = (0.21, 0.29)  # um, Metal1 under a Via1, either way round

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

# tech LEF layers at or below Metal1
BELOW = ("OVERLAP", "GatPoly", "Cont", "Metal1")
BOUNDARY = (189, 4)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
RAIL_PINS = ("VDD", "VSS")

# Metal2 budget of architecture section 3; a cell not listed has none
Budget = collections.namedtuple("Budget", "jumpers length")
BUDGETS = {
    "arc_cmp42_1": Budget(jumpers=6, length=0.9),
}

# Budget and landings of these cells are checked by test_layers_cmp42.py, a
# listed miss until the cell is redrawn on Metal1; their rail bands stay here.
LATER = ("arc_cmp42_1",)

# name, rail bands y from bottom to top, shapes above Metal1, pins, all in nm
Cell = collections.namedtuple("Cell", "name bottom top upper pins")
Pin = collections.namedtuple("Pin", "use metal1")

# ----------------------------------------------------------------------------
# LEF reader
# ----------------------------------------------------------------------------


def nm(value):
    return int(round(float(value) * 1000))


def um(value):
    return f"{value / 1000:.3f}"


def corners(polygon):
    box = polygon.bbox()
    return " ".join(um(value) for value in (box.left, box.bottom, box.right, box.top))


def shape(keyword, values):
    """A RECT or POLYGON as a polygon in nm."""
    if values[:1] == ["MASK"]:
        values = values[2:]
    points = [nm(value) for value in values]
    if keyword == "RECT":
        if len(points) != 4 or points[0] == points[2] or points[1] == points[3]:
            raise ValueError
        return kdb.Polygon(kdb.Box(*points))
    if len(points) < 6 or len(points) % 2:
        raise ValueError
    return kdb.Polygon([kdb.Point(x, y) for x, y in zip(points[0::2], points[1::2])])


VIA_DEFINITION = re.compile(r"^[ \t]*VIA[ \t]+(\S+)(?:[ \t]+DEFAULT)?[ \t]*$(.*?)^[ \t]*END\b",
                            re.IGNORECASE | re.MULTILINE | re.DOTALL)


def read_vias(text):
    """Fixed via definitions as name -> [(layer, polygon)], None for a generated via."""
    vias = {}
    for name, body in VIA_DEFINITION.findall(text):
        shapes, layer = [], None
        for statement in body.split(";"):
            words = statement.split()
            keyword = words[0].upper() if words else ""
            if keyword == "LAYER":
                layer = words[1]
            elif keyword in ("RECT", "POLYGON"):
                try:
                    shapes.append((layer, shape(keyword, words[1:])))
                except ValueError:
                    raise ValueError(f"VIA {name}: cannot read {' '.join(words)}") from None
            elif keyword == "VIARULE":
                shapes = None
                break
        vias[name] = shapes
    return vias


@functools.lru_cache(maxsize=None)
def tech_vias():
    with open(TECH_LEF, encoding="utf-8") as handle:
        return read_vias("\n".join(line.split("#", 1)[0] for line in handle))


def read_lef(path):
    """Every macro of a LEF file as a Cell."""
    with open(path, encoding="utf-8") as handle:
        lines = [line.split("#", 1)[0] for line in handle]
    try:
        own_vias = read_vias("\n".join(lines))
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    words = [(number, word) for number, line in enumerate(lines, 1) for word in line.split()]
    upper = {name for name, _ in UPPER}
    macros, macro, pin, port, obstruction, layer = [], None, None, False, False, None

    def place(layer, polygon):
        if layer in upper:
            macro["upper"].append((layer, polygon))
        elif layer == "Metal1" and pin is not None:
            macro["pins"][pin]["metal1"].append(polygon)
        elif layer not in BELOW:
            raise ValueError(f"layer {layer} is not in the tech LEF")

    position = 0
    while position < len(words):
        number, word = words[position]
        position += 1
        following = words[position][1] if position < len(words) else None
        if macro is None:
            if word == "PROPERTYDEFINITIONS":
                closing = ("END", "PROPERTYDEFINITIONS")
                while position < len(words) - 1 and \
                        (words[position][1], words[position + 1][1]) != closing:
                    position += 1
                position += 2
            elif word == "MACRO" and following is not None:
                macro = {"name": following, "size": None, "origin": (0, 0), "upper": [], "pins": {}}
                macros.append(macro)
                position += 1
            continue

        # blocks
        if word == "PIN" and following is not None and pin is None and not obstruction:
            if following in macro["pins"]:
                raise ValueError(f"{path}:{number}: second PIN {following}")
            pin = following
            macro["pins"][pin] = {"use": "SIGNAL", "metal1": []}
            position += 1
            continue
        if word == "PORT" and pin is not None and not port:
            port, layer = True, None
            continue
        if word == "OBS" and pin is None:
            obstruction, layer = True, None
            continue
        if word == "END":
            if following == macro["name"] and pin is None and not port:
                macro, obstruction = None, False
                position += 1
            elif port:
                port = False
            elif pin is not None and following == pin:
                pin = None
                position += 1
            elif obstruction:
                obstruction = False
            else:
                raise ValueError(f"{path}:{number}: END {following or ''} closes no block")
            continue

        # statements
        end = position
        while end < len(words) and words[end][1] != ";":
            end += 1
        values = [value for _, value in words[position:end]]
        position = end + 1
        geometry = word in ("LAYER", "RECT", "POLYGON", "VIA", "PATH")
        try:
            if end == len(words):
                raise ValueError("no ; after it")
            if word == "PATH":
                raise ValueError("PATH is not read")
            if geometry and not (port or obstruction):
                raise ValueError("outside PORT and OBS")
            if word == "SIZE":
                if len(values) != 3 or values[1] != "BY":
                    raise ValueError
                macro["size"] = (nm(values[0]), nm(values[2]))
            elif word == "ORIGIN":
                if len(values) != 2:
                    raise ValueError
                macro["origin"] = tuple(nm(value) for value in values)
            elif word == "USE" and pin is not None and not port:
                macro["pins"][pin]["use"] = values[0].upper()
            elif word == "LAYER":
                layer = values[0]
            elif word in ("RECT", "POLYGON"):
                if layer is None:
                    raise ValueError
                place(layer, shape(word, values))
            elif word == "VIA":
                if values[:1] == ["MASK"]:
                    values = values[2:]
                if len(values) != 3:
                    raise ValueError
                x, y, name = nm(values[0]), nm(values[1]), values[2]
                via = own_vias[name] if name in own_vias else tech_vias().get(name, [])
                if not via:
                    raise ValueError(f"via {name} is not defined or is generated")
                for via_layer, polygon in via:
                    place(via_layer, polygon.moved(x, y))
        except (ValueError, IndexError) as error:
            reason = f" ({error})" if str(error) else ""
            raise ValueError(f"{path}:{number}: cannot read {word} {' '.join(values)}{reason}") from None

    if not macros:
        raise ValueError(f"{path}: no MACRO")
    if macro is not None:
        raise ValueError(f"{path}: no END {macro['name']}")
    cells = []
    for macro in macros:
        if macro["size"] is None:
            raise ValueError(f"{path}: MACRO {macro['name']} has no SIZE")
        bottom = -macro["origin"][1]
        pins = {name: Pin(entry["use"], entry["metal1"]) for name, entry in macro["pins"].items()}
        cells.append(Cell(macro["name"], bottom, bottom + macro["size"][1], macro["upper"], pins))
    return cells


# ----------------------------------------------------------------------------
# GDS reader
# ----------------------------------------------------------------------------


def read_gds(path):
    """The top cell of a GDS, flattened, as a Cell.

    Pins are the Metal1 pin shapes (8/2) that Magic writes for port labels,
    merged, each named by the Metal1 text (8/25) that lies on it. A text
    on no pin shape is a net label and names no pin. VDD and VSS are the rails.
    """
    if not os.path.isfile(path):
        raise FileNotFoundError(f"{path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise ValueError(f"{path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells")
    top = tops[0]
    to_nm = kdb.ICplxTrans(layout.dbu * 1000, 0, False, 0, 0)

    def region(pair):
        index = layout.find_layer(*pair)
        if index is None:
            return kdb.Region()
        return kdb.Region(top.begin_shapes_rec(index)).transformed(to_nm)

    frame = region(BOUNDARY).bbox()
    if frame.empty():
        raise ValueError(f"{path}: no prBoundary {BOUNDARY[0]}/{BOUNDARY[1]}")

    # layers above Metal1, every datatype
    names = {number: name for name, number in UPPER}
    upper = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer in names:
            # texts are left out of a Region
            for polygon in region((info.layer, info.datatype)).each():
                upper.append((f"{names[info.layer]} {info.layer}/{info.datatype}", polygon))

    # Metal1 pins by label
    labels = []
    index = layout.find_layer(*METAL1_TEXT)
    if index is not None:
        iterator = top.begin_shapes_rec(index)
        while not iterator.at_end():
            if iterator.shape().is_text():
                text = iterator.shape().text.transformed(iterator.trans()).transformed(to_nm)
                labels.append((text.string, kdb.Point(text.x, text.y)))
            iterator.next()
    pins = {}
    for polygon in region(METAL1_PIN).merged().each():
        found = sorted({name for name, point in labels if polygon.inside(point)})
        if len(found) != 1:
            raise ValueError(f"{path}: Metal1 pin shape ({corners(polygon)}) "
                             f"has {len(found)} labels {' '.join(found)}".rstrip())
        name = found[0]
        use = "POWER" if name in RAIL_PINS else "SIGNAL"
        pins.setdefault(name, Pin(use, [])).metal1.append(polygon)
    return [Cell(top.name, frame.bottom, frame.top, upper, pins)]


# ----------------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------------


def offences(cells):
    """(layer, box, band) of every shape within a rail band or its spacing."""
    clear = nm(RAIL + SPACING)
    found = []
    for cell in cells:
        for layer, polygon in cell.upper:
            box = polygon.bbox()
            if box.bottom < cell.bottom + clear:
                found.append((layer, box, "VSS"))
            if box.top > cell.top - clear:
                found.append((layer, box, "VDD"))
    return found


def layer_offences(cell):
    """(kind, text) of every shape above Metal1 beyond the cell's Metal2 budget."""
    budget = BUDGETS.get(cell.name)
    if budget is None:
        return [("above Metal1", f"{layer} ({corners(polygon)})") for layer, polygon in cell.upper]

    found = []
    metal2, via1 = kdb.Region(), kdb.Region()
    for layer, polygon in cell.upper:
        base = layer.split()[0]
        if base == "Metal2":
            metal2.insert(polygon)
        elif base == "Via1":
            via1.insert(polygon)
        else:
            found.append(("above Metal2", f"{layer} ({corners(polygon)})"))

    # each merged Metal2 shape is one jumper and must be a straight bar
    jumpers = list(metal2.merged().each())
    if len(jumpers) > budget.jumpers:
        found.append(("jumpers", f"{len(jumpers)} Metal2 jumpers, budget {budget.jumpers}"))
    for jumper in jumpers:
        box = jumper.bbox()
        length = max(box.width(), box.height())
        if not jumper.is_box():
            found.append(("bent", f"Metal2 ({corners(jumper)}) is not a straight jumper"))
        elif length > nm(budget.length):
            found.append(("length", f"Metal2 jumper ({corners(jumper)}) {um(length)} um long, "
                                    f"budget {budget.length:.3f} um"))
    for polygon in (via1 - metal2).each():
        found.append(("stray via", f"Via1 ({corners(polygon)}) outside every jumper"))
    return found


def holds(polygons, width, height):
    """True when a width x height box (nm) fits inside the union of the polygons."""
    for polygon in kdb.Region(polygons).merged().each():
        if not polygon.is_rectilinear():
            raise ValueError(f"Metal1 ({corners(polygon)}) is not rectilinear")
        # a box that fits can be slid left and down until it meets an edge
        area = polygon.bbox()
        xs = sorted({edge.p1.x for edge in polygon.each_edge()})
        ys = sorted({edge.p1.y for edge in polygon.each_edge()})
        inside = kdb.Region(polygon)
        for x in xs:
            if x + width > area.right:
                break
            for y in ys:
                if y + height > area.top:
                    break
                if (kdb.Region(kdb.Box(x, y, x + width, y + height)) - inside).is_empty():
                    return True
    return False


def has_landing(polygons):
    width, height = nm(LANDING[0]), nm(LANDING[1])
    return holds(polygons, width, height) or holds(polygons, height, width)


def landing_offences(cell, names=None):
    """(kind, text) of every signal pin without a Via1 landing in Metal1.

    With names given, the cell's signal pins must be exactly those.
    """
    signal = {name: pin for name, pin in cell.pins.items() if pin.use not in ("POWER", "GROUND")}
    if not signal:
        return [("no signal pin", "no signal pin")]
    found = []
    if names is not None and sorted(signal) != sorted(names):
        found.append(("pin names", f"signal pins {' '.join(sorted(signal))}, "
                                   f"the LEF has {' '.join(sorted(names))}"))
    landing = f"{LANDING[0]:.2f} x {LANDING[1]:.2f} um"
    for name, pin in sorted(signal.items()):
        if not pin.metal1:
            found.append(("no Metal1", f"{name}: no Metal1 shape"))
        elif not has_landing(pin.metal1):
            found.append(("no landing", f"{name}: no {landing} landing in Metal1 "
                                        f"({corners(kdb.Region(pin.metal1).merged())})"))
    return found


# ----------------------------------------------------------------------------
# Rules as cases
# ----------------------------------------------------------------------------


def band_case(cells):
    """Pass when no shape above Metal1 is near a rail."""
    found = offences(cells)
    count = sum(len(cell.upper) for cell in cells)
    note = f"{count} shapes above Metal1, {len(found)} in a rail band"
    for layer, box, band in found:
        box_corners = " ".join(um(value) for value in (box.left, box.bottom, box.right, box.top))
        note += f"\n    {layer} ({box_corners}) {band} band"
    return not found, note


def report(found, note):
    for _, text in found:
        note += f"\n    {text}"
    return not found, note


def layer_case(cells):
    """Pass when every shape above Metal1 is within the cell's budget."""
    found = [offence for cell in cells for offence in layer_offences(cell)]
    budgets = ", ".join(f"{cell.name} {BUDGETS[cell.name].jumpers} jumpers"
                        if cell.name in BUDGETS else f"{cell.name} none" for cell in cells)
    count = sum(len(cell.upper) for cell in cells)
    return report(found, f"{count} shapes above Metal1, budget {budgets}, {len(found)} offences")


def landing_case(cells, names=None):
    """Pass when every signal pin holds a landing."""
    found = [offence for cell in cells for offence in landing_offences(cell, names)]
    count = sum(1 for cell in cells for pin in cell.pins.values()
                if pin.use not in ("POWER", "GROUND"))
    return report(found, f"{count} signal pins, {len(found)} offences")


RULES = ("rail bands", "above Metal1", "pin landings")


def view(read, path, cell):
    cells = read(path)
    if [entry.name for entry in cells] != [cell]:
        raise ValueError(f"{path} holds {' '.join(entry.name for entry in cells)}, not {cell}")
    return cells


def rule_case(rule, read, path, cell, reference=None):
    def case():
        cells = view(read, path, cell)
        if rule == "rail bands":
            return band_case(cells)
        if rule == "above Metal1":
            return layer_case(cells)
        names = None
        if reference is not None:
            lef = view(read_lef, reference, cell)[0]
            names = [name for name, pin in lef.pins.items() if pin.use not in ("POWER", "GROUND")]
        return landing_case(cells, names)
    return case


def full_rules(cell):
    return RULES if cell not in LATER else RULES[:1]


def committed_cases(rules=full_rules, cells=None, lef_dir=LEF_DIR, gds_dir=GDS_DIR):
    """Cases over the committed LEF and built GDS views; rules(cell) names the rules."""
    def stems(folder, extension):
        return {os.path.basename(path)[:-len(extension)]
                for path in glob.glob(os.path.join(folder, "*" + extension))}

    def relative(path):
        return path[len(ROOT) + 1:] if path.startswith(ROOT + os.sep) else path

    lef_cells, gds_cells = stems(lef_dir, ".lef"), stems(gds_dir, ".gds")
    cases = []
    if not lef_cells:
        cases.append((relative(lef_dir), lambda: (False, "no LEF view")))
    if not gds_cells:
        cases.append((relative(gds_dir), lambda: (False, "no GDS, make cells builds them")))
    for cell in sorted(lef_cells | gds_cells) if cells is None else cells:
        lef = os.path.join(lef_dir, cell + ".lef")
        gds = os.path.join(gds_dir, cell + ".gds")
        for rule in rules(cell):
            cases.append((f"{relative(lef)} {rule}", rule_case(rule, read_lef, lef, cell)))
        for rule in rules(cell):
            cases.append((f"{relative(gds)} {rule}", rule_case(rule, read_gds, gds, cell, lef)))
    return cases


# ----------------------------------------------------------------------------
# Rail band cases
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
        pairs = re.findall(r"<name>(\w+)\.(\w+)</name>\s*<source>(\d+)/(\d+)", handle.read())
    kit = {f"{name}.{purpose}": (int(layer), int(datatype)) for name, purpose, layer, datatype in pairs}
    ours = [(f"{name}.drawing", (number, 0)) for name, number in UPPER] + [
        ("Metal1.pin", METAL1_PIN), ("Metal1.text", METAL1_TEXT), ("prBoundary.boundary", BOUNDARY)]
    wrong = [f"{name} {pair}, kit {kit.get(name)}" for name, pair in ours if kit.get(name) != pair]
    if wrong:
        return False, "; ".join(wrong)
    return True, f"{len(ours)} layers as in the kit's layer properties"


def case_kit_landing():
    with open(TECH_LEF, encoding="utf-8") as handle:
        text = handle.read()
    block = re.search(r"^LAYER Via1\b(.*?)^END Via1\b", text, re.MULTILINE | re.DOTALL)
    enclosure = re.search(r"ENCLOSURE\s+BELOW\s+([\d.]+)\s+([\d.]+)\s*;", block.group(1) if block else "")
    cut = [shape for layer, shape in tech_vias().get("Via1_XX") or [] if layer == "Via1"]
    if not enclosure or len(cut) != 1:
        return False, "no Via1 enclosure below or no Via1_XX cut in the tech LEF"
    size = cut[0].bbox().width()
    near, far = (nm(value) for value in enclosure.groups())
    landing = (size + 2 * near, size + 2 * far)
    if landing != (nm(LANDING[0]), nm(LANDING[1])):
        return False, f"tech LEF landing {um(landing[0])} x {um(landing[1])} um"
    return True, f"cut {um(size)} um, enclosure {um(near)} and {um(far)} um, landing as in the tech LEF"


def case_compressor_before_redraw():
    cells = read_lef(os.path.join(ROOT, "tests", "cases", "arc_cmp42_1_3046725.lef"))
    found = offences(cells)
    layers = {layer for layer, _, band in found if band == "VSS"}
    lowest = min((box.bottom for _, box, _ in found), default=None)
    if not {"Metal2", "Metal3"} <= layers or lowest != nm(0.11):
        return False, f"VSS band layers {sorted(layers)}, lowest bottom {lowest} nm"
    return True, f"{len(found)} shapes in a rail band, Metal2 and Metal3 down to 0.110 um"


def write_gds(path, boxes, pins=(), labels=()):
    """A 4.8 um cell with rails, boxes and pins as (layer, box, shift), labels as (layer, name, x, y)."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("arc_band")
    top.shapes(layout.layer(*BOUNDARY)).insert(kdb.DBox(0, 0, 4.8, 3.78))
    for y in (0, 3.78):
        rail = kdb.DBox(0, y - RAIL, 4.8, y + RAIL)
        top.shapes(layout.layer(8, 0)).insert(rail)
        top.shapes(layout.layer(*METAL1_PIN)).insert(rail)
        top.shapes(layout.layer(*METAL1_TEXT)).insert(kdb.DText("VDD" if y else "VSS", 1, y))
    for pair, box, shift in list(boxes) + list(pins):
        # a shifted box sits in a subcell, so only a flattened read finds it
        child = layout.create_cell(f"part{layout.cells()}")
        child.shapes(layout.layer(*pair)).insert(box)
        top.insert(kdb.DCellInstArray(child.cell_index(), kdb.DTrans(0, shift)))
    for pair, name, x, y in labels:
        top.shapes(layout.layer(*pair)).insert(kdb.DText(name, x, y))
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

# ----------------------------------------------------------------------------
# Layer, budget and landing cases
# ----------------------------------------------------------------------------


def rules_case(name, wanted, bands=False):
    """Pass when the rules find exactly the wanted kinds of offence in a case file."""
    def case():
        cells = read_lef(os.path.join(CASES, name))
        found = [kind for cell in cells
                 for kind, _ in layer_offences(cell) + landing_offences(cell)]
        if bands:
            found += ["rail band" for _ in offences(cells)]
        if sorted(found) != sorted(wanted):
            return False, f"found {sorted(found)}, expected {sorted(wanted)}"
        return True, f"{len(found)} offences, as expected"
    return case


def landing_unit(boxes, wanted):
    """Pass when the union of (x1, y1, x2, y2) boxes in um holds a landing, or not, as wanted."""
    def case():
        polygons = [kdb.Polygon(kdb.Box(*(nm(value) for value in box))) for box in boxes]
        held = has_landing(polygons)
        return held == wanted, f"{'holds' if held else 'holds no'} landing"
    return case


def case_slanted_pin():
    slanted = kdb.Polygon([kdb.Point(0, 0), kdb.Point(400, 0), kdb.Point(400, 400)])
    try:
        has_landing([slanted])
    except ValueError as error:
        return True, str(error)
    return False, "a slanted pin was judged"


def pins_gds_case(pins, labels, wanted, names=None, boxes=()):
    """Pass when a written GDS has exactly the wanted kinds of offence."""
    def case():
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "arc_band.gds")
            write_gds(path, boxes, pins, labels)
            cells = read_gds(path)
        found = sorted(kind for cell in cells
                       for kind, _ in layer_offences(cell) + landing_offences(cell, names))
        if found != sorted(wanted):
            return False, f"found {found}, expected {sorted(wanted)}"
        return True, f"pins {' '.join(sorted(cells[0].pins))}, offences {found}"
    return case


def pins_gds_refused(pins, labels):
    def case():
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "arc_band.gds")
            write_gds(path, (), pins, labels)
            return refused(read_gds, path)()
    return case


def case_garbled_gds():
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "garbled.gds")
        with open(path, "wb") as handle:
            handle.write(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 4)
        return refused(read_gds, path)()


def outcome(case):
    try:
        return case()[0]
    except Exception:  # a case that raises fails
        return False


def folder_case(make):
    """Pass when the committed cases over a LEF folder and a made GDS folder fail."""
    def case():
        with tempfile.TemporaryDirectory() as folder:
            gds_dir = make(folder)
            results = [(name, outcome(run))
                       for name, run in committed_cases(lef_dir=LEF_DIR, gds_dir=gds_dir)]
        failing = [name for name, passed in results if not passed]
        wanted = gds_dir
        if wanted not in failing:
            return False, f"no failing case for {wanted}"
        return True, f"{len(failing)} of {len(results)} cases fail, {wanted} among them"
    return case


def missing_folder(folder):
    return os.path.join(folder, "gds")


def empty_folder(folder):
    path = os.path.join(folder, "gds")
    os.mkdir(path)
    return path


# pin shapes on 8/2, labels on 8/25, in um
PIN_A = (METAL1_PIN, kdb.DBox(1.0, 1.0, 1.21, 1.29), 0)
LABEL_A = (METAL1_TEXT, "A", 1.1, 1.1)

CASE_LIST = committed_cases() + [
    # rail bands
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

    # layers above Metal1, no budget
    ("metal2_sliver", rules_case("metal2_sliver.lef", ["above Metal1"])),
    ("every_layer_above_metal1", rules_case("every_layer.lef", ["above Metal1"] * 12 + ["no signal pin"])),
    ("via_statement", rules_case("via_statement.lef", ["above Metal1"] * 2)),
    ("unknown_via", refused(read_lef, "unknown_via.lef")),
    ("path", refused(read_lef, "path.lef")),
    ("unknown_layer", refused(read_lef, "unknown_layer.lef")),
    ("garbled_pin", refused(read_lef, "garbled_pin.lef")),
    ("truncated", refused(read_lef, "truncated.lef")),

    # compressor budget
    ("cmp42_six_jumpers", rules_case("cmp42_six_jumpers.lef", [], bands=True)),
    ("cmp42_seven_jumpers", rules_case("cmp42_seven_jumpers.lef", ["jumpers"])),
    ("cmp42_jumper_0.905", rules_case("cmp42_jumper_0905.lef", ["length"])),
    ("cmp42_jumper_0.905_vertical", rules_case("cmp42_jumper_0905_vertical.lef", ["length"])),
    ("cmp42_bent_jumper", rules_case("cmp42_bent_jumper.lef", ["bent"])),
    ("cmp42_stray_via", rules_case("cmp42_stray_via.lef", ["stray via"])),
    ("cmp42_metal3", rules_case("cmp42_metal3.lef", ["above Metal2"])),
    ("cmp42_jumper_in_band", rules_case("cmp42_jumper_in_band.lef", ["rail band"], bands=True)),
    ("kit_landing", case_kit_landing),

    # landings, function
    ("landing_0.21_wide", landing_unit([(0, 0, 0.21, 0.29)], True)),
    ("landing_0.29_wide", landing_unit([(0, 0, 0.29, 0.21)], True)),
    ("landing_0.205_wide", landing_unit([(0, 0, 0.205, 0.29)], False)),
    ("landing_0.285_tall", landing_unit([(0, 0, 0.21, 0.285)], False)),
    ("landing_0.285_wide", landing_unit([(0, 0, 0.285, 0.21)], False)),
    ("landing_0.205_tall", landing_unit([(0, 0, 0.29, 0.205)], False)),
    ("landing_across_two", landing_unit([(0, 0, 0.21, 0.15), (0, 0.15, 0.21, 0.29)], True)),
    ("landing_across_gap", landing_unit([(0, 0, 0.21, 0.15), (0, 0.155, 0.21, 0.295)], False)),
    ("landing_in_a_ring", landing_unit([(0, 0, 1, 0.3), (0, 0.7, 1, 1), (0, 0, 0.2, 1),
                                         (0.8, 0, 1, 1)], True)),
    ("slanted_pin", case_slanted_pin),

    # landings, LEF pins
    ("pin_exact", rules_case("pin_exact.lef", [])),
    ("pin_narrow", rules_case("pin_narrow.lef", ["no landing"])),
    ("pin_short", rules_case("pin_short.lef", ["no landing"])),
    ("pin_l_narrow", rules_case("pin_l_narrow.lef", ["no landing"])),
    ("pin_l_corner", rules_case("pin_l_corner.lef", [])),
    ("pin_l_polygon", rules_case("pin_l_polygon.lef", [])),
    ("pin_power_sliver", rules_case("pin_power_sliver.lef", [])),
    ("pin_metal2_only", rules_case("metal2_vss_0460.lef", ["above Metal1", "no Metal1"])),
    ("no_signal_pin", rules_case("no_signal_pin.lef", ["no signal pin"])),

    # landings, GDS pins
    ("gds_pin", pins_gds_case([PIN_A], [LABEL_A], [], ["A"])),
    ("gds_pin_narrow", pins_gds_case([(METAL1_PIN, kdb.DBox(1.0, 1.0, 1.2, 1.29), 0)], [LABEL_A],
                                     ["no landing"])),
    ("gds_pin_in_subcell", pins_gds_case([(METAL1_PIN, kdb.DBox(1.0, 0.5, 1.29, 0.71), 0.5)],
                                         [LABEL_A], [])),
    ("gds_net_label", pins_gds_case([PIN_A], [LABEL_A, (METAL1_TEXT, "x", 3.0, 2.0)], [])),
    ("gds_pin_names", pins_gds_case([PIN_A], [LABEL_A], ["pin names"], ["A", "B"])),
    ("gds_metal2_pin", pins_gds_case([PIN_A], [LABEL_A], ["above Metal1"],
                                     boxes=[((10, 2), kdb.DBox(2.0, 1.0, 2.2, 2.0), 0)])),
    ("gds_no_signal_pin", pins_gds_case([], [], ["no signal pin"])),
    ("gds_unlabelled_pin", pins_gds_refused([PIN_A], [])),
    ("gds_two_labels", pins_gds_refused([PIN_A], [LABEL_A, (METAL1_TEXT, "B", 1.15, 1.2)])),
    ("garbled_gds", case_garbled_gds),
    ("gds_folder_missing", folder_case(missing_folder)),
    ("gds_folder_empty", folder_case(empty_folder)),
]

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

if __name__ == "__main__":
    cases_main.main(CASE_LIST)
