# ----------------------------------------------------------------------------
# test_template.py   row facts against magic/template.tcl
# ----------------------------------------------------------------------------
#
# Usage, from the repository root: $PYTHON_EXE tests/test_template.py
#
# Prints one line per case and exits 0 when every case passes.

import os
import re
import subprocess
import sys
import tempfile

import klayout.db as kdb

import cases_main

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "rowfacts.py")
TEMPLATE = os.path.join(ROOT, "magic", "template.tcl")
CASES = os.path.join(ROOT, "tests", "cases", "template")
KIT_GDS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2",
                       "libs.ref", "sg13g2_stdcell", "gds",
                       "sg13g2_stdcell.gds")

CELLS = ["sg13g2_inv_1", "sg13g2_xor2_1", "sg13g2_mux2_1", "sg13g2_fill_1"]
METAL1 = (8, 0)
SHIFT = 0.005  # um, rail move

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------


def run_script(*args):
    """Run rowfacts.py, return (code, stdout, stderr)."""
    done = subprocess.run([sys.executable, SCRIPT, *args],
                          capture_output=True, text=True, cwd=ROOT)
    return done.returncode, done.stdout, done.stderr.strip()


def template_row():
    """The row array of magic/template.tcl."""
    with open(TEMPLATE, encoding="utf-8") as handle:
        text = handle.read()
    block = re.search(r"array\s+set\s+row\s*\{(.*?)\}", text, re.S)
    if not block:
        raise ValueError("no 'array set row' in magic/template.tcl")
    return {name: float(value) for name, value in
            re.findall(r"(\w+)\s+(-?[\d.]+)", block.group(1))}


def script_row(stdout):
    """The name value lines of rowfacts.py."""
    row = {}
    for line in stdout.splitlines():
        name, value = line.split()
        row[name] = float(value)
    return row


def write_copy(path, shift_um):
    """Write the four kit cells, fill_1 VSS rail moved up by shift_um."""
    layout = kdb.Layout()
    layout.read(KIT_GDS)
    moved = 0
    if shift_um:
        cell = layout.cell("sg13g2_fill_1")
        metal = layout.find_layer(*METAL1)
        step = int(round(shift_um / layout.dbu))
        for shape in cell.shapes(metal).each():
            box = shape.bbox()
            if box.bottom < 0 < box.top:
                shape.transform(kdb.Trans(0, step))
                moved += 1
        if moved != 1:
            raise ValueError(f"moved {moved} VSS rail shapes, expected 1")
    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    options.clear_cells()
    for name in CELLS:
        options.add_cell(layout.cell(name).cell_index())
    layout.write(path, options)


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------


def case_matches_template():
    code, stdout, stderr = run_script()
    if code != 0:
        return False, f"script failed: {stderr}"
    measured, drawn = script_row(stdout), template_row()
    problems = []
    for name in sorted(set(measured) | set(drawn)):
        if name not in drawn:
            problems.append(f"{name} missing from template.tcl")
        elif name not in measured:
            problems.append(f"{name} missing from rowfacts.py")
        elif round(measured[name], 3) != round(drawn[name], 3):
            problems.append(f"{name} GDS {measured[name]:.3f} "
                            f"template {drawn[name]:.3f}")
    if problems:
        return False, "; ".join(problems)
    return True, f"{len(measured)} values equal"


def case_missing_gds():
    path = os.path.join(CASES, "absent.gds")
    code, _, stderr = run_script("--gds", path)
    if code == 0:
        return False, "script passed on a missing GDS"
    if len(stderr.splitlines()) != 1:
        return False, f"error is not one line: {stderr!r}"
    return True, stderr


def case_garbled_gds():
    path = os.path.join(CASES, "garbled.gds")
    code, _, stderr = run_script("--gds", path)
    if code == 0:
        return False, "script passed on a garbled GDS"
    if len(stderr.splitlines()) != 1:
        return False, f"error is not one line: {stderr!r}"
    return True, stderr


def case_rail_copy_unmoved():
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "copy.gds")
        write_copy(path, 0.0)
        code, _, stderr = run_script("--gds", path)
    if code != 0:
        return False, f"script failed on an exact copy: {stderr}"
    return True, "exact copy of the four cells passes"


def case_rail_moved():
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "moved.gds")
        write_copy(path, SHIFT)
        code, _, stderr = run_script("--gds", path)
    if code == 0:
        return False, f"script passed with a rail moved by {SHIFT} um"
    if "disagree" not in stderr:
        return False, f"failed for another reason: {stderr}"
    return True, stderr


CASE_LIST = [
    ("matches_template", case_matches_template),
    ("missing_gds", case_missing_gds),
    ("garbled_gds", case_garbled_gds),
    ("rail_copy_unmoved", case_rail_copy_unmoved),
    ("rail_moved_0.005", case_rail_moved),
]

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

if __name__ == "__main__":
    cases_main.main(CASE_LIST)
