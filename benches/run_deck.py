#!/usr/bin/env python3
"""Run one plain ngspice deck of this project at one corner, outside signoff.

The deck includes `header.spice` (the kit's models at the corner, the corner's
temperature and `vdd` parameter) and `cells.spice` (every leaf block of
circuits/ and pll_core), both written by this script into the run folder
build/run/<deck>-<corner>/, where ngspice runs with one thread. The corners are
read from signoff/drumbeat.limits.toml, the specification's locked copy.

    python3 benches/run_deck.py benches/f6_lockdet.sp --corner tt

Under signoff (a command bench: `python3 benches/run_deck.py DECK --signoff`)
header.spice is signoff's $SIGNOFF_HEADER and cells.spice is its
$SIGNOFF_NETLIST followed by circuits/pll_core.spice, and the run folder is
$SIGNOFF_DIR; the corner is signoff's.

Exit status: ngspice's, or 1 when ngspice printed an error line. The deck's own
output is in the run folder's run.log, and is echoed.
"""
import argparse
import os
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
COMBINED = f"{PDK}/sky130A/libs.tech/combined"
CELLS = ["bias", "replica", "ring", "phasebuf", "selector", "counter", "pfd", "cp",
         "lpf", "preset", "lockdet", "outbuf"]


def header(corner):
    """Model includes for one corner of the locked limits file."""
    proc = corner["process"]
    res = {"high": "high", "low": "low"}.get(corner.get("res"), "nom")
    cap = {"high": "high", "low": "low"}.get(corner.get("cap"), "nom")
    rc = {"nom": "typical", "high": "high", "low": "low"}
    lines = [f"* models at corner {corner['name']}",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for f in (f"parameters_fet_{proc}", f"parameters_res_{res}", f"parameters_cap_{cap}",
              "models_global", "models_fet", "models_bjt", "models_diodes",
              "models_resistors", "models_capacitors"):
        lines.append(f".include {COMBINED}/continuous/{f}.spice")
    lines.append(f".include {COMBINED}/corners/{proc}.spice")
    lines.append(f".include {COMBINED}/corners/{proc}/specialized_cells.spice")
    lines.append(f".include {COMBINED}/rescap/res_{rc[res]}__cap_{rc[cap]}.spice")
    lines.append(f".include {COMBINED}/rescap/res_{rc[res]}__cap_{rc[cap]}__lin.spice")
    lines += [".option seed=1", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def cells_netlist(names):
    out = []
    for n in names:
        p = ROOT / "circuits" / f"{n}.spice"
        if not p.exists():
            sys.exit(f"run_deck: missing circuit {p}")
        out.append(p.read_text())
    return "\n".join(out)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("deck")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--cells", default=",".join(CELLS + ["pll_core"]),
                    help="comma-separated circuits/ files to include (default: all)")
    ap.add_argument("--out", help="run folder (default build/run/<deck>-<corner>)")
    ap.add_argument("--signoff", action="store_true",
                    help="take models, cells and run folder from signoff's environment")
    a = ap.parse_args()
    deck = pathlib.Path(a.deck).resolve()
    if a.signoff:
        out = pathlib.Path(os.environ["SIGNOFF_DIR"])
        hdr = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
        cells = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        cells += "\n" + (ROOT / "circuits" / "pll_core.spice").read_text()
        run(deck, out, hdr, cells, os.environ.get("SIGNOFF_CORNER", "?"))
        return
    limits = tomllib.loads((ROOT / "signoff" / "drumbeat.limits.toml").read_text())
    corners = {c["name"]: c for c in limits["corner"]}
    if a.corner not in corners:
        sys.exit(f"run_deck: no corner {a.corner} in the limits file")
    out = pathlib.Path(a.out) if a.out else ROOT / "build" / "run" / f"{deck.stem}-{a.corner}"
    names = [n for n in a.cells.split(",") if n and (ROOT / "circuits" / f"{n}.spice").exists()]
    run(deck, out, header(corners[a.corner]), cells_netlist(names), a.corner)


def run(deck, out, hdr, cells, corner):
    """Write header.spice and cells.spice into `out` and run the deck there."""
    out.mkdir(parents=True, exist_ok=True)
    (out / "header.spice").write_text(hdr)
    (out / "cells.spice").write_text(cells)
    (out / ".spiceinit").write_text("set num_threads=1\n")
    env = dict(os.environ, ROOT=str(ROOT), CORNER=corner)
    with open(out / "run.log", "w") as log:
        r = subprocess.run(["ngspice", "-b", str(deck)], cwd=out, stdout=log,
                           stderr=subprocess.STDOUT, env=env)
    text = (out / "run.log").read_text(errors="replace")
    sys.stdout.write(text)
    if r.returncode != 0 or re.search(r"^\s*(Error|error):", text, re.M):
        sys.exit(1)


if __name__ == "__main__":
    main()
