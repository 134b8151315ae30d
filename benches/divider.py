#!/usr/bin/env python3
"""drumbeat-ring's divider bench: the phase-switching divider on transistors.

    python3 benches/divider.py                          # in signoff (command bench)
    python3 benches/divider.py --corner ss [--out DIR] [--seed N] [--cases 800,400]

Rows: divider_count (count_errors, max 0), divider_glitch (min_pulse_ps, min 250 ps),
and the project's own divider_dead_state (dead_state_errors, max 0). Design review F1,
R3 and R5; the architecture, section "The phase-switching divider".

Ring, phase buffers, selector and counter run as transistors inside pll_core
(circuits/pll_core.spice, included after the cell netlist), so every phase carries
exactly pll_core's loads. pll_core runs open loop: ref held low, cp_en and preset_en
low, vctrl forced by a source. The runs leave out the blocks that act only on vctrl,
the pump's bias current and the lock flag (cp, lpf, preset, lockdet: OFF_PATH; the
script fails if one touches a net the figures read or load); the pfd stays as fdiv's
load, the bias block's pump-current output meets the ring deck's 60 kOhm stand-in for
the pump's mirror diode, and inlock a 1 GOhm pull-down (before 2026-12-21 the runs had
pll_core whole). Every code and control bit that the runs' core takes (n, k, b, rstb,
en, ref) enters through a kit buffer (sky130_fd_sc_hd__buf_2) and a short RC wire, fed
from a DC or PWL source with 200 ps edges (design review R5); i0..i3, cp_en and
preset_en, which reach only the blocks left out, are plain sources. The drivers have
their own supply. clk_out carries 250 fF (the clock tree's root), as in the loop
bench.

Steps:
 1. Band and vctrl, for each of the two cases, found at this corner on the ring deck
    (bias, replica, ring and the four phase buffers; the same .ic kick as pll_core's
    runs; one short transient a reading, the frequency from the ring's differential
    crossings after 3 ns): at vctrl = vdd/2 (a higher code is slower) the band that a
    binary search over the five band bits would pick as nearest the target, found by
    bracketing the code with readings placed where 1/f, straight in the code, meets the
    target (find_band); then vctrl within the control window 0.45 V .. vdd - 0.45 V, a
    first step by a typical gain and then secant steps, to 0.2% of the target. Targets:
    805 MHz (so that the ring in pll_core runs at or just above 800 MHz) and 400 MHz.
 2. Three pll_core runs side by side (three ngspice processes), N = 8 in each: run 800
    with the ring near 800 MHz and k = 7, 7, 7, 1, 2, 3, 4, 5, 6, 0 for division periods
    1..10; runs 400a (k = 7, 7, 7, 1, 2, 3) and 400b (k = 4, 4, 4, 5, 6, 0) with the ring
    near 400 MHz. Each run starts WITHOUT reset (rstb high from t = 0), from .ic states
    on the selector's registers with MUX1 four (400a, MUX0 at ph1) or five (800, MUX0
    at ph2; 400b, MUX0 at ph3) phases ahead of MUX0 (design review R3's dead pairs), the counter at count 2 and the ring
    kicked. k changes on the fly, each change in the middle of the period before the one
    it is meant for (the sequencer loads k at tc, at the period's end), placed from the
    ring deck's frequency. N = 8 near 800 MHz too: the selector's timing follows the ring's
    period, not N; the counter's bench counts every N, and the loop bench's ten cycles at
    15 + 7/8 run this divider at N = 15 near 800 MHz on transistors.
 Measured from the run's waveforms (vdd/2 crossings, linear interpolation):
  - each division period, rising fdiv to rising fdiv, against (N + k/8) ring periods,
    the ring period being the mean ph0 period within that division period, and k the
    code that the sequencer loaded (the k bits at the selector's input at clk_sw's
    falling edge within tc, just before the period starts);
  - the first two periods of each run are the start-up allowance; the rest are judged
    (k = 7, 1, 2, 3, 4, 5, 6, 0 near each frequency).
 Figures:
  count_errors       judged periods off by more than T/16, plus missing periods (fewer
                     than each run judges), plus each k of 0..7 that no right judged period
                     used, plus periods whose loaded k was mid-transition; both cases
  min_pulse_ps       narrowest high or low pulse of clk_sw over the judged periods with
                     k = 1..7 (the selector advances in each), both cases
  dead_state_errors  runs that do not divide by N + k/8 in period 3, i.e. within two
                     reference cycles of a start from the dead pair; a run whose start
                     state did not take (read back at t = 0) counts as an error too
  advance_path_ps    worst delay from ph(p+1) rising to MUX0's select line swapped (the
                     later of the changed select bit's two lines at vdd/2), over every
                     advance in the judged periods; printed per case, with the margin to
                     ph(p) falling (advance_margin_ps) and the architecture's budget at
                     800 MHz, 3T/8 - 100 ps (370 ps)
  mux1_path_ps       worst delay from clk_sw falling to MUX1's register stepping after an
                     advance, and mux1_margin_ps, the least time from that step to clk_sw
                     rising again (the AND's clk_sw input: y1 must leave MUX0's phase
                     before; design review R3's fix); mux1_phase_margin_ps, the least time
                     from that step to MUX0's phase rising again (clk_sw rises after it)
  period_error_ps    largest |period - (N + k/8) T| over the judged periods, in ps (the
                     selector's and the phases' per-step errors; the count allows T/16)
  ring_mhz_*, band_*, vctrl_*, n_*: the frequencies and codes used; run_seconds_*.
A figure that could not be measured is printed as a failing value (count_errors = 99,
min_pulse_ps = 0, dead_state_errors = 99) and the script exits non-zero; so does any
ngspice error. Runs go to the work folder (signoff's $SIGNOFF_DIR, or
build/run/divider/<corner> outside signoff).
"""
import argparse
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from waveforms import read_raw, crossings  # noqa: E402
from run_deck import pll_core_less  # noqa: E402
CELLS = ["bias", "replica", "ring", "phasebuf", "selector", "counter", "pfd", "cp",
         "lpf", "preset", "lockdet", "outbuf"]
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
STDCELLS = f"{PDK}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
FREF = 50e6
VWIN = 0.45            # control window: 0.45 V .. vdd - 0.45 V (architecture)
T_RING_FROM = 3e-9     # ring deck: frequency from the ring's differential crossings after
                       # this (the ring starts within two periods of the kick)
RING_SPAN = 4 / 0.75   # ring deck run: T_RING_FROM + RING_SPAN / target, so that a ring at
                       # 0.75 x the target still shows four crossings (three periods) after
                       # T_RING_FROM; a slower one reads 0 Hz (slower than the target)
RING_CZERO = 12.5      # band search: 1/f ~ code + RING_CZERO at vdd/2 (the bank's shape:
                       # 12.3 at tt, about 13 at ff), for a prediction from one reading
RING_GAIN = {"800": 0.27, "400": 0.33}  # first vctrl step: d ln f / d vctrl guessed (1/V;
                       # 0.25 tt and 0.29 ff near 800 MHz, 0.34 ff near 400 MHz)
EDGE = 200e-12         # source edges into the kit buffers
TMAX_FF = 12.5e-12     # maximum step of the pll_core runs at ff (see core_run)
N_FREE = 2             # periods 1 and 2: the start-up allowance (two reference cycles)
# Ring frequencies: the deck's target for each.
FREQS = {"800": 805e6, "400": 400e6}
# Runs: ring frequency, N, k loaded for division periods 1.., dead pair (MUX0's phase, MUX1
# ahead by). Near 400 MHz the eight k values are split over two runs that go side by side
# (design review R7: a run no longer than its figures need); each run starts from a dead
# pair, +4 in one and +5 in the other at each frequency (design review R3). N = 8 at both
# frequencies: the selector's timing depends on the ring's period, not on N (the counter
# reloads the same way for every N; its own bench counts every N, and the loop bench's ten
# cycles at 15 + 7/8 run the divider at N = 15 near 800 MHz on transistors).
RUNS = {"800": dict(freq="800", n=8, k_seq=[7, 7, 7, 1, 2, 3, 4, 5, 6, 0], p0=2, ahead=5),
        "400a": dict(freq="400", n=8, k_seq=[7, 7, 7, 1, 2, 3], p0=1, ahead=4),
        "400b": dict(freq="400", n=8, k_seq=[4, 4, 4, 5, 6, 0], p0=3, ahead=5)}
# The crossing run, at corner ss only: the same
# ss transistor models and ss R and C at 1.71 V and -40 C (the slow-and-cold crossing of the
# specification's 1.8 V +-5% and -40 to 125 C, which signoff's corners don't run), N + k/8 =
# 15 + 7/8 with the ring deck at 800 MHz (pll_core's ring at 799-800 MHz there), four
# reference cycles from the dead pair MUX1 = MUX0 + 5 (periods 3
# and 4 judged: 14 advances).
CROSS = {"cold": dict(vdd=1.71, temp=-40, corner="ss")}
FREQS["cold"] = 800e6
RING_GAIN["cold"] = 0.27
RUNS["cold"] = dict(freq="cold", n=15, k_seq=[7, 7, 7, 7], p0=2, ahead=5)
GRAY = [0b000, 0b001, 0b011, 0b010, 0b110, 0b111, 0b101, 0b100]
FAIL = {"count_errors": 99, "min_pulse_ps": 0, "dead_state_errors": 99}


def crossing_values(r):
    """A crossing run's judged figures (count_errors, min_pulse_ps, dead_state_errors) and
    whether it measured them: a failed run (None) or one with no clk_sw pulse gives FAIL's
    values in their place."""
    if r is None:
        return (FAIL["count_errors"], FAIL["min_pulse_ps"], FAIL["dead_state_errors"]), False
    if r["min_pulse_ps"] is None:
        return (r["count_errors"], FAIL["min_pulse_ps"], r["dead_state_error"]), False
    return (r["count_errors"], r["min_pulse_ps"], r["dead_state_error"]), True


# ---------------------------------------------------------------- waveforms
def gray_index(bits):
    """(b2, b1, b0) Gray code -> phase index."""
    return GRAY.index((bits[0] << 2) | (bits[1] << 1) | bits[2])


# ---------------------------------------------------------------- setup and ngspice
class Setup:
    """Models, cells and work folder: signoff's, or written here for --corner."""

    def __init__(self, args):
        if args.corner is None and "SIGNOFF_HEADER" in os.environ:
            self.workdir = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.corner = os.environ.get("SIGNOFF_CORNER", "?")
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.seed = os.environ.get("SIGNOFF_SEED")
        else:
            import tomllib
            sys.path.insert(0, str(ROOT / "benches"))
            from run_deck import header, mismatch_header
            corner = args.corner or "tt"
            limits = tomllib.loads((ROOT / "signoff" / "drumbeat.limits.toml").read_text())
            corners = {c["name"]: c for c in limits["corner"]}
            if corner not in corners:
                sys.exit(f"divider: no corner {corner} in the limits file")
            self.corner = corner
            self.vdd = float(corners[corner]["vdd"])
            self.seed = args.seed
            sub = corner if args.seed is None else f"{corner}-seed{args.seed}"
            self.workdir = pathlib.Path(args.out or ROOT / "build" / "run" / "divider" /
                                        sub).resolve()
            self.workdir.mkdir(parents=True, exist_ok=True)
            hdr = header(corners[corner])
            if args.seed is not None:
                hdr = mismatch_header(hdr, int(args.seed), "divider")
            (self.workdir / "header.spice").write_text(hdr)
            self.header = str(self.workdir / "header.spice")
            cells = "\n".join((ROOT / "circuits" / f"{c}.spice").read_text() for c in CELLS)
            (self.workdir / "cells.spice").write_text(cells + "\n")
            self.netlist = str(self.workdir / "cells.spice")
        (self.workdir / ".spiceinit").write_text("set num_threads=1\n")
        self.cells_text = pathlib.Path(self.netlist).read_text()

        self.tmax_ff = self.corner == "ff"

    def crossing(self, name, vdd, temp):
        """The same process models and R and C at another supply and temperature: a copy
        of this setup whose header has `.temp` and `.param vdd` rewritten, working in the
        sub-folder `name`. Fails (RuntimeError) unless each line is found once."""
        import copy
        text = pathlib.Path(self.header).read_text()
        text, n1 = re.subn(r"^\.temp\s+\S+\s*$", f".temp {temp}", text, flags=re.M)
        text, n2 = re.subn(r"^\.param vdd\s*=\s*\S+\s*$", f".param vdd={vdd}", text,
                           flags=re.M)
        if n1 != 1 or n2 != 1:
            raise RuntimeError(f"crossing {name}: the header has no single '.temp' and "
                               "'.param vdd=' line to rewrite")
        c = copy.copy(self)
        c.workdir = self.workdir / name
        c.workdir.mkdir(parents=True, exist_ok=True)
        (c.workdir / ".spiceinit").write_text("set num_threads=1\n")
        (c.workdir / "header.spice").write_text(text)
        c.header = str(c.workdir / "header.spice")
        c.vdd = float(vdd)
        c.temp = temp
        return c

    def includes(self, core=None):
        core = core or ROOT / "circuits" / "pll_core.spice"
        return (f".include {self.header}\n.include {self.netlist}\n"
                f".include {core}\n.include {STDCELLS}\n")


CPU = {}                # CPU seconds of the ngspice processes, by work folder's name


def run_ngspice(deck_text, name, workdir):
    """Write `name`.sp into workdir and run ngspice -b there; returns seconds taken (wall).
    Its CPU seconds (user + system) add to CPU[workdir's name]. Raises RuntimeError on a
    non-zero exit or an error line in the log."""
    (workdir / f"{name}.sp").write_text(deck_text)
    t0 = time.time()
    with open(workdir / f"{name}.out", "w+") as out:
        p = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=workdir, stdout=out,
                             stderr=subprocess.STDOUT, text=True, errors="replace")
        _, status, ru = os.wait4(p.pid, 0)
        p.returncode = os.waitstatus_to_exitcode(status)
        out.seek(0)
        log = out.read()
    secs = time.time() - t0
    CPU[workdir.name] = CPU.get(workdir.name, 0.0) + ru.ru_utime + ru.ru_stime
    (workdir / f"{name}.log").write_text(log)
    bad = re.search(r"^\s*(Error|error)\b.*$|Timestep too small.*$|could not find.*$", log,
                    re.M)
    if p.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed in {name}.sp (exit {p.returncode}): "
                           f"{bad.group(0) if bad else log[-400:]}")
    return secs


DRIVERS = """* drivers (design review R5): a kit buffer and a short wire (about 100 um of metal 2:
* 100 Ohm, 10 fF at the far end)
.subckt drv_bit in out vdrv vss
xb in vss vss vdrv vdrv mid sky130_fd_sc_hd__buf_2
rw mid out 100
cw out vss 10f
.ends drv_bit
"""


def bit_sources(name, value, nbits):
    """DC code bits through kit buffers: name0 = LSB."""
    out = []
    for b in range(nbits):
        lvl = "{vdd}" if (value >> b) & 1 else "0"
        out.append(f"v{name}{b}s {name}{b}s 0 {lvl}\nx{name}{b}d {name}{b}s {name}{b} vdrv 0 "
                   f"drv_bit")
    return "\n".join(out) + "\n"


# ---------------------------------------------------------------- step 1: band and vctrl
def ring_deck(setup, band, vctrl, tmax, t_ring):
    bands = "".join(f"vb{b} b{b} 0 {'{vdd}' if (band >> b) & 1 else 0}\n" for b in range(5))
    return f"""divider bench: ring deck, band {band}, vctrl = {vctrl:.4f} V
{setup.includes()}
vvdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vvc vctrl 0 {vctrl:.5f}
{bands}
* the pump's mirror diode stands in as 60 kOhm (10 uA -> 0.6 V)
rcp vdd ib_cp 60k
xbias vdd 0 en ib_cp ib_rep bias
xrep  vdd 0 vctrl ib_rep vbp vbn replica
xring vdd 0 vbp vbn b0 b1 b2 b3 b4 o0p o0n o1p o1n o2p o2n o3p o3n ring
xpb0  vdd 0 o0p o0n ph0 ph4 phasebuf
xpb1  vdd 0 o1p o1n ph1 ph5 phasebuf
xpb2  vdd 0 o2p o2n ph2 ph6 phasebuf
xpb3  vdd 0 o3p o3n ph3 ph7 phasebuf
* the same kick as the pll_core runs
.ic v(o0p)={{vdd}} v(o0n)={{vdd/2}}
.options method=trap
.save v(o0p) v(o0n)
.control
set num_threads=1
set filetype=binary
stop after {int(20 * t_ring / tmax)}
tran {tmax:.4g} {t_ring:.4g} 0 {tmax:.4g}
write ring.raw v(o0p) v(o0n)
.endc
.end
"""


def ring_frequency(setup, case, band, vctrl, tmax, t_ring):
    """The ring deck's frequency: mean period of the ring's own differential crossings
    (o0p - o0n rising through 0) after T_RING_FROM; 0 Hz when fewer than four show (a
    ring slower than about 0.75 x the target, or none oscillating: the search reads it
    as slower than the target and fails if no band reaches the target)."""
    wd = setup.workdir / f"ring_{case}"
    wd.mkdir(exist_ok=True)
    (wd / ".spiceinit").write_text("set num_threads=1\n")
    run_ngspice(ring_deck(setup, band, vctrl, tmax, t_ring), "ring", wd)
    d = read_raw(wd / "ring.raw")
    if d["time"][-1] < t_ring * 0.999:
        raise RuntimeError(f"ring deck stopped early (band {band}, {vctrl:.3f} V)")
    e = crossings(d["time"], d["v(o0p)"] - d["v(o0n)"], 0.0)
    e = e[e >= T_RING_FROM]
    if len(e) < 4:
        return 0.0
    return (len(e) - 1) / (e[-1] - e[0])


def find_band(setup, case, target, log):
    """Band nearest the target at vdd/2, then vctrl for the target within the window.
    The band is the one a binary search over the five bits would pick (the largest code
    at or above the target, or the next if nearer), found by bracketing: each reading
    narrows the bracket, and the next code read is where 1/f, straight in the code,
    reaches 1/target through the bracket's two ends (with one readable end, 1/f taken
    as proportional to code + RING_CZERO; with none, the bracket's middle), until the
    bracket closes on two neighbouring codes, both read (the logic searches bit by bit;
    with f falling as the code rises both pick the same band; before 2026-12-21 this
    bench searched bit by bit too). Returns (band, vctrl, f_deck)."""
    vdd = setup.vdd
    vmid, lo, hi = vdd / 2, VWIN, vdd - VWIN
    tmax = TMAX_FF if setup.tmax_ff else min(1 / target / 50, 50e-12)
    t_ring = T_RING_FROM + RING_SPAN / target
    seen = {}

    def f(code, v=vmid):
        key = (code, round(v, 5))
        if key not in seen:
            seen[key] = ring_frequency(setup, case, code, v, tmax, t_ring)
            log(f"case {case}: ring deck band {code:2d} at {v:.4f} V: " +
                (f"{seen[key] / 1e6:8.2f} MHz" if seen[key] > 0 else
                 f"fewer than four crossings (under {0.75 * target / 1e6:.0f} MHz)"))
        return seen[key]

    # bracket: c_lo the largest code read at or above the target (-1: none yet), c_hi
    # the smallest read below it (32: none yet); the first reading at code 8
    c_lo, c_hi, code = -1, 32, 8
    while True:
        if f(code) >= target:
            c_lo = max(c_lo, code)
        else:
            c_hi = min(c_hi, code)
        if c_hi - c_lo <= 1:
            break
        f_lo = f(c_lo) if c_lo >= 0 else 0.0
        f_hi = f(c_hi) if c_hi <= 31 else 0.0
        if f_lo > 0 and f_hi > 0:
            cp = c_lo + (1 / target - 1 / f_lo) * (c_hi - c_lo) / (1 / f_hi - 1 / f_lo)
        elif f_lo > 0 or f_hi > 0:
            c1, f1 = (c_lo, f_lo) if f_lo > 0 else (c_hi, f_hi)
            cp = (c1 + RING_CZERO) * f1 / target - RING_CZERO
        else:
            cp = (c_lo + c_hi) / 2
        code = min(max(int(np.floor(cp)), c_lo + 1), c_hi - 1)
    code = max(c_lo, 0)
    if code < 31 and abs(f(code + 1) - target) < abs(f(code) - target):
        code += 1
    # vctrl: a first step by the typical gain, then secant steps (positive Kvco); a band
    # that can't reach the target within the window gives way to its neighbour
    for band in (code, code - 1 if f(code) < target else code + 1):
        if not 0 <= band <= 31:
            continue
        pts = [(vmid, f(band))]
        if abs(pts[0][1] / target - 1) < 0.002:
            return band, vmid, pts[0][1]
        if pts[0][1] > 0:
            v2 = vmid + np.log(target / pts[0][1]) / RING_GAIN[case]
        else:
            v2 = hi
        v2 = min(max(v2, lo), hi)
        pts.append((v2, f(band, v2)))
        for _ in range(3):
            (va, fa), (vb, fb) = sorted(pts, key=lambda p: abs(p[1] - target))[:2]
            if abs(fa / target - 1) < 0.002:
                return band, va, fa
            if fb == fa:
                break
            v = va + (target - fa) * (vb - va) / (fb - fa)
            if v < lo or v > hi:
                v = min(max(v, lo), hi)
                if any(abs(v - p[0]) < 1e-4 for p in pts):
                    break
            pts.append((v, f(band, v)))
        va, fa = min(pts, key=lambda p: abs(p[1] - target))
        if abs(fa / target - 1) < 0.01:
            return band, va, fa
    raise RuntimeError(f"case {case}: no band reaches {target / 1e6:.1f} MHz within the "
                       f"control window")


# ---------------------------------------------------------------- step 2: pll_core runs
# pll_core's blocks that act only on vctrl (forced here), the pump's bias current and the
# lock flag, with ref held low, cp_en and preset_en low and the supply ideal: the runs
# leave them out (about 190 of pll_core's 1,310 devices; each time point and the netlist
# expansion cost less). The pfd stays: it is fdiv's load. The bias block's pump-current
# output ib_cp then meets the same stand-in as on the ring deck (60 kOhm from vdd for the
# pump's mirror diode), and inlock gets a 1 GOhm pull-down: neither node floats.
OFF_PATH = ("cp", "lpf", "preset", "lockdet")
# the nets the divider's figures read or load: a block left out may not touch them
DIV_NETS = ({f"ph{i}" for i in range(8)} | {f"o{i}{s}" for i in range(4) for s in "pn"} |
            {"vbp", "vbn", "ib_rep", "clk_sw", "tc", "fdiv", "k0", "k1", "k2", "rstb",
             "clk_out", "n0", "n1", "n2", "n3", "n4"})


def divider_core(folder):
    """circuits/pll_core.spice less the instances of OFF_PATH, with the ib_cp stand-in,
    written to `folder` (each run's own: the runs go side by side). Fails if a dropped
    instance touches DIV_NETS."""
    head, out, tail = pll_core_less(OFF_PATH, DIV_NETS, "the runs")
    out[-1:-1] = ["* the pump's mirror diode stands in as 60 kOhm (10 uA -> 0.6 V), as on "
                  "the ring deck", "rcp_standin vdd ib_cp 60k"]
    path = folder / "divider_core.spice"
    path.write_text("* generated by benches/divider.py: circuits/pll_core.spice without "
                    + ", ".join(OFF_PATH) + "\n" + "\n".join(head + out + tail)
                    + "\n")
    return path


def flop_ics(setup, out_net, value):
    """.ic entries that set the selector flop whose q or qb is `out_net` to hold
    out_net = value: its output ports and master and slave nodes, whichever polarity
    the flop stores. Read from the selector's netlist as simulated."""
    sel = re.search(r"^\.subckt selector .*?^\.ends", setup.cells_text, re.M | re.S | re.I)
    if not sel:
        raise RuntimeError("no selector subcircuit in the netlist")
    for line in sel.group(0).splitlines():
        w = [x for x in line.split() if "=" not in x]      # drop instance parameters
        if len(w) >= 10 and w[0][0] in "xX" and w[-1].lower().startswith("selector_dff"):
            inst, q, qb = w[0].lower(), w[-3], w[-2]
            if out_net in (q, qb):
                stored = value if out_net == q else 1 - value
                v = {1: "{vdd}", 0: "0"}
                pre = f"xpll.xsel.{inst}"
                ics = [f"v({pre}.a)={v[stored]}", f"v({pre}.af)={v[stored]}",
                       f"v({pre}.b)={v[1 - stored]}", f"v({pre}.c)={v[1 - stored]}",
                       f"v({pre}.cf)={v[1 - stored]}",
                       f"v(xpll.xsel.{q})={v[stored]}", f"v(xpll.xsel.{qb})={v[1 - stored]}"]
                if w[-1].lower() == "selector_dffr2":     # the second slave: c2 = d
                    ics += [f"v({pre}.c2)={v[stored]}", f"v({pre}.cf2)={v[stored]}"]
                return ics
    raise RuntimeError(f"no selector flop drives {out_net}")


def schedule(k_seq, t_period, n):
    """Predicted fdiv rises (first at about 2.5 ring periods, from count 2) and the
    k-change times (mid-period before the period each value is for)."""
    e = [2.5 * t_period]
    for k in k_seq:
        e.append(e[-1] + (n + k / 8) * t_period)
    changes = []
    for j in range(1, len(k_seq)):
        if k_seq[j] != k_seq[j - 1]:
            changes.append(((e[j - 1] + e[j]) / 2, k_seq[j]))
    return e, changes


def core_deck(setup, case, band, vctrl, t_period, tmax):
    c = RUNS[case]
    n, k_seq = c["n"], c["k_seq"]
    vdd = "{vdd}"
    edges, changes = schedule(k_seq, t_period, n)
    # one ring period past the last predicted fdiv rise, and 1.5% of the run for the
    # ring in pll_core running slower than on the ring deck (before 2026-12-21: 3 periods)
    tstop = edges[-1] + t_period + 0.015 * edges[-1]
    # k bits: PWL with 200 ps edges, through the kit buffers
    kpwl = []
    for b in range(3):
        pts = [f"0 {vdd if (k_seq[0] >> b) & 1 else 0}"]
        level = (k_seq[0] >> b) & 1
        for tc, k in changes:
            new = (k >> b) & 1
            if new != level:
                pts.append(f"{tc:.5e} {vdd if level else 0}")
                pts.append(f"{tc + EDGE:.5e} {vdd if new else 0}")
                level = new
        kpwl.append(f"vk{b}s k{b}s 0 pwl({' '.join(pts)})\nxk{b}d k{b}s k{b} vdrv 0 drv_bit")
    # start state: MUX0 at p0, MUX1 `ahead` phases ahead (no reset), counter at 2
    a_code = GRAY[c["p0"]]
    m_code = GRAY[(c["p0"] + c["ahead"]) % 8]
    ics = []
    for i in range(3):
        ab = (a_code >> i) & 1
        mb = (m_code >> i) & 1
        ics += flop_ics(setup, f"a{i}", ab)
        ics += flop_ics(setup, f"m{i}", mb)
    cnt = {"c0": 0, "c1": 1, "c2": 0, "c3": 0, "c4": 0, "tcb": 1, "fdb": 1, "illb": 1}
    ics += [f"v(xpll.xcnt.{k})={vdd if v else 0}" for k, v in cnt.items()]
    ics += ["v(xpll.o0p)={vdd}", "v(xpll.o0n)={vdd/2}"]
    ic_lines = "".join(f".ic {x}\n" for x in ics)
    nodes = ([f"v(xpll.ph{i})" for i in range(8)] +
             ["v(xpll.clk_sw)", "v(fdiv)", "v(xpll.tc)", "v(k0)", "v(k1)", "v(k2)"] +
             [f"v(xpll.xsel.{x})" for x in
              ("a0", "a0b", "a1", "a1b", "a2", "a2b", "m0", "m1", "m2")])
    # every pin that the runs' core uses through a kit buffer; cp_en, preset_en and
    # i0..i3 reach only the blocks left out (OFF_PATH): plain sources
    bits = (bit_sources("rstb", 1, 1) + bit_sources("en", 1, 1) + bit_sources("ref", 0, 1) +
            "vcpen0 cpen0 0 0\nvpre0 pre0 0 0\n" + bit_sources("n", n, 5) +
            bit_sources("b", band, 5) + "".join(f"vi{b} i{b} 0 0\n" for b in range(4)) +
            "\n".join(kpwl))
    save = " ".join(nodes)
    deck = f"""divider bench: pll_core open loop, case {case}, N = {n}, band {band}, vctrl = {vctrl:.4f} V
{setup.includes(divider_core(setup.workdir / f"core_{case}"))}
{DRIVERS}
* pll_core's supply; the drivers have their own
vvdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vvc vctrl 0 {vctrl:.5f}
* no reset: rstb high from t = 0 (the start from the dead pair, design review R3)
{bits}
xpll vdd 0 ref0 rstb0 en0 n0 n1 n2 n3 n4 k0 k1 k2 b0 b1 b2 b3 b4 i0 i1 i2 i3 cpen0 pre0
+ clk_out fdiv inlock vctrl pll_core
* the clock tree's root on clk_out; light loads on the logic's inputs
cclk clk_out 0 250f
cfdiv fdiv 0 2f
cinl inlock 0 2f
* inlock's driver (lockdet) is left out: a 1 GOhm pull-down holds it
rinl inlock 0 1e9
{ic_lines}.options method=trap klu
.save {save}
.control
set num_threads=1
set filetype=binary
stop after {int(20 * tstop / tmax)}
tran {tmax:.4g} {tstop:.6e} 0 {tmax:.4g}
write core.raw {save}
.endc
.end
"""
    return deck, tstop


def core_run(setup, case, band, vctrl, f_deck, log):
    wd = setup.workdir / f"core_{case}"
    wd.mkdir(exist_ok=True)
    (wd / ".spiceinit").write_text("set num_threads=1\n")
    t_period = 1 / f_deck
    # trap, T/50 up to 50 ps; at ff (1.89 V, -40 C) the phases' and the logic's edges are
    # fast enough that 25 ps steps cost 13-14 Newton iterations a point and many rejected
    # steps: 12.5 ps runs a third faster there (4-5 iterations a point)
    tmax = TMAX_FF if setup.tmax_ff else min(t_period / 50, 50e-12)
    deck, tstop = core_deck(setup, case, band, vctrl, t_period, tmax)
    secs = run_ngspice(deck, "core", wd)
    d = read_raw(wd / "core.raw")
    if d["time"][-1] < tstop * 0.999:
        raise RuntimeError(f"case {case}: run stopped at {d['time'][-1] * 1e9:.1f} ns "
                           f"(step limit)")
    log(f"case {case}: pll_core run of {tstop * 1e9:.1f} ns took {secs:.0f} s")
    return d, secs


def analyse(setup, case, d, log):
    """Figures of one pll_core run (see the docstring)."""
    c = RUNS[case]
    n, vh, k_seq = c["n"], setup.vdd / 2, c["k_seq"]
    t = d["time"]
    res = {"count_errors": 0, "dead_state_error": 0}
    # the start state, read back at t = 0
    a0 = [int(d[f"v(xpll.xsel.a{i})"][0] > vh) for i in (2, 1, 0)]
    m0 = [int(d[f"v(xpll.xsel.m{i})"][0] > vh) for i in (2, 1, 0)]
    pa, pm = gray_index(a0), gray_index(m0)
    log(f"case {case}: start state MUX0 at ph{pa}, MUX1 at ph{pm} (set: ph{c['p0']}, "
        f"ph{(c['p0'] + c['ahead']) % 8})")
    if (pa, pm) != (c["p0"], (c["p0"] + c["ahead"]) % 8):
        log(f"case {case}: the start state did not take")
        res["dead_state_error"] = 1
    fd = crossings(t, d["v(fdiv)"], vh)
    ph0 = crossings(t, d["v(xpll.ph0)"], vh)
    ck_r = crossings(t, d["v(xpll.clk_sw)"], vh, True)
    ck_f = crossings(t, d["v(xpll.clk_sw)"], vh, False)
    tc = d["v(xpll.tc)"]
    periods = []            # (index, start, ratio, k, ok)
    for j in range(len(fd) - 1):
        a, b = fd[j], fd[j + 1]
        # k as loaded: clk_sw's last falling edge before this period starts, with tc high
        fe = ck_f[ck_f < a]
        kload = None
        if len(fe) and np.interp(fe[-1], t, tc) > vh:
            lv = [np.interp(fe[-1], t, d[f"v(k{i})"]) / setup.vdd for i in range(3)]
            if all(x < 0.2 or x > 0.8 for x in lv):
                kload = sum(1 << i for i, x in enumerate(lv) if x > 0.5)
        r = ph0[(ph0 >= a) & (ph0 <= b)]
        if len(r) < 3 or kload is None:
            periods.append((j + 1, a, None, kload, False, None))
            continue
        tr = np.diff(r).mean()
        ratio = (b - a) / tr
        ok = abs(ratio - (n + kload / 8)) <= 1 / 16
        periods.append((j + 1, a, ratio, kload, ok, (ratio - (n + kload / 8)) * tr))
    log(f"case {case}: division periods / ring period (k loaded): " + ", ".join(
        f"{p[0]}: {p[2]:.3f} (k={p[3]})" if p[2] is not None else f"{p[0]}: ? (k={p[3]})"
        for p in periods))
    judged = [p for p in periods if p[0] > N_FREE][:len(k_seq) - N_FREE]
    bad = [p for p in judged if not p[4]]
    missing = len(k_seq) - N_FREE - len(judged)
    res["seen_k"] = {p[3] for p in judged if p[4]}      # coverage: judged per frequency
    res["count_errors"] = len(bad) + missing
    errs = [abs(p[5]) for p in judged if p[5] is not None]
    res["period_error_ps"] = max(errs) * 1e12 if errs else None
    for p in bad:
        log(f"case {case}: period {p[0]} wrong: {p[2]} ring periods with k = {p[3]} "
            f"(expected {n} + k/8)")
    if missing:
        log(f"case {case}: {missing} judged periods missing (fdiv edges absent)")
    # the dead pair: period 3 must be right, with its k
    p3 = [p for p in periods if p[0] == N_FREE + 1]
    k3 = k_seq[N_FREE]
    if not p3 or not p3[0][4] or p3[0][3] != k3:
        log(f"case {case}: not dividing by {n} + {k3}/8 in period {N_FREE + 1} "
            f"after the start from MUX1 = MUX0 + {c['ahead']}")
        res["dead_state_error"] = 1
    # ring frequency over the judged periods
    if judged:
        t_a, t_b = judged[0][1], fd[min(len(fd) - 1, judged[-1][0])]
        r = ph0[(ph0 >= t_a) & (ph0 <= t_b)]
        res["ring_mhz"] = (len(r) - 1) / (r[-1] - r[0]) / 1e6 if len(r) > 2 else None
    else:
        t_a = t_b = None
        res["ring_mhz"] = None
    # narrowest clk_sw pulse over the judged periods in which the selector advances
    # (from half a ring period before each period: its first advance comes about when
    # fdiv rises)
    x = np.sort(np.concatenate((ck_r, ck_f)))
    t_half = 0.5 / (res["ring_mhz"] * 1e6) if res["ring_mhz"] else 0
    widths = []
    for p in judged:
        if p[3] and p[0] < len(fd):
            xs = x[(x >= p[1] - t_half) & (x <= fd[p[0]])]
            if len(xs) > 2:
                widths.append(np.diff(xs).min())
    res["min_pulse_ps"] = float(min(widths) * 1e12) if widths else None
    # advance path: ph(p+1) rising -> the changed select bit's two lines swapped
    worst, margin, count = None, None, 0
    if t_a is not None:
        ph_r = [crossings(t, d[f"v(xpll.ph{i})"], vh, True) for i in range(8)]
        ph_f = [crossings(t, d[f"v(xpll.ph{i})"], vh, False) for i in range(8)]
        lines = {}
        for i in range(3):
            s, sb = d[f"v(xpll.xsel.a{i})"], d[f"v(xpll.xsel.a{i}b)"]
            lines[i] = (np.sort(np.concatenate((crossings(t, s, vh, True),
                                                crossings(t, s, vh, False)))),
                        np.sort(np.concatenate((crossings(t, sb, vh, True),
                                                crossings(t, sb, vh, False)))))
        for i in range(3):
            s_x, sb_x = lines[i]
            for ts in s_x[(s_x > t_a - t_half) & (s_x < t_b - t_half)]:
                near = sb_x[np.abs(sb_x - ts) < 300e-12]
                if not len(near):
                    continue
                t_sw = max(ts, near[np.argmin(np.abs(near - ts))])
                k = np.searchsorted(t, t_sw + 50e-12)
                if k >= len(t):
                    continue
                bits = [int(d[f"v(xpll.xsel.a{b})"][k] > vh) for b in (2, 1, 0)]
                p_new = gray_index(bits)
                rise = ph_r[p_new][ph_r[p_new] < t_sw]
                if not len(rise):
                    continue
                delay = t_sw - rise[-1]
                fall = ph_f[(p_new - 1) % 8]
                fall = fall[fall > rise[-1]]
                mg = (fall[0] - t_sw) if len(fall) else None
                count += 1
                worst = delay if worst is None else max(worst, delay)
                if mg is not None:
                    margin = mg if margin is None else min(margin, mg)
    # MUX1's step after an advance: clk_sw falling -> MUX1's register switched, and the
    # time left before clk_sw rises again (the AND's input; y1 would then pass MUX0's new
    # phase once more) and before that phase rises again
    m_path, m_margin, m_pmargin = None, None, None
    if t_a is not None:
        for i in range(3):
            mv = d[f"v(xpll.xsel.m{i})"]
            for tm in np.concatenate((crossings(t, mv, vh, True), crossings(t, mv, vh, False))):
                if not t_a - t_half < tm < t_b:
                    continue
                f = ck_f[ck_f < tm]
                k = np.searchsorted(t, tm)
                p_a = gray_index([int(d[f"v(xpll.xsel.a{b})"][k] > vh) for b in (2, 1, 0)])
                if not len(f):
                    continue
                nr = ph_r[p_a][ph_r[p_a] > f[-1]]     # its first rise after clk_sw fell
                cr = ck_r[ck_r > f[-1]]                # clk_sw's next rise
                if not len(nr) or not len(cr):
                    continue
                m_path = max(m_path or 0, tm - f[-1])
                m_margin = (cr[0] - tm) if m_margin is None else min(m_margin, cr[0] - tm)
                m_pmargin = (nr[0] - tm) if m_pmargin is None else min(m_pmargin, nr[0] - tm)
    res["mux1_path_ps"] = None if m_path is None else m_path * 1e12
    res["mux1_margin_ps"] = None if m_margin is None else m_margin * 1e12
    res["mux1_phase_margin_ps"] = None if m_pmargin is None else m_pmargin * 1e12
    exp_adv = sum(p[3] for p in judged if p[3] is not None)
    log(f"case {case}: {count} advances timed in the judged periods (sum of k: {exp_adv})")
    if count != exp_adv:
        log(f"case {case}: advance path not measured on every advance")
        worst = margin = None
    res["advance_path_ps"] = None if worst is None else worst * 1e12
    res["advance_margin_ps"] = None if margin is None else margin * 1e12
    return res


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", help="development run at this corner (else signoff's)")
    ap.add_argument("--seed", type=int, help="mismatch sample (MC_MM_SWITCH=1, this seed)")
    ap.add_argument("--out", help="work folder of a development run")
    ap.add_argument("--cases", default=None, help="ring frequencies to run (development; "
                    "default 800,400, and cold at corner ss)")
    args = ap.parse_args()
    setup = Setup(args)
    if args.cases is None:
        freqs = ["800", "400"] + [c for c in CROSS if CROSS[c]["corner"] == setup.corner]
    else:
        freqs = [c for c in args.cases.split(",") if c]
    if any(c not in FREQS for c in freqs):
        sys.exit(f"divider: cases are {list(FREQS)}")
    for c in freqs:
        if c in CROSS and CROSS[c]["corner"] != setup.corner:
            sys.exit(f"divider: case {c} runs at corner {CROSS[c]['corner']}")
    runs = [r for r in RUNS if RUNS[r]["freq"] in freqs]
    notes = open(setup.workdir / "divider_notes.txt", "w")
    t_start = time.time()

    def log(msg):
        notes.write(msg + "\n")
        notes.flush()
        print("# " + msg, flush=True)

    log(f"corner {setup.corner}, vdd {setup.vdd}, seed {setup.seed}, runs {runs}")
    ok = True
    results = {}
    bands = {}
    # each case's models: the corner's, or a crossing's (the corner's process models and
    # R and C at the crossing's supply and temperature)
    setups = {}
    for f in freqs:
        if f in CROSS:
            x = CROSS[f]
            setups[f] = setup.crossing(f, x["vdd"], x["temp"])
            log(f"case {f}: the corner's models at {x['vdd']} V, {x['temp']} C")
        else:
            setups[f] = setup

    def one_run(case):
        freq = RUNS[case]["freq"]
        band, vctrl, f_deck = bands[freq]
        d, secs = core_run(setups[freq], case, band, vctrl, f_deck, log)
        r = analyse(setups[freq], case, d, log)
        r.update(band=band, vctrl=vctrl, f_deck=f_deck, seconds=secs)
        return r

    # band and vctrl for each frequency (side by side), then every run side by side, at
    # most three ngspice processes at once
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(3, len(runs))) as pool:
        futs = {f: pool.submit(find_band, setups[f], f, FREQS[f], log) for f in freqs}
        for f, fu in futs.items():
            try:
                bands[f] = fu.result()
                log(f"case {f}: band {bands[f][0]}, vctrl {bands[f][1]:.4f} V, ring deck "
                    f"{bands[f][2] / 1e6:.2f} MHz")
            except (RuntimeError, ValueError, FileNotFoundError, StopIteration) as e:
                log(f"case {f} failed: {e}")
                ok = False
        futs = {r: pool.submit(one_run, r) for r in runs if RUNS[r]["freq"] in bands}
        for case, fu in futs.items():
            try:
                results[case] = fu.result()
            except (RuntimeError, ValueError, FileNotFoundError, StopIteration) as e:
                log(f"case {case} failed: {e}")
                ok = False
    main_freqs = [f for f in freqs if f not in CROSS]
    main_runs = [r for r in runs if RUNS[r]["freq"] in main_freqs]
    fig = {}
    if main_runs and all(r in results for r in main_runs):
        # every k of 0..7 counted right in some judged period, at each frequency
        uncovered = 0
        for f in main_freqs:
            seen = set().union(*(results[r]["seen_k"] for r in main_runs
                                 if RUNS[r]["freq"] == f))
            miss = [k for k in range(8) if k not in seen]
            if miss:
                log(f"case {f}: no right judged period with k = {miss}")
            uncovered += len(miss)
        fig["count_errors"] = sum(results[r]["count_errors"] for r in main_runs) + uncovered
        pulses = [results[r]["min_pulse_ps"] for r in main_runs]
        fig["min_pulse_ps"] = min(pulses) if None not in pulses else FAIL["min_pulse_ps"]
        if None in pulses:
            ok = False
        fig["dead_state_errors"] = sum(results[r]["dead_state_error"] for r in main_runs)
    elif main_runs:
        fig = dict(FAIL)
    for case, r in results.items():
        for key in ("ring_mhz", "advance_path_ps", "advance_margin_ps", "mux1_path_ps",
                    "mux1_margin_ps", "mux1_phase_margin_ps", "period_error_ps"):
            val = r.get(key)
            print(f"{key}_{case} = {val:.2f}" if val is not None else f"{key}_{case} = -1")
            if val is None:
                ok = False
        print(f"n_{case} = {RUNS[case]['n']}")
        print(f"band_{case} = {r['band']}")
        print(f"vctrl_{case} = {r['vctrl']:.4f}")
        print(f"ring_deck_mhz_{case} = {r['f_deck'] / 1e6:.2f}")
        print(f"run_seconds_{case} = {r['seconds']:.0f}")
        print(f"cpu_seconds_{case} = {CPU.get('core_' + case, 0):.0f}")
    for f in freqs:
        print(f"ring_search_cpu_seconds_{f} = {CPU.get('ring_' + f, 0):.0f}")
    if "800" in results and results["800"].get("ring_mhz"):
        t8 = 1e6 / results["800"]["ring_mhz"] * 1e-12
        print(f"advance_budget_ps_800 = {(3 * t8 / 8 - 100e-12) * 1e12:.1f}")
    if main_runs:
        for key in ("count_errors", "min_pulse_ps", "dead_state_errors"):
            v = fig.get(key, FAIL[key])
            print(f"{key} = {v:.1f}" if key == "min_pulse_ps" else f"{key} = {int(v)}")
    # a crossing's own figures, judged as the corner's: count_errors_<case> (its judged
    # periods off by more than T/16, or missing), min_pulse_<case>_ps (narrowest clk_sw
    # pulse over them), dead_state_errors_<case> (period 3 wrong after the dead-pair start)
    for c in CROSS:
        if c not in freqs:
            continue
        print(f"vdd_{c} = {CROSS[c]['vdd']}")
        print(f"temp_{c} = {CROSS[c]['temp']}")
        (count, pulse, dead), measured = crossing_values(results.get(c))
        ok = ok and measured
        print(f"count_errors_{c} = {int(count)}\nmin_pulse_{c}_ps = {pulse:.1f}\n"
              f"dead_state_errors_{c} = {int(dead)}")
    print(f"bench_seconds = {time.time() - t_start:.0f}")
    sys.exit(0 if ok else 1)


if __name__ == "__main__":
    import cpu_time
    cpu_time.report()
    main()
