#!/usr/bin/env python3
"""drumbeat-ring's phases bench: the spacing of the eight ring phases at the selector's
inputs, with the ring at 800 MHz and at 400 MHz (row phase_spacing, 30 mismatch samples at
tt, its figure the worse of the two; own rows phase_spacing_400, the 400 MHz figure of the
same samples, and phase_spacing_corners, tt, ss and ff without mismatch).

    python3 benches/phases.py                          # in signoff (command bench)
    python3 benches/phases.py --corner tt [--seed N]   # by hand; --seed N: mismatch sample N

In signoff the environment gives SIGNOFF_HEADER (the corner's models, `.param vdd`,
`.temp`; in a mismatch sample MC_MM_SWITCH=1 and `.option seed=N`), SIGNOFF_NETLIST
(the twelve leaf cells), SIGNOFF_DIR (the work folder) and SIGNOFF_VDD. By hand the
script writes the header itself (benches/run_deck.py's header(), with MC_MM_SWITCH=1 and
`.option seed=N` for --seed N) and takes the cells from circuits/; the work folder is
build/run/phases/<corner>[-seedN].

Steps:
 1. Bands and vctrl (benches/phases_ring.sp, one ngspice session, one netlist load, for
    both frequencies): bias, replica, ring and the four phase buffers, cut from pll_core
    (ring_core) inside the same frame as the main runs (benches/phases_frame.sp), so that
    a mismatch sample draws the same values for these blocks in every deck and the ring
    starts from the same kick. For each frequency, at vctrl = vdd/2 (a higher code is
    slower) the band a binary search over the five band bits would pick, the largest code
    at or above the target or the next if nearer, found by bracketing the code with
    readings placed where 1/f, straight in the code, reaches 1/target (two to four
    readings where the binary search took five or six); then vctrl inside the control
    window 0.45 V .. vdd - 0.45 V until the ring deck is within 0.2% of 800 MHz or 0.3% of
    400 MHz: a first trim by a typical gain (TARGETS' gain), then secant steps. Where the
    window's end is reached with the ring still short of the target (a sample whose ring
    can't reach it in that band), the band moves one code towards it and is trimmed
    again. Readings: 9 ns at a 25 ps step, three periods from 3 ns (800 MHz); 14 ns at a
    50 ps step, two periods from 5 ns (400 MHz).
 2. Two main runs (benches/phases.sp), side by side as two ngspice processes where the
    bench may use two cores (else one after the other): pll_core with every block that
    touches a phase, the ring or the divider as transistors (phases_core leaves out pfd,
    cp, lpf, preset and lockdet, which act only on vctrl, ref, fdiv, up and dn: vctrl is
    forced, ref held low and the supply ideal; --whole keeps them), loop open, codes
    through kit buffers (design review R5), the divider running at N + k/8 = 8 + 7/8, each
    phase loaded as in pll_core (the selector's inputs, outbuf on ph0, outbuf_load on
    ph1..ph7: design review R4), one run with step 1's 800 MHz band and vctrl, one with
    its 400 MHz ones. Edges of ph0..ph7 inside pll_core (the selector's inputs) and of the
    ring's differential outputs, at vdd/2 and 0 V, linearly interpolated; max step 10 ps
    (at 800 MHz 5 ps moved no spacing by more than 0.16 ps, 20 ps by up to 0.8 ps).
    The figures take one burst of MUX0's seven moves (main's docstring), and each run
    ends TAIL_PERIODS ring periods after that burst's last move (a stop in the deck), when
    its last phase's first used edges have come: after reset plus about N + 8 ring periods
    where the divider's first count after reset takes N periods. Under mismatch rstb can
    rise close to a clk_sw edge and that first count ends later or sooner (tt: seeds 13
    and 20 three periods late at 800 MHz; seed 8 with some phase buffers six periods
    early). A late count: the run has room for LATE_PERIODS more. An early one (its burst
    within EARLY_PERIODS of rstb's rise, too soon for the phase buffers' settling): the
    next burst, N + 7/8 periods later, is taken. A sample
    that starts on time costs no more than before. The ring's own spacings are averaged
    over the periods after reset (15 or more; their standard error, ring_sem_*_ps, stays
    under 0.03 ps).
    Why k = 7 and which edges count: see main's docstring.
Figures (lines `name = number`); F is 800 or 400, the ring's frequency of the run:
  spacing_error_ps       the worse of spacing_error_800_ps and spacing_error_400_ps (row
                         phase_spacing)
  spacing_error_F_ps     worst |spacing - T/8| over the eight adjacent pairs ph0->ph1, ...,
                         ph7->ph0, rising edges, each phase taken at the edge the divider
                         passes (main's docstring); T the ring's mean period in the run
  spacing_error_fall_ps, spacing_error_fall_F_ps  the same for falling edges (for the
                         record; at a step MUX1 still rests on the phase MUX0 has just
                         reached, so those falling edges carry both multiplexers' loads)
  spacing_N_F_ps         each rising-edge spacing ph(N) -> ph(N+1), N = 0..7 (record)
  spacing_ring_error_F_ps  worst |spacing - T/8| of the ring's own differential crossings,
                         averaged over every period after T_RSTB (the ring's share)
  ring_periods_F, ring_sem_F_ps  the periods averaged for the ring's spacings and the
                         largest standard error of one of them (numerical noise: well under 1 ps)
  spacing_static_error_F_ps  all eight phases at once, averaged over the periods from rstb's
                         rise until MUX0 first moves (MUX0 resting on ph0, MUX1 on ph1: k = 0's
                         state): the selector's static loads included (record; left out where
                         the divider's first count ends so early that no whole period is left)
  static_periods_F       the periods averaged for it (4 to 9 at tt; 0 where left out)
  f_ring_F_mhz           1/T in the main run; band_code_F, vctrl_F_v: step 1's choice
  advances_F             the moves of MUX0 seen in the run (7 or more)
  sim_F_seconds          the main run's wall time
  sim_F_ns               the main run's simulated length (it stops after the burst)
  cpu_seconds            user and system CPU of every ngspice run of the bench
Every figure is from transistors (no bench model). A figure that could not be measured
(no oscillation, a missing edge, MUX0 not stepping through all eight phases, a ring off its
target by more than 1%, an ngspice error) makes that frequency's figures and
spacing_error_ps 999 and the script exit non-zero.
"""
import argparse
import math
import os
import pathlib
import re
import resource
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from waveforms import read_raw, crossings  # noqa: E402
from run_deck import drop_dangling_loads, instances, pll_core_block, pll_core_less  # noqa: E402

CELLS = ["bias", "replica", "ring", "phasebuf", "selector", "counter", "pfd", "cp",
         "lpf", "preset", "lockdet", "outbuf"]
# The ring frequencies of the row (the specification: the spacing with the ring at 400 MHz
# and at 800 MHz), each with step 1's settings:
#   tol     step 1 trims vctrl until the ring deck is this close to the target
#   tmax    step 1's time step (T/50)
#   tstop, tfrom, nper   step 1's runs: the frequency over nper periods from tfrom, read on
#           the ring's own differential output (o0p - o0n); the ring starts within two
#           periods of the kick (800 MHz, before 2026-12-21: 11 and 5 ns; band 6 at tt read
#           from 2.5 to 15 ns moved by under 0.03%); a ring slower than about
#           (nper + 1) / (tstop - tfrom) reads 0 Hz (slower than the target)
#   first   step 1's first band reading: the band at tt without mismatch, near which the
#           30 mismatch samples fall; any code gives the same band
#   gain    step 1's first trim: d ln f / d vctrl (1/V; 0.25 tt, 0.29 ff near 800 MHz;
#           0.33 near 400 MHz); the secant steps after it need no guess
TARGETS = {
    "800": dict(f=800e6, tol=0.002, tmax=25e-12, tstop=9e-9, tfrom=3e-9, nper=3, first=6,
                gain=0.26),
    "400": dict(f=400e6, tol=0.003, tmax=50e-12, tstop=14e-9, tfrom=5e-9, nper=2, first=23,
                gain=0.33),
}
TOL_MAIN = 0.01         # each main run's ring must be within 1% of its target
RING_CZERO = 12.5       # step 1: 1/f ~ code + RING_CZERO at vdd/2 (the bank's shape: 12.3
                        # at tt, about 13 at ff near 800 MHz), for a prediction from one reading
FAIL = 999.0
N_DIV, K_DIV = 8, 7     # the divider as in use at 8 + 7/8 (see main's docstring)
T_RSTB = 7.8e-9         # rstb high from here (benches/phases_frame.sp); the phase buffers'
                        # AC-coupled inputs settle after the kick (to 0.2 ps of each other
                        # within about 10 ns at tt, 15 ns at ss), and the first edge the
                        # bench uses comes about 9 ns after rstb rises
SETTLE = 3e-9           # the ring's own crossings settle within two periods of the kick; its
                        # spacings are averaged from T_RSTB, when the buffers that load it
                        # have settled too
LATE_PERIODS = N_DIV    # main run's room for a late divider start: a whole count of N more
EARLY_PERIODS = 5       # the burst of MUX0's moves the figures take starts at least this many
                        # periods after T_RSTB (its first used edges at least 12 ns after
                        # the kick at 800 MHz, when the phase buffers have settled); where
                        # the divider's first count after reset ends sooner (tt, seed 8 with
                        # some phase buffers: 2.3 periods after T_RSTB at 800 MHz), the
                        # next burst, N + 7/8 periods later
BURST_PERIODS = 6.75    # a burst's first to seventh move: six clk_sw periods of T + T/8
TAIL_PERIODS = 1.25     # main run's end after the burst's last move (that phase's first used
                        # rising edge comes about T/8, its falling edge about 5T/8, plus the
                        # buffer's delay, after the move)
TMAX = 10e-12           # main run's max step: T/125; 25 ps moved spacings by up to 3 ps
# pll_core's blocks that touch neither a phase nor the ring nor the divider: they act on
# vctrl (forced here), ref, fdiv, up and dn only, and the supply is ideal. The main run
# leaves them out: ngspice's netlist expansion grows about as the square of the device
# count (pll_core whole: 73 s of loading at a load of 5, without them 45 s).
OFF_PATH = ("pfd", "cp", "lpf", "preset", "lockdet")
PHASE_NETS = {f"ph{i}" for i in range(8)} | {f"o{i}{s}" for i in range(4) for s in "pn"} | \
    {"vbp", "vbn", "clk_sw", "tc"}


def phases_core(setup):
    """circuits/pll_core.spice less the instances of OFF_PATH, written to the work folder.
    Fails if a dropped instance touches a phase, the ring or the divider."""
    head, out, tail = pll_core_less(OFF_PATH, PHASE_NETS, "the phases bench")
    path = setup.workdir / "phases_core.spice"
    path.write_text("* generated by benches/phases.py: circuits/pll_core.spice without "
                    + ", ".join(OFF_PATH) + "\n" + "\n".join(head + out + tail) + "\n")
    return path


RING_BLOCKS = ("bias", "replica", "ring", "phasebuf")


def ring_core(setup):
    """circuits/pll_core.spice cut after its last phase buffer, for step 1: bias, replica,
    ring and the four phase buffers, which must be pll_core's first instances (so that
    both decks draw a mismatch sample's values for them in the same order), and 15 fF on
    each phase for the selector's inputs and outbuf's first stage."""
    head, lines, tail = pll_core_block()
    out, kept, done = [], [], False
    for inst, words in instances(lines):
        if words and words[0].lower().startswith("x"):
            if words[-1].lower() in RING_BLOCKS and not done:
                kept.append(words[-1].lower())
                out.extend(inst)
            else:
                done = True
                if words[-1].lower() in RING_BLOCKS:
                    raise RuntimeError(f"pll_core: {words[0]} ({words[-1]}) comes after "
                                       "another block; step 1 needs bias, replica, ring and "
                                       "the phase buffers first")
            continue
        if words and words[0].lower() == ".ends":
            out += [f"cph{k} ph{k} vss 15f" for k in range(8)]
        out.extend(inst)
    out = drop_dangling_loads(out)
    if sorted(kept) != sorted(["bias", "replica", "ring"] + ["phasebuf"] * 4):
        raise RuntimeError(f"pll_core: expected bias, replica, ring and four phasebuf "
                           f"first, found {kept}")
    path = setup.workdir / "phases_ring_core.spice"
    path.write_text("* generated by benches/phases.py: circuits/pll_core.spice cut after its "
                    "phase buffers, 15 fF on each phase\n" + "\n".join(head + out + tail) + "\n")
    return path


def write_frame(setup, name, band, vctrl, whole):
    """benches/phases_frame.sp filled in: the same drivers for every deck."""
    text = (ROOT / "benches" / "phases_frame.sp").read_text()
    for key, val in {"VCTRL": f"{vctrl:.5f}", "CODES": drivers(band, whole)}.items():
        if f"@{key}@" not in text:
            raise RuntimeError(f"benches/phases_frame.sp has no field @{key}@")
        text = text.replace(f"@{key}@", val)
    path = setup.workdir / f"phases_frame_{name}.spice"
    path.write_text(text)
    return path






class Setup:
    """Models, cells and work folder: signoff's, or written here for a run by hand."""

    def __init__(self, a):
        if a.corner is None and "SIGNOFF_HEADER" in os.environ:
            self.workdir = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
            self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve()
            self.netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()
            self.netlist.read_text()  # signoff checks that the cell netlist is read
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.corner = os.environ.get("SIGNOFF_CORNER", "?")
            self.seed = os.environ.get("SIGNOFF_SEED") or None
        else:
            import tomllib
            from run_deck import header, mismatch_header
            corner = a.corner or "tt"
            limits = tomllib.loads((ROOT / "signoff" / "drumbeat.limits.toml").read_text())
            corners = {c["name"]: c for c in limits["corner"]}
            if corner not in corners:
                sys.exit(f"phases: no corner {corner} in the limits file")
            self.corner, self.seed = corner, a.seed
            self.vdd = float(corners[corner]["vdd"])
            name = corner + (f"-seed{a.seed}" if a.seed is not None else "")
            self.workdir = pathlib.Path(a.out or ROOT / "build" / "run" / "phases" / name).resolve()
            self.workdir.mkdir(parents=True, exist_ok=True)
            hdr = header(corners[corner])
            if a.seed is not None:
                # one mismatch sample: the kit's switch on, ngspice's seed fixed
                hdr = mismatch_header(hdr, a.seed, "phases")
            self.header = self.workdir / "header.spice"
            self.header.write_text(hdr)
            self.netlist = self.workdir / "cells.spice"
            files = {c: ROOT / "circuits" / f"{c}.spice" for c in CELLS}
            for item in a.try_cell or []:
                cell, _, path = item.partition("=")
                if cell not in files or not pathlib.Path(path).exists():
                    sys.exit(f"phases: --try-cell {item}: no such cell or file")
                files[cell] = pathlib.Path(path)
            self.netlist.write_text("\n".join(f.read_text() for f in files.values()) + "\n")
        (self.workdir / ".spiceinit").write_text("set num_threads=1\n")
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        self.stdcells = self.workdir / "stdcells.spice"
        self.stdcells.write_text(
            f".include {pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\n")


def start_ngspice(setup, template, name, fields, blocks=None):
    """Fill benches/<template> and start ngspice on it in the work folder (a Popen whose
    output goes to <name>.log). `blocks`: the text between the template's lines *@SEARCH@
    and *@END@ written once for each dict of fields in the list."""
    text = (ROOT / "benches" / template).read_text()
    if blocks is not None:
        a, b = text.index("*@SEARCH@\n"), text.index("*@END@\n")
        body = text[a + len("*@SEARCH@\n"):b]
        filled = []
        for bf in blocks:
            part = body
            for key, val in bf.items():
                if f"@{key}@" not in part:
                    raise RuntimeError(f"benches/{template}'s search block has no field @{key}@")
                part = part.replace(f"@{key}@", str(val))
            filled.append(part)
        text = text[:a] + "".join(filled) + text[b + len("*@END@\n"):]
    for key, val in fields.items():
        if f"@{key}@" not in text:
            raise RuntimeError(f"benches/{template} has no field @{key}@")
        text = text.replace(f"@{key}@", str(val))
    left = re.findall(r"@[A-Z0-9]+@", text)
    if left:
        raise RuntimeError(f"benches/{template}: fields left unfilled: {left}")
    deck = setup.workdir / f"{name}.sp"
    deck.write_text(text)
    out = open(setup.workdir / f"{name}.log", "w")
    return subprocess.Popen(["ngspice", "-b", deck.name], cwd=setup.workdir, stdout=out,
                            stderr=subprocess.STDOUT, text=True, errors="replace")


def finish_ngspice(setup, name, proc, allow=None):
    """Wait for a run of start_ngspice; raise on an error (other than lines matching
    `allow`, which the deck expects). Returns its output."""
    rc = proc.wait()
    log = (setup.workdir / f"{name}.log").read_text(errors="replace")
    checked = log if allow is None else re.sub(allow, "", log, flags=re.M)
    bad = re.search(r"^\s*(Error|error)\b.*$|Timestep too small.*$|could not find.*$|"
                    r"singular matrix.*$", checked, re.M | re.I)
    if rc != 0 or bad:
        raise RuntimeError(f"ngspice failed in {name}.sp (exit {rc}): "
                           f"{bad.group(0) if bad else log[-500:]}")
    return log


def find_bands_and_vctrl(setup, log, whole):
    """Step 1 (benches/phases_ring.sp, one ngspice session, one netlist load): for each
    target of TARGETS the band and vctrl that put the ring deck within its tolerance.
    Returns {name: (band, vctrl, f)}."""
    frame = write_frame(setup, "ring", 0, setup.vdd / 2, whole)
    blocks = [{"NAME": n, "FT": c["f"], "TOL": c["tol"], "FIRST": c["first"],
               "CZERO": RING_CZERO, "GAIN": c["gain"], "TMAX": c["tmax"],
               "TSTOP": c["tstop"], "TFROM": c["tfrom"], "NPER": c["nper"],
               "RISEB": c["nper"] + 1} for n, c in TARGETS.items()]
    proc = start_ngspice(setup, "phases_ring.sp", "ring",
                         {"HEADER": setup.header, "NETLIST": setup.netlist,
                          "CORE": ring_core(setup), "STDCELLS": setup.stdcells,
                          "FRAME": frame}, blocks)
    # a slow band gives too few edges after tfrom: read as 0 Hz
    text = finish_ngspice(setup, "ring", proc,
                          allow=r"^Error: measure +t[ab] +when\(WHEN\) : out of interval$")
    for m in re.finditer(r"^phases_point = (\S+) (\S+) band (\S+) vctrl (\S+) f (\S+)",
                         text, re.M):
        c, f = TARGETS[m[1]], float(m[5])
        log(f"ring deck, {m[1]} MHz: band {int(float(m[3])):2d}, vctrl {float(m[4]):.4f} V: " +
            (f"{f / 1e6:8.2f} MHz" if f > 0 else "too few edges (slower than about "
             f"{(c['nper'] + 1) / (c['tstop'] - c['tfrom']) / 1e6:.0f} MHz)"))
    out = {}
    for n, c in TARGETS.items():
        got = {k: float(v) for k, v in
               re.findall(rf"^phases_{n}_(band|vctrl|fdeck) = (\S+)", text, re.M)}
        if len(got) != 3:
            raise RuntimeError(f"the band search for {n} MHz printed no result")
        band, vctrl, f = int(round(got["band"])), got["vctrl"], got["fdeck"]
        if abs(f / c["f"] - 1) > c["tol"]:
            raise RuntimeError(f"{n} MHz: no band within reach brings the ring within "
                               f"{c['tol']:.2%} of {n} MHz with vctrl inside 0.45 V .. "
                               f"vdd - 0.45 V (last band {band}, {f / 1e6:.2f} MHz at "
                               f"{vctrl:.4f} V)")
        out[n] = (band, vctrl, f)
    return out


def drivers(band, whole):
    """Sources for pll_core's code and control pins. Each pin that the core uses enters
    through a kit buffer and a short wire (bitdrv; ref through clkdrv, held low); with the
    reduced core the pins that only the left-out blocks take (ref, i0..i3, cp_en,
    preset_en) are held by plain sources."""
    pins = [(f"n{b}", (N_DIV >> b) & 1) for b in range(5)] + \
        [(f"k{b}", (K_DIV >> b) & 1) for b in range(3)] + \
        [(f"b{b}", (band >> b) & 1) for b in range(5)] + [("en", 1)]
    unused = [(f"i{b}", 0) for b in range(4)] + [("cp_en", 0), ("preset_en", 0)]
    text = ""
    for name, val in pins + (unused if whole else []):
        text += f"v{name}s {name}s 0 {'{vdd}' if val else 0}\nxd{name} vdrv {name}s {name} bitdrv\n"
    if whole:
        text += "vrefs refs 0 0\nxdref vdrv refs ref clkdrv\n"
    else:
        text += "* not taken by the reduced core\nvref ref 0 0\n" + "".join(
            f"v{name} {name} 0 0\n" for name, _ in unused)
    return text


GRAY_TO_PHASE = {0: 0, 1: 1, 3: 2, 2: 3, 6: 4, 7: 5, 5: 6, 4: 7}  # selector's (a2 a1 a0)


def ring_edges(d, vdd, rising):
    """Reference times of ph0..ph7 in the ring itself: the differential crossing of stage i
    (o_ip - o_in through 0) upwards for ph(i) and downwards for ph(i + 4); `rising` False
    swaps the two, for the phases' falling edges."""
    out = []
    for half in (rising, not rising):
        for i in range(4):
            out.append(crossings(d["time"], d[f"v(xpll.o{i}p)"] - d[f"v(xpll.o{i}n)"], 0.0,
                                 half))
    return out


def ring_spacings(ref, t_from):
    """Mean spacing of the ring's own crossings ph(i) -> ph(i+1) over every period from
    t_from (array of 8) and the mean period."""
    e0 = ref[0][ref[0] >= t_from]
    rows = []
    for a, b in zip(e0[:-1], e0[1:]):
        seq = [a]
        for i in range(1, 8):
            nxt = ref[i][ref[i] > seq[-1]]
            if len(nxt) == 0 or nxt[0] >= b:
                raise RuntimeError(f"ring stage crossing {i} missing after {a * 1e9:.3f} ns")
            seq.append(nxt[0])
        seq.append(b)
        rows.append(np.diff(seq))
    rows = np.array(rows).reshape(-1, 8)
    if len(rows) < 8:
        raise RuntimeError(f"only {len(rows)} ring periods after {t_from * 1e9:.1f} ns")
    return rows.mean(axis=0), rows.sum(axis=1).mean(), rows


def delays(ph_edges, ref):
    """Delay from the ring's crossing to the phase's edge, for each edge of the phase: from
    the nearest crossing, so that an edge that comes a little before its ring crossing reads a
    small negative delay (at ff the phase buffer's feedback leads the phase: about 5 ps of
    delay; taking the crossing before the edge read T - 3 ps for such an edge)."""
    e = ph_edges[ph_edges > ref[0] - (ref[1] - ref[0]) / 2]
    j = np.searchsorted(ref, e)
    lo = np.clip(j - 1, 0, len(ref) - 1)
    hi = np.clip(j, 0, len(ref) - 1)
    pick = np.where(np.abs(e - ref[lo]) <= np.abs(ref[hi] - e), lo, hi)
    return e, e - ref[pick]


def static_spacings(edges, t_from, t_to):
    """Mean spacing ph(i) -> ph(i+1) at the selector's inputs over every period of ph0
    between t_from and t_to, all phases at once (MUX0 resting on one phase)."""
    e0 = edges[0][(edges[0] >= t_from) & (edges[0] <= t_to)]
    rows = []
    for a, b in zip(e0[:-1], e0[1:]):
        seq = [a]
        for i in range(1, 8):
            nxt = edges[i][edges[i] > seq[-1]]
            if len(nxt) == 0 or nxt[0] >= b:
                raise RuntimeError(f"phase {i} has no edge between ph{i - 1}'s and ph0's next "
                                   f"({a * 1e9:.3f} ns)")
            seq.append(nxt[0])
        seq.append(b)
        rows.append(np.diff(seq))
    return np.array(rows).reshape(-1, 8)


def main():
    """Main run at N + k/8 = 8 + 7/8 (benches/phases.sp). Why k = 7: the selector's
    transmission-gate tree and flat MUX1 load the phases they pass (the selected phase
    drives three levels of the tree and the AND's input), so each phase's delay depends on
    the selector's state: at tt, 20 ps between the phase MUX0 passes and a phase no gate
    passes. With k = 0 the state never moves, and the spacing of all edges at once would
    carry that static pattern, which no edge of clk_sw ever sees: every edge that the
    divider passes comes from the phase MUX0 is on at that moment. So the figure takes,
    for each phase, the edge that the divider uses in a run where MUX0 steps through all
    eight: after reset the counter reaches tc, the sequencer loads k = 7, and MUX0 steps
    ph0 -> ph1 -> ... -> ph7 in seven consecutive clk_sw periods (a burst; the next
    burst, N + 7/8 periods later, ph7 -> ph0 -> ... -> ph6, where the first comes within
    EARLY_PERIODS of rstb's rise). N = 8 (a legal ratio) brings tc soonest; the phases'
    loads do not depend on N.
    Each used edge's delay D(p) from the ring's own crossing of that phase (the ring's
    differential outputs) gives the spacing as the divider sees it:
        spacing(p -> p+1) = R(p -> p+1) + D(p+1) - D(p),
    R the ring's own spacing averaged over every period after T_RSTB; the eight add up to
    T, the mean period of the same run. D of the burst's first phase is its last used edge
    before MUX0 leaves it, D of the seven others each one's first used edge after MUX0
    reaches it."""
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", help="run by hand at this corner (else signoff's)")
    ap.add_argument("--seed", type=int, help="mismatch sample with this seed (by hand)")
    ap.add_argument("--out", help="work folder of a run by hand")
    ap.add_argument("--fix", action="append", metavar="F:BAND:VCTRL",
                    help="skip step 1: target F (800 or 400) at this band and vctrl (all "
                    "targets run must be given)")
    ap.add_argument("--freqs", default=",".join(TARGETS),
                    help="targets to run (development; spacing_error_ps needs both)")
    ap.add_argument("--tmax", type=float, default=TMAX, help="main runs' max step (s)")
    ap.add_argument("--serial", action="store_true",
                    help="run the two main runs one after the other (else side by side "
                    "where the process may use two cores)")
    ap.add_argument("--try-cell", action="append", metavar="CELL=FILE",
                    help="by hand only: take CELL from FILE instead of circuits/ (design trials)")
    ap.add_argument("--whole", action="store_true",
                    help="include pll_core whole (pfd, cp, lpf, preset, lockdet too)")
    a = ap.parse_args()
    setup = Setup(a)
    vdd = setup.vdd
    notes = open(setup.workdir / "phases_notes.txt", "w")

    def log(msg):
        notes.write(msg + "\n")
        notes.flush()
        print("# " + msg)

    names = [n for n in a.freqs.split(",") if n]
    if not names or any(n not in TARGETS for n in names):
        sys.exit(f"phases: --freqs takes names from {list(TARGETS)}")
    ok = True
    figs = {n: {} for n in names}
    procs, ends = {}, {}
    t_all = time.time()
    try:
        log(f"corner {setup.corner}, vdd {vdd}, mismatch seed {setup.seed or 'none'}")
        if a.fix:
            found = {}
            for item in a.fix:
                n, band, vctrl = item.split(":")
                found[n] = (int(band), float(vctrl), TARGETS[n]["f"])
            if any(n not in found for n in names):
                sys.exit("phases: --fix must give every target run")
        else:
            found = find_bands_and_vctrl(setup, log, a.whole)
        save = " ".join([f"v(xpll.ph{i})" for i in range(8)] +
                        [f"v(xpll.o{i}{s})" for i in range(4) for s in "pn"] +
                        ["v(xpll.clk_sw)", "v(xpll.tc)"] +
                        [f"v(xpll.xsel.a{i})" for i in range(3)])
        core = ROOT / "circuits" / "pll_core.spice" if a.whole else phases_core(setup)
        side = not a.serial and len(os.sched_getaffinity(0)) >= 2
        for n in names:
            band, vctrl, f_deck = found[n]
            log(f"step 1, {n} MHz: band {band}, vctrl {vctrl:.4f} V")
            figs[n]["band_code"] = band
            figs[n]["vctrl_v"] = round(vctrl, 4)
            frame = write_frame(setup, n, band, vctrl, a.whole)
            # reset, then about N - 1 periods to tc, seven advancing periods (each T + T/8),
            # ph7's first used rising and falling edges, about one period of margin and
            # LATE_PERIODS of room for a late first count (a whole number of max steps:
            # with the end half a step past the last one, ngspice can stop there with
            # "Timestep too small"); the deck stops TAIL_PERIODS after the burst's last move
            tstop = math.ceil((T_RSTB + (N_DIV + 8 + LATE_PERIODS) / f_deck) / a.tmax) * a.tmax
            fields = {"HEADER": setup.header, "NETLIST": setup.netlist, "CORE": core,
                      "STDCELLS": setup.stdcells, "FRAME": frame, "SAVE": save,
                      "STEPS": int(20 * tstop / a.tmax), "TMAX": a.tmax,
                      "TSTOP": f"{tstop:.6e}", "RAW": f"phases_{n}.raw",
                      "VH": f"{vdd / 2:.4f}", "TARM": f"{T_RSTB + 2 / f_deck:.4e}",
                      "TEARLY": f"{T_RSTB + (EARLY_PERIODS + BURST_PERIODS) / f_deck:.4e}",
                      "TWO": f"{2 / f_deck:.4e}", "TAIL": f"{TAIL_PERIODS / f_deck:.4e}"}
            procs[n] = (time.time(), start_ngspice(setup, "phases.sp", f"phases_{n}", fields))
            if not side:
                procs[n][1].wait()
                ends[n] = time.time()
        for n in names:
            try:
                text = finish_ngspice(setup, f"phases_{n}", procs[n][1])
                figs[n]["sim_seconds"] = round(ends.get(n, time.time()) - procs[n][0], 1)
                d = read_raw(setup.workdir / f"phases_{n}.raw")
                if re.search(r"condition met: stop\s+after", text):
                    raise RuntimeError(f"main run stopped at {d['time'][-1] * 1e9:.2f} ns "
                                       "(step limit)")
                figs[n]["sim_ns"] = round(float(d["time"][-1]) * 1e9, 2)
                figs[n].update(measure(d, vdd, lambda m: log(f"{n} MHz: {m}")))
                f_main = figs[n]["f_ring_mhz"] * 1e6
                if abs(f_main / TARGETS[n]["f"] - 1) > TOL_MAIN:
                    raise RuntimeError(f"the ring runs at {f_main / 1e6:.2f} MHz in pll_core, "
                                       f"over {TOL_MAIN:.0%} from {n} MHz: the figures are "
                                       "not at the specified frequency")
            except (RuntimeError, ValueError, KeyError, FileNotFoundError, IndexError) as e:
                log(f"{n} MHz failed: {e}")
                figs[n]["spacing_error_ps"] = figs[n]["spacing_error_fall_ps"] = FAIL
                ok = False
    except (RuntimeError, ValueError, KeyError, FileNotFoundError, IndexError) as e:
        log(f"failed: {e}")
        ok = False
    finally:
        for _, proc in procs.values():
            if proc.poll() is None:
                proc.kill()
                proc.wait()
    worst = {}
    for key in ("spacing_error_ps", "spacing_error_fall_ps"):
        vals = [figs[n].get(key, FAIL) for n in TARGETS if n in figs]
        worst[key] = max(vals) if len(vals) == len(TARGETS) else FAIL
        if worst[key] >= FAIL:
            ok = False
    for n in names:
        for key, val in figs[n].items():
            if key in ("spacing_error_ps", "spacing_error_fall_ps"):
                continue
            print(f"{per_freq(key, n)} = {val:.4g}" if isinstance(val, float)
                  else f"{per_freq(key, n)} = {val}")
    for n in names:
        for key in ("spacing_error_ps", "spacing_error_fall_ps"):
            print(f"{per_freq(key, n)} = {figs[n].get(key, FAIL):.3f}")
    print(f"spacing_error_ps = {worst['spacing_error_ps']:.3f}")
    print(f"spacing_error_fall_ps = {worst['spacing_error_fall_ps']:.3f}")
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {ru.ru_utime + ru.ru_stime:.1f}")
    log(f"whole bench {time.time() - t_all:.1f} s")
    sys.exit(0 if ok else 1)


def per_freq(key, n):
    """A figure's name for target n: the frequency before the unit (spacing_error_400_ps,
    f_ring_400_mhz), or after the name where it has none (band_code_400)."""
    for unit in ("_ps", "_mhz", "_v", "_seconds", "_ns"):
        if key.endswith(unit):
            return key[:-len(unit)] + f"_{n}" + unit
    return f"{key}_{n}"


def measure(d, vdd, log):
    """The figures of one main run (see main's docstring)."""
    t = d["time"]
    out = {}
    # MUX0's state over the run, from its register (Gray code a2 a1 a0)
    bits = [d[f"v(xpll.xsel.a{i})"] > vdd / 2 for i in range(3)]
    code = bits[0] * 1 + bits[1] * 2 + bits[2] * 4
    mux0 = np.array([GRAY_TO_PHASE[int(c)] for c in code])

    def mux0_at(times):
        return mux0[np.clip(np.searchsorted(t, times) - 1, 0, len(t) - 1)]

    moves = np.nonzero(np.diff(mux0) != 0)[0]
    steps = [(t[i + 1], mux0[i], mux0[i + 1]) for i in moves if t[i] > T_RSTB]
    # the burst the figures take: the first whose seventh move comes at or after
    # T_RSTB + (EARLY_PERIODS + BURST_PERIODS) T (the deck's stop uses the same rule)
    r0 = ring_edges(d, vdd, True)[0]
    t_est = float(np.mean(np.diff(r0[r0 > T_RSTB])))
    t_early = T_RSTB + (EARLY_PERIODS + BURST_PERIODS) * t_est
    rest = (steps[0][0], steps[0][1]) if steps else (t[-1], 0)  # MUX0's rest after reset
    while len(steps) >= 7 and steps[6][0] < t_early:
        log(f"MUX0's burst from {steps[0][0] * 1e9:.2f} ns starts before T_RSTB + "
            f"{EARLY_PERIODS} periods: the next burst is taken")
        steps = steps[7:]
    seq = [s[1] for s in steps[:1]] + [s[2] for s in steps]
    log("MUX0 after reset: " + " -> ".join(f"ph{p}" for p in seq) +
        (f" (moves at {', '.join(f'{s[0] * 1e9:.2f}' for s in steps)} ns)" if steps else ""))
    if len(steps) < 7 or any((q - p) % 8 != 1 for p, q in zip(seq, seq[1:8])):
        raise RuntimeError(f"MUX0 did not step through all eight phases one at a time "
                           f"({len(steps)} moves): the divider did not run as at k = 7")
    p0 = seq[0]
    order = [(p0 + j) % 8 for j in range(8)]
    t_first, t_last = steps[0][0], steps[6][0]
    out["advances"] = len(steps)
    for rising, key in ((True, "spacing_error_ps"), (False, "spacing_error_fall_ps")):
        kind = "rising" if rising else "falling"
        ref = ring_edges(d, vdd, rising)
        r_mean, T, r_rows = ring_spacings(ref, T_RSTB)
        edges = [crossings(t, d[f"v(xpll.ph{i})"], vdd / 2, rising) for i in range(8)]
        dly = {}
        for j, p in enumerate(order):
            e, dl = delays(edges[p], ref[p])
            used = (mux0_at(e) == p) & (e > SETTLE)
            if j == 0:
                pick = np.nonzero(used & (e < t_first))[0]
                if len(pick) == 0:
                    raise RuntimeError(f"ph{p}: no {kind} edge used before MUX0 left it")
                dly[p] = dl[pick[-1]]
            else:
                t_in = steps[j - 1][0]
                pick = np.nonzero(used & (e > t_in))[0]
                if len(pick) == 0:
                    raise RuntimeError(f"ph{p}: no {kind} edge used after MUX0 reached it")
                dly[p] = dl[pick[0]]
        sp = np.array([r_mean[i] + dly[(i + 1) % 8] - dly[i] for i in range(8)])
        dep = sp - T / 8
        out[key] = float(np.max(np.abs(dep)) * 1e12)
        r_dep = r_mean - T / 8
        r_sem = r_rows.std(axis=0, ddof=1).max() / np.sqrt(len(r_rows))
        log(f"{kind} edges: T = {T * 1e12:.2f} ps ({1 / T / 1e6:.2f} MHz) over "
            f"{len(r_rows)} ring periods; spacing as the divider sees it - T/8 (ps): "
            + ", ".join(f"{x * 1e12:+.2f}" for x in dep)
            + "; the ring's own - T/8: " + ", ".join(f"{x * 1e12:+.2f}" for x in r_dep)
            + f" (standard error up to {r_sem * 1e12:.3f} ps); delay ring -> phase at "
            "the used edge (ps): " + ", ".join(f"ph{p} {dly[p] * 1e12:.2f}" for p in range(8)))
        if rising:
            for i in range(8):
                out[f"spacing_{i}_ps"] = float(sp[i] * 1e12)
            out["spacing_ring_error_ps"] = float(np.max(np.abs(r_dep)) * 1e12)
            out["ring_periods"] = len(r_rows)
            out["ring_sem_ps"] = float(r_sem * 1e12)
            out["f_ring_mhz"] = float(1 / T / 1e6)
            # the static pattern with MUX0 resting after reset (k = 0's state), for the
            # record: between bursts MUX0 rests only about two periods, so only the rest
            # after reset counts; a divider whose first count ends early leaves one or two
            # periods, none in the worst case (then the record is left out, with
            # static_periods = 0: it is no row's figure)
            st = static_spacings(edges, T_RSTB, rest[0] - T)
            out["static_periods"] = len(st)
            if len(st) == 0:
                log(f"static state: no whole period before MUX0 first moves "
                    f"({rest[0] * 1e9:.2f} ns): spacing_static_error not measured")
            else:
                s_dep = st.mean(axis=0) - st.sum(axis=1).mean() / 8
                out["spacing_static_error_ps"] = float(np.max(np.abs(s_dep)) * 1e12)
                log(f"static state (MUX0 on ph{rest[1]}, MUX1 on ph{(rest[1] + 1) % 8}, "
                    f"{len(st)} periods): spacing - T/8 (ps): "
                    + ", ".join(f"{x * 1e12:+.2f}" for x in s_dep))
            # the clk_sw periods while MUX0 steps: T + T/8 each, for the record
            cs = crossings(t, d["v(xpll.clk_sw)"], vdd / 2)
            cs = cs[(cs > t_first - 2 * T) & (cs < t_last + 2 * T)]
            log("clk_sw periods around the steps - T (ps): " +
                ", ".join(f"{(x - T) * 1e12:+.1f}" for x in np.diff(cs)))
    return out


if __name__ == "__main__":
    import cpu_time
    cpu_time.report()
    main()
