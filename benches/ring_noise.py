#!/usr/bin/env python3
"""The ring's and the loop's noise sources for the phase-domain model, measured at the corner
on transistors (the architecture, sections Loop and budgets and Model: row jitter).

    noise = characterise(corner, band, vctrl, log=print, pump_code=6)   # benches/corner.Corner
    python3 benches/ring_noise.py --corner tt --band 6 --vctrl 0.957 [--out DIR] [--pump-code 6]

Everything runs in corner.sub("noise"), in two threads of one ngspice process at a time each
(one ngspice thread each). The dict it returns (every PSD one-sided; phase noise in rad^2/Hz,
so L(f) = 10 log10(S_phi / 2) dBc/Hz):

  f0_hz            the ring's frequency at (band, vctrl), on the twin of run isf
  ring             {"white": a2, "flicker": a3}: the free-running ring, S_phi(f) = a2/f^2 +
                   a3/f^3 (rad^2 Hz, rad^2 Hz^2): the sum of ring_by_source
  ring_by_source   the same by group: input_pair (xmi), load (xml), tail (xmt), bank (the
                   bank's switches and holders), phasebuf (the phase buffer's input side, which
                   hangs on each ring output through its coupling capacitor: its noise reaches
                   the node; a group beyond the brief's list, so that the groups still sum to
                   ring), bias (vbp and vbn from replica and bias: frequency modulation)
  isf              {"gamma_rms", "gamma_dc"}: o0p's impulse sensitivity, dimensionless
                   (Gamma = h q_max with h = d(phase)/dq in rad/C), "kicks" (the run's kicks:
                   N_KICK of q_kick_c give Gamma, N_CHECK of twice that check linearity),
                   "q_kick_c" (C), "q_max_c" (o0p's capacitance at f0 with its neighbours
                   held, times its swing)
  buffers          {"white": b0}: ph0's phase buffer and outbuf, after the loop: a flat
                   S_phi = b0 at clk_out (rad^2/Hz, at f0)
  divider_pfd      {"white_s2": d0}: edge-time noise at the PFD's inputs, ref's path (its kit
                   clock buffer, the wire, the PFD's up side) and fdiv's (the counter's fdiv
                   flop and inverter, the PFD's dn side) together, input-referred, one edge
                   per reference cycle: S_x = d0 s^2/Hz, d0 = 2 sigma^2 / 50 MHz
  pump             {"white_a2": p0, "flicker_a2": p1, "code", "vctrl"}: the pump's output
                   current noise with up and dn both on, both sides summed: S_i = p0 + p1/f
                   (A^2/Hz). The loop sees it only while the pump is on (the PFD's minimum
                   pulse each reference cycle): the model scales it by that duty.
  seconds          wall time of the call
  notes            what was run and assumed, and the checks' figures
A figure that could not be measured raises RuntimeError; nothing falls back to a default.

What runs (decks in the work folder, each named below; all cells as pll_core wires them, taken
from pll_core's instance lines; band, code and control bits through kit buffers and 100 Ohm /
2 x 5 fF wires, clocks through kit clock buffers with 300 ps edges, design review R5):

 1. start: the ring side (bias, replica, ring on its own supply, the four phase buffers, each
    phase with PHASE_LOAD for the selector's inputs and outbuf's first stage, as the ring bench
    loads them) from pll_core's .ic kick, START_T long: its frequency (only for the kicks'
    spacing) and its last period's wave (the bias points of 3, the phase buffer's input in 5).
 2. isf: two copies of that ring side in one transient (they share every time step, so the
    twin's edges differ from the kicked copy's only by the kicks): A the twin, B kicked on o0p
    N_KICK times with KICK_Q and then N_CHECK times with 2 KICK_Q, each a triangle of
    2 KICK_W, KICK_GAP periods apart (a golden fraction: the phases fill the cycle evenly for
    any period). B's shift against A on all eight differential crossings is fitted as a sum of
    each kick's lasting step plus a decaying tail (isf_from); the steps over the charge give
    h(theta) = d(phase)/dq, fitted by a Fourier series of N_HARM harmonics. Linearity: the
    2q kicks against the fit (notes). By the ring's symmetry o0p stands for all eight nodes:
    o(k)p's sensitivity is o0p's delayed by k T/8 and o(k)n's by T/2 more. Then, with the ring
    long settled (the .ic start takes about 25 ns at ss), f0 is read on the twin, and offsets
    of SENS_DV step in series with the twin's vbn and the kicked copy's vbp at the ring's gates:
    the settled df/dvbn and df/dvbp, SENS_SEG later, against f0 (the ring side's slow nodes,
    the replica's loop and the phase buffers' AC coupling, settle in about 15 ns; shorter reads
    were 20 % off), and the ring's power from the twin's ring supply.
 3. ringnoise: the ring and its phase buffer 0 at N_SNAP bias points over a period of run
    start's wave: the eight outputs, vbp and vbn held by sources at that point's voltages
    (the tails, bank plates and phase buffer free at their DC levels); .noise (default solver:
    KLU breaks .noise) of the current into o0p (A), into o0n (B) and of their difference (D)
    at F_FLICKER, f0/2 and f0, per device; and o0p's capacitance at f0 (.ac, at 4 of the
    points: it sets q_max only). Per device and bias point, with hp = h(theta) and
    hn = h(theta - pi):
      white (thermal at f0): E = hp^2 W_A + hn^2 W_B + hp hn (W_A + W_B - W_D),
                             a2 = 4 stages * mean(E) / (4 pi^2)        (Hajimiri's Gamma_rms
                             of the effective ISF, with the two outputs' correlation);
      flicker (at F_FLICKER): g = hp u_A + s hn u_B, u = sqrt(F * F_FLICKER), s the sign of
                             the A-B correlation, a3 = 4 * mean(g)^2 / (4 pi^2) (Gamma_dc of
                             the effective ISF: only its mean turns flicker into phase noise).
      The kit's flicker goes as 1/f^0.84..1.2, so a3/f^3 holds at F_FLICKER (notes: exponent).
 4. biasnoise: bias, replica and ring (its gates the replica's load, at its DC point), vctrl
    held: .noise of v(vbn), v(vbp) and v(vbn) - v(vbp), the bias's and the replica's devices
    only. S_df = kn^2 S_nn + kp^2 S_pp + kn kp (S_nn + S_pp - S_diff) (Hz^2/Hz), fitted as
    w + k/f over F_FIT: S_phi = w/f^2 + k/f^3. Check (notes): kn dvbn/dvctrl + kp dvbp/dvctrl
    (the replica's DC slopes) is the Kvco that these sensitivities predict: 198, 136 and 236
    MHz/V at tt, ss and ff (2026-12-21), against 187 MHz/V from a 20 mV step of vctrl in the
    same deck at tt and the ring bench's 199, 150 and 239 MHz/V (its chords over vdd/2 +-
    (vdd - 0.9)/4).
 5. buf, buf_snap: pll_core's phase buffer 0 with outbuf (250 fF on clk_out), outbuf's copy
    on ph4 and PHASE_LOAD on ph0 and ph4, driven by run start's ring wave (PWL, repeated);
    then each net of ph0's path to clk_out's rising edge held at its crossing (edge_noise):
    sigma^2 = S_v / (2 slew_in^2 t_int) per stage, S_v the stage's input-referred noise at its
    switching point, t_int = I / (G slew_in) the time its output has integrated; the AC-coupled
    inputs' bias noise over their slew as a slow time noise. b0 = (2 pi f0)^2 (2 sum sigma^2
    / f0 + sum S_x).
 6. div, div_snap: counter, PFD, pump (as the up/dn load) and lock detector, clk_sw at f0
    from a kit clock buffer (standing for the selector: its own edge noise is not counted),
    ref from another; the same per-stage edge noise along ref's and fdiv's paths to up and dn
    rising (the reset path ends both together and is not counted).
 7. pumpnoise: bias and pump, up and dn on, out held at vctrl: .noise of the current into the
    holding source, fitted as p0 + p1/f over F_FIT.
Sanity (notes): the ring devices' white noise against Hajimiri's estimate for a ring of this
power, L = 8/3 eta kT/P Vdd/Vchar (f0/df)^2, eta = 1, Vchar = (Vgs - Vt)/gamma of the input
pair at balance (gamma = 2/3).
"""
import argparse
import json
import math
import pathlib
import re
import resource
import sys
import threading
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from corner import Corner  # noqa: E402
from run_deck import instances, pll_core_block  # noqa: E402
from waveforms import crossings, read_raw  # noqa: E402

K_B = 1.380649e-23
_trapz = getattr(np, "trapezoid", None) or getattr(np, "trapz")   # numpy 2 renamed it
EDGE = 300e-12           # edges of every stimulus source (into the kit cells)
PHASE_LOAD = 15e-15      # on each phase: the selector's inputs and outbuf's first stage, as
                         # the ring bench loads the phases
CLK_LOAD = 250e-15       # clk_out's load (the clock tree's root), as the loop bench
F_REF = 50e6             # the reference: one compared edge per 20 ns
F_FIT = (10e3, 25e6)     # the jitter's band: the white + flicker fits are made over it
NOISE_SWEEP = "dec 5 1e3 1e8"

# 1. start run (one copy of the ring side)
START_STEPS = 50         # time steps a period
START_T = 14e-9          # long enough for the wave's shape; the frequency (for the kicks'
                         # spacing only) is read over its last START_READ
START_READ = 4e-9

# 2. impulse sensitivity and the bias lines' sensitivities (two copies: twin and kicked one)
N_KICK = 20              # kicks of KICK_Q, then ...
N_CHECK = 4              # ... kicks of 2 KICK_Q against the fit (linearity)
KICK_GAP = 2.618         # periods between kicks: 1.5 to recover, one to read, and a golden
                         # fraction, so that the phases fill the cycle for any period
KICK_FIRST = 5e-9        # the copies settle together, so only the wave's shape must settle
KICK_TAIL = 3.0          # periods after the last kick
KICK_Q = 2e-15           # shifts of up to about 4 ps at 800 MHz (tt): far above the copies'
                         # numerical difference (0 before the first kick) and linear (2q
                         # within 2 % of the fit at tt)
KICK_W = 10e-12          # a triangle of this half-width: short against the period
ISF_STEPS = 50           # time steps a period (T/35 took more steps: the edges set the step)
RECOVER = 1.5            # periods after a kick before its shift is read (then within 1-2 %)
TAUS = (0.3e-9, 0.5e-9, 0.8e-9, 1.2e-9, 1.8e-9, 2.7e-9, 4e-9, 6e-9, 9e-9)
N_HARM = 6               # harmonics of the ISF's fit (20 kicks; residual under 1 % at tt)
SENS_DV = 1e-3           # then an offset in series with vbn at A's ring gates and one with vbp
                         # at B's: 0.1-0.3 % of frequency (one-sided; the curvature is under
                         # 2 % of the slope at 1 mV, tt)
SENS_SEG = 18e-9         # read over its last SENS_READ: the ring side's slow nodes (replica
SENS_READ = 4e-9         # loop, AC-coupled phase buffers; tau about 5 ns at ss) have settled
                         # to about 3 %; the ring itself settles from the .ic start in about
                         # 25 ns at ss, long before the offsets step

# 3. the ring's device noise
N_SNAP = 32              # bias points a period
F_FLICKER = 1e6          # flicker read here (the loop passes the ring's noise above ~2 MHz)
C_EVERY = 8              # o0p's capacitance (for q_max only) at every 8th bias point
RING_NODES = [f"o{k}{s}" for k in range(4) for s in "pn"]
GROUPS = ("input_pair", "load", "tail", "bank", "phasebuf", "bias")

# 5, 6. edge-time noise
BUF_PATH = ["xpb0.xa", "xpb0.ya", "xpb0.ua", "xpb0.za", "xpb0.wa", "ph0",
            "xob.a1", "xob.a2", "xob.a3", "clk_out"]     # o0p rising to clk_out rising
BUF_SLOW = ["xpb0.xa", "xpb0.ua"]                        # AC-coupled, self-biased inputs
BUF_PERIODS = 8          # periods of the ring's wave into the buffer (it starts at its mean,
                         # so the AC coupling starts near its settled bias)
DIV_N = 8                # the counter's ratio in the divider run: its output stage does not
                         # depend on N, and 8 is the shortest run
RSTB_CLOCKS = 3.5        # rstb rises after this many clk_sw periods (its reset is synchronous:
                         # with one clock edge in reset the first fdiv came 8 to 11
                         # periods later, tt and ff), ...
FDIV_AFTER = DIV_N + 1.5  # ... fdiv then rises 8.1 periods after it at tt, ss and ff, ...
PFD_TAIL = 1e-9          # ... and the run goes on past the PFD's reset
REF_AFTER = 2e-9         # ref's one rising edge this long after rstb
DIV_PATHS = {
    "ref": {"input": "ref_s", "nets": ["xk_ref.a_27_47#", "ref_k", "ref", "xpfd.xu.b",
                                        "xpfd.xu.t1", "xpfd.xu.t2", "up"]},
    "fdiv": {"input": "clk_sw", "nets": ["xcnt.fdb", "fdiv", "xpfd.xd.b", "xpfd.xd.t1",
                                         "xpfd.xd.t2", "dn"]},
}
DIV_SNAP_DROP = ("xcp", "xld", "xbias", "xlf")   # loads only (gates): no noise into a held net


# ---------------------------------------------------------------- netlist pieces
_RUNS = {}               # wall seconds of each ngspice run of this process (for the notes)


def _spice(c, name, deck):
    """corner.spice, timed."""
    t0 = time.time()
    out = c.spice(name, deck)
    _RUNS[name] = time.time() - t0
    return out


def _core():
    """pll_core's instances: {name: (nets, subckt)}."""
    _, block, _ = pll_core_block()
    out = {}
    for _, words in instances(block):
        if words and words[0].lower().startswith("x"):
            out[words[0].lower()] = ([w.lower() for w in words[1:-1]], words[-1].lower())
    return out


def _inst(name, rename=None):
    """pll_core's instance `name` as a line, nets renamed by `rename`."""
    core = _core()
    if name not in core:
        raise RuntimeError(f"pll_core has no instance {name}")
    nets, sub = core[name]
    rename = rename or {}
    return " ".join([name] + [rename.get(n, n) for n in nets] + [sub])


def _kit(net, cell="sky130_fd_sc_hd__buf_2"):
    """`net` through a kit cell and a short wire (100 Ohm, 5 fF at each end) from the source
    node <net>_s (design review R5). The wire's resistor is noiseless: its noise is a series
    voltage of 1.3 nV/rt(Hz), and a snapshot holding both its ends would count its current."""
    return (f"xk_{net} {net}_s 0 0 vkit vkit {net}_k {cell}\n"
            f"rw_{net} {net}_k {net} 100 noisy=0\ncwa_{net} {net}_k 0 5f\ncwb_{net} {net} 0 5f\n")


def _src(net, level):
    return f"vs_{net} {net}_s 0 {level}\n"


def _static(levels):
    """Static code and control bits {net: 0 or 1}: one kit buffer per level, each net through
    its own wire."""
    out = []
    for lv, name in ((0, "lo"), (1, "hi")):
        nets = [n for n, v in levels.items() if bool(v) == bool(lv)]
        if not nets:
            continue
        out.append(_src(name, "{vdd}" if lv else "0") +
                   f"xk_{name} {name}_s 0 0 vkit vkit {name}_k sky130_fd_sc_hd__buf_2\n")
        out += [f"rw_{n} {name}_k {n} 100 noisy=0\ncwa_{n} {name}_k 0 5f\ncwb_{n} {n} 0 5f\n"
                for n in nets]
    return "".join(out)


def _bits(prefix, value, n):
    return {f"{prefix}{b}": (value >> b) & 1 for b in range(n)}


def _head(c, title):
    return (f"{title}\n{c.includes()}"
            "vvdd vdd 0 {vdd}\nvvss vss 0 0\nvkit vkit 0 {vdd}\n")


def _side_subckt():
    """pll_core's ring side as one subcircuit, so that a deck holds copies of it that share
    every time step: bias, replica, ring (on its own supply: its power) and the four phase
    buffers, vbp and vbn from the replica to the ring's gates through ports (offsets in
    series), PHASE_LOAD on each phase, the pump's diode on ib_cp as 60 kOhm."""
    ports = ("vdd vddr vss vctrl en b0 b1 b2 b3 b4 vbp vbn vbp_g vbn_g "
             + " ".join(RING_NODES))
    lines = [f".subckt rn_side {ports}", _inst("xbias"), _inst("xrep"),
             _inst("xring", {"vdd": "vddr", "vbp": "vbp_g", "vbn": "vbn_g"})]
    lines += [_inst(f"xpb{k}") for k in range(4)]
    lines += [f"cph{k} ph{k} vss {PHASE_LOAD}" for k in range(8)]
    lines += ["rcp vdd ib_cp 60k", ".ends rn_side"]
    return "\n".join(lines) + "\n"


def _copy(tag):
    o = " ".join(f"{tag}_{x}" for x in RING_NODES)
    return (f"x{tag} vdd {tag}_vddr 0 vctrl en b0 b1 b2 b3 b4 {tag}_vbp {tag}_vbn "
            f"{tag}_vbp_g {tag}_vbn_g {o} rn_side\nvr_{tag} {tag}_vddr 0 {{vdd}}\n")


def _ring_head(c, title, band, vctrl):
    return (_head(c, title) + f"vvc vctrl 0 {vctrl:.6f}\n"
            + _static({"en": 1, **_bits("b", band, 5)}) + _side_subckt())


def _start(tag):
    """pll_core's .ic kick (every loop deck's deterministic start)."""
    return f"v({tag}_o0p)={{vdd}} v({tag}_o0n)={{vdd/2}}"


# ---------------------------------------------------------------- 1. sensitivity
def _freq(t, d, t0, t1):
    """Frequency of a differential wave from its rising zero crossings in [t0, t1]."""
    e = crossings(t, d, 0.0)
    e = e[(e >= t0) & (e <= t1)]
    if len(e) < 3:
        raise RuntimeError(f"the ring gave {len(e)} edges in {t0 * 1e9:.1f}..{t1 * 1e9:.1f} ns")
    return (len(e) - 1) / (e[-1] - e[0]), e


def start_run(c, band, vctrl, log):
    """Run start (module docstring, 1): the frequency (for the kicks' spacing) and the wave
    (bias points, the phase buffer's input)."""
    tmax = 1 / (START_STEPS * 800e6)
    saves = " ".join(f"v(s_{x})" for x in RING_NODES + ["vbp", "vbn"])
    deck = (_ring_head(c, "ring_noise: the ring side from its start", band, vctrl) + _copy("s")
            + "vn_s s_vbn_g s_vbn 0\nvp_s s_vbp_g s_vbp 0\n"
            f".ic {_start('s')}\n.options method=trap\n.control\n"
            f"tran {tmax:.4e} {START_T:.4e} 0 {tmax:.4e}\nwrite start.raw {saves}\n"
            ".endc\n.end\n")
    _spice(c, "start", deck)
    d = read_raw(c.workdir / "start.raw")
    f, _ = _freq(d["time"], d["v(s_o0p)"] - d["v(s_o0n)"], START_T - START_READ, START_T)
    log(f"ring_noise: {f / 1e6:.3f} MHz {START_T * 1e9:.0f} ns after the start (run start)")
    return {"f_est": float(f), "d": d}


# ---------------------------------------------------------------- 2. impulse sensitivity
def isf_run(c, band, vctrl, f_est):
    """Run isf (module docstring, 2): the raw data, the kicks' times and charges, and the
    time the offsets step."""
    T = 1 / f_est
    qs = np.array([KICK_Q] * N_KICK + [2 * KICK_Q] * N_CHECK)
    times = np.array([KICK_FIRST + j * KICK_GAP * T for j in range(len(qs))])
    t_s = times[-1] + KICK_TAIL * T
    t_end = t_s + SENS_SEG
    tmax = T / ISF_STEPS
    saves = " ".join(f"v({x}_{n})" for x in "ab" for n in RING_NODES) + " i(vr_a)"
    step = f"pwl(0 0 {t_s:.6e} 0 {t_s + 50e-12:.6e} {SENS_DV})"
    pwl = ["0 0"]
    for t, q in zip(times, qs):
        pwl += [f"{t - KICK_W:.6e} 0", f"{t:.6e} {q / KICK_W:.6e}", f"{t + KICK_W:.6e} 0"]
    deck = (_ring_head(c, "ring_noise: impulse sensitivity, the twin and the kicked copy",
                       band, vctrl)
            + _copy("a") + _copy("b")
            + f"vn_a a_vbn_g a_vbn {step}\nvp_a a_vbp_g a_vbp 0\n"
            f"vn_b b_vbn_g b_vbn 0\nvp_b b_vbp_g b_vbp {step}\n"
            f"ik_b 0 b_o0p pwl({' '.join(pwl)})\n"
            f".ic {_start('a')} {_start('b')}\n.options method=trap\n.control\n"
            f"tran {tmax:.4e} {t_end:.4e} 0 {tmax:.4e}\nwrite isf.raw {saves}\n.endc\n.end\n")
    _spice(c, "isf", deck)
    return read_raw(c.workdir / "isf.raw"), times, qs, t_s


def sens_from(d, t_s, vdd):
    """f0 (the twin over SENS_READ before the offsets step), df/dvbn (the twin: SENS_DV on
    vbn) and df/dvbp (the kicked copy: SENS_DV on vbp), each read over the segment's last
    SENS_READ against f0 (the kicked copy's own frequency before the step still carries its
    last kick's recovery), and the ring's power (the twin's ring supply over f0's periods)."""
    t = d["time"]
    t_end = t_s + SENS_SEG
    wa = d["v(a_o0p)"] - d["v(a_o0n)"]
    wb = d["v(b_o0p)"] - d["v(b_o0n)"]
    f0, e = _freq(t, wa, t_s - SENS_READ, t_s)
    fa, _ = _freq(t, wa, t_end - SENS_READ, t_end)
    fb, _ = _freq(t, wb, t_end - SENS_READ, t_end)
    sel = (t >= e[0]) & (t <= e[-1])
    p_ring = -vdd * float(_trapz(d["i(vr_a)"][sel], t[sel]) / (e[-1] - e[0]))
    return {"f0": float(f0), "kn": float((fa - f0) / SENS_DV), "kp": float((fb - f0) / SENS_DV),
            "p_ring": p_ring}


def _edges(d, x):
    """Every differential zero crossing of copy x's four stages, both ways, in time order."""
    t = d["time"]
    out = []
    for k in range(4):
        w = d[f"v({x}_o{k}p)"] - d[f"v({x}_o{k}n)"]
        out += [crossings(t, w, 0.0, True), crossings(t, w, 0.0, False)]
    return np.sort(np.concatenate(out))


def _fourier(theta, y, n):
    """Least-squares Fourier series of y(theta), n harmonics: (coefficients, residual rms)."""
    cols = [np.ones_like(theta)]
    for k in range(1, n + 1):
        cols += [np.cos(k * theta), np.sin(k * theta)]
    m = np.array(cols).T
    coef = np.linalg.lstsq(m, y, rcond=None)[0]
    return coef, float(np.sqrt(np.mean((m @ coef - y) ** 2)))


def _fourier_eval(coef, theta):
    theta = np.asarray(theta, dtype=float)
    y = np.full_like(theta, coef[0])
    for k in range(1, (len(coef) - 1) // 2 + 1):
        y = y + coef[2 * k - 1] * np.cos(k * theta) + coef[2 * k] * np.sin(k * theta)
    return y


def isf_from(d, times, qs, t_s):
    """h(theta) = d(phase)/dq of o0p (rad/C) from the twin run. B's shift against A on the
    edges from RECOVER periods after each kick to the next is a sum over the kicks before
    it of a lasting step A_j and a decaying tail B_j exp(-(t - t_j)/tau) (what is left of
    the recovery, and the ring side's slow nodes), tau the best of TAUS; the steps are the
    kicks' lasting shifts. theta is the kick's phase in B, 0 at o0p - o0n rising. A later
    edge is a phase lag: h = -2 pi f0 step / q. Returns the fit and its checks."""
    t = d["time"]
    ea, eb = _edges(d, "a"), _edges(d, "b")
    ea, eb = ea[ea < t_s], eb[eb < t_s]
    n = min(len(ea), len(eb))
    ea, eb = ea[:n], eb[:n]
    z = crossings(t, d["v(a_o0p)"] - d["v(a_o0n)"], 0.0)
    zz = z[(z > times[0]) & (z < t_s)]
    T = (zz[-1] - zz[0]) / (len(zz) - 1)
    sh = eb - ea
    if np.max(np.abs(sh)) > T / 16:
        raise RuntimeError("the kicked copy moved more than T/16 from its twin")
    pre = sh[(ea > times[0] - 2 * T) & (ea < times[0] - KICK_W)]
    if len(pre) < 4 or np.max(np.abs(pre)) > 1e-15:
        raise RuntimeError("the twin and the kicked copy differ before the first kick")
    nxt = np.append(times[1:], t_s)
    use = np.zeros(n, bool)
    for tk, tn in zip(times, nxt):
        use |= (ea > tk + RECOVER * T) & (ea < tn - 2 * KICK_W)
    te, y = ea[use], sh[use]
    best = None
    for tau in TAUS:
        cols = []
        for tk in times:
            after = te > tk
            cols += [after.astype(float), np.where(after, np.exp(-(te - tk) / tau), 0.0)]
        m = np.array(cols).T
        coef = np.linalg.lstsq(m, y, rcond=None)[0]
        sse = float(np.sum((m @ coef - y) ** 2))
        if best is None or sse < best[0]:
            best = (sse, tau, coef)
    sse, tau, coef = best
    steps = coef[0::2]
    # the plain reading, for the notes: the mean shift over each window's last half period
    plain, prev = [], 0.0
    for tn in nxt:
        w = sh[(ea > tn - 0.5 * T - 2 * KICK_W) & (ea < tn - 2 * KICK_W)]
        plain.append(w.mean() - prev)
        prev = w.mean()
    theta = []
    for tk, s in zip(times, np.concatenate([[0.0], np.cumsum(steps)[:-1]])):
        t0 = z[z < tk - s][-1]
        theta.append(2 * math.pi * (((tk - s - t0) / T) % 1.0))
    theta = np.array(theta)
    h = -2 * math.pi * steps / T / qs
    small = qs == qs.min()
    hc, resid = _fourier(theta[small], h[small], N_HARM)
    h_rms = math.sqrt(hc[0] ** 2 + float(np.sum(hc[1:] ** 2)) / 2)
    check = (h[~small] - _fourier_eval(hc, theta[~small])) / h_rms
    return {"T": T, "coef": hc, "h_rms": h_rms, "h_dc": float(hc[0]), "tau": tau,
            "resid_fit": resid / h_rms, "resid_edges_s": math.sqrt(sse / len(y)),
            "check": check, "n": int(small.sum()),
            "plain_dev": float(np.max(np.abs(np.array(plain) - steps)) /
                               np.max(np.abs(steps)))}


# ---------------------------------------------------------------- 3. the ring's device noise
def _group(path):
    """A noise source's group from its instance path in the ringnoise deck."""
    parts = path.split(".")
    if "xpb0" in parts:
        return "phasebuf"
    if any(p.startswith("xbk") for p in parts):
        return "bank"
    for p in parts:
        for pre, g in (("xmi", "input_pair"), ("xmt", "tail"), ("xml", "load")):
            if p.startswith(pre):
                return g
    return None


def _noise_vectors(d):
    """A noise1 plot -> ({device: total PSD}, {device: flicker PSD}), arrays over frequency in
    (output unit)^2/Hz (ngspice gives square roots). ngspice names a transistor onoise.m.<path>
    with components <path>.id, .1overf, ..., a resistor onoise_r.<path> with <path>_thermal
    and _1overf: a name that is another's plus one such part is a component."""
    names = {k[len("onoise."):]: v for k, v in d.items()
             if k.startswith(("onoise.", "onoise_")) and k != "onoise_spectrum"}
    tot, fl = {}, {}
    for n, v in names.items():
        if any(len(x) == 2 and x[0] in names for x in (n.rsplit(".", 1), n.rsplit("_", 1))):
            continue
        tot[n] = v ** 2
        for sep in ".", "_":
            if n + sep + "1overf" in names:
                fl[n] = names[n + sep + "1overf"] ** 2
    return tot, fl


def period_snapshots(d, prefix, nodes, n, t_before):
    """n bias points over the last whole period before t_before: [(theta, {node: V})],
    theta = 0 at o0p - o0n rising."""
    t = d["time"]
    z = crossings(t, d[f"v({prefix}o0p)"] - d[f"v({prefix}o0n)"], 0.0)
    z = z[z < t_before]
    if len(z) < 2:
        raise RuntimeError("no whole ring period for the bias points")
    t0, t1 = z[-2], z[-1]
    out = []
    for j in range(n):
        tj = t0 + (t1 - t0) * j / n
        out.append((2 * math.pi * j / n,
                    {x: float(np.interp(tj, t, d[f"v({prefix}{x})"])) for x in nodes}))
    sel = (t >= t0) & (t <= t1)
    swing = float(np.ptp(d[f"v({prefix}o0p)"][sel]))
    return out, swing


def _input_device(c):
    """ngspice's name of stage 0's input transistor xmi1 (its model from the ring's cell)."""
    for w in _subckts(c)["ring_stage"][1]:
        if w[0] == "xmi1":
            return f"m.xring.xs0.xmi1.m{_split(w)[1]}"
    raise RuntimeError("the ring stage has no xmi1")


def ring_noise_run(c, band, snaps, f0):
    """Run ringnoise (module docstring, 3). Per bias point {"a", "b", "d": (tot, fl)} and at
    every C_EVERY-th c_node (F); and the input pair's Vgs - Vt where stage 0's inputs cross."""
    held = RING_NODES + ["vbp", "vbn"]
    lines = [_head(c, f"ring_noise: the ring's device noise at {len(snaps)} bias points")
             + _static(_bits("b", band, 5)).rstrip(), _inst("xring"), _inst("xpb0")]
    lines += [f"cph{k} ph{k} 0 {PHASE_LOAD}" for k in (0, 4)]
    lines += [f"vh_{x} {x} 0 dc {snaps[0][1][x]:.6f}" + (" ac 1" if x == "o0p" else "")
              for x in held]
    lines += ["hna na 0 vh_o0p 1", "hnb nb 0 vh_o0n 1", ".control"]
    for j, (theta, v) in enumerate(snaps):
        lines += [f"alter vh_{x} dc = {v[x]:.6f}" for x in held]
        for tag, out in (("a", "v(na)"), ("b", "v(nb)"), ("d", "v(na,nb)")):
            lines += [f"noise {out} vh_o0p lin 3 {F_FLICKER:.4e} {f0:.6e} 1",
                      "setplot noise1", f"write ringnoise_{j}{tag}.raw", "destroy all"]
        if j % C_EVERY == 0:
            lines += [f"ac lin 1 {f0:.6e} {f0:.6e}",
                      f"print imag(i(vh_o0p)) > ringnoise_{j}c.txt", "destroy all"]
    jb = min(range(len(snaps)), key=lambda j: abs(snaps[j][1]["o3n"] - snaps[j][1]["o3p"]))
    dev = _input_device(c)
    lines += [f"alter vh_{x} dc = {snaps[jb][1][x]:.6f}" for x in held]
    lines += ["op", f"print @{dev}[vgs] @{dev}[vth] > ringnoise_vt.txt", ".endc", ".end"]
    _spice(c, "ringnoise", "\n".join(lines) + "\n")
    out = []
    for j in range(len(snaps)):
        rec = {tag: _noise_vectors(read_raw(c.workdir / f"ringnoise_{j}{tag}.raw"))
               for tag in "abd"}
        if j % C_EVERY == 0:
            vals = re.findall(r"=\s*([-+\d.eE]+)",
                              (c.workdir / f"ringnoise_{j}c.txt").read_text())
            if not vals:
                raise RuntimeError(f"ringnoise: no .ac answer at bias point {j}")
            rec["c_node"] = abs(float(vals[-1])) / (2 * math.pi * f0)
        out.append(rec)
    vals = re.findall(r"=\s*([-+\d.eE]+)", (c.workdir / "ringnoise_vt.txt").read_text())
    if len(vals) != 2:
        raise RuntimeError("ringnoise: no Vgs and Vt of the input pair")
    return out, float(vals[0]) - float(vals[1])


def ring_psd(isf, snaps, recs):
    """Per group {"white": a2, "flicker": a3} of the ring's devices (module docstring, 3),
    and checks for the notes."""
    groups = {g: {"white": 0.0, "flicker": 0.0} for g in GROUPS if g != "bias"}
    coef = isf["coef"]
    hp = _fourier_eval(coef, [th for th, _ in snaps])
    hn = _fourier_eval(coef, [th - math.pi for th, _ in snaps])
    devs = sorted({k for r in recs for tag in "abd" for k in r[tag][0]})
    per_dev, unknown, mixed, f_all, f_mixed = {}, [], set(), 0.0, 0.0
    z3 = np.zeros(3)
    for dev in devs:
        ew = np.zeros(len(recs))
        ua, ub, sg = (np.zeros(len(recs)) for _ in range(3))
        for j, r in enumerate(recs):
            w = {t: max(float(r[t][0].get(dev, z3)[2] - r[t][1].get(dev, z3)[2]), 0.0)
                 for t in "abd"}
            ew[j] = (hp[j] ** 2 * w["a"] + hn[j] ** 2 * w["b"] +
                     hp[j] * hn[j] * (w["a"] + w["b"] - w["d"]))
            f = {t: float(r[t][1].get(dev, z3)[0]) for t in "abd"}
            ua[j], ub[j] = math.sqrt(f["a"] * F_FLICKER), math.sqrt(f["b"] * F_FLICKER)
            cross = (f["a"] + f["b"] - f["d"]) / 2
            f_all += f["a"] + f["b"]
            if abs(cross) > 0.25 * math.sqrt(f["a"] * f["b"]):
                sg[j] = math.copysign(1.0, cross)
            elif f["a"] * f["b"] > 0 and cross != 0:
                mixed.add(_group(dev) or dev)
                f_mixed += f["a"] + f["b"]
        # the output that this device drives more keeps one sign over the cycle
        if ua.sum() >= ub.sum():
            g = hp * ua + sg * hn * ub
        else:
            g = sg * hp * ua + hn * ub
        a2 = 4 * float(np.mean(ew)) / (4 * math.pi ** 2)
        a3 = 4 * float(np.mean(g)) ** 2 / (4 * math.pi ** 2)
        grp = _group(dev)
        if grp is None:
            unknown.append((dev, a2))
            continue
        groups[grp]["white"] += a2
        groups[grp]["flicker"] += a3
        per_dev[dev] = (a2, a3)
    total = sum(v["white"] for v in groups.values())
    bad = [d for d, a2 in unknown if a2 > 1e-3 * total]
    if bad:
        raise RuntimeError(f"ring noise from devices of no group: {bad[:4]}")
    # checks: white at f0/2 against f0 (frequency-shaped transfers), the flicker's slope
    w1 = sum(max(float(r["a"][0][k][1] - r["a"][1].get(k, z3)[1]), 0) for r in recs
             for k in r["a"][0])
    w2 = sum(max(float(r["a"][0][k][2] - r["a"][1].get(k, z3)[2]), 0) for r in recs
             for k in r["a"][0])
    fa = sum(float(r["a"][1][k][0]) for r in recs for k in r["a"][1])
    fb = sum(float(r["a"][1][k][1]) for r in recs for k in r["a"][1])
    return groups, {"white_ratio": w2 / w1 if w1 > 0 else float("nan"), "flicker_ab": (fa, fb),
                    "per_dev": per_dev, "mixed": sorted(mixed),
                    "mixed_share": f_mixed / f_all if f_all > 0 else 0.0}


# ---------------------------------------------------------------- 4, 7. sweeps
def _fit_white_flicker(f, s):
    """S(f) ~ w + k / f over F_FIT, least squares in relative error (w, k >= 0): (w, k,
    worst relative error in the band)."""
    m = (f >= F_FIT[0] * 0.999) & (f <= F_FIT[1] * 1.001)
    f, s = f[m], s[m]
    w, k = np.linalg.lstsq(np.array([1 / s, 1 / (f * s)]).T, np.ones_like(f), rcond=None)[0]
    if w < 0 or k < 0:
        w1, k1 = 1 / np.mean(1 / s), 1 / np.mean(1 / (s * f))
        e_w, e_k = np.max(np.abs(w1 / s - 1)), np.max(np.abs(k1 / (f * s) - 1))
        w, k = (w1, 0.0) if e_w <= e_k else (0.0, k1)
    return float(w), float(k), float(np.max(np.abs((w + k / f) / s - 1)))


def bias_noise_run(c, band, vctrl):
    """Run biasnoise (module docstring, 4): per device (bias and replica only) the PSDs of
    v(vbn), v(vbp) and v(vbn) - v(vbp), and the replica's dvbn/dvctrl, dvbp/dvctrl (for the
    Kvco check)."""
    dvc = 0.01
    deck = (_head(c, "ring_noise: noise of the ring's bias lines")
            + f"vvc vctrl 0 dc {vctrl:.6f} ac 1\n" + _static({"en": 1, **_bits("b", band, 5)})
            + "\n".join([_inst("xbias"), _inst("xrep"), _inst("xring")]) + "\n"
            "rcp vdd ib_cp 60k\n.control\n"
            + "".join(f"noise {o} vvc {NOISE_SWEEP} 1\nsetplot noise1\nwrite biasnoise_{t}.raw\n"
                      "destroy all\n"
                      for t, o in (("n", "v(vbn)"), ("p", "v(vbp)"), ("d", "v(vbn,vbp)")))
            + "".join(f"alter vvc dc = {vctrl + sg * dvc:.6f}\nop\n"
                      f"print v(vbn) v(vbp) > biasnoise_op{k}.txt\ndestroy all\n"
                      for k, sg in enumerate((-1, 1)))
            + ".endc\n.end\n")
    _spice(c, "biasnoise", deck)
    psd = {}
    for t in "npd":
        d = read_raw(c.workdir / f"biasnoise_{t}.raw")
        psd[t] = _noise_vectors(d)[0]
    own = [k for k in psd["n"] if k.split(".")[1:2] in (["xbias"], ["xrep"])]
    if not own:
        raise RuntimeError("biasnoise: no noise of the bias's or the replica's devices")
    ops = []
    for j in range(2):
        v = re.findall(r"=\s*([-+\d.eE]+)", (c.workdir / f"biasnoise_op{j}.txt").read_text())
        if len(v) != 2:
            raise RuntimeError("biasnoise: no operating point of the replica")
        ops.append([float(x) for x in v])
    return {"f": d["frequency"], "psd": {t: {k: psd[t][k] for k in own} for t in "npd"},
            "dvbn": (ops[1][0] - ops[0][0]) / (2 * dvc),
            "dvbp": (ops[1][1] - ops[0][1]) / (2 * dvc)}


def bias_fm(run, kn, kp):
    """The bias lines' frequency noise S_df = kn^2 S_nn + kp^2 S_pp + kn kp (S_nn + S_pp -
    S_diff), summed over the bias's and the replica's devices, fitted as w + k/f (Hz^2/Hz):
    S_phi = w/f^2 + k/f^3."""
    f, psd = run["f"], run["psd"]
    per = {k: kn ** 2 * psd["n"][k] + kp ** 2 * psd["p"][k] +
           kn * kp * (psd["n"][k] + psd["p"][k] - psd["d"][k]) for k in psd["n"]}
    s = sum(per.values())
    if np.any(s <= 0):
        raise RuntimeError("biasnoise: the frequency noise is not positive")
    w, k, err = _fit_white_flicker(f, s)
    i1 = int(np.argmin(np.abs(f - 1e6)))
    top = sorted(per, key=lambda x: -per[x][i1])[:3]
    return {"white": w, "flicker": k, "fit_err": err, "s_1m": float(s[i1]),
            "top": [".".join(x.split(".")[1:3]) + f" {per[x][i1] / s[i1] * 100:.0f} %"
                    for x in top]}


def pump_noise(c, code, vctrl):
    """Run pumpnoise (module docstring, 7)."""
    deck = (_head(c, "ring_noise: the pump's output current noise, up and dn on")
            + f"vh_out vctrl 0 dc {vctrl:.6f} ac 1\nhout no 0 vh_out 1\n"
            + _static({"en": 1, "cp_en": 1, "up": 1, "dn": 1, "upb": 0, "dnb": 0,
                       **_bits("i", code, 4)})
            + "\n".join([_inst("xbias"), _inst("xcp")]) + "\n"
            "rrep vdd ib_rep 60k\n.control\n"
            f"noise v(no) vh_out {NOISE_SWEEP} 1\nsetplot noise1\nwrite pumpnoise.raw\n"
            ".endc\n.end\n")
    _spice(c, "pumpnoise", deck)
    d = read_raw(c.workdir / "pumpnoise.raw")
    w, k, err = _fit_white_flicker(d["frequency"], d["onoise_spectrum"] ** 2)
    if w <= 0:
        raise RuntimeError("pumpnoise: no white current noise (is the pump on?)")
    return {"white_a2": w, "flicker_a2": k, "fit_err": err}


# ---------------------------------------------------------------- 5, 6. edge-time noise
_PARSED = {}


def _subckts(c):
    """Every .subckt of the cells, pll_core's file and the kit's standard cells: {name:
    (ports, body word lists)}, in lower case."""
    key = (c.netlist, c.core, c.stdcells)
    if key not in _PARSED:
        d, cur = {}, None
        for path in key:
            lines = pathlib.Path(path).read_text(errors="replace").splitlines()
            for _, w in instances(lines):
                if not w or w[0].startswith("*"):
                    continue
                w = [x.lower() for x in w]
                if w[0] == ".subckt":
                    cur = w[1]
                    d[cur] = ([x for x in w[2:] if "=" not in x], [])
                elif w[0] == ".ends":
                    cur = None
                elif cur and not w[0].startswith("."):
                    d[cur][1].append(w)
        _PARSED[key] = d
    return _PARSED[key]


def _split(w):
    """An X line's words -> (nets, model)."""
    i = len(w) - 1
    while "=" in w[i]:
        i -= 1
    return w[1:i], w[i]


def _inside(subs, sub, prefix):
    """(nets, stack nodes) inside an instance of `sub` (prefix: its name and a dot), its
    instances' too. A stack node joins only transistor channels (no gate, no other element,
    not a port): a snapshot leaves it free, so that a stacked transistor's noise reaches the
    output."""
    ports, body = subs[sub]
    use, nets, stack = {}, set(), set()
    for w in body:
        if w[0].startswith("x"):
            ns, model = _split(w)
            if re.match(r"sky130_fd_pr__[np]fet", model):
                for k, n in enumerate(ns[:4]):
                    use.setdefault(n, set()).add("ch" if k in (0, 2) else "other")
                continue
            for n in ns:
                use.setdefault(n, set()).add("other")
            if model in subs and not model.startswith("sky130_fd_pr__"):
                a, b = _inside(subs, model, prefix + w[0] + ".")
                nets |= a
                stack |= b
        else:
            for n in w[1:3]:
                use.setdefault(n, set()).add("other")
    for n, roles in use.items():
        if n not in ports and n != "0":
            nets.add(prefix + n)
            if roles == {"ch"}:
                stack.add(prefix + n)
    return nets, stack


def hold_set(c, circuit):
    """The nets of a circuit text that a snapshot holds: every top-level net and every net
    inside its cells, but supplies, nets driven by sources and stack nodes."""
    subs = _subckts(c)
    nets, stack, driven = set(), set(), {"0", "vdd", "vss", "vkit"}
    for _, w in instances(circuit.splitlines()):
        if not w or w[0].startswith(("*", ".")):
            continue
        w = [x.lower() for x in w]
        if w[0].startswith("x"):
            ns, model = _split(w)
            nets |= set(ns)
            if model in subs:
                a, b = _inside(subs, model, w[0] + ".")
                nets |= a
                stack |= b
        elif w[0].startswith("v"):
            driven |= {w[1], w[2]}
        else:
            nets |= {w[1], w[2]}
    return sorted(nets - stack - driven)


def snapshot_noise(c, name, circuit, snaps, f_pts):
    """.noise at held bias points (default solver). `circuit`: elements without stimulus;
    each snapshot {hold: {net: V} (the nets it holds), out: the net read, kind: "i" (the noise
    current into out, held) or "v" (out's noise voltage, out free), inp: the input net (its
    holding source is .noise's input, so onoise/inoise is the stage's gain)}. Each net has a
    holding source behind a noiseless resistor: 1 mOhm holds, 1 TOhm frees. Returns per
    snapshot {tot, fl ({device: PSD}), i_hold (the current the devices drive into out),
    gain2 (|d i_out / d v_inp|^2 over frequency)}."""
    nets = sorted({n for sn in snaps for n in sn["hold"]} | {sn["out"] for sn in snaps})
    idx = {n: k for k, n in enumerate(nets)}
    outs = sorted({idx[sn["out"]] for sn in snaps if sn["kind"] == "i"})
    lines = [_head(c, f"ring_noise: noise at held bias points ({name})") + circuit.rstrip()]
    for n, k in idx.items():
        lines += [f"vh{k} hh{k} 0 dc 0 ac 1", f"rh{k} hh{k} {n} 1m noisy=0"]
    lines += [f"hc{k} hn{k} 0 vh{k} 1" for k in outs]
    lines.append(".control")
    for j, sn in enumerate(snaps):
        k = idx[sn["out"]]
        for n, m in idx.items():
            if n in sn["hold"]:
                lines += [f"alter vh{m} dc = {sn['hold'][n]:.6f}", f"alter rh{m} = 1e-3"]
            else:
                lines.append(f"alter rh{m} = 1e12")
        out = f"v(hn{k})" if sn["kind"] == "i" else f"v({sn['out']})"
        lines += ["op", f"print i(vh{k}) > {name}_{j}.op",
                  f"noise {out} vh{idx.get(sn.get('inp'), k)} {f_pts} 1", "setplot noise1",
                  f"write {name}_{j}.raw", "destroy all"]
    lines += [".endc", ".end"]
    _spice(c, name, "\n".join(lines) + "\n")
    res = []
    for j in range(len(snaps)):
        d = read_raw(c.workdir / f"{name}_{j}.raw")
        tot, fl = _noise_vectors(d)
        m = re.search(r"=\s*([-+\d.eE]+)", (c.workdir / f"{name}_{j}.op").read_text())
        if not m:
            raise RuntimeError(f"{name}: no operating point at snapshot {j}")
        res.append({"tot": tot, "fl": fl, "i_hold": float(m.group(1)),
                    "gain2": d["onoise_spectrum"] ** 2 / d["inoise_spectrum"] ** 2})
    return res


def _volts(d):
    """A raw file's node voltages by net, lower case."""
    return {(k[2:-1] if k.startswith("v(") else k): v for k, v in d.items()
            if k != "time" and "#branch" not in k and not k.startswith("i(")}


def _chain(t, volts, path, t_from, vdd):
    """The crossing of each net of an edge's path at its mid level, walking back from the
    last net's first rising crossing after t_from: [(net, t, rising, 10-50 % time, slew)]."""
    out, t_next = [], None
    for net in reversed(path):
        if net not in volts:
            raise RuntimeError(f"the edge path's net {net} is not in the run (has the circuit "
                               "changed?)")
        v = volts[net]
        sel = t >= t_from - 5e-9
        lo, hi = float(np.min(v[sel])), float(np.max(v[sel]))
        if hi - lo < 0.1 * vdd:
            raise RuntimeError(f"{net} swings only {hi - lo:.3f} V")
        mid = (lo + hi) / 2
        up, dn = crossings(t, v, mid, True), crossings(t, v, mid, False)
        if t_next is None:
            cand = up[up > t_from]
            if len(cand) == 0:
                raise RuntimeError(f"{net} does not rise after {t_from * 1e9:.2f} ns")
            tx, rising = float(cand[0]), True
        else:
            cu, cd = up[up < t_next], dn[dn < t_next]
            tu = cu[-1] if len(cu) else -1.0
            td = cd[-1] if len(cd) else -1.0
            if max(tu, td) < t_from - 5e-9:
                raise RuntimeError(f"no crossing of {net} before its path's next edge")
            tx, rising = (tu, True) if tu > td else (td, False)
        start = lo + 0.1 * (hi - lo) if rising else hi - 0.1 * (hi - lo)
        c0 = crossings(t, v, start, rising)
        c0 = c0[c0 < tx]
        i = int(np.clip(np.searchsorted(t, tx), 2, len(t) - 2))
        slew = abs(float((v[i + 1] - v[i - 2]) / (t[i + 1] - t[i - 2])))
        out.append((net, tx, rising, tx - c0[-1] if len(c0) else float("nan"), slew))
        t_next = tx
    return out[::-1]


def edge_noise(c, name, circuit, snap_circuit, stimulus, t_end, tmax, paths, slow, f0, vdd,
               t_from):
    """Edge-time noise along paths {name: {"input": net, "nets": [...]}}, stage k driven by
    the net before it, the last net making the edge. A transient of circuit + stimulus gives
    each net's crossing at its mid level and its slew; at each crossing every net is held at
    its value then (stack nodes free; snap_circuit leaves out instances that only load the
    paths with gates), and .noise gives the noise current into the net S_i (white: total less
    flicker, at f0), its input-referred noise S_v = S_i / G^2 (G the stage's transconductance
    from its input net, at F_FLICKER) and the current I the stage drives into the net. The
    stage integrates its input's excess over its switching point, so at its crossing its
    output has integrated for t_int = I / (G slew_in), and its edge-time noise is sigma^2 =
    (S_i / 2) t_int / I^2 = S_v / (2 slew_in^2 t_int): the input-referred noise at the
    switching point over the input's slew, in a bandwidth 1/(2 t_int). The nets in `slow`
    (AC-coupled, self-biased inputs driven through a capacitor, where the noise current is
    the bias resistor's) get instead their noise voltage at F_FLICKER, the net free and all
    else held, over their slew: a slow time noise S_x = S_v / slew^2, flat up to their RC
    corner. Returns ({path: [(net, sigma, t_int, I, S_i)]}, {net: S_x}, chains)."""
    deck = (_head(c, f"ring_noise: transient for the edge-time noise ({name})") + stimulus
            + circuit + ".options method=trap\n.control\n"
            f"tran {tmax:.4e} {t_end:.4e} 0 {tmax:.4e}\nwrite {name}.raw\n.endc\n.end\n")
    _spice(c, name, deck)
    d = read_raw(c.workdir / f"{name}.raw")
    t = d["time"]
    volts = _volts(d)
    hold = [n for n in hold_set(c, snap_circuit) if n in volts]
    chains = {p: _chain(t, volts, [x["input"]] + x["nets"], t_from, vdd)
              for p, x in paths.items()}
    snaps, where = [], []
    for p, ch in chains.items():
        for k in range(1, len(ch)):
            net, tx = ch[k][0], ch[k][1]
            vals = {n: float(np.interp(tx, t, volts[n])) for n in hold}
            if net in slow:
                snaps.append({"hold": {n: v for n, v in vals.items() if n != net},
                              "out": net, "kind": "v"})
            else:
                snaps.append({"hold": vals, "out": net, "kind": "i", "inp": ch[k - 1][0]})
            where.append((p, k))
    res = snapshot_noise(c, f"{name}_snap", snap_circuit, snaps,
                         f"lin 2 {F_FLICKER:.4e} {f0:.6e}")
    out, slow_x = {p: [] for p in paths}, {}
    for (p, k), r in zip(where, res):
        net, tx, rising, window, slew = chains[p][k]
        if net in slow:
            slow_x[net] = sum(v[0] for v in r["tot"].values()) / slew ** 2
            continue
        s_i = sum(r["tot"][m][1] - r["fl"].get(m, np.zeros(2))[1] for m in r["tot"])
        i = abs(r["i_hold"])
        t_int = i / (math.sqrt(r["gain2"][0]) * chains[p][k - 1][4])
        if not (i > 0 and math.isfinite(t_int) and t_int > 0):
            raise RuntimeError(f"{name}: no charging current or integration time at {net}")
        out[p].append((net, math.sqrt(s_i / 2 * t_int) / i, t_int, i, s_i))
    return out, slow_x, chains


def _ring_wave_pwl(d, prefix, t_before, n_per, npts=100):
    """PWL texts for o0p and o0n repeating the ring's last whole period before t_before, from
    where o0p crosses its mean upwards."""
    t = d["time"]
    p, n = d[f"v({prefix}o0p)"], d[f"v({prefix}o0n)"]
    z = crossings(t, p - n, 0.0)
    z = z[z < t_before]
    if len(z) < 3:
        raise RuntimeError("no whole ring period for the phase buffer's input")
    t0, t1 = z[-2], z[-1]
    T = t1 - t0
    mean = float(np.mean(p[(t >= t0) & (t <= t1)]))
    cu = crossings(t, p, mean, True)
    cu = cu[(cu >= t0 - T) & (cu + T <= t[-1])]
    if len(cu) == 0:
        raise RuntimeError("no whole ring period from o0p's mean for the phase buffer's input")
    ts = cu[-1]
    grid = ts + T * np.arange(npts) / npts
    vp, vn = np.interp(grid, t, p), np.interp(grid, t, n)

    def pwl(v):
        return "pwl(" + " ".join(f"{k * T / npts + m * T:.6e} {v[k]:.6f}"
                                 for m in range(n_per) for k in range(npts)) + ")"
    return pwl(vp), pwl(vn), T


def buffer_noise(c, d_start, f0, vdd, log):
    """Run buf and buf_snap (module docstring, 5): b0 and its parts."""
    pp, pn, T = _ring_wave_pwl(d_start, "s_", START_T, BUF_PERIODS)
    circuit = "\n".join([_inst("xpb0"), _inst("xob"), _inst("xol4")] +
                        [f"cph{k} ph{k} 0 {PHASE_LOAD}" for k in (0, 4)] +
                        [f"cclk clk_out 0 {CLK_LOAD}"]) + "\n"
    t_end = BUF_PERIODS * T
    paths, slow, chains = edge_noise(c, "buf", circuit, circuit,
                                     f"vip o0p 0 {pp}\nvin o0n 0 {pn}\n", t_end, T / 100,
                                     {"ph0": {"nets": BUF_PATH, "input": "o0p"}}, BUF_SLOW, f0,
                                     vdd, t_end - 1.3 * T)
    var = sum(s ** 2 for _, s, _, _, _ in paths["ph0"])
    sx = sum(slow.values())
    b0 = (2 * math.pi * f0) ** 2 * (2 * var / f0 + sx)
    worst = max(paths["ph0"], key=lambda x: x[1])
    delay = chains["ph0"][-1][1] - chains["ph0"][0][1]
    log(f"ring_noise: phase buffer + outbuf: {math.sqrt(var) * 1e15:.0f} fs rms an edge (most "
        f"{worst[0]}, {worst[1] * 1e15:.0f} fs), slow {math.sqrt(sx * F_FIT[1]) * 1e15:.0f} fs "
        f"rms in 25 MHz, b0 {b0:.3e} rad^2/Hz (run buf)")
    return {"white": b0, "sigma": math.sqrt(var), "slow": sx, "worst": worst, "delay": delay}


def divider_noise(c, f0, code, vctrl, vdd, log):
    """Run div and div_snap (module docstring, 6): d0 and its parts, and the PFD's minimum
    pulse (dn's width: fdiv comes last and the reset ends it)."""
    T = 1 / f0
    hi = "{vdd}"
    t_rstb = RSTB_CLOCKS * T
    clk = "sky130_fd_sc_hd__clkbuf_4"
    circuit = (_kit("ref", clk) + _kit("clk_sw", clk) + _kit("rstb") + _static({"en": 1, "cp_en": 1, **_bits("n", DIV_N, 5),
                                         **_bits("i", code, 4)})
               + "\n".join(_inst(x) for x in ("xbias", "xcnt", "xpfd", "xcp", "xld")) + "\n"
               f"vvc vctrl 0 {vctrl:.6f}\nrrep vdd ib_rep 60k\n"
               "xlf fdiv 0 0 0 vkit vkit lf_q sky130_fd_sc_hd__dfxtp_1\n")
    snap = "\n".join(l for l in circuit.splitlines() if l.split()[0] not in DIV_SNAP_DROP)
    snap = snap.replace(f"vvc vctrl 0 {vctrl:.6f}", "") + "\n"
    stim = (_src("ref", f"pulse(0 {hi} {t_rstb + REF_AFTER:.4e} {EDGE:.3e} {EDGE:.3e} 10n 20n)")
            + _src("clk_sw", f"pulse(0 {hi} {T / 4:.4e} {EDGE:.3e} {EDGE:.3e} "
                             f"{T / 2 - EDGE:.4e} {T:.6e})")
            + _src("rstb", f"pwl(0 0 {t_rstb:.4e} 0 {t_rstb + EDGE:.4e} {hi})"))
    t_end = t_rstb + FDIV_AFTER * T + PFD_TAIL
    paths, _, chains = edge_noise(c, "div", circuit, snap, stim, t_end, T / 50, DIV_PATHS, [],
                                  f0, vdd, t_rstb + T)
    var = {p: sum(s ** 2 for _, s, _, _, _ in v) for p, v in paths.items()}
    d0 = 2 * sum(var.values()) / F_REF
    d = read_raw(c.workdir / "div.raw")
    dn_dn = crossings(d["time"], _volts(d)["dn"], vdd / 2, False)
    dn_dn = dn_dn[dn_dn > chains["fdiv"][-1][1]]
    if len(dn_dn) == 0:
        raise RuntimeError("div: dn did not fall after its rise (no PFD reset)")
    pulse = float(dn_dn[0] - chains["fdiv"][-1][1])
    log(f"ring_noise: divider and PFD: ref's path {math.sqrt(var['ref']) * 1e15:.0f} fs, fdiv's "
        f"{math.sqrt(var['fdiv']) * 1e15:.0f} fs rms an edge, d0 {d0:.3e} s^2/Hz, PFD's minimum "
        f"pulse {pulse * 1e12:.0f} ps (run div)")
    return {"white_s2": d0, "var": var, "pulse": pulse}


# ---------------------------------------------------------------- the whole characterisation
def hajimiri_l(p, vdd, dv_ov, f0, df, eta=1.0, gamma=2 / 3, temp_c=27.0):
    """Hajimiri's estimate for a ring of power p: L = 8/3 eta kT/P Vdd/Vchar (f0/df)^2,
    Vchar = (Vgs - Vt)/gamma (dBc/Hz)."""
    kt = K_B * (273.15 + temp_c)
    return 10 * math.log10(8 / 3 * eta * kt / p * vdd / (dv_ov / gamma) * (f0 / df) ** 2)


def _measure(corner, band, vctrl, log, pump_code):
    """The characterisation: (the dict of the module docstring, extras for the command line)."""
    t0 = time.time()
    c = corner.sub("noise")
    vdd = corner.vdd
    res, errs = {}, []
    have_start = threading.Event()

    def run(key, fn):
        try:
            res[key] = fn()
        except Exception as e:      # noqa: BLE001 (raised again below, with its run)
            errs.append((key, e))

    def ring_side():
        try:
            run("start", lambda: start_run(c, band, vctrl, log))
        finally:
            have_start.set()
        if "start" in res:
            run("isf", lambda: isf_run(c, band, vctrl, res["start"]["f_est"]))

    def the_rest():
        run("pump", lambda: pump_noise(c, pump_code, vctrl))
        run("bias", lambda: bias_noise_run(c, band, vctrl))
        have_start.wait()
        if "start" not in res:
            return
        st = res["start"]
        run("div", lambda: divider_noise(c, st["f_est"], pump_code, vctrl, vdd, log))
        run("snaps", lambda: period_snapshots(st["d"], "s_", RING_NODES + ["vbp", "vbn"],
                                              N_SNAP, START_T))
        if "snaps" in res:
            run("ringnoise", lambda: ring_noise_run(c, band, res["snaps"][0], st["f_est"]))
        run("buf", lambda: buffer_noise(c, st["d"], st["f_est"], vdd, log))

    threads = [threading.Thread(target=ring_side), threading.Thread(target=the_rest)]
    for th in threads:
        th.start()
    for th in threads:
        th.join()
    if errs:
        key, e = errs[0]
        raise RuntimeError(f"ring_noise: run {key} failed: {e}") from e
    d_isf, times, qs, t_s = res["isf"]
    s = sens_from(d_isf, t_s, vdd)
    isf = isf_from(d_isf, times, qs, t_s)
    bias = {**res["bias"], **bias_fm(res["bias"], s["kn"], s["kp"])}
    log(f"ring_noise: f0 {s['f0'] / 1e6:.3f} MHz, df/dvbn {s['kn'] / 1e9:.3f} GHz/V, df/dvbp "
        f"{s['kp'] / 1e9:.3f} GHz/V, the ring's power {s['p_ring'] * 1e3:.2f} mW (run isf)")
    recs, dv_ov = res["ringnoise"]
    snaps, swing = res["snaps"]
    groups, chk = ring_psd(isf, snaps, recs)
    groups["bias"] = {"white": bias["white"], "flicker": bias["flicker"]}
    ring = {k: sum(g[k] for g in groups.values()) for k in ("white", "flicker")}
    c_node = float(np.mean([r["c_node"] for r in recs if "c_node" in r]))
    q_max = c_node * swing
    f0 = s["f0"]
    dev_white = ring["white"] - groups["bias"]["white"]
    l_dev = 10 * math.log10(dev_white / 1e12 / 2)
    l_haj = hajimiri_l(s["p_ring"], vdd, dv_ov, f0, 1e6,
                       temp_c=float(corner.temp) if str(corner.temp) != "?" else 27.0)
    l_dif = l_haj + 10 * math.log10(4 * (1 + dv_ov / (2 / 3) / swing))
    kvco = s["kn"] * bias["dvbn"] + s["kp"] * bias["dvbp"]
    top = sorted(chk["per_dev"].items(), key=lambda x: -x[1][0])[:3]
    top_f = sorted(chk["per_dev"].items(), key=lambda x: -x[1][1])[:3]
    fa, fb = chk["flicker_ab"]
    slope = math.log(fa / fb) / math.log((F_FLICKER + f0) / 2 / F_FLICKER) if fb > 0 else 0
    buf, div, pump = res["buf"], res["div"], res["pump"]
    notes = [
        f"corner {corner.name} ({corner.process}, {vdd} V, {corner.temp} C), band {band}, "
        f"vctrl {vctrl:.4f} V, work folder {c.workdir}",
        f"start: the ring side as pll_core wires it (bias, replica, ring, four phase buffers, "
        f"{PHASE_LOAD * 1e15:.0f} fF on each phase) from pll_core's .ic start, {START_T * 1e9:.0f}"
        f" ns: {res['start']['f_est'] / 1e6:.3f} MHz at its end (the kicks' spacing), its last "
        "period the bias points and the phase buffer's input",
        f"isf: f0 {f0 / 1e6:.3f} MHz (the twin over {SENS_READ * 1e9:.0f} ns after the kicks, "
        f"{t_s * 1e9:.0f} ns from the start); then {SENS_DV * 1e3:.0f} mV in series with the "
        f"twin's vbn and the kicked copy's vbp at the ring's gates, read "
        f"{SENS_SEG * 1e9:.0f} ns later: df/dvbn {s['kn'] / 1e9:.3f} GHz/V, df/dvbp "
        f"{s['kp'] / 1e9:.3f} GHz/V, both against f0; the ring's power "
        f"{s['p_ring'] * 1e3:.2f} mW",
        f"check: kn dvbn/dvctrl + kp dvbp/dvctrl (the replica's DC slopes {bias['dvbn']:.4f} "
        f"and {bias['dvbp']:.4f}) = {kvco / 1e6:.1f} MHz/V, the Kvco that the bias lines' "
        "sensitivities predict (at tt, 2026-12-21: 198 MHz/V, against 187 from a 20 mV step "
        "of vctrl in the same deck)",
        f"isf: {N_KICK} kicks of {KICK_Q * 1e15:.1f} fC and {N_CHECK} of "
        f"{2 * KICK_Q * 1e15:.1f} fC on o0p, {KICK_GAP} periods apart, against an unkicked twin "
        f"in the same transient (T/{ISF_STEPS} steps): h_rms {isf['h_rms']:.3e} rad/C, h_dc "
        f"{isf['h_dc']:.3e} rad/C; Fourier fit of {N_HARM} harmonics, residual "
        f"{isf['resid_fit'] * 100:.1f} % of h_rms; the {2 * KICK_Q * 1e15:.0f} fC kicks off the "
        f"fit by {np.max(np.abs(isf['check'])) * 100:.1f} % of h_rms at most (linearity); each "
        f"shift fitted as a step and a tail of tau {isf['tau'] * 1e9:.1f} ns (residual "
        f"{isf['resid_edges_s'] * 1e15:.0f} fs an edge; the plain reading of each window's "
        f"end differs by {isf['plain_dev'] * 100:.1f} % of the largest step at most). By the "
        "ring's symmetry o0p stands for all eight nodes (o(k)p delayed by kT/8, o(k)n by T/2 "
        "more)",
        f"q_max {q_max * 1e15:.1f} fC = o0p's capacitance at f0 with its neighbours held "
        f"({c_node * 1e15:.1f} fF, mean of 4 bias points) x its swing "
        f"({swing * 1e3:.0f} mV)",
        f"ringnoise: {N_SNAP} bias points of a period of run start, outputs, vbp and vbn held; "
        f"thermal white at f0 ({chk['white_ratio']:.2f} x its value at f0/2), flicker at "
        f"{F_FLICKER / 1e6:.0f} MHz (the devices' flicker falls as 1/f^{slope:.2f} there), the "
        "four stages independent; effective ISF white from its rms, flicker from its mean (the "
        f"sign of a device's o0p-o0n correlation unclear in {', '.join(chk['mixed']) or 'none'}"
        f", {chk['mixed_share'] * 100:.1e} % of the flicker, taken as none); "
        f"largest white {', '.join(f'{d} {v[0]:.2e}' for d, v in top)}; largest flicker "
        f"{', '.join(f'{d} {v[1]:.2e}' for d, v in top_f)}",
        f"bias: .noise of vbn, vbp and their difference (bias and replica devices only; the ring "
        f"at its DC point as their load) x the sensitivities with their correlation: "
        f"S_df(1 MHz) {bias['s_1m']:.3e} Hz^2/Hz, fitted w + k/f within "
        f"{bias['fit_err'] * 100:.0f} % over 10 kHz - 25 MHz; largest {', '.join(bias['top'])}",
        f"sanity: the ring's devices give L(1 MHz) {l_dev:.1f} dBc/Hz (white, bias lines "
        f"apart); Hajimiri's 8/3 eta kT/P Vdd/Vchar (f0/df)^2 with P {s['p_ring'] * 1e3:.2f} mW, "
        f"eta 1, Vchar = (Vgs - Vt)/gamma = {dv_ov * 1e3:.0f} mV / (2/3) gives {l_haj:.1f} "
        f"dBc/Hz ({l_dev - l_haj:+.1f} dB); its differential form, x N (1 + Vchar/swing) with "
        f"N = 4 stages and the swing {swing * 1e3:.0f} mV, gives {l_dif:.1f} dBc/Hz "
        f"({l_dev - l_dif:+.1f} dB: short-channel excess noise, and the loads' own noise)",
        f"buffers: ph0's phase buffer and outbuf (250 fF), driven by run start's wave; "
        f"{buf['sigma'] * 1e15:.0f} fs rms an edge (most {buf['worst'][0]}, "
        f"{buf['worst'][1] * 1e15:.0f} fs), each stage's input-referred noise at its switching "
        f"point over its input's slew in 1/(2 t_int); the AC-coupled inputs' bias noise over "
        f"their slew, {math.sqrt(buf['slow'] * F_FIT[1]) * 1e15:.0f} fs rms in 25 MHz (their "
        "feedback loop broken: an upper bound); o0p to clk_out "
        f"{buf['delay'] * 1e12:.0f} ps; the buffers' flicker is not in b0",
        f"divider_pfd: ref's path (kit clkbuf_4, wire, PFD up side to up) "
        f"{math.sqrt(div['var']['ref']) * 1e15:.0f} fs and fdiv's (counter's fdiv flop and "
        f"inverter, PFD dn side to dn) {math.sqrt(div['var']['fdiv']) * 1e15:.0f} fs rms an "
        f"edge, clk_sw from a kit clock buffer at f0 (the selector's own edge noise is not "
        f"counted), the reset path common to both; d0 = 2 sigma^2 / {F_REF / 1e6:.0f} MHz",
        f"pump: code {pump_code}, up and dn on, out held at vctrl; fit within "
        f"{pump['fit_err'] * 100:.0f} % over 10 kHz - 25 MHz; the loop sees it for the PFD's "
        f"minimum pulse each reference cycle ({div['pulse'] * 1e12:.0f} ps in run div)",
        "runs (wall s): " + ", ".join(f"{k} {_RUNS.get(k, float('nan')):.1f}" for k in
                                      ("start", "isf", "pumpnoise", "div", "div_snap",
                                       "biasnoise", "ringnoise", "buf", "buf_snap"))
        + f"; start and isf in one thread, the others in the other; {time.time() - t0:.0f} s "
        "in all",
    ]
    out = {"f0_hz": f0, "ring": ring, "ring_by_source": groups,
           "isf": {"gamma_rms": isf["h_rms"] * q_max, "gamma_dc": isf["h_dc"] * q_max,
                   "kicks": N_KICK + N_CHECK, "q_kick_c": KICK_Q, "q_max_c": q_max},
           "buffers": {"white": buf["white"]}, "divider_pfd": {"white_s2": div["white_s2"]},
           "pump": {"white_a2": pump["white_a2"], "flicker_a2": pump["flicker_a2"],
                    "code": int(pump_code), "vctrl": float(vctrl)},
           "seconds": time.time() - t0, "notes": notes}
    return json.loads(json.dumps(out, default=float)), {"pulse": div["pulse"]}


def characterise(corner, band, vctrl, log=print, pump_code=6):
    """The noise sources at (band, vctrl) at this corner: the dict of the module docstring."""
    return _measure(corner, band, vctrl, log, pump_code)[0]


# ---------------------------------------------------------------- command line
DEFAULTS = {"tt": (6, 0.957), "ss": (1, 0.83), "ff": (12, 0.963)}  # 800 MHz within 0.2 %
                                                                    # (2026-12-21)
FC = 2e6                 # the loop's bandwidth (architecture) for the expectation below


def expected_jitter(n, pulse):
    """rms jitter (s) at clk_out in 10 kHz - 25 MHz from each source, through a rough loop:
    |H|^2 = 1/(1 + (f/FC)^4) on the reference side, |1 - H|^2 on the ring's, N = f0/F_REF,
    the pump on for `pulse` each reference cycle. The model does this properly."""
    f = np.logspace(math.log10(F_FIT[0]), math.log10(F_FIT[1]), 2000)
    lp = 1 / (1 + (f / FC) ** 4)
    hp = 1 - lp
    f0 = n["f0_hz"]
    nn = f0 / F_REF
    icp = 12.5e-6 * (n["pump"]["code"] + 1)
    s = {g: (v["white"] / f ** 2 + v["flicker"] / f ** 3) * hp
         for g, v in n["ring_by_source"].items()}
    s["buffers"] = np.full_like(f, n["buffers"]["white"])
    s["divider_pfd"] = (2 * math.pi * F_REF) ** 2 * n["divider_pfd"]["white_s2"] * nn ** 2 * lp
    s["pump"] = ((n["pump"]["white_a2"] + n["pump"]["flicker_a2"] / f) * pulse * F_REF *
                 (2 * math.pi * nn / icp) ** 2 * lp)
    return {k: math.sqrt(_trapz(v, f)) / (2 * math.pi * f0) for k, v in s.items()}


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", help="tt, ss or ff (default: signoff's, else tt)")
    ap.add_argument("--band", type=int)
    ap.add_argument("--vctrl", type=float)
    ap.add_argument("--out", help="work folder (default build/run/ring_noise-<corner>)")
    ap.add_argument("--pump-code", type=int, default=6)
    a = ap.parse_args()
    corner = Corner.from_env_or_args(a.corner, a.out, "ring_noise")
    band, vctrl = DEFAULTS.get(corner.name, DEFAULTS["tt"])
    band = band if a.band is None else a.band
    vctrl = vctrl if a.vctrl is None else a.vctrl
    cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    own0 = resource.getrusage(resource.RUSAGE_SELF)
    noise, extra = _measure(corner, band, vctrl, print, a.pump_code)
    cpu1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    own1 = resource.getrusage(resource.RUSAGE_SELF)
    print(json.dumps(noise, indent=1))
    r = noise["ring"]
    f0 = noise["f0_hz"]
    print(f"f0 {f0 / 1e6:.3f} MHz; the free-running ring's L(1 MHz) "
          f"{10 * math.log10((r['white'] / 1e12 + r['flicker'] / 1e18) / 2):.1f} dBc/Hz")
    for g, v in noise["ring_by_source"].items():
        tot = v["white"] / 1e12 + v["flicker"] / 1e18
        print(f"  {g:11s} L(1 MHz) {10 * math.log10(tot / 2) if tot > 0 else -999:7.1f} dBc/Hz"
              f"  (white {v['white']:.3e}, flicker {v['flicker']:.3e})")
    jit = expected_jitter(noise, extra["pulse"])
    print(f"expected jitter at clk_out, 10 kHz - 25 MHz, integer N = {f0 / F_REF:.1f}, a rough "
          f"loop of {FC / 1e6:.0f} MHz (|H|^2 = 1/(1 + (f/fc)^4); the model does it properly):")
    for k, v in sorted(jit.items(), key=lambda x: -x[1]):
        print(f"  {k:11s} {v * 1e12:8.3f} ps")
    print(f"  {'total':11s} {math.sqrt(sum(v ** 2 for v in jit.values())) * 1e12:8.3f} ps")
    cpu = (cpu1.ru_utime + cpu1.ru_stime - cpu0.ru_utime - cpu0.ru_stime)
    own = (own1.ru_utime + own1.ru_stime - own0.ru_utime - own0.ru_stime)
    print(f"seconds = {noise['seconds']:.1f}\ncpu_seconds = {cpu + own:.1f}  (ngspice {cpu:.1f}, "
          f"python {own:.1f})")


if __name__ == "__main__":
    main()
