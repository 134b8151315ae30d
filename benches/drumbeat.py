#!/usr/bin/env python3
"""drumbeat-ring's closed-loop bench (mode `loop`) and the model's bench (mode `model`).

    python3 benches/drumbeat.py model                       # in signoff (command bench)
    python3 benches/drumbeat.py model --corner tt [--out DIR] [--plant FILE] [--jobs J]
    python3 benches/drumbeat.py loop                        # in signoff (command bench)
    python3 benches/drumbeat.py loop --corner tt --out build/run/loop/X [--seed N] [--jobs J]
    python3 benches/drumbeat.py loop --corner tt --full [--ratio N,k] [--behav all | ring,...]
                                     [--tstop US]          # make loop-full, make loop-behav

In signoff the environment gives SIGNOFF_HEADER (the corner's models, `.param vdd`,
`.temp`), SIGNOFF_NETLIST (the twelve leaf cells as transistors), SIGNOFF_DIR (the work
folder), SIGNOFF_CORNER, SIGNOFF_PROCESS and SIGNOFF_VDD; circuits/pll_core.spice is
included after the cells. Outside signoff (--corner) the script writes the header itself
(benches/run_deck.py's header(); with --seed N: MC_MM_SWITCH=1 and `.option seed=N`) and
a cell netlist of circuits/<cell>.spice, except the cells named in --behav (with --full),
which come from benches/behav/<cell>.spice (bench models).

Every ngspice process runs one thread and is driven through a pipe (ngspice -p DECK): the
script sends each command, reads its output and checks it for errors. The deck is
<run>.sp, the commands sent <run>.cmd (`ngspice -p <run>.sp < <run>.cmd` replays a run),
the output <run>.log, all in the work folder. At most --jobs (3) processes run at once.
Clocks and codes enter through kit cells (design review R5): ref through
sky130_fd_sc_hd__clkbuf_4, every code and control bit (n, k, b, i, en, rstb, cp_en,
preset_en) through sky130_fd_sc_hd__buf_2, each from a source with 300 ps edges and then
a short wire (100 Ohm, 2 x 5 fF); clk_out carries 250 fF, fdiv the clock pin and inlock
the data pin of a sky130_fd_sc_hd__dfxtp_1 (the logic's first flip-flops; the latter
clocked by ref). Drivers and loads have their own supply: power_mw is pll_core's alone.
Trap integration; the maximum step is T/50 of the 800 MHz ring (25 ps); at ff 12.5 ps for
the ring deck and pll_core, where it halves Newton's iterations (TMAX_FF), and 10 ps for
the search deck, where it takes a fifth fewer than 12.5 ps (TMAX_FF_SEARCH).

Mode model: the phase-domain model (model/drumbeat_model.py) on a plant measured here, at
the corner, on transistors (design review R7: only what the model's figures need), in up to
--jobs ngspice processes side by side:
  ring    two search-deck sessions (bias, replica, ring and the four phase buffers of
          pll_core): every band's centre at vctrl = vdd/2, and the tuning shape of
          SHAPE_BANDS at shape_offsets (the window's ends and 0.2 V beyond them, design
          review R23); the first session runs the logic's band search for 800 MHz first
  parts   benches/loop_parts.py: the pump's up and down currents against vctrl at every
          code (DC sweeps), the PFD's minimum pulse, the filter's R, C1 and the capacitance
          on vctrl (.ac), the pump's enable transient and its charge loss with vctrl free
          on its node (C_sw)
  noise   benches/ring_noise.py: the ring's impulse sensitivity and device noise, its bias
          lines, the phase buffers and outbuf, divider and PFD, the pump (at 800 MHz)
  delays  benches/phase_delays.py: the divider's per-phase delay errors, nominal and
          DELAY_SEEDS mismatch samples (second review, case 2)
The plant goes to plant.json in the work folder (and to --plant). Figures, each the model's:
  phase_margin_deg        the least over the 65 ratios, each in the band the search picks
                          with the pump table's code, at its lock vctrl
  bandwidth_mhz           printed twice: the least and the greatest unity-gain frequency
  lock_time_us            the worst over every ratio, from preset codes and vdd/2, from the
                          worst starts that the logic's loop closing leaves (design review R9)
  relock_time_us          the worst over every 1/8 step that keeps the band (R6, R23)
  jitter_ps               integer mode, the worst N; the log gives each source's share
  frac_spur_dbc           k = 1, the worst N and the worst of the delays' samples; where
                          the delays run fails (a sample whose divider does not divide
                          right), its failing value 0, with delays_failed = 1: the other
                          figures do not use the delays and are still judged
  for the record: band_800, vctrl_800_v, kvco_800_mhz_per_v, characterisation_seconds,
  model_seconds, bench_seconds.
The log (model_notes.txt) gives each ratio's band, code, Kvco, Icp, fc and margin.

Cost decides the form (design review F8 and R7, docs/cost.md): the specification's two
runs in place of the whole-transistor closed loop, each figure naming its run. No
in-core ring run and no pre-run.
 1. Search deck (one ngspice session, `search`): bias, replica, ring and the four phase
    buffers of pll_core. The band search, as the start-up logic does it (binary search
    over the 5 band bits at vctrl = vdd/2, a higher code slower, ending on the band
    nearest the target), for 16 + 0 (800 MHz) and 15 + 7/8 (793.75 MHz) together, each
    band run once; then vdd/2 -+ 0.1 V in each chosen band: Kvco, the pump code for
    fc = Icp R Kvco / (2 pi (N + k/8)) = 2 MHz (Icp = 12.5 uA (code + 1), R = 11 kOhm),
    and the vctrl where the target lies (a parabola through the three points). Each run
    is T_SEARCH long, the frequency from ph0's edges after T_SEARCH_FROM.
 2. Three ngspice processes side by side:
    ring      the ring deck: pll_core's ring side with every load pll_core puts on it:
              bias, replica, ring, the four phase buffers, outbuf on ph0 with 250 fF and
              every other instance that pll_core hangs on the phases (outbuf's
              first-stage copies on ph1..ph7, design review R4), and the selector's input
              multiplexers copied from the selector cell (its MUX0 tree and flat MUX1,
              select lines held where they sit at k = 0 after reset, MUX0 = ph0 and
              MUX1 = ph1, and their outputs loaded by the selector's next gates); the
              pump (off) is left out, its mirror diode on the bias's ib_cp standing in as
              60 kOhm; vctrl from a source; the ring started by pll_core's .ic kick.
              Each run T_RING long, frequency after T_RING_FROM. The band of 16 + 0 on
              the TABLE_STEP grid from 0.1 V below the lower of vdd/2 and its target's
              vctrl to 0.1 V above the higher (the tuning table of run settle), and each
              run ten's starting vctrl in its band (the point where run ten runs). The
              search deck differs from it by the phases' loads and at ff by its step
              as well (the ring deck against the search deck at vdd/2 in the chosen band,
              2026-12-21: +0.14% at tt, +0.22% at ss, -0.015% at ff).
    ten       (16 + 0) and ten_frac (15 + 7/8): every block as transistors, started in
              lock (vctrl and the filter's C1 at the target's vctrl, no preset; n is
              N_RESET = 8 until T_START, so that the counter, which loads n in reset,
              gives its first fdiv edge 8 ring periods after rstb, about 12 ns, and
              loads N on it), ref
              leading fdiv by PHASE_TEN at the first comparison, TEN_COMPARISONS
              comparisons. Count: every fdiv period is N + k/8 ring periods within 1/16
              (the ring's frequency a line through clk_out's edges from one fdiv period
              before to one after). Sign: over every reference cycle whose error is over
              50 ps, vctrl steps the way that shrinks it (up when fdiv lags), read from
              0.5 ns before the earlier edge to 1.5 ns after the later one (the pump's
              charge on C2, several mV; C1 is logged, not judged: it lags that charge by
              the R-C2 relaxation). power_mw (16 + 0) over whole reference cycles from the
              fifth comparison on. The ring's frequency (a line through clk_out's edges
              from the first comparison to the end) against the ring deck at the mean
              vctrl over the same stretch gives ring_deck_agreement_pct (design review
              R1); the deck there: straight between its points on either side (one is
              where the run started, a few mV away), or that point moved along Kvco.
    settle    (16 + 0) takes the ring deck's process when that ends: ring, phase
              buffers, selector and counter as one bench model, vcodiv
              (benches/behav/vcodiv.spice: a phase integrator whose fdiv rises every
              N + k/8 ring periods) through the ring deck's table (no scaling: design
              review R1); bias, replica, pfd, cp, lpf, preset, lockdet and outbuf as
              transistors. From preset codes and vctrl = vdd/2, ref leading by PHASE0 at
              the first comparison. It ends at the first check (every SETTLE_CHECK) where
              the lock instant is followed by LOCK_COUNT reference cycles (the logic's lock
              count) and HOLD, at most SETTLE_AFTER after closing (a lock as late as
              T_LOCK_ALLOW, the slowest corner's with margin). Gives lock_time_us,
              static_phase_error_ps and inlock_low_cycles.
 Placing ref (every closed-loop run): ref is absent while the run starts. The session
 stops the run at the first rising edge of fdiv after T_START (tA), places one clearing
 ref edge at tA + 3 ns (it answers the dn that unanswered fdiv edges leave pending in the
 tristate PFD; without it the PFD starts a cycle out and pumps the wrong way) and closes
 the loop at tA + 5 ns (cp_en rises, and in run settle preset_en falls). At tA + T_PREDICT
 it stops again, measures the ref driver's delay on the clearing edge and predicts fdiv's
 next edge tB (next_fdiv: the closing itself moves vctrl), and starts the regular
 reference so that its first edge reaches pll_core PHASE before tB: the first comparison
 with the pump on; then it resumes to the end. In ten_frac the divider's cycles differ by
 the phases' spacing errors, so the first comparison's error differs from PHASE_TEN by
 tens of ps; the log gives it.
--full makes one closed-loop run of the whole given netlist instead (make loop-full),
from preset codes as run settle, at --ratio (default 16,0), ending as run settle or
--tstop us after closing.

Figures (lines `name = number`; loop_notes.txt names the run that made each):
  lock_time_us            run settle: closing to the first reference cycle from which
                          the phase error stays within 50 ps of the settled error to the
                          end of the run, which goes on >= 0.5 us after it
  static_phase_error_ps   run settle: the settled error, mean of (fdiv rising - ref
                          rising) over the run's last 0.25 us (>= 0.25 us after the lock
                          instant); positive = fdiv lags ref
  inlock_low_cycles       run settle (design review R8): reference cycles, from the 33rd
                          after the lock instant to the end of the run, where inlock is
                          low at ref's rising edge at pll_core's pin (where the logic's
                          synchroniser samples it, half a cycle after lockdet registers
                          it on ref's falling edge); fewer than HOLD / TREF such cycles:
                          not measured
  power_mw                run ten: mean of -i(vdd) * vdd, pll_core's supply alone
  ten_count_errors, ten_sign_errors              run ten (16 + 0)
  ten_frac_count_errors, ten_frac_sign_errors    run ten_frac (15 + 7/8, design review R2)
  ring_deck_agreement_pct runs ten and ten_frac: |f(ring in pll_core) / f(ring deck at the
                          same vctrl) - 1| * 100, the worse of the two
  model_error_pct         the model (model/drumbeat_model.py, model_replay) against runs
                          settle and ten: the greatest cycle-by-cycle difference of the two
                          phase-error traces as a share of the run's first error, the worse
                          of the two; the model from the run's first comparison (its ref
                          edge, error, vctrl and C1's plate), its ring the ring deck's table
                          (run ten: times the ring measured in pll_core over the run), its
                          pump, PFD and filter measured in this bench (benches/loop_parts.py,
                          beside the runs); each trace to <run>_model_trace.csv
  for the record: band_code, kvco_mhz_per_v, pump_code (16 + 0), band_code_frac,
  kvco_frac_mhz_per_v, pump_code_frac, and the wall time of each process and of the bench
  (search_seconds, ring_seconds, settle_seconds, ten_seconds, ten_frac_seconds,
  bench_seconds).
A figure that could not be measured is printed as a failing value (FAIL below) and the
script exits non-zero; so does any ngspice error. Each run's phase-error trace goes to
<run>_phase_error.csv in the work folder.
"""
import argparse
import json
import math
import os
import pathlib
import re
import subprocess
import sys
import threading
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
from waveforms import read_raw  # noqa: E402
from run_deck import drop_dangling_loads, instances as instance_lines, load_refused  # noqa: E402

CELLS = ["bias", "replica", "ring", "phasebuf", "selector", "counter", "pfd", "cp",
         "lpf", "preset", "lockdet", "outbuf"]
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
STDCELLS = f"{PDK}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
FREF = 50e6            # reference frequency
TREF = 1 / FREF
R_LPF = 11e3           # loop filter resistor (architecture, section Loop and budgets)
FC = 2e6               # loop bandwidth target
ICP_LSB = 12.5e-6      # pump current per code step: Icp = 12.5 uA * (code + 1)
TMAX = 1 / 800e6 / 50  # max time step: T/50 of the 800 MHz ring (run settle too: a 100 ps
                       # step moved its static error by 7 ps at tt)
TMAX_FF = TMAX / 2     # ... of the ring-rate runs at ff: there (-40 C) the edges are so sharp
                       # that 25 ps steps cost twice the Newton iterations of 12.5 ps steps
                       # (ring deck 12986 against 5792 over 15 ns, pll_core 20862 against
                       # 11327 over 30 ns); at tt 12.5 ps costs 1.5 times more, and run
                       # settle (no ring-rate signal) is cheapest at 25 ps at tt and ff.
                       # pll_core at ff over 30 ns: 12364 iterations at 12.5 ps, 13991 at
                       # 10 ps, 24619 at 16.7 ps (the ring deck 11125 at 12.5, 12688 at 10)
TMAX_FF_SEARCH = TMAX / 2.5  # ... of the search deck at ff (no loads on the phases): 10 ps
                       # steps take 6200-6800 iterations a run in every band, none rejected,
                       # where 12.5 ps take 6100-11000 (rejected steps at the phase buffers'
                       # edges); its frequencies 0.004-0.025% above 12.5 ps's
TARGET = (16, 0)       # run settle, run ten and the power: 800 MHz
TARGET_FRAC = (15, 7)  # run ten_frac: 15 + 7/8, 793.75 MHz, seven advances a cycle (R2)
PHASE0 = 1e-9          # run settle: ref leads fdiv by this at the first comparison
PHASE_TEN = 200e-12    # run ten: ref leads fdiv by this at the first comparison
T_RSTB = 2e-9          # rstb low until here
T_START = 5e-9         # ref is placed from the first fdiv edge after this
N_RESET = 8            # runs ten: n until T_START (the counter loads it in reset, so the
                       # first fdiv edge comes 8 ring periods after rstb rather than N),
                       # then N: loaded on that edge, it gives the first comparison's cycle
EDGE = 300e-12         # edges of every stimulus source (into the kit cells)
LOCK_BAND = 50e-12     # lock: within 50 ps of the settled phase error
HOLD = 0.5e-6          # ... held at least this long to the end of the run
SETTLE_WINDOW = 0.25e-6  # the settled error: mean over the run's last 0.25 us
LOCK_COUNT = 32        # the logic's lock: 32 consecutive cycles in the window (R8)
T_LOCK_ALLOW = 1.6e-6  # run settle: the latest lock it can show (the slowest corner's lock
                       # with margin, docs/cost.md), followed by LOCK_COUNT cycles and HOLD
SETTLE_AFTER = T_LOCK_ALLOW + LOCK_COUNT * TREF + HOLD
SETTLE_CHECK = 0.1e-6  # run settle ends at the first check, every SETTLE_CHECK, where the
                       # lock instant is followed by LOCK_COUNT cycles and HOLD
TEN_COMPARISONS = 10   # run ten: comparisons after closing
T_PREDICT = 13e-9      # the session predicts fdiv's next edge this long after the first
TABLE_STEP = 0.1       # the tuning table: vctrl - vdd/2 on this grid, from 0.1 V below the
                       # lower of vdd/2 and the target's vctrl to 0.1 V above the higher (run
                       # settle's vctrl goes from vdd/2 to there; 10 mV past it at tt)
T_SEARCH, T_SEARCH_FROM = 16e-9, 6e-9  # search deck: run length, frequency from here
T_RING, T_RING_FROM = 28e-9, 15e-9     # ring deck: the same (after the .ic kick the
                                       # ring and the AC-coupled phase buffers settle to
                                       # 0.05% in 4-13 ns: the ring bench's measured skip)
MIN_SPACING = 0.005    # a table point nearer than this (V) to another one is not added
AGREE_SPAN = 0.05      # run ten's mean vctrl lies within this of a ring deck point (the
                       # pump's pulses through R lift the mean 10-30 mV above the start)
SETTLE_BEHAV = ["ring", "phasebuf", "selector", "counter"]  # run settle: one bench model, vcodiv
# the ring deck drops these cells of pll_core (the selector is kept as its input muxes)
DECK_DROP = {"selector", "counter", "pfd", "cp", "lpf", "preset", "lockdet"}
# the selector's register and control nets at k = 0 after reset: MUX0 = ph0 (gray 000),
# MUX1 = ph1 (gray 001), advance low. "vdd"/"vss" are the levels.
SELECTOR_STATE = {"a0": "vss", "a0b": "vdd", "a1": "vss", "a1b": "vdd", "a2": "vss",
                  "a2b": "vdd", "m0": "vdd", "m0b": "vss", "m1": "vss", "m1b": "vdd",
                  "m2": "vss", "m2b": "vdd", "adv": "vss"}
FAIL = {"lock_time_us": 999, "static_phase_error_ps": 99999, "power_mw": 999,
        "ten_count_errors": 999, "ten_sign_errors": 999, "ten_frac_count_errors": 999,
        "ten_frac_sign_errors": 999, "inlock_low_cycles": 999,
        "ring_deck_agreement_pct": 999, "model_error_pct": 999}
FORMAT = {"lock_time_us": ".4g", "static_phase_error_ps": ".6g", "power_mw": ".4g",
          "ring_deck_agreement_pct": ".4g", "model_error_pct": ".4g"}


# ---------------------------------------------------------------- measuring functions
def rising_edges(t, v, th):
    """Times where v crosses th upwards, linearly interpolated between time points."""
    t = np.asarray(t)
    v = np.asarray(v)
    i = np.nonzero((v[:-1] < th) & (v[1:] >= th))[0]
    return t[i] + (th - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def frequency(edges, t_from, least=8):
    """Mean frequency of the rising edges after t_from (None if fewer than `least`)."""
    e = edges[edges >= t_from]
    if len(e) < least:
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


def lock_time(pe, t_close, t_end, band=LOCK_BAND, hold=HOLD, settle_window=SETTLE_WINDOW):
    """Lock instant from a phase-error trace pe[:, (t, error)].
    The settled error is the mean over the last settle_window of the trace; the lock
    instant is the first cycle from which every error stays within band of it. Returns
    (lock_time_s from t_close, settled error, index of the lock cycle in pe) or None when
    the trace never settles or the run does not go on for hold after the lock instant."""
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
    if t_end - t_lock < hold or t_end - settle_window < t_lock + settle_window:
        return None
    return t_lock - t_close, settled, first


def supply_power(t, i_vdd, vdd, ref_edges, t_from):
    """Mean supply power (W) over whole reference cycles from t_from: -i(vdd) * vdd
    integrated (trapezoid) between the first and last ref edge after t_from."""
    e = ref_edges[ref_edges >= t_from]
    if len(e) < 2:
        return None
    return -window_mean(t, i_vdd, e[0], e[-1]) * vdd


def window_mean(t, v, t0, t1):
    """Mean of v over [t0, t1] (trapezoid on the simulation's own points)."""
    tg = np.concatenate(([t0], t[(t > t0) & (t < t1)], [t1]))
    vg = np.interp(tg, t, v)
    return float(np.sum((vg[1:] + vg[:-1]) / 2 * np.diff(tg)) / (t1 - t0))


# ---------------------------------------------------------------- ngspice plumbing
ERROR_RE = re.compile(r"^\s*(Error|error)\b.*$|Timestep too small.*$|could not find.*$"
                      r"|singular matrix.*$|^.*aborted.*$|^.*out of memory.*$"
                      r"|^.*simulation not started.*$|^Warning: No job.*$", re.M)

class Session:
    """One ngspice process in pipe mode (ngspice -p DECK, one thread), driven command by
    command. Each command's output is read up to an echoed marker, written to
    <name>.log and checked for error lines (RuntimeError); the commands go to
    <name>.cmd, so `ngspice -p <name>.sp < <name>.cmd` replays the session."""
    MARK = "@@drumbeat-done@@"
    slots = threading.Semaphore(3)   # ngspice processes at once (--jobs)
    alive = []                       # sessions whose process runs

    def __init__(self, workdir, name, deck_text):
        self.name = name
        self.workdir = workdir
        (workdir / f"{name}.sp").write_text(deck_text)
        self.logf = open(workdir / f"{name}.log", "w")
        self.cmdf = open(workdir / f"{name}.cmd", "w")
        Session.slots.acquire()
        self.t0 = time.time()
        self.p = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=workdir,
                                  stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                  stderr=subprocess.STDOUT, text=True, errors="replace",
                                  bufsize=1)
        self.open = True
        Session.alive.append(self)
        try:
            # the deck's load: setcirc lists the circuit when ngspice took it
            text = self.cmd("set num_threads=1", "set noaskquit", "set filetype=binary",
                            "setcirc")
            bad = load_refused(text.splitlines())
            if bad:
                raise RuntimeError(f"{name}: ngspice did not load {name}.sp: " +
                                   " | ".join(bad))
        except RuntimeError:
            self.close(check=False)
            raise

    def cmd(self, *lines, allow=None):
        """Send lines; return their output. An error line fails the run unless it
        matches `allow` (a regular expression)."""
        for line in lines:
            self.cmdf.write(line + "\n")
        self.cmdf.flush()
        try:
            self.p.stdin.write("\n".join(lines) + f"\necho {self.MARK}\n")
            self.p.stdin.flush()
        except BrokenPipeError:
            raise RuntimeError(f"{self.name}: ngspice has ended (see {self.name}.log)")
        out = []
        while True:
            line = self.p.stdout.readline()
            if not line:
                self.logf.write("\n".join(out) + "\n")
                self.logf.flush()
                raise RuntimeError(f"{self.name}: ngspice ended during "
                                   f"'{lines[-1]}' (see {self.name}.log)")
            if line.strip() == self.MARK:
                break
            out.append(line.rstrip("\n"))
        text = "\n".join(out)
        self.logf.write(text + "\n")
        self.logf.flush()
        for m in ERROR_RE.finditer(text):
            if allow is None or not re.search(allow, m.group(0)):
                raise RuntimeError(f"{self.name}: ngspice: {m.group(0).strip()}")
        return text

    def meas(self, name, spec):
        """`meas tran NAME SPEC` on the data so far; None when it finds nothing."""
        text = self.cmd(f"meas tran {name} {spec}",
                        allow=r"measure|out of interval|failed")
        m = re.search(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)", text, re.M)
        return float(m.group(1)) if m else None

    def now(self):
        """Time of the last simulated point."""
        text = self.cmd("print time[length(time)-1]")
        m = re.search(r"=\s*([-+0-9.eE]+)", text)
        if not m:
            raise RuntimeError(f"{self.name}: cannot read the simulated time")
        return float(m.group(1))

    def close(self, check=True):
        """End the process (and free its slot); returns its wall time in seconds."""
        if not self.open:
            return time.time() - self.t0
        self.open = False
        Session.alive.remove(self)
        try:
            self.p.stdin.write("quit\n")
            self.p.stdin.flush()
        except BrokenPipeError:
            pass
        rest = self.p.stdout.read()
        self.p.wait()
        Session.slots.release()
        self.logf.write(rest)
        self.logf.close()
        self.cmdf.close()
        if check and self.p.returncode != 0:
            raise RuntimeError(f"{self.name}: ngspice exit {self.p.returncode}")
        return time.time() - self.t0


class Setup:
    """Where the models and cells come from, and where runs go. `base` is the cell
    netlist as given: signoff's transistor cells, or in a development run the
    circuits/ files with the cells named in --behav taken from benches/behav/."""

    def __init__(self, args):
        self.behav = []
        if args.corner is None and "SIGNOFF_HEADER" in os.environ:
            if args.behav:
                sys.exit("drumbeat: --behav is for development runs, not signoff")
            self.workdir = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
            self.header = os.environ["SIGNOFF_HEADER"]
            self.base = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
            self.corner = os.environ.get("SIGNOFF_CORNER", "?")
            self.process = os.environ.get("SIGNOFF_PROCESS", self.corner)
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = os.environ.get("SIGNOFF_TEMP", "?")
        else:
            import tomllib
            from run_deck import header, mismatch_header
            corner = args.corner or "tt"
            limits = tomllib.loads((ROOT / "signoff" / "drumbeat.limits.toml").read_text())
            corners = {c["name"]: c for c in limits["corner"]}
            if corner not in corners:
                sys.exit(f"drumbeat: no corner {corner} in the limits file")
            self.corner = corner
            self.process = corners[corner]["process"]
            self.vdd = float(corners[corner]["vdd"])
            self.temp = corners[corner]["temp"]
            self.workdir = pathlib.Path(args.out or ROOT / "build" / "run" /
                                        f"{args.mode}-{corner}").resolve()
            self.workdir.mkdir(parents=True, exist_ok=True)
            head = header(corners[corner])
            if args.seed is not None:
                head = mismatch_header(head, args.seed, "drumbeat")
            (self.workdir / "header.spice").write_text(head)
            self.behav = self.behav_cells(args.behav)
            parts = []
            for c in CELLS:
                src = (ROOT / "benches" / "behav" if c in self.behav else ROOT / "circuits") \
                    / f"{c}.spice"
                if not src.exists():
                    sys.exit(f"drumbeat: missing {src} (name it in --behav?)")
                parts.append(f"* ---- {src.relative_to(ROOT)}\n" + src.read_text())
            self.base = "\n".join(parts)
            self.header = str(self.workdir / "header.spice")
        self.tmax_ring = TMAX_FF if self.process == "ff" else TMAX
        self.tmax_search = TMAX_FF_SEARCH if self.process == "ff" else TMAX
        if not pathlib.Path(STDCELLS).exists():
            sys.exit(f"drumbeat: missing the kit's standard cells {STDCELLS}")
        # interactive unset: a deck that ngspice refuses at load ends the session with its
        # error where ngspice would ask "Run Spice anyway? y/n" and read the commands sent
        # meanwhile as answers (Session checks the load)
        (self.workdir / ".spiceinit").write_text("set num_threads=1\nunset interactive\n"
                                                 "set noaskquit\n")
        self.netlist = str(self.workdir / "cells.spice")
        pathlib.Path(self.netlist).write_text(self.base + "\n")
        self.core = str(ROOT / "circuits" / "pll_core.spice")

    @staticmethod
    def behav_cells(text):
        items = [c for c in text.split(",") if c]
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
        return behav

    def includes(self, core=None):
        return (f".include {self.header}\n.include {self.netlist}\n"
                f".include {core or self.core}\n.include {STDCELLS}\n")


# ---------------------------------------------------------------- netlist text
def instances(text):
    """Instance and dot lines of a netlist text, continuation lines joined, comments
    and inline `$` comments dropped: a list of token lists."""
    out = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1].extend(line[1:].split())
        else:
            out.append(line.split())
    return out


def split_instance(tokens):
    """An X line -> (name, nodes, subckt, parameters)."""
    i = len(tokens) - 1
    while "=" in tokens[i]:
        i -= 1
    return tokens[0], tokens[1:i], tokens[i], tokens[i + 1:]


def subckt_body(text, name):
    """(ports, body token lists) of `.subckt name` in a netlist text."""
    lines = instances(text)
    for j, t in enumerate(lines):
        if t[0].lower() == ".subckt" and t[1].lower() == name:
            body = []
            for u in lines[j + 1:]:
                if u[0].lower() == ".ends":
                    return [p.lower() for p in t[2:] if "=" not in p], body
                body.append(u)
    raise RuntimeError(f"no .subckt {name} in the netlist")


def pll_core_instances():
    ports, body = subckt_body((ROOT / "circuits" / "pll_core.spice").read_text(), "pll_core")
    return ports, [split_instance(t) for t in body if t[0].lower().startswith("x")]


def ring_deck_lines(setup):
    """pll_core's ring side with its loads, as top-level lines (the nets keep pll_core's
    names; vss is a node held at 0): every instance of pll_core but those of DECK_DROP
    (the pump among them: it loads no ring node), and the selector's input multiplexers
    (the instances of the selector cell on ph0..ph7, and the gates those drive) with its
    register nets at SELECTOR_STATE. Returns (lines, description)."""
    ports, insts = pll_core_instances()
    driven = {"vdd", "vss", "en", "b0", "b1", "b2", "b3", "b4", "vctrl", "clk_out"}
    out, kept, sel = [], [], None
    for name, nodes, sub, par in insts:
        s = sub.lower()
        if s == "selector":
            sel = (name, [x.lower() for x in nodes])
        if s in DECK_DROP:
            continue
        nodes = [x.lower() for x in nodes]
        bad = [x for x in nodes if x in ports and x not in driven]
        if bad:
            raise RuntimeError(f"ring deck: pll_core's {name} ({sub}) uses the ports {bad}, "
                               "which the ring deck does not drive")
        out.append(" ".join([name] + nodes + [sub] + par))
        kept.append(f"{name} ({sub})")
    if sel is None:
        raise RuntimeError("ring deck: pll_core has no selector instance")
    # the selector's input multiplexers, copied from the selector cell of the netlist
    if "selector" in setup.behav:
        return out, ", ".join(kept) + "; no selector inputs (the selector is a bench model)"
    sports, body = subckt_body(setup.base, "selector")
    if len(sports) != len(sel[1]):
        raise RuntimeError("ring deck: the selector's ports and pll_core's instance differ")
    pmap = dict(zip(sports, sel[1]))
    phnets = {f"ph{i}" for i in range(8)}
    sinst = [split_instance(t) for t in body if t[0].lower().startswith("x")]
    muxes = [x for x in sinst if any(pmap.get(n.lower()) in phnets for n in x[1])]
    outs = {x[1][-1].lower() for x in muxes}
    loads = [x for x in sinst if x not in muxes and outs & {n.lower() for n in x[1]}]
    outs |= {x[1][-1].lower() for x in loads}
    if len(muxes) != 2:
        raise RuntimeError(f"ring deck: expected the selector's two input multiplexers on "
                           f"ph0..ph7, found {[x[0] for x in muxes]}")
    for name, nodes, sub, par in muxes + loads:
        new = []
        for n in (x.lower() for x in nodes):
            if n in outs:
                # a net the copied gates drive themselves (clk_sw too, where a buffer on
                # the tree's output drives the port): its own net in the deck
                new.append(f"sel_{n}")
            elif n in pmap:
                new.append(pmap[n])
                if pmap[n] not in phnets | {"vdd", "vss"}:
                    raise RuntimeError(f"ring deck: the selector's {name} uses its port {n}")
            elif n in SELECTOR_STATE:
                new.append(SELECTOR_STATE[n])
            else:
                raise RuntimeError(f"ring deck: no level for the selector's net {n} "
                                   f"({name}); the selector cell has changed: update "
                                   "SELECTOR_STATE in benches/drumbeat.py")
        out.append(" ".join([f"xsel_{name}"] + new + [sub] + par))
    desc = (", ".join(kept) + "; the selector's " +
            ", ".join(f"{x[0]} ({x[2]})" for x in muxes + loads) +
            " at MUX0 = ph0, MUX1 = ph1, advance low")
    return out, desc


WIRE = """* a short wire from each driver: about 100 um of metal 1 (100 Ohm, 10 fF)
.subckt drumbeat_wire a b
rw a b 100
cwa a 0 5f
cwb b 0 5f
.ends drumbeat_wire
"""


def driver(net, source, cell="sky130_fd_sc_hd__buf_2", used=None):
    """`net` driven through a kit cell and the wire, the cell's input from `source`
    (a V-source line for node <net>_s without its name). A net that the core does not
    use (`used` given and without it) is tied to its source alone."""
    if used is not None and net not in used:
        return f"v{net}_s {net} 0 {source}\n"
    return (f"v{net}_s {net}_s 0 {source}\n"
            f"xd_{net} {net}_s 0 0 vdrv vdrv {net}_d {cell}\n"
            f"xw_{net} {net}_d {net} drumbeat_wire\n")


def code_drivers(prefix, value, nbits, used=None, start=None):
    """Code bits through kit buffers: prefix0 = LSB. Static at value; or with start =
    (value0, t): value0 until t, then value (each changing bit one EDGE ramp)."""
    out = []
    for b in range(nbits):
        lvl = "{vdd}" if (value >> b) & 1 else "0"
        if start is not None and ((start[0] ^ value) >> b) & 1:
            lvl0 = "{vdd}" if (start[0] >> b) & 1 else "0"
            lvl = f"pwl(0 {lvl0} {start[1]} {lvl0} {start[1] + EDGE} {lvl})"
        out.append(driver(f"{prefix}{b}", lvl, used=used))
    return "".join(out)


# ---------------------------------------------------------------- step 1: the ring deck
class RingDeck:
    """A ring deck in one ngspice session: f(band, vctrl) at ph0, each point run once.
    loaded: the ring deck proper, pll_core's ring side with every load that pll_core
    hangs on the ring and the phases (ring_deck_lines); else the search deck: bias,
    replica, ring and the four phase buffers alone (the phases' loads move the ring by
    -0.015% to +0.22% (ff, tt, ss, 2026-12-21): band choice and Kvco do not need them,
    run ten's start is that far from lock, and at ff they cost twice the time). Each run
    is t_run long (max step self.tmax), the frequency from ph0's edges after t_from; the
    .ic kick of every loop deck starts the ring."""

    def __init__(self, setup, log, loaded, name, t_run, t_from):
        self.setup, self.log, self.name = setup, log, name
        self.t_run, self.t_from = t_run, t_from
        self.tmax = setup.tmax_ring if loaded else setup.tmax_search
        if loaded:
            lines, self.desc = ring_deck_lines(setup)
        else:
            _, insts = pll_core_instances()
            keep = [x for x in insts if x[2].lower() in ("bias", "replica", "ring", "phasebuf")]
            lines = [" ".join([a] + b + [c] + d) for a, b, c, d in keep]
            self.desc = ", ".join(f"{x[0]} ({x[2]})" for x in keep)
        v = "{vdd}"
        deck = (f"drumbeat loop bench: {'ring deck' if loaded else 'search deck'}\n"
                f"{setup.includes(core=setup.core)}{WIRE}"
                f"vvdd vdd 0 {v}\nvvss vss 0 0\nvdrv vdrv 0 {v}\n"
                f"vvc vctrl 0 {{vdd/2}}\n"
                + driver("en", v) + code_drivers("b", 0, 5) +
                "* pll_core's instances\n" + "\n".join(lines) + "\n"
                "* the pump's mirror diode on the bias's ib_cp stands in as 60 kOhm (10 uA,\n"
                "* 0.6 V); the pump itself is left out (it loads no ring node)\n"
                "rcp vdd ib_cp 60k\n"
                + ("* clk_out's load as in the loop runs\ncclk clk_out 0 250f\n" if loaded
                   else "") +
                "* the .ic kick of every loop deck: a deterministic start\n"
                f".ic v(o0p)={v} v(o0n)={{vdd/2}}\n"
                ".options method=trap\n.save v(ph0)\n.end\n")
        self.s = Session(setup.workdir, name, deck)
        self.points, self.secs = {}, {}
        self.runs = 0

    def f(self, band, off):
        """Frequency of ph0 (Hz) at this band and vctrl = vdd/2 + off. A slow band that
        gives fewer than four edges in t_run is run again three times as long."""
        key = (band, round(off, 6))
        if key in self.points:
            return self.points[key]
        vdd, tmax = self.setup.vdd, self.tmax
        t0 = time.time()
        self.runs += 1
        name = f"{self.name}_{self.runs}"
        self.s.cmd(*[f"alter @vb{b}_s[dc] = {vdd if (band >> b) & 1 else 0}"
                     for b in range(5)],
                   f"alter @vvc[dc] = {vdd / 2 + off:.6f}")
        f = None
        for t_run in (self.t_run, 3 * self.t_run):
            self.s.cmd("delete all", f"stop after {int(20 * t_run / tmax)}",
                       f"tran {tmax} {t_run} 0 {tmax}",
                       f"write {name}.raw v(ph0)", "destroy all")
            d = read_raw(self.setup.workdir / f"{name}.raw")
            if d["time"][-1] < t_run * 0.999:
                raise RuntimeError(f"{self.name} run {name} stopped before its end "
                                   "(step limit)")
            f = frequency(rising_edges(d["time"], d["v(ph0)"], vdd / 2), self.t_from,
                          least=4)
            if f is not None:
                break
        self.secs[name] = time.time() - t0
        if f is None:
            raise RuntimeError(f"{self.name}: no oscillation at band {band}, vctrl = "
                               f"{vdd / 2 + off:.4f} V ({name})")
        self.points[key] = f
        self.log(f"{self.name} {name}: band {band:2d}, vctrl {vdd / 2 + off:.4f} V: "
                 f"{f / 1e6:9.3f} MHz ({self.secs[name]:.0f} s)")
        return f

    def band_search(self, f_target):
        """As the logic does it: the largest code whose frequency at vdd/2 is still
        >= target, then that code or the next, whichever is nearer the target."""
        code = 0
        for bit in (16, 8, 4, 2, 1):
            if self.f(code | bit, 0.0) >= f_target:
                code |= bit
        if code < 31 and abs(self.f(code + 1, 0.0) - f_target) < \
                abs(self.f(code, 0.0) - f_target):
            code += 1
        return code

    def table(self, band):
        """(vctrl, f) of every point run in this band, sorted by vctrl."""
        pts = sorted((self.setup.vdd / 2 + off, f) for (b, off), f in self.points.items()
                     if b == band)
        return np.array([p[0] for p in pts]), np.array([p[1] for p in pts])

    def near(self, band, v):
        """True when the band already has a point within MIN_SPACING of v."""
        tv, _ = self.table(band)
        return len(tv) > 0 and np.min(np.abs(tv - v)) < MIN_SPACING

    def close(self):
        secs = self.s.close()
        self.log(f"{self.name}: {self.runs} runs, {secs:.0f} s")
        return secs


def vctrl_for(tv, tf, f_target):
    """vctrl where a parabola through the table points gives f_target (the root nearest
    the points), or None."""
    c = np.polyfit(tv - tv.mean(), tf, 2)
    roots = np.roots([c[0], c[1], c[2] - f_target])
    roots = [r.real + tv.mean() for r in roots if abs(r.imag) < 1e-12]
    if not roots:
        return None
    return float(min(roots, key=lambda r: abs(r - tv.mean())))


def deck_frequency(tv, tf, v, kvco):
    """The ring deck at vctrl v: straight between the table's points on either side of
    v (one of them is the point where the run started, a few mV away), or where v lies
    beyond the table's points, the nearest one moved along Kvco (Hz/V). Returns (f, the
    nearest point's vctrl)."""
    j = int(np.argmin(np.abs(tv - v)))
    if tv[0] <= v <= tv[-1] and len(tv) > 1:
        return float(np.interp(v, tv, tf)), float(tv[j])
    return float(tf[j] + kvco * (v - tv[j])), float(tv[j])


def pump_code(kvco, n_eff):
    """Pump code for fc = Icp*R*Kvco/(2 pi N) = FC, Icp = ICP_LSB*(code + 1)."""
    icp = 2 * math.pi * FC * n_eff / (R_LPF * kvco)
    return max(0, min(15, round(icp / ICP_LSB) - 1))


# ---------------------------------------------------------------- step 2: the loop runs
def settle_core(setup, table_v, table_f, n_eff):
    """Write pll_core_settle.spice: circuits/pll_core.spice with the instances of ring,
    phasebuf, selector and counter replaced by the bench model vcodiv
    (benches/behav/vcodiv.spice), its table f_ring(vctrl) / (N + k/8) filled in, and
    the instances that hang on the other phases alone (outbuf's first-stage copies on
    ph1..ph7: nothing drives those phases here) left out. Every other block stays the
    transistor cell of the netlist. Returns (path, the ports its instances use)."""
    core = (ROOT / "circuits" / "pll_core.spice").read_text()
    ports, _ = pll_core_instances()
    phases = {f"ph{p}" for p in range(1, 8)}
    out, dropped, used, idle = [], [], set(), []
    for inst, words in instance_lines(core.splitlines()):
        if words and words[0].lower().startswith("x") and words[-1].lower() in SETTLE_BEHAV:
            dropped.append(words[-1].lower())
            continue
        if words and words[0].lower().startswith("x"):
            nets = {w.lower() for w in split_instance(words)[1]}
            if nets - {"vdd", "vss"} <= phases:
                idle.append(words[0])
                continue
            used |= nets
        if words and words[0].lower() == ".ends":
            out.append("* run settle: ring, phase buffers, selector and counter as one bench "
                       "model (vcodiv); left out, on ph1..ph7 alone: " + (" ".join(idle) or "none"))
            out.append("xvcodiv vdd vss vctrl fdiv ph0 vcodiv")
        out.extend(inst)
    if sorted(set(dropped)) != sorted(SETTLE_BEHAV) or len(dropped) != 7:
        raise RuntimeError(f"pll_core: expected ring, 4 phasebuf, selector and counter "
                           f"instances to replace, found {dropped}")
    out = drop_dangling_loads(out)
    model = (ROOT / "benches" / "behav" / "vcodiv.spice").read_text()
    # the end segments carried on to 0 V and vdd, floored at 1% of the lowest
    tv, tf = list(table_v), [f / n_eff for f in table_f]
    floor = 0.01 * tf[0]
    lo = max(tf[0] - (tf[1] - tf[0]) / (tv[1] - tv[0]) * tv[0], floor)
    hi = tf[-1] + (tf[-1] - tf[-2]) / (tv[-1] - tv[-2]) * (setup.vdd - tv[-1])
    pairs = [(0.0, lo)] + list(zip(tv, tf)) + [(setup.vdd, hi)]
    fields = {"@TABLE@": ", ".join(f"{v:.5f}, {f:.6e}" for v, f in pairs),
              "@VDD@": f"{setup.vdd}"}
    for key, val in fields.items():
        if key not in model:
            raise RuntimeError(f"benches/behav/vcodiv.spice has no field {key}")
        model = model.replace(key, val)
    path = setup.workdir / "pll_core_settle.spice"
    path.write_text("* generated by benches/drumbeat.py (run settle): pll_core with the "
                    "bench model vcodiv\n" + model + "\n" + "\n".join(out) + "\n")
    return str(path), (used | {"fdiv"}) & set(ports)


def loop_deck(setup, core, n, k, band, icp, preset, ic_vctrl, save, used=None):
    """pll_core (or run settle's core, `used` = the ports its cells use) with its drivers
    and loads. ref, cp_en and preset_en start idle (their pulses lie far beyond the run)
    and are placed by the session. preset: preset_en high until the closing; else low,
    and vctrl and the filter's C1 start at ic_vctrl (a run started in lock)."""
    v = "{vdd}"
    ring = used is None
    pre = f"pulse({v} 0 1 {EDGE} {EDGE} 1 2)" if preset else "0"
    # a run started in lock: vctrl held at vic through a switch while the operating
    # point is found (the filter's C1 follows through R), let go 1 ps later; vic is a
    # source, so the session can set it before the run (alter), as it sets the codes
    ic = "" if ic_vctrl is None else (
        f"vic vic 0 {ic_vctrl:.5f}\nvic_c vic_c 0 pwl(0 1 1p 0)\n"
        "sic vctrl vic vic_c 0 drumbeat_icsw\n"
        ".model drumbeat_icsw sw vt=0.5 vh=0 ron=1 roff=1e12\n")
    # a deterministic start: without it a symmetric ring leaves its balanced point on
    # numerical noise (run settle's core has no ring: vcodiv starts at phase 0; nor does
    # the behavioural ring of make loop-behav need it)
    kick = (".ic v(xpll.o0p)={vdd} v(xpll.o0n)={vdd/2}\n"
            if ring and "ring" not in setup.behav else "")
    # fdiv from the transistor counter drives the logic's flip-flop; vcodiv's fdiv is an
    # ideal source, which a load does not change
    fdiv_load = ("xl_fdiv fdiv 0 0 0 vdrv vdrv fdiv_q sky130_fd_sc_hd__dfxtp_1\n" if ring
                 else "* (vcodiv's fdiv is an ideal source: no load)\n")
    nodes = " ".join(["v(ref)", "v(fdiv)", "v(vctrl)", "v(inlock)", "i(vvdd)", *save])
    bits = (driver("rstb", f"pwl(0 0 {T_RSTB} 0 {T_RSTB + EDGE} {v})", used=used) +
            driver("cp_en", f"pulse(0 {v} 1 {EDGE} {EDGE} 1 2)", used=used) +
            driver("preset_en", pre, used=used) + driver("en", v, used=used) +
            code_drivers("n", n, 5, used, None if ic_vctrl is None else (N_RESET, T_START)) +
            code_drivers("k", k, 3, used) +
            code_drivers("b", band, 5, used) + code_drivers("i", icp, 4, used))
    return f"""drumbeat loop bench: pll_core, N = {n}, k = {k}, band {band}, pump code {icp}
{setup.includes(core)}{WIRE}
* pll_core's supply alone: power is measured on vvdd; drivers and loads have vdrv
vvdd vdd 0 {v}
vdrv vdrv 0 {v}
* ref: a clearing edge (vrefc) and the regular reference (vref) in series, both idle
* until the session places them; through a clock buffer and the wire
vrefc ref_s refp pulse(0 {v} 1 {EDGE} {EDGE} 5n 2)
vref refp 0 pulse(0 {v} 1 {EDGE} {EDGE} {TREF / 2 - EDGE:.4e} {TREF})
xd_ref ref_s 0 0 vdrv vdrv ref_d sky130_fd_sc_hd__clkbuf_4
xw_ref ref_d ref drumbeat_wire
* code and control bits through kit buffers and the wire
{bits}xpll vdd 0 ref rstb en n0 n1 n2 n3 n4 k0 k1 k2 b0 b1 b2 b3 b4 i0 i1 i2 i3 cp_en preset_en
+ clk_out fdiv inlock vctrl pll_core
* clk_out: the clock tree's root; fdiv and inlock into the logic's first flip-flops
cclk clk_out 0 250f
{fdiv_load}xl_inlock ref inlock 0 0 vdrv vdrv inlock_q sky130_fd_sc_hd__dfxtp_1
{kick}{ic}.options method=trap klu
.save {nodes}
.end
"""


def closed_loop(setup, name, core, n, k, band, icp, phase0, after, log, preset,
                ic_vctrl=None, save=(), used=None, done=None, plan=None):
    """One closed-loop run in one ngspice session (see the docstring, Placing ref):
    started open (no ref) and stopped at the first fdiv edge after T_START, tA; a
    clearing ref edge at tA + 3 ns and the loop closed at tA + 5 ns; stopped again at
    tA + T_PREDICT, where fdiv's next edge tB is predicted from the ring's phase
    (clk_out's edges; run settle: vcodiv's phase), and the regular ref started so that
    it reaches pll_core's pin phase0 before tB (the driver's delay measured on the
    clearing edge). after(t_close, t_ref1) gives the run's end. used: see loop_deck
    (run settle's core). done: done(t_close, None) gives the first check, and the run
    ends at the first check, every SETTLE_CHECK, where done(t_close, data so far) is
    true (run settle). plan: a function that waits for the band search and returns
    (band, pump code, starting vctrl), or None to give up; the session is loaded with
    placeholders meanwhile (its parse and set-up, 80-150 s, overlap the search)
    and set by alter. Returns its waveforms, edges and phase errors."""
    ring = used is None
    probe = ("v(clk_out)",) if ring else ("v(xpll.xvcodiv.phi)", "v(xpll.xvcodiv.fhz)")
    save = tuple(dict.fromkeys(tuple(save) + probe))
    s = Session(setup.workdir, name, loop_deck(setup, core, n, k, band, icp, preset,
                                               ic_vctrl, save, used))
    try:
        if plan is not None:
            got = plan()
            if got is None:
                s.close(check=False)
                return None
            band, icp, ic_vctrl = got
            s.cmd(*[f"alter @vb{j}_s[dc] = {setup.vdd if (band >> j) & 1 else 0}"
                    for j in range(5)],
                  *[f"alter @vi{j}_s[dc] = {setup.vdd if (icp >> j) & 1 else 0}"
                    for j in range(4)],
                  f"alter @vic[dc] = {ic_vctrl:.6f}")
            log(f"{name}: band {band}, pump code {icp}, vctrl and C1 start at "
                f"{ic_vctrl:.4f} V")
        return loop_session(s, setup, name, n, k, phase0, after, log, preset, save, ring,
                            done)
    except Exception:
        s.close(check=False)
        raise


def next_fdiv(d, t_a, t_close, n, k, ring):
    """fdiv's next rising edge after t_a, predicted from the data so far. The divider's
    cycle is n + k/8 ring periods, so tB is where the ring's phase has gone on by that
    much from t_a. The ring's phase is clk_out's edge count, a straight line fitted over
    the edges from t_a - 5 ns to the closing (at t_a + 5 ns; in runs ten t_a comes about
    10 ns after rstb, and the ring's first few ns after its start are slower); with k = 0
    a second line
    over the edges from 2 ns after the closing to now takes in how the closing moved
    vctrl. With k > 0 the selector's switching shifts ph0's edges by tens of ps (its
    load changes), too much for the few edges after the closing: the first line alone
    serves (in a run started in lock the closing moves fdiv's next edge by about 10 ps).
    Run settle: where vcodiv's phase phi has gone on by one, at its present rate fhz."""
    t = d["time"]
    if not ring:
        phi, fhz = d["v(xpll.xvcodiv.phi)"], d["v(xpll.xvcodiv.fhz)"]
        return t[-1] + (np.interp(t_a, t, phi) + 1 - phi[-1]) / fhz[-1]
    e = rising_edges(t, d["v(clk_out)"], np.max(d["v(clk_out)"]) / 2)
    idx = np.arange(len(e))
    before = (e >= t_a - 5e-9) & (e <= t_close)
    after = e >= t_close + 2e-9
    if before.sum() < 6 or (k == 0 and after.sum() < 4):
        raise RuntimeError("too few clk_out edges around the first fdiv edge")
    s1, c1 = np.polyfit(e[before], idx[before], 1)
    s2, c2 = np.polyfit(e[after], idx[after], 1) if k == 0 else (s1, c1)
    return (s1 * t_a + c1 + n + k / 8 - c2) / s2


def loop_session(s, setup, name, n, k, phase0, after, log, preset, save, ring, done):
    """closed_loop's session and the reading of its waveforms."""
    vdd = setup.vdd
    vm = vdd / 2
    tmax = setup.tmax_ring if ring else TMAX
    t_limit = T_START + 2 * TREF + after(0, 0) + 2 * TREF
    nlim = int(20 * t_limit / tmax)

    def go(*cond):
        s.cmd("delete all", *[f"stop when {c}" for c in cond], f"stop after {nlim}",
              "resume")

    s.cmd(f"stop when time > {T_START}", f"stop after {nlim}",
          f"tran {tmax} {t_limit:.6e} 0 {tmax}")
    go(f"v(fdiv) < {vm}")
    go(f"v(fdiv) > {vm}")
    t_a = s.meas("fd", f"when v(fdiv)={vm} rise=last")
    if t_a is None or t_a <= T_START or s.now() > t_a + TREF:
        raise RuntimeError(f"{name}: fdiv does not toggle after {T_START * 1e9:.0f} ns")
    t_clear = t_a + 3e-9
    t_close = t_a + 5e-9
    s.cmd(f"alter @vrefc[pulse] = [ 0 {vdd} {t_clear:.6e} {EDGE} {EDGE} 5e-9 2 ]",
          f"alter @vcp_en_s[pulse] = [ 0 {vdd} {t_close:.6e} {EDGE} {EDGE} 1 2 ]",
          *([f"alter @vpreset_en_s[pulse] = [ {vdd} 0 {t_close:.6e} {EDGE} {EDGE} 1 2 ]"]
            if preset else []))
    go(f"time > {t_a + T_PREDICT:.6e}")
    probe = ["v(ref)", "v(fdiv)"] + [x for x in save if x in
                                     ("v(clk_out)", "v(xpll.xvcodiv.phi)",
                                      "v(xpll.xvcodiv.fhz)")]
    s.cmd(f"write {name}_start.raw {' '.join(probe)}")
    d0 = read_raw(setup.workdir / f"{name}_start.raw")
    pins = rising_edges(d0["time"], d0["v(ref)"], vm)
    if len(pins) != 1 or not t_clear < pins[0] < t_clear + 2e-9:
        raise RuntimeError(f"{name}: the clearing ref edge does not reach pll_core")
    delay = pins[0] - t_clear
    t_b = next_fdiv(d0, t_a, t_close, n, k, ring)
    t_ref1 = t_b - phase0      # the first comparison with the pump on
    if t_ref1 - delay < d0["time"][-1] + 0.5e-9:
        raise RuntimeError(f"{name}: fdiv's next edge comes too soon to place ref")
    s.cmd(f"alter @vref[pulse] = [ 0 {vdd} {t_ref1 - delay:.6e} {EDGE} {EDGE} "
          f"{TREF / 2 - EDGE:.4e} {TREF} ]")
    t_end = after(t_close, t_ref1)
    if done is not None:
        # run settle: ends at the first check where its figures can be read
        t_check = done(t_close, None)
        while t_check < t_end:
            go(f"time > {t_check:.6e}")
            if s.now() < t_check:
                raise RuntimeError(f"{name}: stopped before {t_check * 1e6:.3f} us "
                                   "(step limit)")
            s.cmd(f"write {name}_part.raw v(ref) v(fdiv)")
            if done(t_close, read_raw(setup.workdir / f"{name}_part.raw")):
                t_end = t_check
                break
            t_check += SETTLE_CHECK
    go(f"time > {t_end:.6e}")
    if s.now() < t_end:
        raise RuntimeError(f"{name}: stopped before {t_end * 1e6:.3f} us (step limit)")
    nodes = " ".join(["v(ref)", "v(fdiv)", "v(vctrl)", "v(inlock)", "i(vvdd)", *save])
    s.cmd(f"write {name}.raw {nodes}")
    use = s.cmd("rusage all")
    stats = {k: re.search(rf"{k}\s*=\s*([0-9.e+]+)", use) for k in
             ("Transient iterations", "Transient timepoints", "Rejected timepoints")}
    secs = s.close()
    d = read_raw(setup.workdir / f"{name}.raw")
    t = d["time"]
    refe = rising_edges(t, d["v(ref)"], vm)
    fde = rising_edges(t, d["v(fdiv)"], vm)
    pe = phase_errors(refe, fde, t_close)
    vc = np.interp(pe[:, 0], t, d["v(vctrl)"]) if len(pe) else []
    with open(setup.workdir / f"{name}_phase_error.csv", "w") as fh:
        fh.write("t_ref_us,phase_error_ps,vctrl_v\n")
        for (tr, e), vv in zip(pe, vc):
            fh.write(f"{tr * 1e6:.6f},{e * 1e12:.2f},{vv:.5f}\n")
    first = pe[0, 1] if len(pe) else float("nan")
    log(f"{name}: first fdiv edge after {T_START * 1e9:.0f} ns at {t_a * 1e9:.3f} ns; ref "
        f"driver delay {delay * 1e12:.0f} ps; closing at {t_close * 1e9:.2f} ns; next fdiv "
        f"edge predicted at {t_b * 1e9:.3f} ns; first comparison at {t_ref1 * 1e9:.2f} ns "
        f"with fdiv lagging ref by {first * 1e12:.1f} ps (placed {phase0 * 1e12:.0f}); run "
        f"to {t_end * 1e6:.3f} us, {secs:.0f} s; max step {tmax * 1e12:.1f} ps, " +
        ", ".join(f"{k.lower()} {m.group(1) if m else '?'}" for k, m in stats.items()))
    return {"d": d, "t": t, "refe": refe, "fde": fde, "pe": pe, "t_close": t_close,
            "t_ref1": t_ref1, "seconds": secs, "vdd": vdd, "workdir": setup.workdir}


def settle_done(vdd):
    """Run settle's end check (closed_loop's done): the first check comes when a lock
    at once could be followed by LOCK_COUNT cycles and HOLD; then true once the lock
    instant (lock_time on the data so far) is followed by that much."""
    need = LOCK_COUNT * TREF + HOLD

    def done(t_close, d):
        if d is None:
            return t_close + need + 0.2e-6
        t = d["time"]
        pe = phase_errors(rising_edges(t, d["v(ref)"], vdd / 2),
                          rising_edges(t, d["v(fdiv)"], vdd / 2), t_close)
        lk = lock_time(pe, t_close, t[-1])
        return lk is not None and t[-1] - pe[lk[2], 0] >= need
    return done


def settle_figures(r, figures, log):
    """Lock time (from closing), static error and inlock into `figures`; returns the
    lock instant or None."""
    t, d = r["t"], r["d"]
    lk = lock_time(r["pe"], r["t_close"], t[-1])
    if lk is None:
        log("no lock: the phase error does not settle within 50 ps for 0.5 us before "
            "the run's end")
        return None
    lt, settled, first = lk
    t_lock = r["pe"][first, 0]
    tail = r["pe"][first:, 1]
    log(f"locked at {t_lock * 1e6:.3f} us ({lt * 1e6:.3f} us after closing); settled error "
        f"{settled * 1e12:.1f} ps, spread after lock {(tail.max() - tail.min()) * 1e12:.1f} ps "
        f"p-p, vctrl at end {d['v(vctrl)'][-1]:.4f} V")
    figures["lock_time_us"] = lt * 1e6
    figures["static_phase_error_ps"] = settled * 1e12
    # R8: inlock at each ref rising edge from the 33rd cycle after the lock instant
    vm = r["vdd"] / 2
    ref_t = r["pe"][:, 0]
    inl = np.interp(ref_t, t, d["v(inlock)"]) > vm
    counted = inl[first + LOCK_COUNT:]
    high_from = next((j for j in range(len(inl)) if inl[j:].all()), None)
    log(f"inlock: {len(counted)} reference cycles read from the {LOCK_COUNT + 1}rd after "
        f"the lock instant ({ref_t[min(first + LOCK_COUNT, len(ref_t) - 1)] * 1e6:.3f} us) "
        f"to the end, {int((~counted).sum())} low; inlock high from "
        + ("never on" if high_from is None else
           f"{ref_t[high_from] * 1e6:.3f} us ({(ref_t[high_from] - t_lock) * 1e6:+.3f} us "
           "from the lock instant) to the end"))
    if len(counted) * TREF < HOLD - TREF / 2:
        log(f"inlock: fewer than {HOLD / TREF:.0f} cycles after the lock count: the run "
            "is too short for this lock (T_LOCK_ALLOW)")
        return None
    figures["inlock_low_cycles"] = int((~counted).sum())
    return t_lock


def ten_cycle_checks(r, n_eff, vdd, log, name):
    """Checks of a run started in lock (see the docstring). Count: each fdiv period
    times the ring's frequency around it is n_eff within 1/16 (missing edges count)."""
    t, d = r["t"], r["d"]
    fde = r["fde"][r["fde"] >= r["t_ref1"] - TREF / 2]
    clk = rising_edges(t, d["v(clk_out)"], vdd / 2)
    count_err, ratios = 0, []
    for a, b in zip(fde[:-1], fde[1:]):
        # the ring's frequency around this fdiv period: a line through clk_out's edges
        # from one period before it to one after (so the loop's own tuning over the run
        # and the small shifts of ph0's edges while the selector switches both drop out)
        c = clk[(clk >= a - TREF) & (clk <= b + TREF)]
        if len(c) < n_eff:
            count_err += 1
            continue
        ratio = (b - a) * np.polyfit(c, np.arange(len(c)), 1)[0]
        ratios.append(ratio)
        if abs(ratio - n_eff) > 1 / 16:
            count_err += 1
    if len(ratios) < TEN_COMPARISONS - 1:
        count_err += TEN_COMPARISONS - 1 - len(ratios)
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
    log(f"{name}: fdiv periods / ring period = "
        f"{', '.join(f'{x:.3f}' for x in ratios)} (expected {n_eff:.3f}); phase errors (ps) "
        f"{', '.join(f'{x * 1e12:.0f}' for x in r['pe'][:, 1])}; vctrl steps (mV) "
        f"{', '.join(f'{x * 1e3:.1f}' for x in steps)}; C1 moved {dz * 1e3:.2f} mV for a "
        f"summed error of {total * 1e12:.0f} ps; {checked} sign checks, {sign_err} wrong")
    if len(r["pe"]) < TEN_COMPARISONS:
        sign_err += TEN_COMPARISONS - len(r["pe"])
    if checked == 0:
        sign_err += 1
    return count_err, sign_err


def ring_in_core(r, vdd):
    """The ring in pll_core over a run ten: (frequency from clk_out, mean vctrl) over the
    stretch from the first comparison to the run's end. The frequency is the slope of a
    straight line fitted to clk_out's edges against their count (so the small shifts of
    ph0's edges while the selector switches average out)."""
    t, d = r["t"], r["d"]
    clk = rising_edges(t, d["v(clk_out)"], vdd / 2)
    clk = clk[clk >= r["t_ref1"]]
    if len(clk) < 20:
        return None, None
    f = np.polyfit(clk, np.arange(len(clk)), 1)[0]
    return float(f), window_mean(t, d["v(vctrl)"], clk[0], clk[-1])


class Worker(threading.Thread):
    """A loop run in its own thread (each run is its own ngspice process)."""

    def __init__(self, fn, *args, **kw):
        super().__init__(daemon=True)
        self.fn, self.args, self.kw = fn, args, kw
        self.result, self.error = None, None

    def run(self):
        try:
            self.result = self.fn(*self.args, **self.kw)
        except Exception as e:        # any failure fails the run's figures, never the bench's print
            self.error = e


# ---------------------------------------------------------------- the bench
def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("mode", choices=["loop", "model"])
    ap.add_argument("--corner", help="development run at this corner (else signoff's)")
    ap.add_argument("--seed", type=int, help="mismatch sample with this seed (development)")
    ap.add_argument("--out", help="work folder of a development run")
    ap.add_argument("--behav", default="", help="cells taken from benches/behav/ (with "
                    "--full): all, a list (ring,selector,...), or all-but-CELL,...")
    ap.add_argument("--full", action="store_true",
                    help="one closed-loop run of the whole given netlist (every block as "
                    "transistors unless --behav) instead of the two runs")
    ap.add_argument("--ratio", help="N,k of the --full run (default 16,0)")
    ap.add_argument("--jobs", type=int, default=3, help="ngspice processes at once "
                    "(default 3)")
    ap.add_argument("--plant", help="mode model: also write the plant (the measured blocks, "
                    "JSON) here")
    ap.add_argument("--tstop", type=float, help="the --full run's length after closing, "
                    f"in us (default {SETTLE_AFTER * 1e6:.2f})")
    args = ap.parse_args()
    setup = Setup(args)
    Session.slots = threading.Semaphore(max(1, args.jobs))
    if (setup.behav or args.ratio or args.tstop) and not args.full:
        sys.exit("drumbeat: --behav, --ratio and --tstop go with --full")
    notes = open(setup.workdir / f"{args.mode}_notes.txt", "w")
    lock = threading.Lock()
    t_bench = time.time()

    def log(msg):
        with lock:
            notes.write(msg + "\n")
            notes.flush()
            print("# " + msg, flush=True)

    figures = dict(MODEL_FAIL if args.mode == "model" else FAIL)
    record = []
    ok = True
    try:
        if args.mode == "model":
            ok = model_run(setup, figures, record, log, args.plant)
        elif args.full:
            ok = full_run(setup, args, figures, log)
        else:
            ok = two_runs(setup, figures, record, log)
    except Exception as e:            # every figure is still printed, failing if not measured
        log(f"failed: {type(e).__name__}: {e}")
        ok = False
    for s in list(Session.alive):     # a failed bench leaves no ngspice process behind
        s.p.kill()
    for name, value in record:
        print(f"{name} = {value}")
    print(f"bench_seconds = {time.time() - t_bench:.0f}")
    if args.mode == "model":
        for name, fail in MODEL_FAIL.items():
            for v in (figures[name] if isinstance(figures[name], tuple) else (figures[name],)):
                print(f"{name} = {v:{MODEL_FORMAT[name]}}")
            if figures[name] == fail and not (name == "frac_spur_dbc" and
                                              ("delays_failed", 1) in record):
                ok = False
        # a failed per-phase delays run leaves only the stretch row frac_spur unmeasured: it
        # is printed as its failing value (with delays_failed = 1), and the bench exits 0 so
        # that the figures it did measure are judged
        sys.exit(0 if ok else 1)
    shown = ["lock_time_us", "static_phase_error_ps", "power_mw"] + (
        ["inlock_low_cycles"] if args.full else list(FAIL)[3:])
    for name in shown:
        print(f"{name} = {figures[name]:{FORMAT.get(name, 'd')}}")
        if figures[name] == FAIL[name]:
            ok = False
    sys.exit(0 if ok else 1)


def two_runs(setup, figures, record, log):
    """The specification's two runs (see the docstring). Returns False on a failure."""
    vdd = setup.vdd
    log(f"corner {setup.corner}, vdd {vdd}")
    (n, k), (nf, kf) = TARGET, TARGET_FRAC
    ne, nfe = n + k / 8, nf + kf / 8
    ft, fft = ne * FREF, nfe * FREF
    # the search deck takes its process first; runs ten and ten_frac (every block as
    # transistors, started in lock) load beside it and wait for its band, pump code and
    # starting vctrl
    search = RingDeck(setup, log, False, "search", T_SEARCH, T_SEARCH_FROM)
    log(f"search deck: {search.desc}; bits and en through sky130_fd_sc_hd__buf_2; "
        f"max step {setup.tmax_search * 1e12:.1f} ps")
    plan, ready = {}, threading.Event()

    def plan_of(name):
        def wait():
            ready.wait()
            return None if name not in plan else (plan[name][0], plan[name][2],
                                                  plan[name][3])
        return wait
    tens = {}
    for name, (nn, kk) in (("ten", TARGET), ("ten_frac", TARGET_FRAC)):
        w = Worker(closed_loop, setup, name, setup.core, nn, kk, 0, 0, PHASE_TEN,
                   lambda tc, t1: t1 + (TEN_COMPARISONS - 1) * TREF + 3e-9, log,
                   preset=False, ic_vctrl=vdd / 2, save=("v(clk_out)", "v(xpll.xlpf.z)"),
                   plan=plan_of(name))
        w.start()
        tens[name] = w
    try:
        band = search.band_search(ft)
        band_f = search.band_search(fft)
        found = {}
        for name, b, f_t, n_eff in (("ten", band, ft, ne), ("ten_frac", band_f, fft, nfe)):
            f_hi, f0, f_lo = search.f(b, 0.1), search.f(b, 0.0), search.f(b, -0.1)
            kvco = (f_hi - f_lo) / 0.2
            icp = pump_code(kvco, n_eff)
            v_lock = vctrl_for(np.array([vdd / 2 - 0.1, vdd / 2, vdd / 2 + 0.1]),
                               np.array([f_lo, f0, f_hi]), f_t)
            if v_lock is None or abs(v_lock - vdd / 2) > 0.3:
                raise RuntimeError(f"band {b} does not reach {f_t / 1e6:.2f} MHz within "
                                   f"vdd/2 -+ 0.3 V")
            found[name] = (b, kvco, icp, v_lock)
            log(f"{name}: target {f_t / 1e6:.3f} MHz: band {b} ({f0 / 1e6:.2f} MHz at "
                f"vdd/2), Kvco {kvco / 1e6:.1f} MHz/V, pump code {icp} (Icp "
                f"{ICP_LSB * (icp + 1) * 1e6:.1f} uA, fc "
                f"{ICP_LSB * (icp + 1) * R_LPF * kvco / (2 * math.pi * n_eff) / 1e6:.2f} "
                f"MHz); vctrl at the target {v_lock:.4f} V (parabola through vdd/2, "
                f"-+0.1 V)")
        plan.update(found)
    finally:
        ready.set()      # the runs go on, or give up when the search failed
    # the model's pump, PFD and filter for model_error_pct (benches/loop_parts.py), beside the
    # ring deck and the runs (its own small decks, outside the --jobs slots: about a minute)
    wp = Worker(model_parts, setup, plan["ten"][2], log)
    wp.start()
    for name, (nn, kk) in (("ten", TARGET), ("ten_frac", TARGET_FRAC)):
        log(f"run {name}: N = {nn}, k = {kk}, every block as transistors; ref leads fdiv "
            f"by {PHASE_TEN * 1e12:.0f} ps; max step {setup.tmax_ring * 1e12:.1f} ps")
    record.append(("search_seconds", f"{search.close():.0f}"))
    record += [("band_code", band), ("kvco_mhz_per_v", f"{plan['ten'][1] / 1e6:.2f}"),
               ("pump_code", plan["ten"][2]), ("band_code_frac", band_f),
               ("kvco_frac_mhz_per_v", f"{plan['ten_frac'][1] / 1e6:.2f}"),
               ("pump_code_frac", plan["ten_frac"][2])]
    ring = RingDeck(setup, log, True, "ring", T_RING, T_RING_FROM)
    log(f"ring deck: {ring.desc}; bits and en through sky130_fd_sc_hd__buf_2; max step "
        f"{setup.tmax_ring * 1e12:.1f} ps")

    # meanwhile the ring deck: the table of run settle's band and each run ten's start
    d_lock = plan["ten"][3] - vdd / 2
    lo = math.floor(round(min(0.0, d_lock) / TABLE_STEP, 6)) - 1
    hi = math.ceil(round(max(0.0, d_lock) / TABLE_STEP, 6)) + 1
    for j in range(lo, hi + 1):
        ring.f(band, round(j * TABLE_STEP, 6))
    for name in ("ten", "ten_frac"):
        b, _, _, v_lock = plan[name]
        if not ring.near(b, v_lock):
            ring.f(b, v_lock - vdd / 2)
    record.append(("ring_seconds", f"{ring.close():.0f}"))
    f_s, f_r = search.points[(band, 0.0)], ring.points[(band, 0.0)]
    log(f"band {band} at vdd/2: search deck {f_s / 1e6:.3f} MHz, ring deck "
        f"{f_r / 1e6:.3f} MHz ({(f_r / f_s - 1) * 100:+.4f} %: the phases' loads" +
        (", and the decks' steps" if setup.tmax_search != setup.tmax_ring else "") + ")")
    tv, tf = ring.table(band)
    log(f"band {band} tuning (ring deck): " + ", ".join(
        f"{v:.4f} V {f / 1e6:.3f}" for v, f in zip(tv, tf)) + " MHz")
    if any(b2 <= a for a, b2 in zip(tf, tf[1:])):
        raise RuntimeError(f"band {band}: the tuning curve does not rise with vctrl")
    if not tf[0] < ft < tf[-1]:
        raise RuntimeError(f"band {band} does not reach {ft / 1e6:.2f} MHz within "
                           "vdd/2 -+ 0.3 V")

    # run settle: vcodiv through that table; every other block as transistors
    core, used = settle_core(setup, tv, tf, ne)
    log(f"run settle: vcodiv (bench model) in place of {', '.join(SETTLE_BEHAV)}, through "
        f"the table above (no scaling); every other block as transistors; max step "
        f"{TMAX * 1e12:.0f} ps; up to {SETTLE_AFTER * 1e6:.2f} us after closing")
    ws = Worker(closed_loop, setup, "settle", core, n, k, band, plan["ten"][2], PHASE0,
                lambda tc, t1: tc + SETTLE_AFTER, log, preset=True, used=used,
                save=("v(xpll.xlpf.z)",), done=settle_done(vdd))
    ws.start()
    ok = True
    for w in (ws, *tens.values()):
        w.join()
    rs = ws.result
    if ws.error:
        log(f"run settle failed: {ws.error}")
        ok = False
    else:
        rs["vdd"] = vdd
        record.append(("settle_seconds", f"{rs['seconds']:.0f}"))
        if settle_figures(rs, figures, log) is None:
            ok = False
    agree = []
    for name, w in tens.items():
        n_eff = ne if name == "ten" else nfe
        if w.error:
            log(f"run {name} failed: {w.error}")
            ok = False
            continue
        r = w.result
        if r is None:
            log(f"run {name} did not run")
            ok = False
            continue
        record.append((f"{name}_seconds", f"{r['seconds']:.0f}"))
        ce, se = ten_cycle_checks(r, n_eff, vdd, log, name)
        pre = "ten" if name == "ten" else "ten_frac"
        figures[f"{pre}_count_errors"] = ce
        figures[f"{pre}_sign_errors"] = se
        if ce or se:
            log(f"run {name}: the count or the correction's sign is wrong")
        if name == "ten":
            p = supply_power(r["t"], r["d"]["i(vvdd)"], vdd, r["refe"],
                             r["t_ref1"] + 4 * TREF - 1e-9)
            if p is not None:
                figures["power_mw"] = p * 1e3
                log(f"power at 800 MHz (run ten, pll_core's supply): {p * 1e3:.3f} mW")
        f_core, v_mean = ring_in_core(r, vdd)
        b, kvco = plan[name][0], plan[name][1]
        btv, btf = ring.table(b)
        if f_core is None or np.min(np.abs(btv - v_mean)) > AGREE_SPAN:
            log(f"run {name}: the ring in pll_core could not be compared with the deck")
            continue
        f_deck, v_pt = deck_frequency(btv, btf, v_mean, kvco)
        a = abs(f_core / f_deck - 1) * 100
        agree.append(a)
        log(f"run {name}: ring in pll_core {f_core / 1e6:.3f} MHz at mean vctrl "
            f"{v_mean:.4f} V (clk_out, first comparison to the end); ring deck, band {b}, "
            f"{f_deck / 1e6:.3f} MHz there (its nearest point at {v_pt:.4f} V): "
            f"{(f_core / f_deck - 1) * 100:+.4f} %")
    if len(agree) == 2:
        figures["ring_deck_agreement_pct"] = max(agree)
    # the model against the transistors (model_error_pct)
    wp.join()
    if wp.error:
        log(f"the model's pump, PFD and filter could not be measured: {wp.error}")
        ok = False
    elif ok:
        rt = tens["ten"].result
        f_core, v_mean = ring_in_core(rt, vdd)
        btv, btf = ring.table(plan["ten"][0])
        f_deck = deck_frequency(btv, btf, v_mean, plan["ten"][1])[0]
        errs = [model_replay(wp.result, rs, "settle", TARGET, plan["ten"][2], tv, tf, 1.0, log),
                model_replay(wp.result, rt, "ten", TARGET, plan["ten"][2], btv, btf,
                             f_core / f_deck, log)]
        if None not in errs:
            figures["model_error_pct"] = max(errs)
        else:
            ok = False
    log("sources: lock_time_us, static_phase_error_ps, inlock_low_cycles: run settle "
        "(vcodiv through the ring deck's table, the rest transistors); power_mw, "
        "ten_count_errors, ten_sign_errors: run ten (16 + 0, every block as transistors); "
        "ten_frac_count_errors, ten_frac_sign_errors: run ten_frac (15 + 7/8, every block "
        "as transistors); ring_deck_agreement_pct: runs ten and ten_frac against the ring "
        "deck (the worse); model_error_pct: the model (model/drumbeat_model.py) against "
        "runs settle and ten (the worse)")
    return ok


def model_parts(setup, code, log):
    """The pump, PFD and filter of the model's plant (benches/loop_parts.py) at this corner,
    in the sub-folder model/ (its own .spiceinit: the loop's runs keep theirs)."""
    from corner import Corner
    import loop_parts
    corner = Corner(setup.corner, setup.process, setup.vdd, setup.temp,
                    setup.workdir / "model", setup.header, setup.netlist)
    return loop_parts.characterise(corner, code=code, log=log)


def model_replay(parts, r, name, ratio, code, tv, tf, scale, log):
    """The model from a transistor run's first comparison (its ref edge, the error there,
    vctrl and C1's plate there), the ring as the ring deck's table times scale (run ten: the
    ring in pll_core against the deck at the run's mean vctrl, so the model's ring runs at
    the frequency measured there), the pump, PFD and filter measured at this corner; the
    greatest cycle-by-cycle difference of the two phase-error traces as a share of the
    first error (%), or None."""
    import drumbeat_model as dm
    vdd = r["vdd"]
    pe = r["pe"]
    t1, e0 = pe[0]
    v2 = float(np.interp(t1, r["t"], r["d"]["v(vctrl)"]))
    v1 = float(np.interp(t1, r["t"], r["d"]["v(xpll.xlpf.z)"]))
    plant = dm.Plant({"corner": "", "vdd": vdd, "temp_c": 27,
                      "ring": {"centre_v": vdd / 2, "centres_hz": [1.0] * 32,
                               "shape": {"bands": [0, 31], "v": list(tv), "ratio": [[1] * len(tv)] * 2}},
                      "pump": parts["pump"], "pfd": dict(parts["pfd"], code=parts["code"]),
                      "filter": parts["filter"]})
    f_of_v = dm.Table(tv, np.asarray(tf) * scale, 2000)
    tr = dm.replay(plant, ratio, code, f_of_v, t1, e0, v2, v1, pe[-1, 0] + 5e-9,
                   t_en=r["t_close"])
    m = min(len(tr), len(pe))
    if m < min(len(pe), 5) or np.max(np.abs(tr[:m, 0] - pe[:m, 0])) > 1e-10:
        log(f"model against run {name}: the traces do not line up")
        return None
    diff = np.abs(tr[:m, 1] - pe[:m, 1])
    j = int(np.argmax(diff))
    pct = float(diff[j] / abs(e0) * 100)
    with open(r["workdir"] / f"{name}_model_trace.csv", "w") as fh:
        fh.write("t_ref_us,transistors_ps,model_ps\n")
        for (t, e), (_, em) in zip(pe[:m], tr[:m]):
            fh.write(f"{t * 1e6:.6f},{e * 1e12:.2f},{em * 1e12:.2f}\n")
    log(f"model against run {name}: {m} reference cycles from a first error of "
        f"{e0 * 1e12:.1f} ps (vctrl {v2:.4f} V, C1 {v1:.4f} V there); greatest difference "
        f"{diff[j] * 1e12:.1f} ps at cycle {j} ({pct:.2f} % of the first error); settled "
        f"errors: transistors {pe[-5:, 1].mean() * 1e12:+.1f} ps, model "
        f"{tr[m - 5:m, 1].mean() * 1e12:+.1f} ps (means of the last five cycles)")
    return pct


# ---------------------------------------------------------------- mode model
SHAPE_BANDS = (0, 16, 31)   # the bands whose tuning shape is measured; the model takes the
                            # shape straight between them in the band code (the ring bench at
                            # tt: band 6 spans -11.2 / +10.3 % and band 31 -12.2 / +11.2 % of
                            # its centre over the window)
F_CHAR = 800e6              # the noise and the per-phase delays are measured at the 800 MHz band
                            # (jitter: the worst N; spur: k = 1 up to 15 + 1/8, 756 MHz)
DELAY_SEEDS = (1, 2, 3, 4, 5)   # the per-phase delays' mismatch samples (second review case 2)
MODEL_FAIL = {"phase_margin_deg": -999, "bandwidth_mhz": 0, "lock_time_us": 999,
              "relock_time_us": 999, "jitter_ps": 999, "frac_spur_dbc": 0}
MODEL_FORMAT = {"phase_margin_deg": ".4g", "bandwidth_mhz": ".4g", "lock_time_us": ".4g",
                "relock_time_us": ".4g", "jitter_ps": ".4g", "frac_spur_dbc": ".4g"}


def shape_offsets(vdd):
    """vctrl - vdd/2 of a measured tuning shape: 0.2 V beyond each end of the control window
    (design review R23: a relock's swing takes vctrl there), the window's ends, vdd/2 -+ 0.225 V
    and vdd/2."""
    return [round(x, 6) for x in (0.25 - vdd / 2, 0.45 - vdd / 2, -0.225, 0.0, 0.225,
                                  vdd / 2 - 0.45, vdd / 2 - 0.25)]


def ring_sessions(setup, log, found):
    """The ring's part of the plant, in two search-deck sessions side by side: every band's
    centre (vctrl = vdd/2) and the tuning shape of SHAPE_BANDS. Session a first runs the
    logic's band search for F_CHAR and that band at vdd/2 -+ 0.1 V, and hands the band and its
    vctrl for F_CHAR (a parabola through the three points) to `found` so that the noise, the
    delays and the pump's PFD run can start. Returns the ring dict of the plant."""
    vdd = setup.vdd
    offs = shape_offsets(vdd)
    decks = {}

    def part(name, bands, shapes, first=None):
        deck = RingDeck(setup, log, False, name, T_SEARCH, T_SEARCH_FROM)
        decks[name] = deck
        if first:
            first(deck)
        for b in bands:
            deck.f(b, 0.0)
        for b in shapes:
            for o in offs:
                deck.f(b, o)

    def search(deck):
        band = deck.band_search(F_CHAR)
        fl, f0, fh = deck.f(band, -0.1), deck.f(band, 0.0), deck.f(band, 0.1)
        v = vctrl_for(np.array([vdd / 2 - 0.1, vdd / 2, vdd / 2 + 0.1]), np.array([fl, f0, fh]),
                      F_CHAR)
        if v is None or abs(v - vdd / 2) > 0.3:
            raise RuntimeError(f"band {band} does not reach {F_CHAR / 1e6:.0f} MHz within "
                               "vdd/2 -+ 0.3 V")
        found.update(band=band, v=v, kvco=(fh - fl) / 0.2)
        found["event"].set()
        log(f"ring: the band search ends on band {band} for {F_CHAR / 1e6:.0f} MHz, vctrl "
            f"{v:.4f} V there (search deck)")

    wa = Worker(part, "ring_a", range(0, 16), (0, 16), first=search)
    wb = Worker(part, "ring_b", range(16, 32), (31,))
    wa.start()
    wb.start()
    wa.join()
    wb.join()
    for name, deck in decks.items():
        deck.close()
    for w in (wa, wb):
        if w.error:
            raise w.error
    pts = {}
    for deck in decks.values():
        pts.update(deck.points)
    centres = [pts[(b, 0.0)] for b in range(32)]
    ratio = [[pts[(b, o)] / pts[(b, 0.0)] for o in offs] for b in SHAPE_BANDS]
    for j, b in enumerate(SHAPE_BANDS):
        if any(y <= x for x, y in zip(ratio[j], ratio[j][1:])):
            raise RuntimeError(f"band {b}: the tuning shape does not rise with vctrl")
    if any(c2 >= c1 for c1, c2 in zip(centres, centres[1:])):
        raise RuntimeError("the band centres do not fall with the band code")
    return {"centre_v": vdd / 2, "centres_hz": centres,
            "shape": {"bands": list(SHAPE_BANDS), "v": [vdd / 2 + o for o in offs],
                      "ratio": ratio},
            "deck": "the search deck: bias, replica, ring and the four phase buffers of "
                    "pll_core; the phases' other loads move the ring by -0.02 to +0.22 %"}


def model_run(setup, figures, record, log, plant_out=None):
    """Mode model (see the docstring, Mode model). Returns False on a failure."""
    import drumbeat_model as dm
    from corner import Corner
    import loop_parts
    import phase_delays
    import ring_noise
    corner = Corner(setup.corner, setup.process, setup.vdd, setup.temp, setup.workdir,
                    setup.header, setup.netlist)
    Corner.slots = Session.slots
    log(f"corner {setup.corner}, vdd {setup.vdd}, temp {setup.temp}")
    found = {"event": threading.Event()}

    def after_band(fn):
        def run():
            found["event"].wait()
            if "band" not in found:
                raise RuntimeError("no band for the characterisation (the ring's search failed)")
            return fn()
        return run
    code = lambda: dm.PUMP_TABLE[found["band"]]        # noqa: E731
    jobs = {
        "ring": Worker(ring_sessions, setup, log, found),
        "parts": Worker(after_band(lambda: loop_parts.characterise(corner, code=code(),
                                                                    log=log))),
        "noise": Worker(after_band(lambda: ring_noise.characterise(
            corner, found["band"], found["v"], log=log, pump_code=code()))),
        "delays": Worker(after_band(lambda: phase_delays.characterise(
            corner, found["band"], found["v"], seeds=DELAY_SEEDS, log=log))),
    }
    t0 = time.time()
    for w in jobs.values():
        w.start()
    ok = True
    try:
        jobs["ring"].join()
    finally:
        found["event"].set()
    delays_error = None
    for name, w in jobs.items():
        w.join()
        if w.error:
            log(f"{name} failed: {type(w.error).__name__}: {w.error}")
            if name == "delays":
                # the per-phase delays feed the fractional spur alone: its figure is then
                # printed as its failing value and every other figure is still the model's
                delays_error = w.error
            else:
                ok = False
    record.append(("characterisation_seconds", f"{time.time() - t0:.0f}"))
    if not ok:
        return False
    parts, noise = (jobs[k].result for k in ("parts", "noise"))
    delays = jobs["delays"].result if delays_error is None else {}
    plant = {"corner": setup.corner, "vdd": setup.vdd, "temp_c": float(setup.temp),
             "pump_table": dm.PUMP_TABLE, "ring": jobs["ring"].result,
             "pump": parts["pump"], "pfd": dict(parts["pfd"], code=parts["code"]),
             "filter": parts["filter"],
             "delays": delays, "noise": noise,
             "source": "benches/drumbeat.py model: transistor simulations at this corner "
                       "through the bench's models and cells"}
    text = json.dumps(plant, indent=1, default=float)
    (setup.workdir / "plant.json").write_text(text)
    if plant_out:
        pathlib.Path(plant_out).write_text(text)
    for name in ("parts", "noise", "delays"):
        for n in (jobs[name].result or {}).get("notes", []):
            log(f"{name}: {n}")
    t1 = time.time()
    fig = dm.evaluate(dm.Plant(plant), log=lambda m: log("model: " + m))
    record.append(("model_seconds", f"{time.time() - t1:.0f}"))
    for name in ("phase_margin_deg", "lock_time_us", "relock_time_us", "jitter_ps",
                 "frac_spur_dbc"):
        if fig.get(name) is not None:
            figures[name] = fig[name]
    if fig.get("bandwidth_mhz_min") is not None:
        figures["bandwidth_mhz"] = (fig["bandwidth_mhz_min"], fig["bandwidth_mhz_max"])
    if delays_error is not None:
        figures["frac_spur_dbc"] = MODEL_FAIL["frac_spur_dbc"]
        record.append(("delays_failed", 1))
        log("frac_spur_dbc: not measured (the per-phase delays failed, above): printed as its "
            "failing value; the model ran with no per-phase delays for the other figures, "
            "which do not use them")
    if fig.get("jitter_n") is not None:
        # phase noise by source at clk_out, for docs/plots.py (--noise)
        n = fig["jitter_n"]
        src, f, rms, total = dm.noise_budget(dm.Plant(plant), (n, 0))
        f_out = n * dm.F_REF
        with open(setup.workdir / "phase_noise.csv", "w") as fh:
            fh.write("# phase noise at clk_out by source (model), N = %d + 0, dBc/Hz; jitter "
                     "10 kHz - 25 MHz: %.3f ps rms\n" % (n, total * 1e12))
            fh.write("f_hz," + ",".join(src) + "\n")
            for j, fj in enumerate(f):
                fh.write(f"{fj:.6g}," + ",".join(
                    f"{10 * math.log10(max(v[j] * (2 * math.pi * f_out) ** 2 / 2, 1e-300)):.2f}"
                    for v in src.values()) + "\n")
    record += [("band_800", found["band"]), ("vctrl_800_v", f"{found['v']:.4f}"),
               ("kvco_800_mhz_per_v", f"{found['kvco'] / 1e6:.2f}")]
    log("every figure above: the phase-domain model (model/drumbeat_model.py) on this "
        "corner's plant (plant.json in the work folder)")
    return all(figures[k] != MODEL_FAIL[k] for k in MODEL_FAIL if k != "frac_spur_dbc" or
               delays_error is None)


def full_run(setup, args, figures, log):
    """make loop-full: one closed-loop run of the whole given netlist from preset codes."""
    vdd = setup.vdd
    n, k = (int(x) for x in (args.ratio or "16,0").split(","))
    n_eff = n + k / 8
    f_target = n_eff * FREF
    log(f"corner {setup.corner}, vdd {vdd}, N = {n}, k = {k}, target "
        f"{f_target / 1e6:.3f} MHz, behavioural cells: {','.join(setup.behav) or 'none'}")
    search = RingDeck(setup, log, False, "search", T_SEARCH, T_SEARCH_FROM)
    log(f"search deck: {search.desc}")
    band = search.band_search(f_target)
    kvco = (search.f(band, 0.1) - search.f(band, -0.1)) / 0.2
    icp = pump_code(kvco, n_eff)
    search.close()
    log(f"band {band}, Kvco {kvco / 1e6:.1f} MHz/V, pump code {icp}")
    print(f"band_code = {band}\nkvco_mhz_per_v = {kvco / 1e6:.2f}\npump_code = {icp}")
    after = (args.tstop * 1e-6) if args.tstop else SETTLE_AFTER
    r = closed_loop(setup, "loop", setup.core, n, k, band, icp, PHASE0,
                    lambda tc, t1: tc + after, log, preset=True,
                    done=None if args.tstop else settle_done(vdd))
    print(f"sim_seconds = {r['seconds']:.1f}")
    t_lock = settle_figures(r, figures, log)
    if t_lock is None:
        return False
    p = supply_power(r["t"], r["d"]["i(vvdd)"], vdd, r["refe"], t_lock)
    if p is None:
        return False
    figures["power_mw"] = p * 1e3
    log("every figure above: run loop (one closed-loop run of the given netlist)")
    return True


if __name__ == "__main__":
    import cpu_time
    cpu_time.report()
    main()
