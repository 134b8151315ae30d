#!/usr/bin/env python3
"""drumbeat-ring's closed-loop bench (mode `loop`).

    python3 benches/drumbeat.py loop                       # in signoff (command bench)
    python3 benches/drumbeat.py loop --corner tt --out build/work/loop/X [--ratio N,k]
    python3 benches/drumbeat.py loop --corner tt --full [--behav all | ring,...] [--tstop US]

In signoff the environment gives SIGNOFF_HEADER (the corner's models and
`.param vdd`), SIGNOFF_NETLIST (the twelve leaf cells as transistors),
SIGNOFF_DIR (the work folder), SIGNOFF_CORNER and SIGNOFF_VDD. Outside signoff
(--corner) the script writes the header itself (benches/run_deck.py) and a cell
netlist that takes circuits/<cell>.spice for every cell except those named in
--behav, which come from benches/behav/<cell>.spice (bench models).

Cost decides the form (design review F8, docs/cost.md): the whole-transistor closed
loop takes well over 30 minutes a corner, so by default the bench makes the
specification's two runs, each figure naming its run:
  settle  the settling run: ring, phase buffers, selector and counter as one bench
          model, vcodiv (benches/behav/vcodiv.spice: a phase integrator whose fdiv
          rises every N + k/8 ring periods), fitted to this corner's transistor ring
          (step 1's tuning table of the chosen band, scaled to the ring as it runs in
          pll_core); bias, replica, pfd, cp, lpf, preset, lockdet and outbuf as
          transistors. No ring-rate signal is left in it, so it runs in minutes
          (docs/cost.md); its max step stays 25 ps, as in the other runs. From preset
          codes and vctrl = vdd/2, ref leading by 1 ns, 3.5 us after closing. Gives
          lock_time_us and static_phase_error_ps.
  ten     ten reference cycles with every block as transistors, started in lock
          (vctrl and C1 at the value that gives the target in the chosen band, ref
          leading by 200 ps): the count (each fdiv period is N + k/8 ring periods,
          ring period from clk_out), the correction's sign (vctrl rises over each cycle
          where fdiv lags by over 50 ps, falls where it leads), and power_mw at the
          target (800 MHz at N = 16, k = 0). A wrong count or sign fails the bench.
--full makes one closed-loop run of the whole given netlist instead (make loop-full).

The steps, as the start-up logic would do them:
 1. Band search: short runs of bias + replica + ring + the four phase buffers with
    vctrl at vdd/2 (the ring deck); a binary search over the 5 band bits (a higher code
    is slower) ends on the band whose frequency is nearest the target (N + k/8) * 50 MHz.
    Two more runs at vdd/2 -+ 0.1 V give Kvco, and the pump code is chosen for
    fc = Icp*R*Kvco/(2 pi (N + k/8)) = 2 MHz with R = 11 kOhm, Icp = 12.5 uA (code + 1).
    Four more give the band's tuning table from vdd/2 - 0.3 V to vdd/2 + 0.3 V. One
    open-loop run of pll_core, every block as transistors, vctrl starting on the filter
    where the table puts the target, measures the ring in place (clk_out); the table is
    scaled by the ratio (ring_core_offset_pct), and gives vctrl at the target (run
    ten's start).
 2. For each closed-loop run, an open-loop pre-run of pll_core (pump off, no ref) to
    learn when fdiv rises. The main run is the same up to the first ref edge, so the
    reference can be placed from it: ref stays low until one clearing edge 3 ns after
    an fdiv edge (it answers the dn that unanswered fdiv edges leave pending in a
    tristate PFD; without it the PFD starts a cycle out and pumps the wrong way), then
    rises every 20 ns from just before the next fdiv edge, so that ref leads fdiv by
    the run's phase error at the first comparison after the loop closes.
 3. Main run: rstb low for 5 ns; the loop closes (cp_en rises, and in run settle
    preset_en falls) 5 ns after the first regular reference edge; trap, max step T/50
    of 800 MHz, bounded by simulated time and a step limit.
Figures (lines `name = number`):
  lock_time_us           closing to the first reference cycle from which the phase
                         error stays within 50 ps of the settled error to the end of
                         the run (which must go on >= 0.5 us after it)
  static_phase_error_ps  the settled error: mean of (fdiv rising - ref rising) over
                         the run's last 0.25 us, which starts at least 0.25 us after
                         the lock instant; positive = fdiv lags ref
  power_mw               mean of -i(vdd) * vdd over whole reference cycles in lock
                         (the pll_core supply only; stimuli have their own sources)
  settle_sim_seconds, ten_sim_seconds (or sim_seconds with --full), ten_count_errors,
  ten_sign_errors, band_code, kvco_mhz_per_v, pump_code, ring_core_offset_pct (the ring
  in pll_core against the ring deck, at the same vctrl): for the record.
A figure that could not be measured is printed as a failing value (lock_time_us =
999, static_phase_error_ps = 99999, power_mw = 999) and the script exits non-zero;
so does any ngspice error. Each run's phase-error trace goes to <run>_phase_error.csv
in the work folder, and loop_notes.txt says which run made each figure.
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

CELLS = ["bias", "replica", "ring", "phasebuf", "selector", "counter", "pfd", "cp",
         "lpf", "preset", "lockdet", "outbuf"]
FREF = 50e6            # reference frequency
TREF = 1 / FREF
R_LPF = 11e3           # loop filter resistor (architecture, section Loop and budgets)
FC = 2e6               # loop bandwidth target
ICP_LSB = 12.5e-6      # pump current per code step: Icp = 12.5 uA * (code + 1)
TMAX = 1 / 800e6 / 50  # max time step: T/50 of the 800 MHz ring
PHASE0 = 1e-9          # ref leads fdiv by this much at the first comparison after closing
T_RSTB = 5e-9          # rstb low until here
T_CLOSE_MIN = 150e-9   # earliest closing: ring, bias and divider have started
LOCK_BAND = 50e-12     # lock: within 50 ps of the settled phase error
HOLD = 0.5e-6          # ... held at least this long to the end of the run
SETTLE_BEHAV = ["ring", "phasebuf", "selector", "counter"]  # run settle: one bench model, vcodiv
SETTLE_OFFSETS = (-0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3)  # vctrl - vdd/2 of the tuning table (V)
TMAX_SETTLE = TMAX     # run settle's max step: 100 ps moved the static error by 7 ps at tt
T_CORE = 120e-9        # in-core ring run: length; clk_out measured over its second half
PHASE_TEN = 200e-12    # run ten: ref leads fdiv by this much at its first comparison
T_START_TEN = 80e-9    # run ten: earliest closing (vctrl starts in lock; bias and ring start)
TEN_CYCLES = 10.6      # run ten: reference cycles after closing
FAIL = {"lock_time_us": 999, "static_phase_error_ps": 99999, "power_mw": 999}


# ---------------------------------------------------------------- measuring functions
def rising_edges(t, v, th):
    """Times where v crosses th upwards, linearly interpolated between time points."""
    t = np.asarray(t)
    v = np.asarray(v)
    i = np.nonzero((v[:-1] < th) & (v[1:] >= th))[0]
    return t[i] + (th - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def frequency(edges, t_from):
    """Mean frequency of the rising edges after t_from (None if fewer than 8)."""
    e = edges[edges >= t_from]
    if len(e) < 8:
        return None
    return (len(e) - 1) / (e[-1] - e[0])


def phase_errors(ref_edges, fdiv_edges, t_from):
    """Per reference cycle from t_from: (ref edge time, fdiv edge - ref edge), the fdiv
    edge taken as the one nearest the ref edge. Positive = fdiv lags ref."""
    out = []
    for tr in ref_edges[ref_edges >= t_from]:
        if len(fdiv_edges) == 0:
            break
        j = np.argmin(np.abs(fdiv_edges - tr))
        out.append((tr, fdiv_edges[j] - tr))
    return np.array(out).reshape(-1, 2)


def lock_time(pe, t_close, t_end, band=LOCK_BAND, hold=HOLD, settle_window=0.25e-6):
    """Lock instant from a phase-error trace pe[:, (t, error)].
    The settled error is the mean over the last settle_window of the trace; the lock
    instant is the first cycle from which every error stays within band of it. Returns
    (lock_time_s from t_close, settled error, lock instant) or None when the trace never
    settles or the run does not go on for hold after the lock instant."""
    if len(pe) < 5:
        return None
    tail = pe[pe[:, 0] >= t_end - settle_window, 1]
    if len(tail) < 3:
        return None
    settled = tail.mean()
    bad = np.nonzero(np.abs(pe[:, 1] - settled) >= band)[0]
    first = 0 if len(bad) == 0 else bad[-1] + 1
    if first >= len(pe):
        return None
    t_lock = pe[first, 0]
    if t_end - t_lock < hold:
        return None
    return t_lock - t_close, settled, t_lock


def supply_power(t, i_vdd, vdd, ref_edges, t_from):
    """Mean supply power (W) over whole reference cycles from t_from: -i(vdd) * vdd
    integrated (trapezoid) between the first and last ref edge after t_from."""
    e = ref_edges[ref_edges >= t_from]
    if len(e) < 2:
        return None
    t0, t1 = e[0], e[-1]
    tg = np.concatenate(([t0], t[(t > t0) & (t < t1)], [t1]))
    p = -np.interp(tg, t, i_vdd) * vdd
    return float(np.sum((p[1:] + p[:-1]) / 2 * np.diff(tg)) / (t1 - t0))


# ---------------------------------------------------------------- ngspice plumbing
def read_raw(path):
    """ngspice binary raw file (one real plot) -> dict name -> numpy array."""
    data = pathlib.Path(path).read_bytes()
    k = data.index(b"Binary:\n")
    head = data[:k].decode(errors="replace").splitlines()
    nvar = int(next(l for l in head if l.startswith("No. Variables:")).split(":")[1])
    npts = int(next(l for l in head if l.startswith("No. Points:")).split(":")[1])
    iv = head.index("Variables:")
    names = [head[iv + 1 + n].split()[1].lower() for n in range(nvar)]
    arr = np.frombuffer(data[k + 8:k + 8 + 8 * nvar * npts], dtype="<f8")
    npts = len(arr) // nvar
    arr = arr[:npts * nvar].reshape(npts, nvar)
    return {n: arr[:, j] for j, n in enumerate(names)}


def run_ngspice(deck_text, name, workdir):
    """Write deck `name`.sp into workdir and run ngspice -b there. Returns the log.
    Raises RuntimeError on a non-zero exit or an error line."""
    deck = workdir / f"{name}.sp"
    deck.write_text(deck_text)
    r = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True,
                       text=True, errors="replace")
    log = r.stdout + r.stderr
    (workdir / f"{name}.log").write_text(log)
    bad = re.search(r"^\s*(Error|error)\b.*$|Timestep too small.*$|could not find.*$",
                    log, re.M)
    if r.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed in {name}.sp (exit {r.returncode}): "
                           f"{bad.group(0) if bad else log[-500:]}")
    return log


class Setup:
    """Where the models and cells come from, and where runs go. `base` is the cell
    netlist as given: signoff's transistor cells, or in a development run the
    circuits/ files with the cells named in --behav taken from benches/behav/."""

    def __init__(self, args):
        if args.corner is None and "SIGNOFF_HEADER" in os.environ:
            if args.behav:
                sys.exit("drumbeat: --behav is for development runs, not signoff")
            self.workdir = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
            self.header = os.environ["SIGNOFF_HEADER"]
            self.base = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
            self.corner = os.environ.get("SIGNOFF_CORNER", "?")
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.behav = []
        else:
            import tomllib
            from run_deck import header
            corner = args.corner or "tt"
            limits = tomllib.loads((ROOT / "signoff" / "drumbeat.limits.toml").read_text())
            corners = {c["name"]: c for c in limits["corner"]}
            if corner not in corners:
                sys.exit(f"drumbeat: no corner {corner} in the limits file")
            self.corner = corner
            self.vdd = float(corners[corner]["vdd"])
            self.workdir = pathlib.Path(args.out or ROOT / "build" / "run" /
                                        f"loop-{corner}").resolve()
            self.workdir.mkdir(parents=True, exist_ok=True)
            (self.workdir / "header.spice").write_text(header(corners[corner]))
            items = [c for c in args.behav.split(",") if c]
            but = {c[len("all-but-"):] for c in items if c.startswith("all-but-")}
            if "all" in items:
                behav = list(CELLS)
            elif but:
                behav = [c for c in CELLS if c not in but] + \
                    [c for c in items if not c.startswith("all-but-")]
                items = list(but)
            else:
                behav = items
            unknown = [c for c in set(items) | set(behav) if c not in CELLS and c != "all"]
            if unknown:
                sys.exit(f"drumbeat: unknown cells in --behav: {unknown}")
            if ("ring" in behav) != ("replica" in behav):
                print("note: the behavioural ring goes with the behavioural replica; "
                      "both are taken as bench models")
                behav = sorted(set(behav) | {"ring", "replica"})
            self.behav = behav
            parts = []
            for c in CELLS:
                src = (ROOT / "benches" / "behav" if c in behav else ROOT / "circuits") \
                    / f"{c}.spice"
                if not src.exists():
                    sys.exit(f"drumbeat: missing {src} (name it in --behav?)")
                parts.append(f"* ---- {src.relative_to(ROOT)}\n" + src.read_text())
            self.base = "\n".join(parts)
            self.header = str(self.workdir / "header.spice")
        (self.workdir / ".spiceinit").write_text("set num_threads=1\n")
        self.netlist = str(self.workdir / "cells.spice")
        pathlib.Path(self.netlist).write_text(self.base + "\n")

    def includes(self, netlist=None, core=None):
        return (f".include {self.header}\n.include {netlist or self.netlist}\n"
                f".include {core or ROOT / 'circuits' / 'pll_core.spice'}\n")

    def settle_core(self, table_v, table_f, n_eff):
        """Write pll_core_settle.spice: circuits/pll_core.spice with the instances of
        ring, phasebuf, selector and counter replaced by the bench model vcodiv
        (benches/behav/vcodiv.spice), its table f_ring(vctrl) / (N + k/8) filled in.
        Every other block stays the transistor cell of the netlist."""
        core = (ROOT / "circuits" / "pll_core.spice").read_text()
        out, dropped = [], []
        lines = core.splitlines()
        i = 0
        while i < len(lines):
            line = lines[i]
            inst = [line]
            while i + 1 < len(lines) and lines[i + 1].startswith("+"):
                i += 1
                inst.append(lines[i])
            i += 1
            words = " ".join(x.lstrip("+") for x in inst).split()
            if words and words[0].lower().startswith("x") and words[-1].lower() in SETTLE_BEHAV:
                dropped.append(words[-1].lower())
                continue
            if words and words[0].lower() == ".ends":
                out.append("* run settle: ring, phase buffers, selector and counter as one bench "
                           "model (vcodiv)")
                out.append("xvcodiv vdd vss vctrl fdiv ph0 vcodiv")
            out.extend(inst)
        if sorted(set(dropped)) != sorted(SETTLE_BEHAV) or len(dropped) != 7:
            raise RuntimeError(f"pll_core: expected ring, 4 phasebuf, selector and counter "
                               f"instances to replace, found {dropped}")
        model = (ROOT / "benches" / "behav" / "vcodiv.spice").read_text()
        # the end segments carried on to 0 V and vdd, floored at 1% of the lowest
        tv, tf = list(table_v), [f / n_eff for f in table_f]
        floor = 0.01 * tf[0]
        lo = max(tf[0] - (tf[1] - tf[0]) / (tv[1] - tv[0]) * tv[0], floor)
        hi = tf[-1] + (tf[-1] - tf[-2]) / (tv[-1] - tv[-2]) * (self.vdd - tv[-1])
        pairs = [(0.0, lo)] + list(zip(tv, tf)) + [(self.vdd, hi)]
        fields = {"@TABLE@": ", ".join(f"{v:.5f}, {f:.6e}" for v, f in pairs),
                  "@VDD@": f"{self.vdd}"}
        for key, val in fields.items():
            if key not in model:
                raise RuntimeError(f"benches/behav/vcodiv.spice has no field {key}")
            model = model.replace(key, val)
        path = self.workdir / "pll_core_settle.spice"
        path.write_text("* generated by benches/drumbeat.py (run settle): pll_core with the "
                        "bench model vcodiv\n" + model + "\n" + "\n".join(out) + "\n")
        return str(path)


def code_sources(prefix, value, nbits, vdd_expr="{vdd}"):
    """DC sources for a binary code: prefix0 = LSB."""
    return "".join(f"v{prefix}{b} {prefix}{b} 0 {vdd_expr if (value >> b) & 1 else 0}\n"
                   for b in range(nbits))


# ---------------------------------------------------------------- step 1: band and pump
def ring_deck(setup, band, vctrl_offset, tstop=60e-9):
    return f"""drumbeat loop bench: ring frequency, band {band}, vctrl = vdd/2 + {vctrl_offset}
{setup.includes()}
vvdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vvc vctrl 0 {{vdd/2 + {vctrl_offset}}}
{code_sources('b', band, 5)}
* the pump's mirror diode stands in as 60 kOhm (10 uA -> 0.6 V)
rcp vdd ib_cp 60k
xbias vdd 0 en ib_cp ib_rep bias
xrep  vdd 0 vctrl ib_rep vbp vbn replica
xring vdd 0 vbp vbn b0 b1 b2 b3 b4 o0p o0n o1p o1n o2p o2n o3p o3n ring
xpb0  vdd 0 o0p o0n ph0 ph4 phasebuf
xpb1  vdd 0 o1p o1n ph1 ph5 phasebuf
xpb2  vdd 0 o2p o2n ph2 ph6 phasebuf
xpb3  vdd 0 o3p o3n ph3 ph7 phasebuf
* a 100 ps kick so that a symmetric ring leaves its balanced point
ikick o0p 0 pulse(0 50u 1n 10p 10p 100p 1)
.options method=trap
.save v(ph0)
.control
set num_threads=1
set filetype=binary
stop after {int(20 * tstop / TMAX)}
tran {TMAX} {tstop} 0 {TMAX}
write ring.raw v(ph0)
.endc
.end
"""


def ring_frequency(setup, band, vctrl_offset=0.0, tstop=60e-9):
    run_ngspice(ring_deck(setup, band, vctrl_offset, tstop), "ring", setup.workdir)
    d = read_raw(setup.workdir / "ring.raw")
    if d["time"][-1] < tstop * 0.999:
        raise RuntimeError("ring run stopped before its end (step limit)")
    f = frequency(rising_edges(d["time"], d["v(ph0)"], setup.vdd / 2), tstop / 2)
    if f is None:
        raise RuntimeError(f"ring does not oscillate at band {band}")
    return f


def band_search(setup, f_target, log):
    """Binary search as the logic does it: the largest code whose frequency is still
    >= target, then that code or the next, whichever is nearer the target."""
    seen = {}

    def f(code):
        if code not in seen:
            seen[code] = ring_frequency(setup, code)
            log(f"band {code:2d}: {seen[code] / 1e6:8.2f} MHz at vctrl = vdd/2")
        return seen[code]

    code = 0
    for bit in (16, 8, 4, 2, 1):
        if f(code | bit) >= f_target:
            code |= bit
    if code < 31 and abs(f(code + 1) - f_target) < abs(f(code) - f_target):
        code += 1
    return code, f(code)


def tuning_table(setup, band, known, log):
    """The chosen band's tuning curve from the ring deck: (vctrl, f) at vdd/2 + each of
    SETTLE_OFFSETS; `known` = {offset: f} already measured."""
    vs, fs = [], []
    for off in SETTLE_OFFSETS:
        f = known.get(off)
        if f is None:
            f = ring_frequency(setup, band, off)
        vs.append(setup.vdd / 2 + off)
        fs.append(f)
    if any(b <= a for a, b in zip(fs, fs[1:])):
        raise RuntimeError(f"band {band}: the tuning curve does not rise with vctrl: "
                           f"{[round(f / 1e6, 2) for f in fs]} MHz")
    log(f"band {band} tuning (ring deck): " + ", ".join(
        f"{v:.3f} V {f / 1e6:.2f}" for v, f in zip(vs, fs)) + " MHz")
    return np.array(vs), np.array(fs)


def core_frequency(setup, n, k, band, icp, vctrl):
    """The ring's frequency inside pll_core (every block as transistors, loop open, pump
    and preset off, vctrl and C1 starting at `vctrl` on the filter, as in run ten), from
    clk_out over the run's second half."""
    run_ngspice(loop_deck(setup, setup.netlist, n, k, band, icp, None, 0, 0, T_CORE, "core",
                          preset=False, save=("v(clk_out)",), ic_vctrl=vctrl),
                "core", setup.workdir)
    d = read_raw(setup.workdir / "core.raw")
    if d["time"][-1] < T_CORE * 0.999:
        raise RuntimeError("in-core ring run stopped before its end (step limit)")
    f = frequency(rising_edges(d["time"], d["v(clk_out)"], setup.vdd / 2), T_CORE / 2)
    if f is None:
        raise RuntimeError("in-core ring run: clk_out does not toggle")
    return f


def pump_code(kvco, n_eff):
    """Pump code for fc = Icp*R*Kvco/(2 pi N) = FC, Icp = ICP_LSB*(code + 1)."""
    icp = 2 * math.pi * FC * n_eff / (R_LPF * kvco)
    return max(0, min(15, round(icp / ICP_LSB) - 1))


# ---------------------------------------------------------------- steps 2 and 3: the loop
def loop_deck(setup, netlist, n, k, band, icp, ref_start, t_clear, t_close, tstop, name,
              preset=True, ic_vctrl=None, save=(), core=None, tmax=TMAX):
    """pll_core with its stimuli. ref_start None: no reference and the loop stays open
    (the pre-run). Else ref stays low until one clearing edge at t_clear (it resets the
    dn that the unanswered fdiv edges left pending in the tristate PFD), then rises
    every 20 ns from ref_start (two sources in series; their pulses never overlap).
    preset: preset_en holds vctrl at vdd/2 until t_close; else preset_en stays low and
    ic_vctrl sets vctrl and the filter's C1 at time 0 (a run started in lock).
    core: a pll_core file other than circuits/pll_core.spice (run settle's); tmax: the
    max time step."""
    v = "{vdd}"
    pre_on = (f"vpre preset_en 0 pwl(0 {v} {t_close:.6e} {v} {t_close + 100e-12:.6e} 0)\n"
              if preset else "vpre preset_en 0 0\n")
    if ref_start is None:
        ref = "vref ref 0 0\n"
        ctl = (f"vpre preset_en 0 {v}\n" if preset else "vpre preset_en 0 0\n") + \
            "vcpen cp_en 0 0\n"
    else:
        ref = (f"vrefc ref refp pulse(0 {v} {t_clear:.6e} 50p 50p 5n 1)\n"
               f"vref refp 0 pulse(0 {v} {ref_start:.6e} 50p 50p 10n {TREF})\n")
        ctl = pre_on + \
            f"vcpen cp_en 0 pwl(0 0 {t_close:.6e} 0 {t_close + 100e-12:.6e} {v})\n"
    ic = "" if ic_vctrl is None else \
        f".ic v(vctrl)={ic_vctrl:.5f} v(xpll.xlpf.z)={ic_vctrl:.5f}\n"
    # a deterministic start: without it a symmetric ring leaves its balanced point on
    # numerical noise, and the pre-run's fdiv timing would not hold in the main run
    # (run settle's core has no ring: vcodiv starts at phase 0)
    kick = "" if core is not None else ".ic v(xpll.o0p)={vdd} v(xpll.o0n)={vdd/2}\n"
    nodes = " ".join(["v(ref)", "v(fdiv)", "v(vctrl)", "v(inlock)", "i(vvdd)", *save])
    return f"""drumbeat loop bench: pll_core, N = {n}, k = {k}, band {band}, pump code {icp}
{setup.includes(netlist, core)}
* pll_core's supply alone: power is measured on vvdd; stimuli have their own sources
vvdd vdd 0 {v}
ven en 0 {v}
vrstb rstb 0 pwl(0 0 {T_RSTB} 0 {T_RSTB + 100e-12} {v})
{ref}{ctl}{code_sources('n', n, 5)}{code_sources('k', k, 3)}{code_sources('b', band, 5)}{code_sources('i', icp, 4)}
xpll vdd 0 ref rstb en n0 n1 n2 n3 n4 k0 k1 k2 b0 b1 b2 b3 b4 i0 i1 i2 i3 cp_en preset_en
+ clk_out fdiv inlock vctrl pll_core
* the clock tree's root on clk_out; light loads on the logic's inputs
cclk clk_out 0 250f
cfdiv fdiv 0 2f
cinl inlock 0 2f
{kick}{ic}.options method=trap
.save {nodes}
.control
set num_threads=1
set filetype=binary
stop after {int(20 * tstop / tmax)}
tran {tmax} {tstop:.6e} 0 {tmax}
write {name}.raw {nodes}
.endc
.end
"""


def closed_loop(setup, netlist, name, n, k, band, icp, phase0, t_min, run_after_close,
                log, preset=True, ic_vctrl=None, save=(), core=None, tmax=TMAX):
    """Pre-run (loop open) to learn when fdiv rises, then the main run with the loop
    closed and ref leading fdiv by phase0 at the first comparison. Returns the main
    run's waveforms and edges."""
    vdd = setup.vdd
    t_pre = t_min + 4 * TREF
    run_ngspice(loop_deck(setup, netlist, n, k, band, icp, None, 0, 0, t_pre, name + "_pre",
                          preset=preset, ic_vctrl=ic_vctrl, core=core, tmax=tmax),
                name + "_pre", setup.workdir)
    d = read_raw(setup.workdir / f"{name}_pre.raw")
    fd = rising_edges(d["time"], d["v(fdiv)"], vdd / 2)
    fd_late = fd[fd > t_min - TREF]
    if len(fd_late) < 3:
        raise RuntimeError(f"{name}: no fdiv edges in the open-loop pre-run")
    f_open = (n + k / 8) / np.diff(fd_late).mean()
    log(f"{name}: open loop, fdiv period {np.diff(fd_late).mean() * 1e9:.3f} ns "
        f"(ring {f_open / 1e6:.2f} MHz)")
    # ref is absent until tf0 + 3 ns: one clearing edge there pairs the PFD (its dn
    # is pending from the unanswered fdiv edges); the regular ref then starts phase0
    # before fdiv's next edge, the loop closes 5 ns later, and the first comparison
    # with the pump on comes one reference period after that, ref leading by phase0.
    tf0 = fd_late[0]
    t_clear = tf0 + 3e-9
    t_ref1 = fd_late[2] - phase0        # first comparison after closing
    ref_start = t_ref1 - TREF - 25e-12  # the 50 ps ramp crosses vdd/2 at +25 ps
    t_close = t_ref1 - TREF + 5e-9      # 5 ns after the first regular ref edge
    tstop = t_close + run_after_close
    log(f"{name}: closing at {t_close * 1e9:.2f} ns, first comparison at "
        f"{t_ref1 * 1e9:.2f} ns, run to {tstop * 1e6:.3f} us")
    t0 = time.time()
    run_ngspice(loop_deck(setup, netlist, n, k, band, icp, ref_start, t_clear, t_close,
                          tstop, name, preset=preset, ic_vctrl=ic_vctrl, save=save,
                          core=core, tmax=tmax),
                name, setup.workdir)
    secs = time.time() - t0
    d = read_raw(setup.workdir / f"{name}.raw")
    t = d["time"]
    if t[-1] < tstop * 0.999:
        raise RuntimeError(f"{name}: main run stopped at {t[-1] * 1e6:.3f} us (step limit)")
    refe = rising_edges(t, d["v(ref)"], vdd / 2)
    fde = rising_edges(t, d["v(fdiv)"], vdd / 2)
    pe = phase_errors(refe, fde, t_close)
    vc = np.interp(pe[:, 0], t, d["v(vctrl)"]) if len(pe) else []
    with open(setup.workdir / f"{name}_phase_error.csv", "w") as fh:
        fh.write("t_ref_us,phase_error_ps,vctrl_v\n")
        for (tr, e), vv in zip(pe, vc):
            fh.write(f"{tr * 1e6:.6f},{e * 1e12:.2f},{vv:.5f}\n")
    return {"d": d, "t": t, "refe": refe, "fde": fde, "pe": pe, "t_close": t_close,
            "t_ref1": t_ref1, "seconds": secs, "f_open": f_open}


def settle_figures(r, figures, log):
    """Lock time (from closing) and static error of a closed-loop run into `figures`;
    returns the lock instant, or None when the run does not lock and hold."""
    lk = lock_time(r["pe"], r["t_close"], r["t"][-1])
    if lk is None:
        log("no lock: the phase error does not settle within 50 ps for 0.5 us")
        return None
    lt, settled, t_lock = lk
    tail = r["pe"][r["pe"][:, 0] >= t_lock, 1]
    log(f"locked at {t_lock * 1e6:.3f} us ({lt * 1e6:.3f} us after closing); settled error "
        f"{settled * 1e12:.1f} ps, spread after lock {(tail.max() - tail.min()) * 1e12:.1f} ps "
        f"p-p, vctrl at end {r['d']['v(vctrl)'][-1]:.4f} V")
    figures["lock_time_us"] = lt * 1e6
    figures["static_phase_error_ps"] = settled * 1e12
    return t_lock


def window_mean(t, v, t0, t1):
    """Mean of v over [t0, t1] (trapezoid on the simulation's own points)."""
    tg = np.concatenate(([t0], t[(t > t0) & (t < t1)], [t1]))
    vg = np.interp(tg, t, v)
    return float(np.sum((vg[1:] + vg[:-1]) / 2 * np.diff(tg)) / (t1 - t0))


def ten_cycle_checks(r, n_eff, vdd, log):
    """Checks of the run started in lock.
    Count: every fdiv period is n_eff ring periods, within 1/16 of a ring period, the
    ring period taken from clk_out in that same fdiv period.
    Correction's sign: over each reference cycle whose error is over 50 ps, vctrl steps
    the way that shrinks it (up when fdiv lags ref), read from just before the earlier
    of the two edges to 1.5 ns after the later one; the step is the pump's charge on C2,
    Icp*|error|/C2, several mV, against a drift of about 1 mV from the previous cycle's
    R-C2 relaxation. (C1's voltage is logged, not judged: it lags the pump's charge by
    that relaxation, about 11 ns, so over ten cycles it need not follow the summed
    error's sign; the first CI run judged it and failed at ff on that lag.)"""
    t, d = r["t"], r["d"]
    fde = r["fde"][r["fde"] >= r["t_ref1"] - TREF / 2]
    clk = rising_edges(t, d["v(clk_out)"], vdd / 2)
    count_err, ratios = 0, []
    for a, b in zip(fde[:-1], fde[1:]):
        c = clk[(clk >= a) & (clk <= b)]
        if len(c) < 3:
            count_err += 1
            continue
        ratio = (b - a) / np.diff(c).mean()
        ratios.append(ratio)
        if abs(ratio - n_eff) > 1 / 16:
            count_err += 1
    if len(ratios) < 9:
        count_err += 9 - len(ratios)
    vc = d["v(vctrl)"]
    sign_err, checked, steps = 0, 0, []
    for tr, e in r["pe"]:
        ta, tb = min(tr, tr + e) - 0.5e-9, max(tr, tr + e) + 1.5e-9
        if abs(e) <= 50e-12 or tb > t[-1]:
            continue
        dv = np.interp(tb, t, vc) - np.interp(ta, t, vc)
        steps.append(dv)
        checked += 1
        if dv * e <= 0:
            sign_err += 1
    total = r["pe"][:, 1].sum()
    dz = d["v(xpll.xlpf.z)"][-1] - np.interp(r["t_ref1"] - 1e-9, t, d["v(xpll.xlpf.z)"])
    log(f"ten cycles: fdiv periods / ring period = "
        f"{', '.join(f'{x:.3f}' for x in ratios)} (expected {n_eff:.3f}); phase errors (ps) "
        f"{', '.join(f'{x * 1e12:.0f}' for x in r['pe'][:, 1])}; vctrl steps (mV) "
        f"{', '.join(f'{x * 1e3:.1f}' for x in steps)}; C1 moved {dz * 1e3:.2f} mV for a "
        f"summed error of {total * 1e12:.0f} ps; {checked} sign checks, {sign_err} wrong")
    if checked == 0:
        sign_err += 1
    return count_err, sign_err


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("mode", choices=["loop"])
    ap.add_argument("--corner", help="development run at this corner (else signoff's)")
    ap.add_argument("--out", help="work folder of a development run")
    ap.add_argument("--behav", default="", help="cells taken from benches/behav/: "
                    "all, a list (ring,selector,...), or all-but-CELL,... (with --full)")
    ap.add_argument("--full", action="store_true",
                    help="one closed-loop run of the whole given netlist (every block as "
                    "transistors unless --behav) instead of the two runs")
    ap.add_argument("--ratio", default="16,0", help="N,k (default 16,0)")
    ap.add_argument("--tstop", type=float, help="main settling run's length after closing, "
                    "in us (default 3.5)")
    args = ap.parse_args()
    setup = Setup(args)
    if setup.behav and not args.full:
        sys.exit("drumbeat: --behav goes with --full")
    n, k = (int(x) for x in args.ratio.split(","))
    n_eff = n + k / 8
    f_target = n_eff * FREF
    vdd = setup.vdd
    notes = open(setup.workdir / "loop_notes.txt", "w")
    after = (args.tstop or 3.5) * 1e-6

    def log(msg):
        notes.write(msg + "\n")
        notes.flush()
        print("# " + msg)

    figures = dict(FAIL)
    ok = True
    try:
        log(f"corner {setup.corner}, vdd {vdd}, N = {n}, k = {k}, target "
            f"{f_target / 1e6:.3f} MHz, behavioural cells: {','.join(setup.behav) or 'none'}")
        band, f_band = band_search(setup, f_target, log)
        f_hi = ring_frequency(setup, band, +0.1)
        f_lo = ring_frequency(setup, band, -0.1)
        kvco = (f_hi - f_lo) / 0.2
        icp = pump_code(kvco, n_eff)
        log(f"band {band} ({f_band / 1e6:.2f} MHz), Kvco {kvco / 1e6:.1f} MHz/V, "
            f"pump code {icp} (Icp {ICP_LSB * (icp + 1) * 1e6:.1f} uA, fc "
            f"{ICP_LSB * (icp + 1) * R_LPF * kvco / (2 * math.pi * n_eff) / 1e6:.2f} MHz)")
        print(f"band_code = {band}\nkvco_mhz_per_v = {kvco / 1e6:.2f}\npump_code = {icp}")

        if args.full:
            # one run: the whole given netlist, closed from preset codes and vctrl
            r = closed_loop(setup, setup.netlist, "loop", n, k, band, icp, PHASE0,
                            T_CLOSE_MIN, after, log)
            print(f"sim_seconds = {r['seconds']:.1f}")
            t_lock = settle_figures(r, figures, log)
            if t_lock is None:
                ok = False
            else:
                p = supply_power(r["t"], r["d"]["i(vvdd)"], vdd, r["refe"], t_lock)
                if p is None:
                    ok = False
                else:
                    figures["power_mw"] = p * 1e3
            log("every figure above: run loop (one closed-loop run of the given netlist)")
        else:
            # The chosen band's tuning curve from the ring deck, scaled to the ring as it
            # runs inside pll_core (one open-loop run of pll_core, every block as
            # transistors, vctrl starting where the table puts the target).
            tv, tf = tuning_table(setup, band, {0.0: f_band, 0.1: f_hi, -0.1: f_lo}, log)
            if not tf[0] < f_target < tf[-1]:
                raise RuntimeError(f"band {band} does not reach {f_target / 1e6:.2f} MHz "
                                   f"within vdd/2 -+ 0.3 V")
            v_est = float(np.interp(f_target, tf, tv))
            f_core = core_frequency(setup, n, k, band, icp, v_est)
            scale = f_core / f_target
            tf = tf * scale
            if not tf[0] < f_target < tf[-1]:
                raise RuntimeError(f"band {band} in pll_core does not reach "
                                   f"{f_target / 1e6:.2f} MHz within vdd/2 -+ 0.3 V")
            v_lock = float(np.interp(f_target, tf, tv))
            log(f"in-core ring: {f_core / 1e6:.2f} MHz at {v_est:.4f} V, where the ring deck "
                f"gives {f_target / 1e6:.2f} MHz: the table is scaled by {scale:.5f}; the "
                f"target lies at vctrl = {v_lock:.4f} V")
            print(f"ring_core_offset_pct = {(scale - 1) * 100:.3f}")
            # Run settle: ring, phase buffers, selector and counter as one bench model
            # (vcodiv) with that table; bias, replica, pfd, cp, lpf, preset, lockdet and
            # outbuf as transistors.
            core_a = setup.settle_core(tv, tf, n_eff)
            log(f"run settle: vcodiv (bench model) in place of {', '.join(SETTLE_BEHAV)}, "
                f"fitted to the table above; every other block as transistors; max step "
                f"{TMAX_SETTLE * 1e12:.0f} ps")
            ra = closed_loop(setup, setup.netlist, "settle", n, k, band, icp, PHASE0,
                             T_CLOSE_MIN, after, log, core=core_a, tmax=TMAX_SETTLE)
            print(f"settle_sim_seconds = {ra['seconds']:.1f}")
            if settle_figures(ra, figures, log) is None:
                ok = False
            # Run B, ten reference cycles with every block as transistors, started in lock:
            # vctrl (and C1) at the value that gives the target in this band, ref leading
            # fdiv by PHASE_TEN at the first comparison.
            log(f"run ten: every block as transistors, vctrl and C1 start at "
                f"{v_lock:.4f} V, ref leads fdiv by {PHASE_TEN * 1e12:.0f} ps")
            rb = closed_loop(setup, setup.netlist, "ten", n, k, band, icp, PHASE_TEN,
                             T_START_TEN, TEN_CYCLES * TREF, log, preset=False,
                             ic_vctrl=v_lock, save=("v(clk_out)", "v(xpll.xlpf.z)"))
            print(f"ten_sim_seconds = {rb['seconds']:.1f}")
            count_err, sign_err = ten_cycle_checks(rb, n_eff, vdd, log)
            print(f"ten_count_errors = {count_err}\nten_sign_errors = {sign_err}")
            p = supply_power(rb["t"], rb["d"]["i(vvdd)"], vdd, rb["refe"],
                             rb["t_ref1"] + 4 * TREF - 1e-9)
            if p is None:
                ok = False
            else:
                figures["power_mw"] = p * 1e3
            if count_err or sign_err:
                log("run ten: the count or the correction's sign is wrong: the two runs "
                    "do not show lock on transistors")
                ok = False
            log("lock_time_us and static_phase_error_ps: run settle; power_mw: run ten "
                "(the specification's two runs, design review F8)")
    except (RuntimeError, ValueError, StopIteration, FileNotFoundError) as e:
        log(f"failed: {e}")
        ok = False
    print(f"lock_time_us = {figures['lock_time_us']:.4g}")
    print(f"static_phase_error_ps = {figures['static_phase_error_ps']:.6g}")
    print(f"power_mw = {figures['power_mw']:.4g}")
    sys.exit(0 if ok else 1)


if __name__ == "__main__":
    main()
