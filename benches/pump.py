#!/usr/bin/env python3
"""drumbeat-ring's pump bench: static phase error and reference spur.

    python3 benches/pump.py                          # in signoff (command bench)
    python3 benches/pump.py --corner tt [--seed N] [--out DIR]

In signoff the environment gives SIGNOFF_HEADER (the corner's models, `.param vdd`,
`.temp`; in a mismatch sample MC_MM_SWITCH=1 and `.option seed=N`), SIGNOFF_NETLIST
(the bench's leaf cells: bias replica ring phasebuf pfd cp lpf), SIGNOFF_DIR (the work
folder), SIGNOFF_CORNER, SIGNOFF_VDD and, in a mismatch sample, SIGNOFF_SEED. Outside
signoff (--corner) the script writes the header itself (benches/run_deck.py's header();
with --seed N: MC_MM_SWITCH=1 and `.option seed=N`) and takes the cells from circuits/.
preset and lockdet, which load vctrl and the PFD's up and dn in pll_core, are taken from
circuits/ when the netlist does not hold them. The kit's standard cells that drive the
bench (sky130_fd_sc_hd__clkbuf_4 for ref and fb, sky130_fd_sc_hd__buf_2 for every code
and control bit, each through a short RC wire; design review R5) are copied from the kit
into the work folder.

Two ngspice sessions (three at ff: the hot case's, below), each one process driven through
its input pipe (ngspice -p):
each search below is one session, never one process per point; the two load their decks
side by side (two processes for those few seconds; the hot case's loads while the pump
session runs, after the ring session has ended). A deck that ngspice refuses (a bad
netlist line, a missing file) ends the script at once with ngspice's own error lines and
the failing values, before any run.

 ring   bias, replica, ring and the four phase buffers as transistors (each phase loaded
        by 10 fF for the selector and outbuf, which this bench does not hold), vctrl
        forced, band bits and en through kit buffers. Each run starts from the same
        .ic kick (the ring bench's start B); the frequency is read from the rising
        zero crossings of o0p - o0n after 15 ns (the ring bench's settling; 6 ns in
        the band search), over 6 periods of the target (a run with too few edges, a
        band far below the target, is made again four times as long; 6 periods in
        place of 10 moved a lock run's reading by at most 0.01 % at ss, 2026-12-21).
        Band as the start-up logic's binary search ends: at vctrl = vdd/2, the largest
        code whose ring is still at or above the target, shown by a measured pair
        f(c) >= target > f(c + 1) (the ring slows with every code), then that code or
        the next, whichever is nearer. The codes run to find the pair: band 6 first for
        800 MHz (where the nominal ring lands at tt), then the code that the bank's
        period model (period about k (a + code), through the measured band nearest the
        target and one at least 3 codes from it, else a = 12.5) puts at the target,
        within the pair's bounds found so far: 1-4 runs a target where the binary
        search ran 5 or 6. A guess only chooses the next code; the band is the measured
        pair's. In that band, vctrl for the target by the secant from vdd/2 and a run
        0.1 V toward the target (more runs only when the target lies far from both);
        Kvco = df/dvctrl from the last two runs, which lie within about 0.1 V of the
        lock vctrl. Pump code as the loop bench chooses it: Icp = 12.5 uA (code + 1)
        nearest 2 pi fc N / (R Kvco), fc = 2 MHz, R = 11 kOhm.
        Targets: 800 MHz (N = 16) and 400 MHz (N = 8).
 pump   bias, pfd, cp, lpf and the replica (its vctrl input is the pump's load beside
        the filter) as transistors, with preset (off) on vctrl and lockdet on ref, up
        and dn, as in pll_core; the pump code from the ring session. An ideal switch
        holds vctrl (and so C1, through R, at the operating point) at the start voltage
        until 0.5 ns, then opens; en and cp_en are high from the start, so the operating
        point holds bias and pump settled; the PFD leaves reset at 1 ns; ref rises
        every 20 ns from 6 ns, and fb's offset is set per reference cycle. The charge of
        a cycle is the integral of the current from the pump's out into vctrl over
        [ref - 5 ns, ref + 15 ns] (trapezoid on the simulator's own time points, the
        trapezoidal integrator's own charge); the offset is read at the PFD's pins (fb
        crossing vdd/2 minus ref crossing vdd/2), so the drivers' skew is not counted.
        trap, reltol 1e-4, 100 ps max step (reltol 1e-3 moved a cycle's charge by up to
        0.5 fC, 5 ps of offset).

Figures (lines `name = number`):
  static_phase_error_ps  the offset fb - ref at the PFD's pins (positive = fb lags ref,
                         the loop bench's sign) at which detector and pump deliver no net
                         charge in a reference cycle, no trim, at the pump code and vctrl
                         where the loop locks for 800 MHz. One run of three reference
                         cycles, fb at -40, 0 and +40 ps at the source; the zero of the
                         segment that brackets it (the charge is linear in the offset on
                         each side of zero, its slope the up or the dn current: the PFD
                         has no dead zone). A zero outside the three points is measured
                         again around its estimate, up to five runs; beyond +-4 ns it is
                         a failing value.
  ref_spur_dbc           (nominal runs) the reference spur, the largest over m = 1..3 and
                         over the 800 and 400 MHz ends of 20 log10(Kvco V_m / (2 m fref))
                         (narrowband FM), V_m the peak amplitude of vctrl's ripple at
                         m fref in a run held in lock: vctrl and C1 started at the lock
                         vctrl, fb at the zero-charge offset in every cycle, one cycle to
                         settle, then four reference cycles with the straight-line drift
                         removed, DFT on the simulator's points; Kvco the ring's, in Hz/V.
                         The held run's residual charge is printed as an offset: 1 ps of
                         it (about 0.05-0.1 fC, the simulator's resolution here) makes
                         about 20-40 uV of V_1, so spurs near -80 dBc are at the
                         measurement's floor.
  static_phase_error_window_ps  (nominal runs, for the record) the worst (largest
                         magnitude, sign kept) zero-charge offset at the 800 MHz pump code
                         over vctrl = 0.45 V, vdd/2, vdd - 0.45 V and the lock vctrl.
  also for the record: band_<f>, pump_code_<f>, vctrl_lock_<f>_v, kvco_<f>_mhz_per_v,
  icp_<f>_ua (the slope of charge against offset: the pump's current as the filter
  sees it), static_phase_error_lock_<f>_ps, residual_offset_<f>_ps, ripple_<f>_m<m>_uv,
  spur_<f>_m<m>_dbc for f = 800 and 400; static_error_800_at_<mV>mv_ps; sim_seconds.
  static_phase_error_hot_ps  (the ff corner's nominal run only) the hot case, the ff models
                         at 1.89 V and 125 C (a crossing of the specification's ranges, where
                         the parked preset's off devices leak most): the largest |zero-charge
                         offset| over the nominal circuit and 30 mismatch samples (seeds
                         1..30). A third session (HotPump): pump code 6, vctrl held by a
                         source at 0.66 V (HOT_VCTRL: the keep rule's lowest resting point),
                         ref and fb through kit buf_2 cells with 100 ps input edges, preset
                         parked; a cycle's charge is the integral of the holding source's
                         current, the net charge into vctrl from every block on it. The
                         zero as for static_phase_error_ps, each sample's first run centred
                         on the nominal zero. The samples are drawn in the one session, as
                         benches/phase_delays.py draws its own: the kit's per-instance
                         mismatch terms and sigmas (its KitMismatch), numpy's generator
                         seeded with the seed, set by `alter` on every kit device of the
                         blocks (the drivers stay nominal); seeds 1 and 2 must differ. For
                         the record: static_phase_error_hot_nominal_ps, _mean_ps, _sigma_ps,
                         _worst_ps, _worst_seed, hot_rest_current_na (the nominal run's
                         current into vctrl besides the pump's, over a cycle), hot_runs,
                         hot_seconds.
A mismatch sample (SIGNOFF_SEED, or --seed) prints only the static error and its
record lines for 800 MHz: its own ring (with the sample's mismatch) gives band, lock
vctrl, Kvco and pump code, as the loop would find them; no 400 MHz end, no spur.
A figure that could not be measured is printed as a failing value (static 99999 ps,
spur 0 dBc) and the script exits non-zero; so does any ngspice error.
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
from waveforms import read_raw, crossings  # noqa: E402
from run_deck import load_refused  # noqa: E402
CELLS = ["bias", "replica", "ring", "phasebuf", "pfd", "cp", "lpf"]
LOADS = ["preset", "lockdet"]       # pll_core's other loads on vctrl and on up/dn
KIT_CELLS = ["sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__buf_2"]
FREF = 50e6
TREF = 1 / FREF
R_LPF = 11e3            # loop filter resistor (architecture, Loop and budgets)
FC = 2e6                # loop bandwidth target
ICP_LSB = 12.5e-6       # Icp = 12.5 uA (code + 1)
TARGETS = ((800e6, 16), (400e6, 8))
WINDOW_EDGE = 0.45      # control window: 0.45 V .. vdd - 0.45 V
# ring runs: trap, 25 ps max step (T/50 at 800 MHz); frequency from o0p - o0n
RING_SKIP = 15e-9       # start-up skipped (the ring bench measures its start B settling
                        # to 0.05% in 4-13 ns: 12.4 ns at ss); then this many periods:
RING_PERIODS_SEARCH = 6 # band search (the choice needs about 0.5%)
RING_SKIP_SEARCH = 6e-9 # the band search's runs skip less: unsettled by up to about 1.5%
                        # (ff), far less than a band step (6-9%)
RING_PERIODS = 6        # lock vctrl and Kvco: from 15 ns at ss, 6 periods read within
                        # 0.01 % of 10 (0.2 % in Kvco, 0.3 mV in the lock vctrl)
# The band search's first code (a guess only: every band decision is made on measured
# runs) where the nominal ring at tt lands in this bench's runs (2026-12-21); then the
# bank's period model: period about k (a + code) at vdd/2, a = 11.4, 12.0 and 13.1 at ss,
# tt and ff in this bench's runs (0.100, 0.070 and 0.051 ns a code over bands 1-16, 4-24
# and 8-31), fitted through two measured bands where it can be, else a = BANK_A
BAND_GUESS = {800e6: 6, 400e6: None}
BANK_A = 12.5
RING_TMAX = 25e-12
# pump runs
T_HOLD = 0.5e-9         # vctrl held by the switch until here
T_RSTB = 1e-9           # PFD released from reset
T_REF0 = 6e-9           # first ref edge at the source
T_PRE = 5e-9            # a cycle's charge is taken over [ref - T_PRE, ref + TREF - T_PRE]
MAX_OFFSET = 4e-9       # a zero-charge offset beyond +-4 ns is printed as failing
ITERATIONS = 5          # runs to bracket the zero-charge offset
EDGE = 300e-12          # source ramps (0 to vdd), few hundred ps
PUMP_TMAX = 100e-12
PUMP_RELTOL = 1e-4      # 1e-3 moved the charge per cycle by up to 0.5 fC (5 ps)
OFFSET_STEP = 40e-12    # fb at -, 0 and + this at the source in three reference cycles
SPUR_CYCLES = 4
FAIL_STATIC = 99999.0
FAIL_SPUR = 0.0
# The hot case (run with the ff corner's nominal run): the ff models at 1.89 V and 125 C,
# a crossing of the specification's ranges (1.8 V +-5%, -40 to 125 C), where the parked
# preset's off devices leak most into vctrl and the ff corner's -40 C hides it
HOT_CORNER = "ff"
HOT_VDD = 1.89
HOT_TEMP = 125
# vctrl held at the lowest point where the loop can rest in its band: the band search
# and the keep rule (the architecture, section Loop and budgets; design review R23) keep
# a target only inside both of the band's end counts (at 0.45 V and vdd - 0.45 V) by a
# fifth of the band's counted span, so at ff, 1.89 V, the loop rests no lower than about
# 0.45 V + (1.89 V - 0.9 V) / 5 = 0.65 V on a straight tuning line, and at 0.66 V on the
# ring's curve, where the keep rule still holds band 7 for 800 MHz
HOT_VCTRL = 0.66
HOT_CODE = 6            # below the pump table's 9: a leak into vctrl moves the offset more
HOT_EDGE = 100e-12      # ref and fdiv: kit buf_2 cells driven by 100 ps input edges
HOT_SEEDS = tuple(range(1, 31))   # mismatch samples, fixed seeds, drawn in one session


# ---------------------------------------------------------------- small helpers
def integral(t, y, a, b):
    """Trapezoid integral of y over [a, b] on the simulator's own points."""
    tg = np.concatenate(([a], t[(t > a) & (t < b)], [b]))
    yg = np.interp(tg, t, y)
    return float(np.sum((yg[1:] + yg[:-1]) / 2 * np.diff(tg)))


def kit_cells(workdir):
    """Copy the driving standard cells' subcircuits from the kit into the work folder."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    src = pathlib.Path(pdk) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    text = src.read_text()
    out = [f"* copied from {src}"]
    for name in KIT_CELLS:
        m = re.search(r"^\.subckt " + re.escape(name) + r" .*?^\.ends", text, re.M | re.S)
        if not m:
            raise RuntimeError(f"no {name} in {src}")
        out.append(m.group(0))
    path = workdir / "stdcells.spice"
    path.write_text("\n".join(out) + "\n")
    return path


class Spice:
    """One ngspice process driven through its input pipe (ngspice -p deck).

    ngspice loads the deck as it starts. A deck it refuses must end the session, never
    leave it waiting: the work folder's .spiceinit unsets `interactive` (so a numparam
    error ends ngspice with the error where it would ask "Run Spice anyway? y/n" and
    read the commands sent meanwhile as answers, and a command with too few arguments
    is an error, not a question), sets noaskquit, and loaded() reads the load's answer:
    an error line, a session that ended, or no circuit in `setcirc`'s list is an error
    with ngspice's own lines."""

    def __init__(self, deck, workdir, log):
        self.workdir = workdir
        self.deck = pathlib.Path(deck).name
        self.log = log
        self.p = subprocess.Popen(["ngspice", "-p", str(deck)], cwd=workdir,
                                  stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                  stderr=subprocess.STDOUT, text=True, bufsize=1,
                                  errors="replace")
        self.transcript = open(workdir / (pathlib.Path(deck).stem + ".log"), "w")
        # sent now, answered with the first command or loaded(): ngspice loads the deck
        # meanwhile; setcirc lists the circuit when the load succeeded
        self.pending = []
        self.is_loaded = False
        self.send("set num_threads=1\nset filetype=binary\nsetcirc")

    def loaded(self):
        """Wait for the deck's load; raise with ngspice's lines if it was refused."""
        if self.is_loaded:
            return
        bad = load_refused(self.answer(check=False, load=True))
        if bad:
            raise RuntimeError(f"ngspice did not load {self.deck}: " + " | ".join(bad))
        self.is_loaded = True

    def send(self, text):
        self.p.stdin.write(text + "\necho @@done@@\n")
        self.p.stdin.flush()
        self.pending.append(text)

    def answer(self, check=True, load=False):
        out = []
        while True:
            line = self.p.stdout.readline()
            if not line:
                self.transcript.flush()
                self.p.wait()
                lines = load_refused(out) or [l.strip() for l in out[-8:]]
                raise RuntimeError((f"ngspice did not load {self.deck} (it ended, exit "
                                    f"{self.p.returncode}): " if load else
                                    f"ngspice ended (exit {self.p.returncode}): ") +
                                   " | ".join(lines))
            self.transcript.write(line)
            if line.strip() == "@@done@@":
                break
            out.append(line.rstrip())
        self.transcript.flush()
        self.pending.pop(0)
        if check:
            bad = [l for l in out if re.search(r"^\s*(Error|error)\b|[Tt]imestep too small|"
                                               r"could not find|singular matrix", l)]
            if bad:
                raise RuntimeError("ngspice: " + bad[0])
        return out

    def cmd(self, text):
        """Send command lines; return ngspice's answer. Raises on an error line."""
        self.loaded()
        while self.pending:
            self.answer()
        self.send(text)
        return self.answer()

    def tran(self, tmax, tstop, raw, nodes):
        self.cmd(f"tran {tmax:.4g} {tstop:.6e} 0 {tmax:.4g}")
        self.cmd(f"write {raw} {' '.join(nodes)}")
        d = read_raw(self.workdir / raw)
        if d["time"][-1] < tstop * 0.999:
            raise RuntimeError(f"{raw}: the run stopped at {d['time'][-1] * 1e9:.2f} ns")
        return d

    def close(self):
        try:
            self.p.stdin.write("quit\n")
            self.p.stdin.flush()
            self.p.wait(timeout=60)
        except (BrokenPipeError, subprocess.TimeoutExpired):
            self.p.kill()
        self.transcript.close()


# ---------------------------------------------------------------- set-up
class Setup:
    def __init__(self, args):
        if args.corner is None and "SIGNOFF_HEADER" in os.environ:
            self.workdir = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
            self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve()
            netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
            self.corner = os.environ.get("SIGNOFF_CORNER", "?")
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            seed = os.environ.get("SIGNOFF_SEED", "")
            self.seed = int(seed) if seed.strip() else None
        else:
            import tomllib
            sys.path.insert(0, str(ROOT / "benches"))
            from run_deck import header, mismatch_header
            corner = args.corner or "tt"
            limits = tomllib.loads((ROOT / "signoff" / "drumbeat.limits.toml").read_text())
            corners = {c["name"]: c for c in limits["corner"]}
            if corner not in corners:
                sys.exit(f"pump: no corner {corner} in the limits file")
            self.corner = corner
            self.vdd = float(corners[corner]["vdd"])
            self.seed = args.seed
            name = f"{corner}" + (f"-seed{args.seed}" if args.seed is not None else "")
            self.workdir = pathlib.Path(args.out or ROOT / "build" / "run" / "pump" /
                                        name).resolve()
            self.workdir.mkdir(parents=True, exist_ok=True)
            hdr = header(corners[corner])
            if args.seed is not None:
                hdr = mismatch_header(hdr, args.seed, "pump")
            self.header = self.workdir / "header.spice"
            self.header.write_text(hdr)
            netlist = "\n".join((ROOT / "circuits" / f"{c}.spice").read_text() for c in CELLS)
        self.workdir.mkdir(parents=True, exist_ok=True)
        # one thread; no question on stdin, which carries the session's commands (Spice)
        (self.workdir / ".spiceinit").write_text("set num_threads=1\nunset interactive\n"
                                                 "set noaskquit\n")
        for c in LOADS:
            if not re.search(rf"^\s*\.subckt\s+{c}\s", netlist, re.M | re.I):
                netlist += "\n" + (ROOT / "circuits" / f"{c}.spice").read_text()
        self.netlist = self.workdir / "cells.spice"
        self.netlist.write_text(netlist + "\n")
        self.stdcells = kit_cells(self.workdir)

    def includes(self):
        return (f".include {self.header}\n.include {self.netlist}\n"
                f".include {self.stdcells}\n")


# drivers (design review R5): a kit cell and a short wire (about 100 um of metal 2:
# 100 Ohm, 10 fF at the far end), on the drivers' own supply vddd
BITDRV = """* a code or control bit: kit buffer and wire
.subckt bitdrv vddd in out
xb in 0 0 vddd vddd d sky130_fd_sc_hd__buf_2
rw d out 100
cw out 0 10f
.ends bitdrv
* a clock: kit clock buffer and the same wire
.subckt clkdrv vddd in out
xb in 0 0 vddd vddd d sky130_fd_sc_hd__clkbuf_4
rw d out 100
cw out 0 10f
.ends clkdrv
"""

# en and cp_en high from the start, rstb released at T_RSTB, preset_en low: each through a
# kit buffer and wire (both decks)
CONTROLS = f"""ven ens 0 dc {{vdd}}
xden vddd ens en bitdrv
vcpen cpens 0 dc {{vdd}}
xdcp vddd cpens cp_en bitdrv
vrst rsts 0 pwl(0 0 {T_RSTB:.4e} 0 {T_RSTB + EDGE:.4e} {{vdd}})
xdrst vddd rsts rstb bitdrv
vpre pres 0 dc 0
xdpre vddd pres preset_en bitdrv
"""


def ref_fb(drv):
    """ref and fb: PWL sources (rewritten for each run) into driver subcircuit drv."""
    return ("vrefs refs 0 pwl(0 0 1 0)\nvfbs fbs 0 pwl(0 0 1 0)\n"
            f"xdref vddd refs ref {drv}\nxdfb vddd fbs fb {drv}\n")


# the blocks on vctrl and on the PFD's outputs, wired as in pll_core (both the nominal deck and
# the hot case's subcircuit); vam reads the pump's own current into vctrl
BLOCKS = """xbias vdd 0 en ib_cp ib_rep bias
xrep  vdd 0 vctrl ib_rep vbp vbn replica
xpfd  vdd 0 ref fb rstb up upb dn dnb pfd
xcp   vdd 0 up upb dn dnb i0 i1 i2 i3 ib_cp cp_en out cp
vam out vctrl 0
xlpf  vctrl 0 lpf
xpre  vdd 0 preset_en vctrl preset
xld   vdd 0 ref up dn inlock lockdet
cinl inlock 0 2f
"""


# ---------------------------------------------------------------- ring session
def ring_deck(setup):
    return f"""drumbeat pump bench: the ring's gain (bias, replica, ring, phase buffers)
{setup.includes()}{BITDRV}
vvdd vdd 0 {{vdd}}
vddd vddd 0 {{vdd}}
* vctrl forced; the band bits and en through kit buffers
vvc vctrl 0 dc {{vdd/2}}
ven ens 0 dc {{vdd}}
xden vddd ens en bitdrv
""" + "".join(f"vb{b} b{b}s 0 dc 0\nxdb{b} vddd b{b}s b{b} bitdrv\n" for b in range(5)) + \
        """* the pump's mirror diode for ib_cp (the bias sees its load)
xmcp ib_cp ib_cp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1
xbias vdd 0 en ib_cp ib_rep bias
xrep  vdd 0 vctrl ib_rep vbp vbn replica
xring vdd 0 vbp vbn b0 b1 b2 b3 b4 o0p o0n o1p o1n o2p o2n o3p o3n ring
xpb0  vdd 0 o0p o0n ph0 ph4 phasebuf
xpb1  vdd 0 o1p o1n ph1 ph5 phasebuf
xpb2  vdd 0 o2p o2n ph2 ph6 phasebuf
xpb3  vdd 0 o3p o3n ph3 ph7 phasebuf
* the selector's inputs and outbuf's first stage (not in this bench): 10 fF a phase
""" + "".join(f"cph{i} ph{i} 0 10f\n" for i in range(8)) + \
        """* the .ic kick of the ring bench's start B and pll_core's decks: every stage fully
* switched, so the ring and the phase buffers' AC-coupled inputs settle fastest
.ic v(o0p)={vdd} v(o0n)={vdd-0.6} v(o1p)={vdd} v(o1n)={vdd-0.6}
+ v(o2p)={vdd-0.6} v(o2n)={vdd} v(o3p)={vdd-0.6} v(o3n)={vdd}
.options method=trap
.save v(o0p) v(o0n)
.end
"""


class Ring:
    def __init__(self, setup, log):
        self.setup = setup
        self.log = log
        deck = setup.workdir / "pump_ring.sp"
        deck.write_text(ring_deck(setup))
        self.sp = Spice(deck, setup.workdir, log)
        self.seen = {}
        self.at_mid = {}        # band -> the last frequency measured at vdd/2 (any length)
        self.runs = 0

    def freq(self, band, vc, search=False):
        key = (band, round(vc, 5), search)
        periods, skip = ((RING_PERIODS_SEARCH, RING_SKIP_SEARCH) if search else
                         (RING_PERIODS, RING_SKIP))
        tstop = skip + periods / self.f_target
        if key in self.seen:
            return self.seen[key]
        v = self.setup.vdd
        self.sp.cmd("\n".join(f"alter vb{b} dc = {v if (band >> b) & 1 else 0}"
                              for b in range(5)) + f"\nalter vvc dc = {vc:.5f}")
        # a band far below the target (the search's first steps) gets a run four
        # times as long when the first shows too few edges
        for stretch in (1, 4):
            t_end = skip + stretch * (tstop - skip)
            d = self.sp.tran(RING_TMAX, t_end, "ring.raw", ["v(o0p)", "v(o0n)"])
            self.runs += 1
            e = crossings(d["time"], d["v(o0p)"] - d["v(o0n)"], 0.0)
            e = e[e >= skip]
            if len(e) >= periods // 2:
                break
        else:
            raise RuntimeError(f"ring: no oscillation at band {band}, vctrl {vc:.3f} V")
        f = (len(e) - 1) / (e[-1] - e[0])
        self.seen[key] = f
        if abs(vc - self.setup.vdd / 2) < 1e-6:
            self.at_mid[band] = f
        self.log(f"ring band {band:2d} vctrl {vc:.4f} V: {f / 1e6:8.2f} MHz")
        return f

    def band_guess(self):
        """The code whose ring the bank's period model puts at f_target: the period at
        vdd/2 is about k (a + code), through the measured band nearest the target and
        the nearest one at least 3 codes from it (any run length); a = BANK_A when there
        is no such second band. A guess only: it chooses which band to run next."""
        if not self.at_mid:
            return 16
        dist = lambda x: abs(math.log(x[1] / self.f_target))
        ca, fa = min(self.at_mid.items(), key=dist)
        far = [x for x in self.at_mid.items() if abs(x[0] - ca) >= 3]
        k, a = 1 / (fa * (BANK_A + ca)), BANK_A
        if far:
            cb, fb = min(far, key=dist)
            k2 = (1 / fb - 1 / fa) / (cb - ca)
            if k2 > 0 and 5 < 1 / (fa * k2) - ca < 30:
                k, a = k2, 1 / (fa * k2) - ca
        return math.floor(1 / (self.f_target * k) - a)

    def lock(self, f_target, n):
        """Band, lock vctrl, Kvco and pump code for f_target (see the docstring)."""
        vmid = self.setup.vdd / 2
        self.f_target = f_target
        self.seen = {}
        # the band: the largest code c with f(c) >= f_target at vdd/2, shown by a measured
        # pair f(c) >= f_target > f(c + 1) (what the start-up logic's binary search ends
        # on, the ring being monotonic in the code), then c or c + 1, whichever is nearer
        lo, hi = -1, 32         # f(lo) >= f_target > f(hi) measured (-1, 32: none yet)
        guess = BAND_GUESS[f_target]
        while hi - lo > 1:
            c = max(lo + 1, min(hi - 1, guess if guess is not None else self.band_guess()))
            guess = None
            if self.freq(c, vmid, search=True) >= f_target:
                lo = c
            else:
                hi = c
        code = max(lo, 0)
        if 0 <= lo < 31 and abs(self.freq(lo + 1, vmid, search=True) - f_target) < \
                abs(self.freq(lo, vmid, search=True) - f_target):
            code = lo + 1
        band = code
        # secant on vctrl: from vdd/2, a step of 0.1 V toward the target, then twice more
        lo, hi = WINDOW_EDGE, self.setup.vdd - WINDOW_EDGE
        f0 = self.freq(band, vmid)
        v1 = vmid + (0.1 if f0 < f_target else -0.1)
        pts = [(vmid, f0), (v1, self.freq(band, v1))]
        for _ in range(3):
            (va, fa), (vb, fb) = pts[-2], pts[-1]
            if fb == fa:
                raise RuntimeError(f"band {band}: no tuning between {va:.3f} and {vb:.3f} V")
            v_est = vb + (f_target - fb) * (vb - va) / (fb - fa)
            if not lo <= v_est <= hi and all(abs(x - (lo if v_est < lo else hi)) > 1e-6
                                               for x, _ in pts):
                # past the window on the line: the window's edge decides (the tuning
                # curve bends, so a line through two inner points can miss it)
                ve = lo if v_est < lo else hi
                pts.append((ve, self.freq(band, ve)))
                continue
            if not lo - 0.05 <= v_est <= hi + 0.05:
                raise RuntimeError(f"band {band} does not reach {f_target / 1e6:.1f} MHz "
                                   f"in the control window (estimate {v_est:.3f} V)")
            if abs(v_est - vb) < 0.1 and abs(v_est - va) < 0.12 and abs(vb - va) > 0.05:
                break
            # next point: 0.05 V on the far side of the estimate from the last point
            vn = v_est + (0.05 if v_est > vb else -0.05)
            pts.append((vn, self.freq(band, vn)))
        (va, fa), (vb, fb) = pts[-2], pts[-1]
        kvco = (fb - fa) / (vb - va)
        if not kvco > 0:
            raise RuntimeError(f"band {band}: Kvco {kvco / 1e6:.1f} MHz/V is not positive")
        v_lock = vb + (f_target - fb) / kvco
        if not lo <= v_lock <= hi:
            raise RuntimeError(f"band {band} reaches {f_target / 1e6:.1f} MHz at vctrl "
                               f"{v_lock:.3f} V, outside the control window")
        icp = 2 * math.pi * FC * n / (R_LPF * kvco)
        pcode = max(0, min(15, round(icp / ICP_LSB) - 1))
        self.log(f"{f_target / 1e6:.0f} MHz: band {band}, lock vctrl {v_lock:.4f} V, Kvco "
                 f"{kvco / 1e6:.1f} MHz/V (runs at {va:.3f} and {vb:.3f} V), pump code "
                 f"{pcode} (Icp {ICP_LSB * (pcode + 1) * 1e6:.1f} uA)")
        return band, v_lock, kvco, pcode

    def close(self):
        self.sp.close()


# ---------------------------------------------------------------- pump session
def pump_deck(setup):
    v = setup.vdd
    return f"""drumbeat pump bench: pfd, cp, lpf, bias and the replica's vctrl input
{setup.includes()}{BITDRV}
vvdd vdd 0 {{vdd}}
* the drivers on their own supply
vddd vddd 0 {{vdd}}
* ref and fb: PWL sources with {EDGE * 1e12:.0f} ps ramps (fb rewritten for each run), kit
* clock buffers and wires; ref also drives lockdet, as in pll_core
{ref_fb('clkdrv')}* code bits, en, cp_en, rstb, preset_en through kit buffers; en and cp_en high from the
* start (the operating point holds bias and pump settled), rstb released at {T_RSTB * 1e9:g} ns
""" + "".join(f"vi{b} i{b}s 0 dc 0\nxdi{b} vddd i{b}s i{b} bitdrv\n" for b in range(4)) + \
        f"""{CONTROLS}* the blocks, wired as in pll_core; vam reads the pump's current into vctrl
{BLOCKS}* start: an ideal switch holds vctrl (and so C1, through R, at the operating point) at
* vstart until {T_HOLD * 1e9:g} ns, then opens (1e15 Ohm)
vstart vst 0 dc {v / 2:.4f}
vhold hold 0 pwl(0 1 {T_HOLD:.4e} 1 {T_HOLD + 50e-12:.4e} 0)
shold vctrl vst hold 0 swhold
.model swhold sw vt=0.5 vh=0.1 ron=1 roff=1e15
.options method=trap reltol={PUMP_RELTOL:g}
.save v(ref) v(fb) i(vam) v(vctrl)
.end
"""


class Pump:
    """The pump session (pump_deck); HotPump below runs the hot case's deck through the
    same methods. `qvec` is the current whose integral is a cycle's charge."""
    name, edge, qvec = "pump", EDGE, "i(vam)"
    vsource = "vstart"          # the source that sets vctrl's start (or holds it)
    nodes = ["v(ref)", "v(fb)", "i(vam)", "v(vctrl)"]

    def __init__(self, setup, log):
        self.setup = setup
        self.log = log
        deck = setup.workdir / f"pump_{self.name}.sp"
        deck.write_text(self.deck_text())
        self.sp = Spice(deck, setup.workdir, log)
        v = setup.vdd
        # ref: fixed, 12 reference cycles of PWL (more than any run needs); sent without
        # waiting, so that ngspice loads the deck while the ring session runs
        pts = [0.0, 0.0]
        for k in range(12):
            t = T_REF0 + k * TREF
            pts += [t, 0.0, t + self.edge, v, t + TREF / 2, v, t + TREF / 2 + self.edge, 0.0]
        self.sp.send("alter @vrefs[pwl] = [ " + " ".join(f"{x:.6e}" for x in pts) + " ]")
        self.code = None
        self.runs = 0
        self.last = None

    def deck_text(self):
        return pump_deck(self.setup)

    def set_code(self, code):
        v = self.setup.vdd
        self.sp.cmd("\n".join(f"alter vi{b} dc = {v if (code >> b) & 1 else 0}"
                              for b in range(4)))
        self.code = code

    def run(self, vstart, offsets, tag):
        """One transient: fb offset (at the source) per reference cycle; returns the
        waveforms and, per cycle, (pin offset, charge into vctrl)."""
        v = self.setup.vdd
        pts = [0.0, 0.0]
        e = self.edge
        for k, off in enumerate(offsets):
            t = T_REF0 + k * TREF + off
            pts += [t, 0.0, t + e, v, t + TREF / 2, v, t + TREF / 2 + e, 0.0]
        self.sp.cmd("alter @vfbs[pwl] = [ " + " ".join(f"{x:.6e}" for x in pts) + " ]\n"
                    f"alter {self.vsource} dc = {vstart:.5f}")
        tstop = T_REF0 + (len(offsets) - 1) * TREF + TREF - T_PRE
        d = self.sp.tran(PUMP_TMAX, tstop, f"{self.name}_{tag}.raw", self.nodes)
        self.runs += 1
        self.last = d
        t = d["time"]
        er = crossings(t, d["v(ref)"], v / 2)
        ef = crossings(t, d["v(fb)"], v / 2)
        cyc = []
        for k in range(len(offsets)):
            t0 = T_REF0 + k * TREF
            a, b = t0 - T_PRE, t0 + TREF - T_PRE
            r = er[(er > a) & (er < b)]
            f = ef[(ef > a) & (ef < b)]
            if len(r) != 1 or len(f) != 1:
                raise RuntimeError(f"pump run {tag}: cycle {k} has {len(r)} ref and {len(f)} "
                                   f"fb edges")
            q = integral(t, d[self.qvec], a, b)
            cyc.append((f[0] - r[0], q))
        return d, cyc

    def zero_offset(self, vstart, tag, c=0.0):
        """Zero-charge offset at vstart: fb at c - OFFSET_STEP, c and c + OFFSET_STEP (at
        the source) in three reference cycles, c as given (0 by default) first; the zero
        of the segment that brackets it, or of the outer segment on its side (both points
        then lie on the same straight part: the slope is I_up on one side of zero offset
        and I_dn on the other). A zero outside the three points is measured again with c
        moved there, up to ITERATIONS runs in all."""
        for it in range(ITERATIONS):
            _, cyc = self.run(vstart, [c - OFFSET_STEP, c, c + OFFSET_STEP], f"{tag}_{it}")
            (o1, q1), (o0, q0), (o2, q2) = cyc
            far = (max(q1, q0, q2) < 0 or min(q1, q0, q2) > 0) and o1 < o0 < o2
            if not (q1 < q0 < q2) and far and it + 1 < ITERATIONS:
                # far from the zero the three cycles' charges can sit within vctrl's drift
                # of each other: move c by their mean over the code's nominal Icp, measure again
                z = o0 - (q1 + q0 + q2) / 3 / (ICP_LSB * (self.code + 1))
                self.log(f"code {self.code}, vctrl {vstart:.4f} V: charge " +
                         ", ".join(f"{q * 1e15:+.3f} fC at {o * 1e12:+.2f} ps" for o, q in cyc) +
                         f" (pins), not rising: next try near {z * 1e12:+.2f} ps by the "
                         "nominal Icp")
                c = z - (o0 - c)
                if abs(c) > MAX_OFFSET:
                    raise RuntimeError(f"pump at {vstart:.3f} V: no zero-charge offset within "
                                       f"+-{MAX_OFFSET * 1e9:g} ns (estimate {z * 1e12:.0f} ps)")
                continue
            if not (o1 < o0 < o2 and q1 < q0 < q2):
                raise RuntimeError(f"pump at {vstart:.3f} V: charge does not rise with the "
                                   f"offset: " + ", ".join(f"{q * 1e15:+.3f} fC at "
                                                           f"{o * 1e12:+.2f} ps" for o, q in cyc))
            (oa, qa), (ob, qb) = ((o0, q0), (o2, q2)) if q0 < 0 else ((o1, q1), (o0, q0))
            slope = (qb - qa) / (ob - oa)
            z = oa - qa / slope
            skew = o0 - c     # the pins' own skew
            self.log(f"code {self.code}, vctrl {vstart:.4f} V: charge " +
                     ", ".join(f"{q * 1e15:+.3f} fC at {o * 1e12:+.2f} ps" for o, q in cyc) +
                     f" (pins); slope {slope * 1e6:.2f} uA; zero at {z * 1e12:+.2f} ps")
            if o1 <= z <= o2:
                return z, slope, skew
            c = z - skew
            if abs(c) > MAX_OFFSET:
                raise RuntimeError(f"pump at {vstart:.3f} V: no zero-charge offset within "
                                   f"+-{MAX_OFFSET * 1e9:g} ns (estimate {z * 1e12:.0f} ps)")
        raise RuntimeError(f"pump at {vstart:.3f} V: the zero-charge offset was not "
                           f"bracketed in {ITERATIONS} runs")

    def held(self, vstart, z_pin, skew, slope, tag):
        """A run held in lock: fb at the zero-charge offset every cycle. Returns the
        residual offset and the ripple's peak amplitudes at m fref, m = 1..3."""
        off = z_pin - skew
        d, cyc = self.run(vstart, [off] * (SPUR_CYCLES + 1), tag)
        q_res = np.mean([q for _, q in cyc[1:]])
        resid = -q_res / slope
        t, vc = d["time"], d["v(vctrl)"]
        a = T_REF0 - T_PRE + TREF
        b = a + SPUR_CYCLES * TREF
        tg = np.concatenate(([a], t[(t > a) & (t < b)], [b]))
        vg = np.interp(tg, t, vc)
        # drift removed: least-squares line over the window (trapezoid weights)
        w = np.zeros_like(tg)
        w[1:] += np.diff(tg) / 2
        w[:-1] += np.diff(tg) / 2
        x = tg - (a + b) / 2
        A = np.vstack([np.ones_like(x), x]).T
        coef = np.linalg.solve(A.T @ (A * w[:, None]), A.T @ (w * vg))
        r = vg - A @ coef
        amps = []
        for m in (1, 2, 3):
            c = r * np.exp(-2j * math.pi * m * FREF * (tg - a))
            x_m = np.sum((c[1:] + c[:-1]) / 2 * np.diff(tg)) * 2 / (b - a)
            amps.append(abs(x_m))
        self.log(f"held run at {vstart:.4f} V, fb at {z_pin * 1e12:+.2f} ps (pins): residual "
                 f"charge {q_res * 1e15:+.4f} fC a cycle ({resid * 1e12:+.2f} ps), drift "
                 f"{coef[1] * 1e3 * 1e-6:+.4f} mV/us, ripple p-p {np.ptp(r) * 1e3:.3f} mV, "
                 f"V_m = " + ", ".join(f"{x * 1e6:.1f}" for x in amps) + " uV")
        return resid, amps

    def close(self):
        self.sp.close()


# ---------------------------------------------------------------- the hot case
def hot_header(setup):
    """The corner's header with the hot case's temperature and supply (the ff models
    stay); fails unless the header has exactly one .temp and one .param vdd line."""
    text = setup.header.read_text()
    text, n1 = re.subn(r"^\.temp\s+\S+\s*$", f".temp {HOT_TEMP}", text, flags=re.M)
    text, n2 = re.subn(r"^\.param vdd=\S+\s*$", f".param vdd={HOT_VDD}", text, flags=re.M)
    if n1 != 1 or n2 != 1:
        raise RuntimeError("hot case: the header has no single '.temp' and '.param vdd' "
                           "line to set")
    path = setup.workdir / "header_hot.spice"
    path.write_text(text)
    return path


def hot_deck(setup, header):
    code = "".join(f"vi{b} i{b}s 0 dc {HOT_VDD if (HOT_CODE >> b) & 1 else 0}\n"
                   f"xdi{b} vddd i{b}s i{b} bitdrv\n" for b in range(4))
    return f"""drumbeat pump bench, hot case: ff models, {HOT_VDD} V, {HOT_TEMP} C, vctrl held
.include {header}
.include {setup.netlist}
.include {setup.stdcells}
{BITDRV}
* the blocks on vctrl and on the PFD's outputs, wired as in pll_core (one subcircuit, so
* that each kit device's mismatch can be set by its instance path); vam reads the pump's
* own current into vctrl
.subckt hotcore vdd ref fb rstb en cp_en preset_en i0 i1 i2 i3 vctrl
{BLOCKS}.ends hotcore
vvdd vdd 0 {{vdd}}
vddd vddd 0 {{vdd}}
* ref and fdiv (fb): PWL sources with {HOT_EDGE * 1e12:.0f} ps ramps into kit buf_2 cells and wires
{ref_fb('bitdrv')}* pump code {HOT_CODE}; en and cp_en high, preset_en low (the preset parked), rstb released
* at {T_RSTB * 1e9:g} ns
{code}{CONTROLS}xh vdd ref fb rstb en cp_en preset_en i0 i1 i2 i3 vctrl hotcore
* vctrl held: i(vvc) is the net current into vctrl from every block on it
vvc vctrl 0 dc {HOT_VCTRL}
.options method=trap reltol={PUMP_RELTOL:g}
.save v(ref) v(fb) i(vvc) i(v.xh.vam)
.end
"""


class HotPump(Pump):
    """The hot case's session: vctrl held by vvc, the charge of a cycle is the net
    charge into vctrl from every block on it (pump, parked preset, replica's input,
    filter), ref and fb through kit buf_2 cells with HOT_EDGE ramps."""
    name, edge, qvec = "hot", HOT_EDGE, "i(vvc)"
    vsource = "vvc"
    nodes = ["v(ref)", "v(fb)", "i(vvc)", "i(v.xh.vam)"]

    def deck_text(self):
        self.header = hot_header(self.setup)
        return hot_deck(self.setup, self.header)


def hot_case(hot, log):
    """The static phase error at HOT_VCTRL, nominal and over HOT_SEEDS: the kit's mismatch
    terms drawn and set by `alter` in the one session, as benches/phase_delays.py does
    (KitMismatch: the kit's sigmas for each instance; numpy's generator seeded with the
    seed; the drivers stay nominal). Returns (nominal zero, {seed: zero}, the nominal
    run's current into vctrl besides the pump's, over a cycle)."""
    from phase_delays import KitMismatch, kit_instances, mismatch_targets, draws, alter_lines
    hot.sp.loaded()
    hot.code = HOT_CODE
    z0, _, skew = hot.zero_offset(HOT_VCTRL, "nominal")
    d = hot.last
    k = 1   # the middle cycle of the last run: the rest's charge = total - pump's
    a = T_REF0 + k * TREF - T_PRE
    q_rest = (integral(d["time"], d["i(vvc)"], a, a + TREF)
              - integral(d["time"], d["i(v.xh.vam)"], a, a + TREF))
    i_rest = q_rest / TREF
    log(f"hot case nominal: zero-charge offset {z0 * 1e12:+.2f} ps at vctrl {HOT_VCTRL} V, "
        f"the rest's current into vctrl {i_rest * 1e9:+.2f} nA")
    deck_text = (hot.setup.workdir / f"pump_{hot.name}.sp").read_text()
    devices = kit_instances([hot.setup.netlist.read_text(), deck_text], "hotcore", "xh")
    targets = mismatch_targets(KitMismatch(hot.header), devices)
    log(f"hot case: {len(devices)} kit devices, {len(targets)} mismatch terms, seeds "
        f"{HOT_SEEDS[0]}..{HOT_SEEDS[-1]}")
    before = np.zeros(len(targets))
    zs = {}
    for seed in HOT_SEEDS:
        x = draws(targets, seed)
        hot.sp.cmd("\n".join(alter_lines(targets, x, before)))
        before = x
        zs[seed], _, _ = hot.zero_offset(HOT_VCTRL, f"seed{seed}", c=z0 - skew)
        log(f"hot case seed {seed}: zero-charge offset {zs[seed] * 1e12:+.2f} ps")
    if len(zs) >= 2 and abs(zs[HOT_SEEDS[0]] - zs[HOT_SEEDS[1]]) < 1e-15:
        raise RuntimeError(f"hot case: seeds {HOT_SEEDS[0]} and {HOT_SEEDS[1]} give the same "
                           "offset: the mismatch did not take")
    return z0, zs, i_rest


# ---------------------------------------------------------------- main
def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", help="development run at this corner (else signoff's)")
    ap.add_argument("--seed", type=int, help="mismatch sample with this seed")
    ap.add_argument("--out", help="work folder of a development run")
    args = ap.parse_args()
    t_start = time.time()
    setup = Setup(args)
    notes = open(setup.workdir / "pump_notes.txt", "w")

    def log(msg):
        notes.write(f"[{time.time() - t_start:6.1f} s] {msg}\n")
        notes.flush()
        print("# " + msg, flush=True)

    sample = setup.seed is not None
    vdd = setup.vdd
    fig = {"static_phase_error_ps": FAIL_STATIC}
    if not sample:
        fig["ref_spur_dbc"] = FAIL_SPUR
    hot_run = setup.corner == HOT_CORNER and not sample
    if hot_run:
        fig["static_phase_error_hot_ps"] = FAIL_STATIC
    ok = True
    ring = pump = hot = None
    try:
        log(f"corner {setup.corner}, vdd {vdd}, "
            + (f"mismatch sample, seed {setup.seed}" if sample else "nominal (no mismatch)"))
        # the ring: band, lock vctrl, Kvco and pump code at each end
        pump = Pump(setup, log)     # ngspice loads both decks side by side
        ring = Ring(setup, log)
        ring.sp.loaded()            # a refused deck fails here, before any run
        pump.sp.loaded()
        ends = {}
        for f_t, n in (TARGETS[:1] if sample else TARGETS):
            ends[f_t] = ring.lock(f_t, n)
        ring_runs = ring.runs
        ring.close()
        ring = None
        if hot_run:
            if abs(vdd - HOT_VDD) > 1e-9:
                raise RuntimeError(f"hot case: corner {setup.corner} has vdd {vdd}, not "
                                   f"{HOT_VDD}")
            hot = HotPump(setup, log)     # loads while the pump session runs
        spurs = []
        for f_t, n in (TARGETS[:1] if sample else TARGETS):
            band, v_lock, kvco, code = ends[f_t]
            tag = f"{f_t / 1e6:.0f}"
            pump.set_code(code)
            z, slope, skew = pump.zero_offset(v_lock, f"lock_{tag}")
            print(f"band_{tag} = {band}\npump_code_{tag} = {code}\n"
                  f"vctrl_lock_{tag}_v = {v_lock:.4f}\n"
                  f"kvco_{tag}_mhz_per_v = {kvco / 1e6:.2f}\n"
                  f"icp_{tag}_ua = {slope * 1e6:.2f}\n"
                  f"static_phase_error_lock_{tag}_ps = {z * 1e12:.2f}")
            if f_t == 800e6:
                fig["static_phase_error_ps"] = z * 1e12
            if sample:
                continue
            resid, amps = pump.held(v_lock, z, skew, slope, f"held_{tag}")
            print(f"residual_offset_{tag}_ps = {resid * 1e12:.3f}")
            for m, vm in enumerate(amps, 1):
                sp = 20 * math.log10(max(kvco * vm / (2 * m * FREF), 1e-30))
                spurs.append((sp, m, tag))
                print(f"ripple_{tag}_m{m}_uv = {vm * 1e6:.2f}\nspur_{tag}_m{m}_dbc = {sp:.2f}")
            if f_t == 800e6:
                # the 800 MHz pump code over the control window (for the record)
                zs = {v_lock: z}
                for vc in (WINDOW_EDGE, vdd / 2, vdd - WINDOW_EDGE):
                    zs[vc], _, _ = pump.zero_offset(vc, f"window_{vc:.3f}")
                    print(f"static_error_800_at_{round(vc * 1000)}mv_ps = {zs[vc] * 1e12:.2f}")
                worst = max(zs.values(), key=abs)
                print(f"static_phase_error_window_ps = {worst * 1e12:.2f}")
        if not sample:
            sp, m, tag = max(spurs)
            log(f"largest spur: {sp:.2f} dBc at m = {m}, the {tag} MHz end")
            fig["ref_spur_dbc"] = sp
        pump.close()
        pump_runs = pump.runs
        pump = None
        if hot_run:
            t_hot = time.time()
            z0, zs, i_rest = hot_case(hot, log)
            vals = np.array([zs[x] for x in HOT_SEEDS])
            worst = max(HOT_SEEDS, key=lambda x: abs(zs[x]))
            print(f"static_phase_error_hot_nominal_ps = {z0 * 1e12:.2f}\n"
                  f"hot_rest_current_na = {i_rest * 1e9:.3f}\n"
                  f"static_phase_error_hot_mean_ps = {vals.mean() * 1e12:.2f}\n"
                  f"static_phase_error_hot_sigma_ps = {vals.std(ddof=1) * 1e12:.2f}\n"
                  f"static_phase_error_hot_worst_ps = {zs[worst] * 1e12:.2f}\n"
                  f"static_phase_error_hot_worst_seed = {worst}\n"
                  f"hot_runs = {hot.runs}\nhot_seconds = {time.time() - t_hot:.1f}")
            fig["static_phase_error_hot_ps"] = max(abs(z0), *np.abs(vals)) * 1e12
        log(f"ngspice runs: ring {ring_runs}, pump {pump_runs}")
        log(f"static_phase_error_ps: at the 800 MHz lock vctrl {ends[800e6][1]:.4f} V and "
            f"pump code {ends[800e6][3]}" + (", this sample's own ring and pump" if sample
                                            else ""))
    except Exception as e:      # any failure: the figures stay at their failing values
        log(f"failed: {type(e).__name__}: {e}")
        ok = False
    finally:
        for sess in (ring, pump, hot):
            if sess is not None:
                sess.close()
    print(f"sim_seconds = {time.time() - t_start:.1f}")
    for k, v in fig.items():
        print(f"{k} = {v:.6g}")
    sys.exit(0 if ok else 1)


if __name__ == "__main__":
    import cpu_time
    cpu_time.report()
    main()
