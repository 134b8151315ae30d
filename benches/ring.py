#!/usr/bin/env python3
"""drumbeat-ring's ring bench: the oscillator's 32 bands over the control window, read on
the settled ring from two different starts (rows range_low, range_high, band_overlap and
ring_start_agreement; design review F2, F3 and R1).

    python3 benches/ring.py                          # in signoff (command bench)
    python3 benches/ring.py --corner tt [--seed N]   # by hand; --seed N: mismatch sample N

In signoff the environment gives SIGNOFF_HEADER (the corner's models, `.param vdd`,
`.temp`; in a mismatch sample MC_MM_SWITCH=1 and `.option seed=N`), SIGNOFF_NETLIST (the
bench's cells: bias, replica, ring, phasebuf), SIGNOFF_DIR (the work folder) and
SIGNOFF_VDD. By hand the script writes the header itself (benches/run_deck.py's header(),
with MC_MM_SWITCH=1 and `.option seed=N` for --seed N) and takes the cells from circuits/;
the work folder is build/run/ring/<corner>[-seedN] unless --out names one.

The deck (benches/ring.sp, a template filled in here): bias, replica and ring as
transistors, the ring loaded by its four phase buffers as in pll_core, the band code
through kit buffers and a wire, vctrl from a source. Each reading is one transient from
an operating point at its band and vctrl, skipped until the start has settled, then the
frequency of v(o0p) - v(o0n) over M_PER ring periods (rising zero crossings, interpolated),
time step at most T/STEPS (from an estimate of the reading's frequency, run again at the
measured one when the estimate was over 8% off). The control window is 0.45 V .. vdd - 0.45 V.

Start B, the .ic kick of every reading of the table: every stage fully switched (o0p, o1p,
o2n, o3n at vdd, their complements at vdd - 0.6 V), as pll_core's decks start. Start A,
for the comparison: the balanced operating point and a 50 uA, 100 ps current kick on
o0p at 1 ns. How long a start takes to settle is measured at the corner (run 0: the
replica's vbp loop settles after the start's charge kick with about 5 ns at ss, so the
ring is within 0.05% after about 12 ns there, 4-8 ns at tt and ff): start B's readings
skip that time and a margin (skip_ns), start A's 16 ns more (the oscillation grows first,
then the phase buffers' AC-coupled inputs settle).

Runs (one ngspice session each, one thread):
  0. start B, band 0 at 0.45 V, PROBE_T long at a fine time step: the time after which
     every ring period is within PROBE_TOL of the mean over the run's last PROBE_TAIL;
     skip_ns = that + SKIP_MARGIN (band 31 at 0.45 V settles up to 2 ns later, the top
     of a band a little later too), within SKIP_MIN .. SKIP_MAX (SKIP_MAX when the probe
     has not settled).
  1. start B: every band at both ends of the window (each band's top and bottom), and
     bands 0 and 31 (the lightest and the heaviest load) also at vdd/2 - dv, vdd/2 and
     vdd/2 + dv (dv = (vdd - 0.9) / 4), for monotonicity over the window (F2).
  2. start B: the centre (vdd/2) of the band whose centre is estimated nearest 800 MHz,
     and of the one nearest 400 MHz (of the two nearest where the estimate can't tell
     them apart), and vdd/2 +- dv of the nearest one (a third session when the measured
     centres choose the other band); bands 0 and 31 have these points from run 1.
  3. start B, the band search's case: the ring at vdd/2 in band 15, switched to 16 at
     T_SW1 and back at T_SW2 (through the code buffers, 300 ps edges): the time after each
     switch until every ring period is within SETTLE_TOL of the new band's settled period.
  4. start A: bands 0 and 31 at both ends, band_800 and band_400 at vdd/2, each at the time
     step of its start-B reading.
Figures (lines `name = number`):
  skip_ns                  run 0's skip for start B (for the record)
  f_min_mhz, f_max_mhz     the slowest band's bottom, the fastest band's top
  overlap_min_pct          least overlap of adjacent bands, (top(c+1) - bottom(c)) / top(c+1),
                           as a share of the slower band's top (code c+1 is slower)
  start_difference_pct     largest |f(start A) / f(start B) - 1| over the points of run 4
  settle_drift_pct         largest change between the two halves of one reading's window,
                           over every reading (shows each reading settled)
  kvco_min_mhz_per_v, kvco_max_mhz_per_v   least and greatest slope: each band's chord
                           between its ends, and each step of the fine sweeps and of the
                           five-point curves of band_800 and band_400 (> 0 wanted, F2)
  monotonic_errors         steps of those curves, and band chords, that do not rise
  bank_span                f_max / f_min
  band_800, band_400       band whose centre is nearest 800 / 400 MHz
  kvco_800_mhz_per_v, kvco_400_mhz_per_v   (f(vdd/2 + dv) - f(vdd/2 - dv)) / (2 dv)
  ring_power_mw            ring + replica from vddr at band_800, centre
  plate_settle_ns          the longer of the two settling times of run 3 (and each, _up:
                           15 -> 16, bits 0-3 open and bit 4 closes; _down: 16 -> 15)
  measure_failures         readings without the edges they need (0 wanted)
  bench_seconds            wall time of the whole bench
and the frequency table as comment lines ('* code N : vctrl f vctrl f ...', V and MHz).
All of it goes to stdout and to the work folder's ring.log.
A figure that could not be measured is printed as a failing value and the script exits
non-zero.
"""
import argparse
import math
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

CELLS = ["bias", "replica", "ring", "phasebuf"]
TEMPLATE = ROOT / "benches" / "ring.sp"
STEPS = 40             # time steps a ring period (trap: reads about 0.25% low, 0.07% at
                       # T/70; the same for both starts at a point, so start_difference
                       # and the overlaps hardly see it)
M_PER = 4              # ring periods measured a reading (two halves of 2: settle_drift)
PROBE_T = 26e-9        # run 0: length of the probe
PROBE_STEP = 12.5e-12  # run 0: time step (T/63 at ff's 1.27 GHz, finer elsewhere)
PROBE_TAIL = 6e-9      # run 0: settled frequency = mean over the probe's last 6 ns
PROBE_TOL = 5e-4       # run 0: a period within 0.05% of it counts as settled
SKIP_MARGIN = 3e-9     # skip = probe's settling + 3 ns (band 31 settles up to 2 ns later) ...
SKIP_MIN = 5e-9        # ... at least 5 ns ...
SKIP_MAX = 20e-9       # ... at most 20 ns (and 20 ns when a probe did not settle)
SKIP_A_MORE = 16e-9    # start A skips 16 ns more than start B: from the balanced point the
                       # oscillation grows first, and the phase buffers' AC-coupled inputs
                       # settle after it (8 ns left 0.2% at ff, band 31, 1.44 V)
SETTLE_TOL = 5e-4      # run 3: a period within 0.05% of the settled one
T_SW1 = 25e-9          # run 3: band 15 -> 16
T_SW2 = 65e-9          # run 3: band 16 -> 15
T_END = 105e-9
T_TAIL = 15e-9         # run 3: settled period = mean over a segment's last 15 ns
FAIL = {"f_min_mhz": 1e6, "f_max_mhz": 0, "overlap_min_pct": -100,
        "start_difference_pct": 100, "settle_drift_pct": 100,
        "kvco_min_mhz_per_v": -1e6, "kvco_max_mhz_per_v": -1e6, "monotonic_errors": 999,
        "bank_span": 0, "band_800": -1, "band_400": -1, "kvco_800_mhz_per_v": -1e6,
        "kvco_400_mhz_per_v": -1e6, "ring_power_mw": 1e3, "plate_settle_ns": 1e3,
        "plate_settle_up_ns": 1e3, "plate_settle_down_ns": 1e3}


class Setup:
    """Models, cells and work folder: signoff's, or written here for a run by hand."""

    def __init__(self, a):
        if a.corner is None and "SIGNOFF_HEADER" in os.environ:
            self.workdir = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
            self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve()
            self.netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()
            if ".subckt phasebuf" not in self.netlist.read_text().lower():
                sys.exit("ring: SIGNOFF_NETLIST has no phasebuf: list it in the bench's cell")
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.corner = os.environ.get("SIGNOFF_CORNER", "?")
        else:
            import tomllib
            from run_deck import header, mismatch_header
            corner = a.corner or "tt"
            limits = tomllib.loads((ROOT / "signoff" / "drumbeat.limits.toml").read_text())
            corners = {c["name"]: c for c in limits["corner"]}
            if corner not in corners:
                sys.exit(f"ring: no corner {corner} in the limits file")
            self.corner = corner
            self.vdd = float(corners[corner]["vdd"])
            name = corner + (f"-seed{a.seed}" if a.seed is not None else "")
            self.workdir = pathlib.Path(a.out or ROOT / "build" / "run" / "ring" / name).resolve()
            self.workdir.mkdir(parents=True, exist_ok=True)
            hdr = header(corners[corner])
            if a.seed is not None:
                # one mismatch sample: the kit's switch on, ngspice's seed fixed
                hdr = mismatch_header(hdr, a.seed, "ring")
            self.header = self.workdir / "header.spice"
            self.header.write_text(hdr)
            ring = pathlib.Path(a.ring) if a.ring else ROOT / "circuits" / "ring.spice"
            files = [ring if c == "ring" else ROOT / "circuits" / f"{c}.spice" for c in CELLS]
            self.netlist = self.workdir / "cells.spice"
            self.netlist.write_text("\n".join(f.read_text() for f in files) + "\n")
        (self.workdir / ".spiceinit").write_text("set num_threads=1\n")
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        self.stdcells = self.workdir / "stdcells.spice"
        self.stdcells.write_text(
            f".include {pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice\n")
        self.lo = 0.45
        self.hi = self.vdd - 0.45
        self.mid = self.vdd / 2
        self.dv = (self.vdd - 0.9) / 4


# ---------------------------------------------------------------- decks
def start_line(kind):
    if kind == "B":
        return (".ic v(o0p)={vdd} v(o0n)={vdd-0.6} v(o1p)={vdd} v(o1n)={vdd-0.6}\n"
                "+ v(o2p)={vdd-0.6} v(o2n)={vdd} v(o3p)={vdd-0.6} v(o3n)={vdd}")
    return "ikick o0p 0 pulse(0 50u 1n 10p 10p 100p 1)"


def bit_sources(band, vdd):
    return "\n".join(f"vbs{b} bs{b} 0 {vdd if (band >> b) & 1 else 0}" for b in range(5))


class Point:
    """One reading: band, vctrl, the estimate of its frequency (ngspice lines that set
    `fest`, or a number), and its results."""

    def __init__(self, band, vctrl, est):
        self.band, self.vctrl, self.est = band, vctrl, est
        self.f = self.p = self.f1 = self.f2 = self.fest = 0.0


def reading_lines(k, pt, skip, vdd, prev_band):
    """Control lines of one reading. Vectors that live across readings stay in the plot
    `res`; results leave the transient's plot as text variables (docs/failures.md)."""
    out = [f"* reading {k}: band {pt.band}, vctrl {pt.vctrl:.4f}"]
    if pt.band != prev_band:
        for b in range(5):
            out.append(f"alter vbs{b} dc = {vdd if (pt.band >> b) & 1 else 0}")
    out.append(f"alter vctl dc = {pt.vctrl:.6f}")
    if isinstance(pt.est, str):
        out.append(pt.est)
    else:
        out.append(f"let fest = {pt.est:.6e}")
    out += [
        "let try = 0",
        "let fgot = 0",
        "let fused = fest",
        "while try < 4",
        f"  let tstep = 1 / ({STEPS} * fest)",
        f"  let tstop = {skip:.4e} + {M_PER + 1.1} / (0.96 * fest)",
        "  set tss = $&tstep",
        "  set tsv = $&tstop",
        "  tran $tss $tsv 0 $tss",
        "  set tp = $curplot",
        "  set okv = 0",
        "  let t1 = -1",
        "  let tm = -1",
        "  let t2 = -1",
        f"  meas tran t1 when v(o0p)=v(o0n) rise=1 td={skip:.4e}",
        f"  meas tran tm when v(o0p)=v(o0n) rise={1 + M_PER // 2} td={skip:.4e}",
        f"  meas tran t2 when v(o0p)=v(o0n) rise={1 + M_PER} td={skip:.4e}",
        "  if t1 > 0",
        "    if tm > t1",
        "      if t2 > tm",
        "        set okv = 1",
        "      end",
        "    end",
        "  end",
        "  if $okv > 0",
        "    set t1v = $&t1",
        "    set t2v = $&t2",
        "    let iavg = 0",
        "    meas tran iavg avg i(vddr) from=$t1v to=$t2v",
        f"    let fg = {M_PER} / (t2 - t1)",
        f"    let fg1 = {M_PER // 2} / (tm - t1)",
        f"    let fg2 = {M_PER - M_PER // 2} / (t2 - tm)",
        f"    let pg = -iavg * {vdd} * 1e3",
        "    set fv = $&fg",
        "    set fv1 = $&fg1",
        "    set fv2 = $&fg2",
        "    set pv = $&pg",
        "  end",
        "  setplot $res",
        "  destroy $tp",
        "  let fused = fest",
        "  if $okv > 0",
        "    let fgot = $fv",
        "    let rel = abs(fgot / fest - 1)",
        "    if rel > 0.08",
        "      if try < 3",
        "        let fest = fgot",
        "        let try = try + 1",
        "      else",
        "        let try = 9",
        "      end",
        "    else",
        "      let try = 9",
        "    end",
        "  else",
        "    let fgot = 0",
        "    let fest = fest * 0.6",
        "    let try = try + 1",
        "  end",
        "end",
        "if try = 9",
        f"  set f_{k} = $fv",
        f"  echo RES {k} $fv $pv $fv1 $fv2 $&fused",
        "else",
        f"  set f_{k} = 0",
        f"  echo RES {k} 0 0 0 0 $&fused",
        "end",
    ]
    return out


def control(points, skip, vdd):
    out = ["setplot new", "set res = $curplot", "let fest = 1e9"]
    prev = None
    for k, pt in enumerate(points):
        out += reading_lines(k, pt, skip, vdd, prev)
        prev = pt.band
    return "\n".join(out)


def fill(setup, start, bits, ctrl):
    text = TEMPLATE.read_text()
    fields = {"HEADER": setup.header, "NETLIST": setup.netlist, "STDCELLS": setup.stdcells,
              "START": start, "BITS": bits, "CONTROL": ctrl}
    for key, val in fields.items():
        if f"@{key}@" not in text:
            raise RuntimeError(f"{TEMPLATE.name} has no field @{key}@")
        text = text.replace(f"@{key}@", str(val))
    left = re.findall(r"@[A-Z]+@", text)
    if left:
        raise RuntimeError(f"{TEMPLATE.name}: fields left unfilled: {left}")
    return text


def ngspice(setup, name, text):
    """Run one deck in the work folder; raise on an ngspice error (a measure that finds
    no edge is not one: the reading retries, and a reading that never gets its edges is
    reported as a failure by the caller)."""
    deck = setup.workdir / f"{name}.sp"
    deck.write_text(text)
    t0 = time.time()
    r = subprocess.run(["ngspice", "-b", deck.name], cwd=setup.workdir, capture_output=True,
                       text=True, errors="replace")
    log = r.stdout + r.stderr
    (setup.workdir / f"{name}.log").write_text(log)
    lines = [l for l in log.splitlines()
             if not re.match(r"\s*Error: measure\s", l) and not re.search(r"\bmeas tran .* failed!", l)]
    bad = re.search(r"^\s*(Error|error)\b.*$|Timestep too small.*$|could not find.*$|"
                    r"singular matrix.*$", "\n".join(lines), re.M | re.I)
    if r.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed in {name}.sp (exit {r.returncode}): "
                           f"{bad.group(0) if bad else log[-500:]}")
    print(f"* run {name}: {time.time() - t0:.0f} s", flush=True)
    return log


def run_points(setup, name, start, points, skip):
    band0 = points[0].band
    log = ngspice(setup, name, fill(setup, start_line(start), bit_sources(band0, setup.vdd),
                                    control(points, skip, setup.vdd)))
    # the first reading's bits are the deck's own sources: alter them anyway (harmless)
    got = {}
    for m in re.finditer(r"^RES (\d+) (\S+) (\S+) (\S+) (\S+) (\S+)\s*$", log, re.M):
        got[int(m.group(1))] = [float(x) for x in m.groups()[1:]]
    for k, pt in enumerate(points):
        if k in got:
            pt.f, pt.p, pt.f1, pt.f2, pt.fest = got[k]
    return points


# ---------------------------------------------------------------- run 1..4
def chain_estimates(s):
    """Run 1's readings, in order: for each band its top (vdd - 0.45) then its bottom
    (0.45), then the fine sweeps. Estimates from the readings before (ngspice lines)."""
    pts = []
    idx = {}

    def est_from(exprs, fallback):
        return "\n".join(exprs + [f"if fest <= 0", f"  let fest = {fallback:.4e}", "end"])

    for c in range(32):
        # top: extrapolate the ratio of the two bands before
        if c == 0:
            e = est_from(["let fest = 1e9"], 1e9)
        elif c == 1:
            e = est_from([f"let fa = $f_{idx[(0, 'hi')]}", "let fest = fa * 0.92"], 8e8)
        else:
            a, b = idx[(c - 1, "hi")], idx[(c - 2, "hi")]
            e = est_from([f"let fa = $f_{a}", f"let fb = $f_{b}", "let fest = 0",
                          "if fa > 0", "if fb > 0", "let fest = fa * fa / fb", "end", "end"],
                         4e8)
        idx[(c, "hi")] = len(pts)
        pts.append(Point(c, s.hi, e))
        # bottom: this band's top times the bottom/top ratio of the band before
        if c == 0:
            e = est_from([f"let fa = $f_{idx[(0, 'hi')]}", "let fest = fa * 0.82"], 8e8)
        else:
            a, b, d = idx[(c, "hi")], idx[(c - 1, "lo")], idx[(c - 1, "hi")]
            e = est_from([f"let fa = $f_{a}", f"let fb = $f_{b}", f"let fd = $f_{d}",
                          "let fest = 0", "if fa > 0", "if fb > 0", "if fd > 0",
                          "let fest = fa * fb / fd", "end", "end", "end"], 3e8)
        idx[(c, "lo")] = len(pts)
        pts.append(Point(c, s.lo, e))
    for c in (0, 31):
        a, b = idx[(c, "lo")], idx[(c, "hi")]
        for i in (1, 2, 3):         # vdd/2 - dv, vdd/2, vdd/2 + dv: a quarter of the window
            x = i / 4
            e = est_from([f"let fa = $f_{a}", f"let fb = $f_{b}", "let fest = 0",
                          "if fa > 0", "if fb > 0",
                          f"let fest = exp({1 - x:.6f} * ln(fa) + {x:.6f} * ln(fb))",
                          "end", "end"], 3e8)
            idx[(c, f"fine{i}")] = len(pts)
            pts.append(Point(c, s.lo + x * (s.hi - s.lo), e))
    return pts, idx


def edges(path):
    """Rising zero crossings of the wrdata file's v(o0p) - v(o0n), interpolated."""
    d = np.loadtxt(path)
    t, v = d[:, 0], d[:, 1]
    i = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    return t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def settle_probe(setup):
    """Run 0: start B at band 0, vctrl 0.45 V; returns (skip, settling) or (SKIP_MAX, None)."""
    ctrl = [f"alter vctl dc = {setup.lo:.6f}",
            f"tran {PROBE_STEP:.4e} {PROBE_T:.4e} 0 {PROBE_STEP:.4e}",
            "set wr_singlescale", "wrdata probe.txt v(o0p)-v(o0n)"]
    ngspice(setup, "probe", fill(setup, start_line("B"), bit_sources(0, setup.vdd),
                                 "\n".join(ctrl)))
    e = edges(setup.workdir / "probe.txt")
    per, tend = np.diff(e), e[1:]
    tail = tend > PROBE_T - PROBE_TAIL
    if tail.sum() < 3 or len(per) < 10:
        return SKIP_MAX, None
    off = np.abs(per / per[tail].mean() - 1) > PROBE_TOL
    if off[tail].any():
        return SKIP_MAX, None
    settle = tend[off].max() if off.any() else 0.0
    return min(max(settle + SKIP_MARGIN, SKIP_MIN), SKIP_MAX), settle


def plate_settle(setup, f15, f16):
    """Run 3: band 15 -> 16 -> 15 at vdd/2; per-period frequency after each switch."""
    vdd = setup.vdd
    bits = []
    for b in range(5):
        v15 = vdd if (15 >> b) & 1 else 0
        v16 = vdd if (16 >> b) & 1 else 0
        bits.append(f"vbs{b} bs{b} 0 pwl(0 {v15} {T_SW1:.4e} {v15} {T_SW1 + 0.3e-9:.4e} {v16} "
                    f"{T_SW2:.4e} {v16} {T_SW2 + 0.3e-9:.4e} {v15})")
    tstep = 1 / (STEPS * max(f15, f16))
    ctrl = "\n".join([f"alter vctl dc = {setup.mid:.6f}",
                      f"tran {tstep:.4e} {T_END:.4e} 0 {tstep:.4e}",
                      "set wr_singlescale", "wrdata plates.txt v(o0p)-v(o0n)"])
    ngspice(setup, "plates", fill(setup, start_line("B"), "\n".join(bits), ctrl))
    e = edges(setup.workdir / "plates.txt")
    per = np.diff(e)
    tend = e[1:]                    # each period judged at its closing edge
    res = []
    for t0, t1 in ((T_SW1, T_SW2), (T_SW2, T_END)):
        seg = (tend > t0) & (tend <= t1)
        tail = seg & (tend > t1 - T_TAIL)
        if tail.sum() < 3 or seg.sum() < 6:
            return None
        p_set = per[tail].mean()
        off = seg & (np.abs(per / p_set - 1) > SETTLE_TOL)
        if off[tail].any():         # not settled by the segment's end
            return None
        last = tend[off].max() if off.any() else t0
        res.append((last - t0, 1 / p_set))
    return res


# ---------------------------------------------------------------- main
class Tee:
    """What the bench prints goes to stdout and to the work folder's ring.log too."""

    def __init__(self, out, path):
        self.out, self.f = out, open(path, "w")

    def write(self, text):
        self.out.write(text)
        self.f.write(text)

    def flush(self):
        self.out.flush()
        self.f.flush()


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", help="tt, ss or ff (by hand; default: signoff's)")
    ap.add_argument("--seed", type=int, help="mismatch sample N (by hand)")
    ap.add_argument("--out", help="work folder (by hand)")
    ap.add_argument("--ring", help="a trial ring netlist in place of circuits/ring.spice "
                    "(by hand, while designing)")
    a = ap.parse_args()
    if a.corner is None and "SIGNOFF_HEADER" not in os.environ:
        a.corner = "tt"
    t_start = time.time()
    s = Setup(a)
    sys.stdout = Tee(sys.stdout, s.workdir / "ring.log")
    fig = {}
    failures = 0
    try:
        # run 0
        skip_b, probe = settle_probe(s)
        skip_a = skip_b + SKIP_A_MORE
        fig["skip_ns"] = skip_b * 1e9
        if probe is None:
            print(f"* run 0: the probe did not settle within {PROBE_T * 1e9:.0f} ns: "
                  f"skip {SKIP_MAX * 1e9:.0f} ns")
        else:
            print(f"* run 0: start B (band 0, 0.45 V) within {PROBE_TOL * 100:.2f}% after "
                  f"{probe * 1e9:.1f} ns: skip {skip_b * 1e9:.1f} ns "
                  f"(start A {skip_a * 1e9:.1f} ns)")
        # run 1
        pts, idx = chain_estimates(s)
        run_points(s, "ends", "B", pts, skip_b)
        failures += sum(1 for p in pts if p.f <= 0)
        top = [max(pts[idx[(c, "hi")]].f, pts[idx[(c, "lo")]].f) for c in range(32)]
        bot = [min(pts[idx[(c, "hi")]].f, pts[idx[(c, "lo")]].f) for c in range(32)]
        curves = {c: [(s.lo, pts[idx[(c, "lo")]].f)]
                  + [(pts[idx[(c, f"fine{i}")]].vctrl, pts[idx[(c, f"fine{i}")]].f)
                     for i in (1, 2, 3)]
                  + [(s.hi, pts[idx[(c, "hi")]].f)] for c in (0, 31)}
        if failures:
            raise RuntimeError(f"{failures} readings of run 1 without their edges")
        # run 2: the centres (vdd/2) and vdd/2 +- dv; bands 0 and 31 have them from the
        # fine sweep (its points are vdd/2 - dv, vdd/2, vdd/2 + dv)
        want = {(c, sgn): pts[idx[(c, f"fine{i + 1}")]]
                for c in (0, 31) for i, sgn in enumerate((-1, 0, 1))}
        # the centre's place between a band's ends, from the fine sweeps
        rho = np.mean([want[(c, 0)].f / math.sqrt(top[c] * bot[c]) for c in (0, 31)])
        cest = [rho * math.sqrt(top[c] * bot[c]) for c in range(32)]
        cand = {}
        for target in (800e6, 400e6):
            order = sorted(range(32), key=lambda c: abs(cest[c] - target))
            # the second nearest too, unless the estimate (within about 1%) can't swap them
            close = abs(cest[order[1]] - target) - abs(cest[order[0]] - target) < 0.03 * target
            cand[target] = order[:2] if close else order[:1]
        pts2 = []
        for target, cs in cand.items():
            for c in cs:
                for sgn in ((-1, 0, 1) if c == cs[0] else (0,)):
                    if (c, sgn) not in want:
                        want[(c, sgn)] = Point(c, s.mid + sgn * s.dv,
                                               cest[c] * (1 + 0.08 * sgn))
                        pts2.append(want[(c, sgn)])
        extra = []
        if pts2:
            pts2.sort(key=lambda p: (p.band, p.vctrl))
            run_points(s, "centres", "B", pts2, skip_b)
            failures += sum(1 for p in pts2 if p.f <= 0)
            if failures:
                raise RuntimeError(f"{failures} readings of run 2 without their edges")
        chosen = {target: min(cs, key=lambda c: abs(want[(c, 0)].f - target))
                  for target, cs in cand.items()}
        for c in chosen.values():
            for sgn in (-1, 1):
                if (c, sgn) not in want:
                    want[(c, sgn)] = Point(c, s.mid + sgn * s.dv,
                                           want[(c, 0)].f * (1 + 0.08 * sgn))
                    extra.append(want[(c, sgn)])
        if extra:
            run_points(s, "centres2", "B", extra, skip_b)
            failures += sum(1 for p in extra if p.f <= 0)
            if failures:
                raise RuntimeError(f"{failures} readings of run 2 without their edges")
        b800, b400 = chosen[800e6], chosen[400e6]
        for c in (b800, b400):
            curves[c] = [(s.lo, pts[idx[(c, "lo")]].f)] + \
                [(s.mid + sgn * s.dv, want[(c, sgn)].f) for sgn in (-1, 0, 1)] + \
                [(s.hi, pts[idx[(c, "hi")]].f)]
        # run 3
        ps = plate_settle(s, pts[idx[(15, "hi")]].f, pts[idx[(16, "hi")]].f)
        # run 4: start A at the same points and time steps
        pairs = [pts[idx[(0, "lo")]], pts[idx[(0, "hi")]], pts[idx[(31, "lo")]],
                 pts[idx[(31, "hi")]], want[(b800, 0)], want[(b400, 0)]]
        ptsa = [Point(p.band, p.vctrl, p.fest) for p in pairs]
        run_points(s, "start_a", "A", ptsa, skip_a)
        fa = sum(1 for p in ptsa if p.f <= 0)
        failures += fa

        # ---- figures
        ov = [(top[c + 1] - bot[c]) / top[c + 1] * 100 for c in range(31)]
        slopes, monerr = [], 0
        for c in range(32):
            ch = (top[c] - bot[c]) / (s.hi - s.lo) / 1e6
            if pts[idx[(c, "hi")]].f <= pts[idx[(c, "lo")]].f:
                monerr += 1
                ch = -abs(ch)
            slopes.append(ch)
        for c, cv in curves.items():
            for (v0, f0), (v1, f1) in zip(cv, cv[1:]):
                slopes.append((f1 - f0) / (v1 - v0) / 1e6)
                if f1 <= f0:
                    monerr += 1
        alls = pts + pts2 + extra + ptsa
        drift = max(abs(p.f2 / p.f1 - 1) * 100 for p in alls if p.f1 > 0)
        fig["f_min_mhz"] = min(bot) / 1e6
        fig["f_max_mhz"] = max(top) / 1e6
        fig["overlap_min_pct"] = min(ov)
        fig["start_difference_pct"] = (
            max(abs(pa.f / pb.f - 1) * 100 for pa, pb in zip(ptsa, pairs)) if fa == 0
            else FAIL["start_difference_pct"])
        fig["settle_drift_pct"] = drift
        fig["kvco_min_mhz_per_v"] = min(slopes)
        fig["kvco_max_mhz_per_v"] = max(slopes)
        fig["monotonic_errors"] = monerr
        fig["bank_span"] = max(top) / min(bot)
        fig["band_800"] = b800
        fig["band_400"] = b400
        fig["kvco_800_mhz_per_v"] = (want[(b800, 1)].f - want[(b800, -1)].f) / (2 * s.dv) / 1e6
        fig["kvco_400_mhz_per_v"] = (want[(b400, 1)].f - want[(b400, -1)].f) / (2 * s.dv) / 1e6
        fig["ring_power_mw"] = want[(b800, 0)].p
        if ps is None:
            failures += 1
            for k in ("plate_settle_ns", "plate_settle_up_ns", "plate_settle_down_ns"):
                fig[k] = FAIL[k]
        else:
            fig["plate_settle_up_ns"] = ps[0][0] * 1e9
            fig["plate_settle_down_ns"] = ps[1][0] * 1e9
            fig["plate_settle_ns"] = max(ps[0][0], ps[1][0]) * 1e9

        # ---- table
        print(f"* ring bench, corner {s.corner}, vdd {s.vdd} V: frequency table "
              f"(start B, {M_PER} periods after {skip_b * 1e9:.1f} ns, step T/{STEPS}), "
              f"'vctrl (V) f (MHz)' pairs")
        bycode = {}
        for p in pts + pts2 + extra:
            bycode.setdefault(p.band, {})[round(p.vctrl, 6)] = p.f
        for c in range(32):
            row = "  ".join(f"{v:.4f} {f / 1e6:.3f}" for v, f in sorted(bycode[c].items()))
            print(f"* code {c} : {row}")
        print(f"* overlap (%) of code c+1 on code c: " +
              " ".join(f"{x:.2f}" for x in ov))
        print("* start A against start B (band, vctrl, MHz A, MHz B, %): " + "; ".join(
            f"{pa.band} {pa.vctrl:.3f} {pa.f / 1e6:.3f} {pb.f / 1e6:.3f} "
            f"{(pa.f / pb.f - 1) * 100:+.4f}" for pa, pb in zip(ptsa, pairs)))
        if ps is not None:
            print(f"* run 3 (vdd/2): band 16 settles to {ps[0][1] / 1e6:.3f} MHz "
                  f"{ps[0][0] * 1e9:.1f} ns after the switch from 15, band 15 to "
                  f"{ps[1][1] / 1e6:.3f} MHz {ps[1][0] * 1e9:.1f} ns after the switch "
                  f"back (every period within {SETTLE_TOL * 100:.2f}%)")
    except Exception as err:        # an ngspice error, a missing file, too few edges ...
        print(f"ring: {type(err).__name__}: {err}")
        failures += 1
        fig = {}                    # nothing of this run stands
    for k, v in FAIL.items():       # what could not be measured prints as a failing value
        fig.setdefault(k, v)
    fig["measure_failures"] = failures
    fig["bench_seconds"] = round(time.time() - t_start)
    for k, v in fig.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    import cpu_time
    cpu_time.report()
    main()
