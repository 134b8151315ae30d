"""The corner that a characterisation runs at: models, cells, work folder and ngspice.

The model bench (benches/drumbeat.py model) measures the blocks that the phase-domain model
needs through small decks of its own, each in a sub-folder of the bench's work folder, one
ngspice process each, one thread each. This module gives them one way to find the corner's
models and the cells, and one way to run a deck:

    c = Corner.from_env_or_args(corner="tt", out="build/run/x")   # by hand
    c = Corner.from_env_or_args()                                  # in signoff
    sub = c.sub("pump")              # its own folder, same models and cells
    text = sub.spice("pump_dc", deck_text)    # ngspice -b; fails on any error line

In signoff the environment gives SIGNOFF_HEADER (the corner's models, `.param vdd`, `.temp`),
SIGNOFF_NETLIST (the bench's leaf cells as transistors), SIGNOFF_DIR, SIGNOFF_CORNER,
SIGNOFF_PROCESS, SIGNOFF_VDD and SIGNOFF_TEMP. By hand the corner is read from the locked limits
copy (signoff/drumbeat.limits.toml), the header written by benches/run_deck.py's header() and
the cells taken from circuits/.

Each folder's .spiceinit begins with signoff's own start-up file ($SPICE_USERINIT_DIR/.spiceinit,
where signoff gives one: its model behaviour and the configuration's init lines), then one
thread and no prompt.
"""
import os
import pathlib
import re
import subprocess
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from run_deck import CELLS, PDK, header as corner_header  # noqa: E402

STDCELLS = f"{PDK}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# what ngspice prints when a run goes wrong (a failed .meas is the deck's to judge)
ERROR = re.compile(r"^\s*(Error|error)\b.*$|Timestep too small.*$|could not find.*$"
                   r"|singular matrix.*$|^.*aborted.*$|^.*out of memory.*$"
                   r"|^.*simulation not started.*$|^Warning: No job.*$"
                   r"|^.*no such command.*$|^Undefined parameter.*$"
                   r"|^.*Unable to open.*$|^.*is not a valid .* line, ignored.*$", re.M)


class Corner:
    """One corner's models and cells, a work folder, and ngspice runs in it. `slots`, when a
    bench sets it (a threading.Semaphore shared with its other ngspice sessions), bounds the
    ngspice processes that run at once."""
    slots = None

    def __init__(self, name, process, vdd, temp, workdir, header, netlist):
        self.name, self.process, self.vdd, self.temp = name, process, float(vdd), temp
        self.workdir = pathlib.Path(workdir).resolve()
        self.header = str(header)
        self.netlist = str(netlist)
        self.core = str(ROOT / "circuits" / "pll_core.spice")
        self.stdcells = STDCELLS
        self.workdir.mkdir(parents=True, exist_ok=True)
        self._spiceinit()

    @classmethod
    def from_env_or_args(cls, corner=None, out=None, who="bench"):
        """signoff's corner when its environment is set and no corner is named; else the
        named corner of the locked limits copy, in `out` (default build/run/<who>-<corner>)."""
        if corner is None and "SIGNOFF_HEADER" in os.environ:
            e = os.environ
            return cls(e.get("SIGNOFF_CORNER", "?"), e.get("SIGNOFF_PROCESS", "?"),
                       e["SIGNOFF_VDD"], e.get("SIGNOFF_TEMP", "?"), e["SIGNOFF_DIR"],
                       e["SIGNOFF_HEADER"], e["SIGNOFF_NETLIST"])
        corner = corner or "tt"
        limits = tomllib.loads((ROOT / "signoff" / "drumbeat.limits.toml").read_text())
        corners = {c["name"]: c for c in limits["corner"]}
        if corner not in corners:
            sys.exit(f"{who}: no corner {corner} in the limits file")
        c = corners[corner]
        workdir = pathlib.Path(out or ROOT / "build" / "run" / f"{who}-{corner}").resolve()
        workdir.mkdir(parents=True, exist_ok=True)
        (workdir / "header.spice").write_text(corner_header(c))
        cells = [f"* ---- circuits/{n}.spice\n" + (ROOT / "circuits" / f"{n}.spice").read_text()
                 for n in CELLS]
        (workdir / "cells.spice").write_text("\n".join(cells) + "\n")
        return cls(corner, c["process"], c["vdd"], c["temp"], workdir,
                   workdir / "header.spice", workdir / "cells.spice")

    def _spiceinit(self):
        lines = []
        init_dir = os.environ.get("SPICE_USERINIT_DIR")
        if init_dir and (pathlib.Path(init_dir) / ".spiceinit").exists():
            lines.append((pathlib.Path(init_dir) / ".spiceinit").read_text().rstrip("\n"))
        lines += ["set num_threads=1", "unset interactive", "set noaskquit"]
        (self.workdir / ".spiceinit").write_text("\n".join(lines) + "\n")

    def sub(self, name):
        """The same corner in the sub-folder `name` of this work folder."""
        return Corner(self.name, self.process, self.vdd, self.temp, self.workdir / name,
                      self.header, self.netlist)

    def mismatch(self, seed, who="bench"):
        """Path of a copy of the header with the kit's mismatch on and ngspice's seed fixed
        at `seed` (one mismatch sample), written in this folder."""
        text = pathlib.Path(self.header).read_text()
        text, n1 = re.subn(r"^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", text,
                           flags=re.M)
        text, n2 = re.subn(r"^\.option seed=\d+", f".option seed={int(seed)}", text,
                           flags=re.M)
        if n1 != 1 or n2 != 1:
            raise RuntimeError(f"{who}: the header has no single '.param MC_MM_SWITCH=0' "
                               "and '.option seed=N' to set")
        path = self.workdir / f"header_seed{seed}.spice"
        path.write_text(text)
        return str(path)

    def includes(self, header=None, core=True, stdcells=True):
        """The .include lines of a deck: models, cells, pll_core, the kit's standard cells."""
        out = [f".include {header or self.header}", f".include {self.netlist}"]
        if core:
            out.append(f".include {self.core}")
        if stdcells:
            out.append(f".include {self.stdcells}")
        return "\n".join(out) + "\n"

    def spice(self, name, deck, timeout=None):
        """Write <name>.sp and run `ngspice -b` on it in this folder (one thread); returns
        its output, also in <name>.log. Fails (RuntimeError) on a non-zero exit, a time-out
        or any ngspice error line."""
        (self.workdir / f"{name}.sp").write_text(deck)
        t0 = time.time()
        if Corner.slots is not None:
            Corner.slots.acquire()
        try:
            p = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.workdir,
                               capture_output=True, text=True, errors="replace",
                               timeout=timeout)
        except subprocess.TimeoutExpired:
            raise RuntimeError(f"{self.workdir.name}/{name}: ngspice timed out")
        finally:
            if Corner.slots is not None:
                Corner.slots.release()
        text = p.stdout + p.stderr
        (self.workdir / f"{name}.log").write_text(text)
        self.last_seconds = time.time() - t0
        bad = [m.group(0).strip() for m in ERROR.finditer(text)]
        if p.returncode != 0 or bad:
            raise RuntimeError(f"{self.workdir.name}/{name}: ngspice exit {p.returncode}"
                               + (": " + " | ".join(bad[:4]) if bad else ""))
        return text


def values(text, names=None):
    """`name = number` lines of an ngspice output -> dict (the last of each name)."""
    out = {}
    for m in re.finditer(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)",
                         text, re.M):
        if names is None or m.group(1) in names:
            out[m.group(1)] = float(m.group(2))
    return out
