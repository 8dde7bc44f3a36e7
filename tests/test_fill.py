# ----------------------------------------------------------------------------
# test_fill.py   fill rules and density limits of flow/mult8/fill.py
# ----------------------------------------------------------------------------
#
# Usage, from the repository root: $PYTHON_EXE tests/test_fill.py
#
# Prints one line per case and exits 0 when every case passes.

import os
import shutil
import subprocess
import tempfile

import klayout.db as kdb

import cases_main

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "flow", "mult8", "fill.py")
CASES = os.path.join(ROOT, "tests", "cases", "fill")

# layer: drawn, global limits in %, or None where the kit sets none
LIMITS = [
    ("Activ",     (1, 0),   35.0, 55.0),
    ("GatPoly",   (5, 0),   15.0, None),
    ("Metal1",    (8, 0),   35.0, 60.0),
    ("Metal2",    (10, 0),  35.0, 60.0),
    ("Metal3",    (30, 0),  35.0, 60.0),
    ("Metal4",    (50, 0),  35.0, 60.0),
    ("Metal5",    (67, 0),  35.0, 60.0),
    ("TopMetal1", (126, 0), 25.0, 70.0),
    ("TopMetal2", (134, 0), 25.0, 70.0),
]
NOFILL = [1, 5, 8, 10, 30, 50, 67, 126, 134]
STEP = 0.1  # % past or short of a limit

# fill rules of the kit's deck, in um: layer, fill, narrowest, widest box, space
FILL_RULES = [
    ("Activ",     (1, 22),   1.0, None, 0.42),
    ("GatPoly",   (5, 22),   0.7, None, 0.8),
    ("Metal1",    (8, 22),   1.0, 5.0,  0.42),
    ("Metal2",    (10, 22),  1.0, 5.0,  0.42),
    ("TopMetal1", (126, 22), 5.0, 10.0, 3.0),
]
# fill, drawn layers, least distance in um
SEPARATIONS = [
    ((1, 22),   [(1, 0)],           0.42),
    ((1, 22),   [(5, 0), (6, 0)],   1.1),
    ((1, 22),   [(31, 0)],          1.0),
    ((5, 22),   [(1, 0), (5, 0)],   1.1),
    ((5, 22),   [(31, 0)],          1.1),
    ((8, 22),   [(8, 0)],           0.42),
    ((10, 22),  [(10, 0)],          0.42),
    ((126, 22), [(126, 0)],         3.0),
]
END_CAP = 0.18
GRID = 0.005
ACTIV_MAX = 5.0

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------


def run_fill(gds, folder):
    """Run fill.py in KLayout, return (code, stdout and messages, report text, output)."""
    klayout = shutil.which("klayout")
    if klayout is None:
        raise RuntimeError("klayout is not on PATH")
    output = os.path.join(folder, "filled.gds")
    report = os.path.join(folder, "density.txt")
    done = subprocess.run([klayout, "-zz", "-e", "-rd", f"output={output}",
                           "-rd", f"report={report}", "-r", SCRIPT, gds],
                          capture_output=True, text=True, cwd=ROOT)
    text = ""
    if os.path.exists(report):
        with open(report, encoding="utf-8") as handle:
            text = handle.read()
    return done.returncode, (done.stdout + done.stderr).strip(), text, output


def results(text):
    """Layer to pass or FAIL, from the global table of a report."""
    found = {}
    for line in text.split("\nwindow", 1)[0].splitlines():
        words = line.split()
        if len(words) == 7 and words[-1] in ("pass", "FAIL"):
            found[words[0]] = words[-1]
    return found


def window_results(text):
    """Layer to pass or FAIL, from the window table of a report."""
    found = {}
    table = text.split("\nwindow", 1)[-1]
    for line in table.splitlines():
        words = line.split()
        if len(words) == 7 and words[-1] in ("pass", "FAIL"):
            found[words[0]] = words[-1]
    return found


def write_stripes(path, width, height, stripes):
    """A die of width x height um, nofill over it, stripes of (layer, box)."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("stripes")
    die = kdb.DBox(0, 0, width, height)
    top.shapes(layout.layer(189, 0)).insert(die)
    for layer in NOFILL:
        top.shapes(layout.layer(layer, 23)).insert(die)
    for pair, box in stripes:
        top.shapes(layout.layer(*pair)).insert(box)
    layout.write(path)


def limit_case(percent_of):
    """Run fill.py on a 100 um die, layer at percent_of(index, row) %."""
    stripes = []
    for index, row in enumerate(LIMITS):
        percent = percent_of(index, row)
        stripes.append((row[1], kdb.DBox(0, 0, 100, percent)))
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "limits.gds")
        write_stripes(path, 100, 100, stripes)
        return run_fill(path, folder)


def region(layout, top, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(index)).merged()


def write_obstacles(path):
    """A 60 um die with drawn shapes and a cell that fill must avoid."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("block")
    cell = layout.create_cell("device")
    for pair, box in [((1, 0), (0, 0, 4, 2)), ((5, 0), (1.5, -0.5, 2, 2.5)),
                      ((14, 0), (-0.5, -0.5, 12, 8))]:
        cell.shapes(layout.layer(*pair)).insert(kdb.DBox(*box))
    top.insert(kdb.DCellInstArray(cell.cell_index(), kdb.DTrans(30, 30)))
    for pair, box in [((189, 0), (0, 0, 60, 60)),
                      ((1, 0), (10, 10, 13, 12)), ((5, 0), (20, 10, 20.5, 14)),
                      ((6, 0), (25, 10, 25.16, 10.16)), ((31, 0), (40, 5, 50, 15)),
                      ((8, 0), (0, 20, 60, 20.44)), ((8, 2), (5, 40, 6, 41)),
                      ((10, 0), (15, 0, 15.2, 60)), ((126, 0), (0, 45, 60, 47.2))]:
        top.shapes(layout.layer(*pair)).insert(kdb.DBox(*box))
    layout.write(path)


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------


def case_inside_limits():
    # alternate layers sit just above their minimum and just under their maximum
    code, messages, text, _ = limit_case(
        lambda index, row: row[2] + STEP if index % 2 else (row[3] or 100.0) - STEP)
    found = results(text)
    if code != 0 or len(found) != len(LIMITS) or set(found.values()) != {"pass"} \
            or "0 checks out of range" not in messages:
        return False, f"exit {code}, {found}, {messages}"
    return True, f"{len(LIMITS)} layers {STEP} % inside their limits pass"


def case_past_limits():
    # Alternate layers sit just under their minimum and just over their
    # maximum, then the other way round, so every limit is passed once.
    wanted = {(row[0], "min") for row in LIMITS} | {(row[0], "max") for row in LIMITS if row[3]}
    failed = set()
    for turn in (0, 1):
        sides = {row[0]: "min" if (index + turn) % 2 or row[3] is None else "max"
                 for index, row in enumerate(LIMITS)}
        code, messages, text, _ = limit_case(
            lambda index, row: row[2] - STEP if sides[row[0]] == "min" else row[3] + STEP)
        found = results(text)
        if code != 0 or f"{len(LIMITS)} checks out of range" not in messages:
            return False, f"exit {code}, {found}, {messages}"
        failed |= {(name, side) for name, side in sides.items() if found.get(name) == "FAIL"}
    if failed != wanted:
        return False, f"not failed: {sorted(wanted - failed)}"
    return True, f"{len(wanted)} limits each passed by {STEP} % fail"


def case_windows():
    # Two 800 um windows side by side: Activ 65.1 % and Metal2 24.9 % in the
    # left one, the right one balancing both to pass the global limits.
    stripes = [((1, 0), kdb.DBox(0, 0, 800, 8 * 65.1)),
               ((1, 0), kdb.DBox(800, 0, 1600, 8 * 25.0)),
               ((10, 0), kdb.DBox(0, 0, 800, 8 * 24.9)),
               ((10, 0), kdb.DBox(800, 0, 1600, 8 * 55.0))]
    for row in LIMITS:
        if row[0] not in ("Activ", "Metal2"):
            stripes.append((row[1], kdb.DBox(0, 0, 1600, 8 * (row[2] + 5))))
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "windows.gds")
        write_stripes(path, 1600, 800, stripes)
        code, messages, text, _ = run_fill(path, folder)
    overall, windows = results(text), window_results(text)
    if code != 0 or set(overall.values()) != {"pass"} or "2 checks out of range" not in messages:
        return False, f"exit {code}, global {overall}, {messages}"
    if windows.get("Activ") != "FAIL" or windows.get("Metal2") != "FAIL":
        return False, f"windows {windows}"
    return True, "Activ 65.1 % and Metal2 24.9 % in one window fail"


def case_fill_rules():
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "obstacles.gds")
        write_obstacles(path)
        before = kdb.Layout()
        before.read(path)
        code, messages, _, output = run_fill(path, folder)
        if not os.path.exists(output):
            return False, f"no output, exit {code}, {messages}"
        layout = kdb.Layout()
        layout.read(output)
    tops = layout.top_cells()
    if len(tops) != 1 or layout.cells() != before.cells():
        return False, f"cells changed: {[cell.name for cell in layout.each_cell()]}"
    top = tops[0]
    old = before.top_cells()[0]
    problems = []

    def units(value):
        return int(round(value / layout.dbu))

    # drawn shapes kept, pins added to drawing
    for index in before.layer_indexes():
        info = before.get_info(index)
        expected = region(before, old, (info.layer, info.datatype))
        if info.datatype == 0:
            expected = (expected + region(before, old, (info.layer, 2))).merged()
        if not (region(layout, top, (info.layer, info.datatype)) ^ expected).is_empty():
            problems.append(f"{info.layer}/{info.datatype} changed")

    # fill widths, sizes and spaces
    die = kdb.Region(kdb.DBox(0, 0, 60, 60).to_itype(layout.dbu))
    counts = []
    for name, pair, narrow, wide, space in FILL_RULES:
        fill = region(layout, top, pair)
        counts.append(f"{name} {fill.count()}")
        if fill.is_empty():
            problems.append(f"no {name} fill")
        if not fill.width_check(units(narrow)).is_empty():
            problems.append(f"{name} fill under {narrow} um wide")
        if not fill.space_check(units(space)).is_empty():
            problems.append(f"{name} fill under {space} um apart")
        if wide is not None and not fill.with_bbox_max(units(wide) + 1, None).is_empty():
            problems.append(f"{name} fill over {wide} um")
        if not (fill - die).is_empty():
            problems.append(f"{name} fill outside the die")
        if any(value % units(GRID) for polygon in fill.each() for point in polygon.each_point_hull()
               for value in (point.x, point.y)):
            problems.append(f"{name} fill off the {GRID} um grid")
    activ_fill = region(layout, top, (1, 22))
    if not activ_fill.sized(-units(ACTIV_MAX) // 2).is_empty():
        problems.append(f"Activ fill over {ACTIV_MAX} um wide")

    # distances to drawn shapes and the cell
    for fill_pair, drawn_pairs, distance in SEPARATIONS:
        fill = region(layout, top, fill_pair)
        drawn = kdb.Region()
        for pair in drawn_pairs:
            drawn += region(layout, top, pair)
        if not fill.separation_check(drawn, units(distance)).is_empty() \
                or not (fill & drawn).is_empty():
            problems.append(f"{fill_pair} fill nearer than {distance} um to {drawn_pairs}")
    cell_box = kdb.Region(next(top.each_inst()).bbox())
    for pair in [(1, 22), (5, 22)]:
        if not (region(layout, top, pair) & cell_box).is_empty():
            problems.append(f"{pair} fill over the cell")
    poly_fill = region(layout, top, (5, 22))
    if not activ_fill.enclosed_check(poly_fill, units(END_CAP)).is_empty():
        problems.append(f"GatPoly fill end cap under {END_CAP} um")

    if problems:
        return False, "; ".join(problems)
    return True, f"{', '.join(counts)} shapes keep the kit's fill rules"


def refused(path, what):
    with tempfile.TemporaryDirectory() as folder:
        code, messages, _, output = run_fill(path, folder)
        written = os.path.exists(output)
    if code == 0 or written:
        return False, f"exit {code} on {what}"
    return True, messages.splitlines()[-1]


def case_missing_gds():
    return refused(os.path.join(CASES, "absent.gds"), "a missing GDS")


def case_garbled_gds():
    return refused(os.path.join(CASES, "garbled_gds.txt"), "a garbled GDS")


def case_no_top_cell():
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "empty.gds")
        kdb.Layout().write(path)
        code, messages, _, output = run_fill(path, folder)
        written = os.path.exists(output)
    if code == 0 or written or "top cell" not in messages:
        return False, f"exit {code}, {messages!r}"
    return True, messages.splitlines()[-1]


CASE_LIST = [
    ("inside_limits", case_inside_limits),
    ("past_limits", case_past_limits),
    ("windows", case_windows),
    ("fill_rules", case_fill_rules),
    ("missing_gds", case_missing_gds),
    ("garbled_gds", case_garbled_gds),
    ("no_top_cell", case_no_top_cell),
]

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

if __name__ == "__main__":
    cases_main.main(CASE_LIST)
