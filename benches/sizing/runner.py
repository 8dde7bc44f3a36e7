#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# runner.py   runs the sizing benches over corners, checks results
# ----------------------------------------------------------------------------
"""Run the arithcells sizing benches under ngspice.

Each run gets its own folder under build/sizing/, one ngspice thread,
a copy of the kit .spiceinit and a generated setup.inc.
Usage: python3 benches/sizing/runner.py
"""

import os
import re
import shutil
import subprocess
import sys

# paths
HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
BUILD = os.path.join(ROOT, "build", "sizing")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice")

# corners: process, supply, temperature
CORNERS = {"tt": ("mos_tt", 1.20, 25), "ss": ("mos_ss", 1.08, 125),
           "ff": ("mos_ff", 1.32, -40)}

# input sequence, as in the decks
STEPS = [("A", 1), ("B", 1), ("A", 0), ("B", 0),
         ("B", 1), ("A", 1), ("B", 0), ("A", 0)]

# fixed run list
RUNS = []
for c in CORNERS:
    RUNS.append(("xor2_delay", c, None, None))
for c in CORNERS:
    RUNS.append(("xnx2_delay", c, None, None))
for c in CORNERS:
    for t in (-40, 125):
        if t != CORNERS[c][2]:
            RUNS.append(("xnx2_delay", c, t, None))
for c in ("tt", "ss"):
    for cxn in ("1f", "0.3p"):
        RUNS.append(("xnx2_load", c, None, cxn))

MAX_RUNS = 20


def states():
    """Input levels after each step."""
    a = b = 0
    out = []
    for pin, lvl in STEPS:
        if pin == "A":
            a = lvl
        else:
            b = lvl
        out.append((a, b))
    return out


def expected(name, a, b):
    """Logic level of a probed node."""
    xor = a ^ b
    return {"x": xor, "xn": 1 - xor,
            "xdut_xn": 1 - xor, "xdut_xi": xor, "xdut_xni": 1 - xor}[name]


def run_one(deck, corner, temp, cxn):
    lib, vdd, tnom = CORNERS[corner]
    temp = tnom if temp is None else temp
    tag = f"{deck}_{corner}_t{temp}".replace("-", "m")
    if cxn:
        tag += f"_cxn{cxn}".replace(".", "p")
    folder = os.path.join(BUILD, tag)
    if os.path.isdir(folder):
        shutil.rmtree(folder)
    os.makedirs(folder)
    shutil.copy(os.path.join(HERE, deck + ".cir"), folder)
    shutil.copy(os.path.join(KIT, ".spiceinit"), folder)
    with open(os.path.join(folder, ".spiceinit"), "a") as f:
        f.write("\n* one thread\nset num_threads=1\n")
    with open(os.path.join(folder, "setup.inc"), "w") as f:
        f.write("* setup.inc   corner, supply and temperature\n")
        f.write(f".lib {KIT}/models/cornerMOSlv.lib {lib}\n")
        f.write(f".param vdd={vdd:.2f}\n")
        if cxn:
            f.write(f".param cxn={cxn}\n")
        f.write(f".temp {temp}\n")
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=PDK_ROOT,
               OMP_NUM_THREADS="1")
    log = os.path.join(folder, "run.log")
    subprocess.run(["ngspice", "-b", deck + ".cir", "-o", "run.log"],
                   cwd=folder, env=env, check=False,
                   stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    meas = {}
    with open(log) as f:
        for line in f:
            m = re.match(r"^\s*([ds]_\w+)\s*=\s*([-+0-9.eE]+)", line)
            if m:
                meas[m.group(1)] = float(m.group(2))
    return tag, vdd, temp, meas


def check(tag, vdd, meas, deck):
    """Delays per output, and settle failures."""
    fails, delays = [], {}
    if not meas:
        return ["no measurements"], delays
    st = states()
    for key, val in meas.items():
        m = re.match(r"^([ds])_(\w+?)(\d)$", key)
        if not m:
            continue
        kind, node, k = m.group(1), m.group(2), int(m.group(3))
        if kind == "d":
            delays.setdefault(node, {})[k] = val
        else:
            want = expected(node, *st[k]) * vdd
            if abs(val - want) > 0.1 * vdd:
                fails.append(f"{node} step {k}: {val:.3f} V, want {want:.2f} V")
    n_out = {"xor2_delay": 1, "xnx2_delay": 2, "xnx2_load": 1}[deck]
    if sum(len(v) for v in delays.values()) != n_out * len(STEPS):
        fails.append("missing delay measurements")
    return fails, delays


def main():
    if len(RUNS) > MAX_RUNS:
        sys.exit("run list above limit")
    os.makedirs(BUILD, exist_ok=True)
    lines, load = [], {}
    bad = 0
    for deck, corner, temp, cxn in RUNS:
        tag, vdd, t, meas = run_one(deck, corner, temp, cxn)
        fails, delays = check(tag, vdd, meas, deck)
        bad += len(fails)
        worst = ", ".join(f"{o.upper()} {max(d.values())*1e12:.1f} ps"
                          for o, d in sorted(delays.items()) if d)
        lines.append(f"{tag:34s} {'ok  ' if not fails else 'FAIL'} worst {worst}")
        for msg in fails:
            lines.append(f"    {msg}")
        if deck == "xnx2_load":
            load[(corner, cxn)] = delays.get("x", {})
    # load isolation
    for corner in ("tt", "ss"):
        lo, hi = load.get((corner, "1f"), {}), load.get((corner, "0.3p"), {})
        worst_ps, worst_pc, ok = 0.0, 0.0, bool(lo) and lo.keys() == hi.keys()
        for k in lo:
            dps = abs(hi.get(k, 0) - lo[k]) * 1e12
            dpc = 100 * dps / (lo[k] * 1e12)
            worst_ps, worst_pc = max(worst_ps, dps), max(worst_pc, dpc)
            if dps >= 2.0 and dpc >= 5.0:
                ok = False
        bad += 0 if ok else 1
        lines.append(f"xnx2 XN load 1f->0.3p {corner}: X delay change "
                     f"max {worst_ps:.2f} ps / {worst_pc:.2f} % "
                     f"{'ok' if ok else 'FAIL'}")
    # per-transition delays
    text = "\n".join(lines) + "\n"
    with open(os.path.join(BUILD, "summary.txt"), "w") as f:
        f.write(text)
    print(text, end="")
    sys.exit(1 if bad else 0)


if __name__ == "__main__":
    main()
