#!/usr/bin/env python3
"""The phase-switching divider's per-phase delays, nominal and under mismatch, for the
phase-domain model's fractional spur (the second review's case 2, model/README.md).

    d = characterise(corner, band, vctrl, seeds=(1, 2, 3, 4, 5), log=print)
    python3 benches/phase_delays.py --corner tt [--band 6 --vctrl 0.957] [--seeds 1,2,3,4,5]
                                    [--out DIR] [--check] [--check-kit SEED]

`corner` is a benches/corner.py Corner (signoff's header must be the nominal one,
MC_MM_SWITCH=0); the work goes to corner.sub("delays"). Returns

    {"f_ring_hz": the ring's frequency in the nominal run (Hz),
     "nominal_s": [e0..e7],          # seconds, mean over p zero
     "samples_s": {seed: [e0..e7]},  # the same for each mismatch sample
     "f_ring_samples_hz": {seed: f}, # each sample's ring, open loop at the same vctrl
     "seconds": wall seconds of the call, "notes": [what ran, checks, figures]}

e_p: for the rising edges of clk_sw (the selector's output inside pll_core, which the
counter counts) made while MUX0 selects phase p, the edge's time less the ring's ideal
time for phase p, t0 + (m + p/8) T; the mean over p taken out. Positive is late. In lock
with k != 0 the fdiv edge of a reference cycle comes from the phase MUX0 then selects, so
the model adds e_p to that cycle's fdiv edge. The ideal times come from the ring's own
differential crossings (o_i p - o_i n through 0: phase i rising, phase i + 4 falling):
for each edge, T is the mean of the eight phases' periods over the two ring periods that
end at the edge's own crossing, and t0 the mean of (crossing - (m + p/8) T) there, each
phase counted twice.
So e_p holds the ring's own spacing errors (they add up to zero over p) but not the slow
drift of its period after the start (about 1 ps a period over the first 15 ns at tt),
which a straight line over a whole run would turn into errors of up to 2 ps.

What runs: one ngspice process, one load of the deck, then 1 + len(seeds) transients.
  pll_core open loop, less the blocks that act only on vctrl, ref, up and dn (cp, lpf,
  preset, lockdet: run_deck.pll_core_less; the bias block's pump-current output meets a
  60 kOhm stand-in for the pump's mirror diode, as in the divider bench); the pfd stays
  as fdiv's load, ref held low. Bias, replica, ring, the four phase buffers, the
  selector, the counter, outbuf (into 250 fF) and outbuf_load are transistors; vctrl is
  forced; each code and control bit the core takes enters through a kit cell
  (sky130_fd_sc_hd__buf_2, ref through __clkbuf_4) and a wire of 100 Ohm with 5 fF at
  each end (design review R5). The divider runs at N + k/8 = 8 + 7/8 from .ic states, no
  reset: MUX0 at ph0, MUX1 at ph1, the k-sequencer empty, the counter at COUNT0. From
  the first fdiv edge MUX0 steps ph0 -> ph1 -> ... -> ph7 on consecutive clk_sw periods,
  and from ph7 round again in the next reference cycle: every cycle has one clk_sw edge
  from each phase. The ring starts from its balanced point with a short current pulse
  (initial_states). Trap, max step TMAX, KLU.
  Run 0, the nominal circuit: NOMINAL_CYCLES reference cycles, to the next fdiv edge.
  Then for each seed the kit's mismatch is drawn (below) and set with `alter` on every
  device in pll_core, and one reference cycle runs (to tc's rise on its last edge).
Edge positions: clk_sw's delay depends on the counter's state (its clock input's load)
  and on the k-sequencer's (advance loads MUX0's output at the gate that clocks MUX0's
  register): at tt the fdiv edge, the first after the sequencer loads k, comes about
  6 ps later than the cycle's mean and the last edge, with advance low, about 4 ps
  earlier. These belong to the edge's position in the cycle, not to the phase, and in
  lock every fdiv edge has the same position. So the nominal e_p is fitted over its
  cycles 2 and 3, where each position falls on two phases, as r = e_p + c_position
  (least squares, e_p's mean zero; the ring and phase buffers settle from the start in
  about 15 ns, cycle 1 is not used). A sample's e_p is the nominal e_p plus, for each
  edge of its cycle, the change of r from the same edge of the nominal run's cycle 1
  (same phase, same position, same time after the same start: the position offsets and
  most of what is left of the settling cancel).
Accuracy, from check runs at tt (nominal and seeds 1 and 2): a sample's e_p lies within
  1.0 ps of the e_p that its own run of three cycles gives by the nominal's method (the
  cycle-1 settling and the position offsets' change under mismatch; --check prints it),
  and the numerics (10 ps steps) within 0.9 ps of 5 ps steps (nominal e_p within 0.5 ps).
Mismatch: the kit's own model, applied without loading the deck again (a load costs 25 s
  of netlist expansion at tt; `alter` between transients takes, while one in a paused
  transient changed a sample's ring by 0.5% where a fresh run gave 5%, so each sample
  starts from its own operating point). In the kit each device has one Gaussian term per instance
  (MC_MM_SWITCH * AGAUSS(0,1,1)): an added threshold (delvto) for the MOS devices, a
  factor on the area capacitance of a MiM capacitor, a factor on the sheet resistance of
  a poly resistor's head and one on its body. KitMismatch reads each term's sigma from
  the kit's files that the corner's header includes and evaluates it for each
  instance's geometry; numpy's generator, seeded with the seed, draws the Gaussian
  numbers; `alter` sets them before the sample's transient. The kit cells that drive
  the pins stay nominal (they hold DC levels). check_kit_draws() compares these sigmas
  with the kit's own draws (the core loaded with corner.mismatch(seed)): at tt, seed 1,
  the 1140 terms' (drawn - nominal) / sigma have rms 0.86-1.07 and mean within 0.15 of
  zero for each kind of term. A sample's ring runs open loop at the nominal vctrl, so
  its frequency moves with the mismatch (723 to 839 MHz over seeds 1-5 at tt): its e_p
  is measured there, not at 800 MHz (delay errors scale at most with the period).
Checked and noted (notes): the fdiv edge carries e_p: the counter's delay from clk_sw to
  fdiv at the nominal run's fdiv edges (from ph0, ph7, ph6 and ph5; the three after the
  first agree to 0.15-0.17 ps at tt, ss and ff, the first, 3.7 ns after the start, lies
  0.3-0.7 ps off them), and clk_sw's rise time there; two samples must differ (else
  RuntimeError: the draws did not take); each sample's first fdiv edge must come with
  the nominal run's (else the counter's start state did not take).
Cost (seeds 1-5, one thread, 2026-12-21, with other runs on the machine): 187 CPU s at
  ss, 233 at tt, 368 at ff (at a load of 9-14, tt took 356). Of ff's: transients 216 s
  (nominal 62, a seed 18-38), loading the deck 25, the 1 + 5 operating points 116 (the
  .ic start needs gmin stepping, 8-29 s each at ff; rshunt, noopiter, gminsteps=0,
  .nodeset and forced phases did not help reliably). A seed costs 20-40 s at tt.
A figure that could not be measured raises RuntimeError.
"""
import argparse
import json
import math
import pathlib
import re
import sys
import time
import types

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from corner import Corner  # noqa: E402
from run_deck import pll_core_less  # noqa: E402
from waveforms import read_raw, crossings  # noqa: E402
from phases import ring_edges, GRAY_TO_PHASE  # noqa: E402
from divider import flop_ics, GRAY  # noqa: E402

OFF_PATH = ("cp", "lpf", "preset", "lockdet")   # act only on vctrl, ref, up and dn
PATH_NETS = {f"ph{i}" for i in range(8)} | {f"o{i}{s}" for i in range(4) for s in "pn"} | \
    {"vbp", "vbn", "clk_sw", "tc", "fdiv"}
N_DIV, K_DIV = 8, 7     # 8 + 7/8: MUX0 steps on seven consecutive clk_sw periods a cycle
P0 = 0                  # MUX0's phase at the start (MUX1 one ahead, as the selector keeps)
COUNT0 = 4              # the counter's count at the start: the first fdiv edge comes on
                        # clk_sw's third rising edge, about 3.7 ns after the start at tt
NOMINAL_CYCLES = 3      # the nominal run: cycle 1 to compare the samples with (same time
                        # after the start), cycles 2 and 3 for its own e_p
KICK = (300e-6, 150e-12)  # the ring's start: current and width of the pulse
F_HINT = 800e6          # the ring frequency the runs are sized for (the caller's band)
TMAX = 10e-12           # max step (trap). Against 5 ps at tt, a sample's e_p moved by up
                        # to 0.8 ps at 10 ps, 0.9 at 15 ps, 2.2 at 20 ps; at ff 15 ps took
                        # 9.6 Newton iterations a point against 4.7 (1.4 x the time)
EDGE_MARGIN = 0.3e-9    # run past the last edge used
FREQ_SPREAD = 0.25      # a run's time bound allows a ring this much slower than f_hint (the
                        # runs end on an event; seeds 1-5 ran 723 to 849 MHz open loop)
STANDIN = "rcp_standin vdd ib_cp 60k"
KIT_PREFIX = "sky130_fd_pr__"
MM_TERM = "mc_mm_switch*agauss(0,1.0,1)"   # the kit's mismatch term, as its files write it


# ---------------------------------------------------------------- the kit's mismatch
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(e[-+]?\d+)?(meg|[tgkmunpf])?(?![\w(])")


def spice_number(text):
    """'0.42', '1e-6', '650000u', '10f' -> float; ValueError otherwise."""
    m = NUMBER.fullmatch(text.strip().lower())
    if not m:
        raise ValueError(f"not a number: {text}")
    return float(m.group(1) + (m.group(2) or "")) * SUFFIX.get(m.group(3) or "", 1.0)


def logical_lines(text):
    """SPICE lines joined with their '+' continuations, lower case, without comments
    (whole '*' lines; '$' and ';' to the end of a line)."""
    out = []
    for raw in text.lower().splitlines():
        line = re.split(r"\$|;", raw, 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and out:
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line.strip())
    return out


def assignments(text):
    """'a = {x} b=2 c = {y} + z' -> {'a': '{x}', 'b': '2', 'c': '{y} + z'}."""
    marks = list(re.finditer(r"([a-z_]\w*)\s*=(?!=)", text))
    out = {}
    for i, m in enumerate(marks):
        end = marks[i + 1].start() if i + 1 < len(marks) else len(text)
        out[m.group(1)] = text[m.end():end].replace(" ", "")
    return out


class KitMismatch:
    """The kit's per-instance mismatch terms, read from the files that the corner's
    header includes: which element and parameter of a kit device carry one, and its
    sigma for an instance's geometry.

    A global .param is evaluated from its braced part (the kit's process-Monte-Carlo
    tails, `+ process_mc_factor*MC_PR_SWITCH*...`, are zero with MC_PR_SWITCH=0, which
    is checked); a term's factor is f(g=1) - f(g=0) with MC_MM_SWITCH*AGAUSS(0,1.0,1)
    replaced by g (checked linear in g)."""

    FUNCS = {"sqrt": math.sqrt, "max": max, "min": min, "abs": abs, "exp": math.exp,
             "log": math.log, "ln": math.log, "floor": math.floor, "ceil": math.ceil,
             "pow": math.pow, "cosh": math.cosh, "sinh": math.sinh, "tanh": math.tanh}

    def __init__(self, header):
        self.params, self.subckts, self.cache = {}, {}, {}
        files = [pathlib.Path(header)]
        for m in re.finditer(r"^\s*\.include\s+\"?([^\s\"]+)", files[0].read_text(),
                             re.M | re.I):
            files.append(pathlib.Path(m.group(1)))
        for f in files:
            lines = logical_lines(f.read_text(errors="replace"))
            for head, body in subcircuits(lines):
                if head.split()[1].startswith(KIT_PREFIX):
                    self.subckts[head.split()[1]] = (head, body)
            for line in lines:
                if line.startswith(".param"):
                    self.params.update(assignments(line[6:]))
        if self.evaluate("mc_pr_switch", {}, {}) != 0:
            raise RuntimeError("KitMismatch: the header's MC_PR_SWITCH is not 0")
        if self.evaluate("mc_mm_switch", {}, {}) != 0:
            raise RuntimeError("KitMismatch: the header has the kit's mismatch on "
                               "(MC_MM_SWITCH=1); the nominal run needs it off")

    def evaluate(self, expr, scope, local, g=None, depth=0):
        """A kit expression: names from `scope` (values), then `local` (the subckt's
        own .param expressions), then the global .params; the mismatch term replaced
        by g (None: it must not occur)."""
        if depth > 40:
            raise RuntimeError(f"KitMismatch: parameters nest too deep at {expr}")
        m = re.fullmatch(r"\{(.*)\}(.*)", expr)
        if m:
            expr, tail = m.group(1), m.group(2)
            if tail and "mc_pr_switch" not in tail:
                raise RuntimeError(f"KitMismatch: unknown form {expr}{tail}")
        if MM_TERM in expr:
            if g is None:
                raise RuntimeError(f"KitMismatch: mismatch term where none is expected: {expr}")
            expr = expr.replace(MM_TERM, f"({g})")
        expr = NUMBER.sub(lambda n: repr(spice_number(n.group(0))), expr).replace("^", "**")
        kit = self

        class Names(dict):
            def __missing__(self, key):
                if key in kit.FUNCS:
                    return kit.FUNCS[key]
                if key in ("agauss", "gauss", "aunif", "unif"):
                    return lambda *a: 0.0   # only in process-MC terms (times MC_PR_SWITCH = 0)
                if key in local:
                    return kit.evaluate(local[key], scope, local, g, depth + 1)
                if key not in kit.params:
                    raise RuntimeError(f"KitMismatch: parameter {key} not found in the kit")
                return kit.evaluate(kit.params[key], {}, {}, None, depth + 1)
        try:
            return float(eval(expr, {"__builtins__": {}, **self.FUNCS}, Names(scope)))
        except (SyntaxError, TypeError, ZeroDivisionError, NameError) as e:
            raise RuntimeError(f"KitMismatch: can't evaluate {expr}: {e}")

    def terms(self, kind, inst):
        """The mismatch terms of one instance of kit device `kind` with instance
        parameters `inst` (floats): a list of (element inside the kit's subckt, the
        element's parameter that `alter` sets, 'add' or 'mul', sigma). Raises when the
        kit's subckt has none or one can't be evaluated."""
        key = (kind, tuple(sorted(inst.items())))
        if key in self.cache:
            return self.cache[key]
        if kind not in self.subckts:
            raise RuntimeError(f"KitMismatch: no subcircuit {kind} in the kit's files")
        head, body = self.subckts[kind]
        scope = {k: self.evaluate(v, {}, {}) for k, v in assignments(head).items()}
        local = {}
        for line in body:
            if line.startswith(".param"):
                local.update(assignments(line[6:]))
        for k in inst:
            local.pop(k, None)
        scope.update(inst)
        models = {line.split()[1]: line for line in body if line.startswith(".model")}
        out = []
        for line in body:
            words = line.split()
            if line.startswith(".") or len(words) < 4:
                continue
            kind_e = words[0][0]
            if kind_e == "m":
                expr, param, mode = assignments(line).get("delvto", ""), "delvto", "add"
            elif kind_e == "c":
                expr, param, mode = assignments(line).get("c", ""), "capacitance", "mul"
            elif kind_e == "r":
                expr = assignments(models.get(words[3], "")).get("rsh", "")
                param, mode = "resistance", "mul"
            else:
                continue
            if MM_TERM not in expr and not any(MM_TERM in local[k] for k in local
                                               if re.search(rf"(?<!\w){k}(?!\w)", expr)):
                continue
            f = [self.evaluate(expr, scope, local, g) for g in (0, 1, 2)]
            slope = f[1] - f[0]
            if slope == 0 or abs((f[2] - f[0]) - 2 * slope) > 1e-9 * abs(slope):
                raise RuntimeError(f"KitMismatch: {kind}.{words[0]}: {expr} is not a "
                                   "linear mismatch term")
            out.append((words[0], param, mode, slope if mode == "add" else slope / f[0]))
        if not out:
            raise RuntimeError(f"KitMismatch: no mismatch term found in {kind}")
        self.cache[key] = out
        return out


def subcircuits(lines):
    """(.subckt line, body lines) of each subcircuit in logical lines."""
    i = 0
    while i < len(lines):
        if lines[i].startswith(".subckt"):
            head, body = lines[i], []
            while i + 1 < len(lines) and not lines[i + 1].startswith(".ends"):
                i += 1
                body.append(lines[i])
            yield head, body
        i += 1


def kit_instances(netlist_texts, top, prefix):
    """Every kit device under subcircuit `top` instantiated as `prefix`: a list of
    (hierarchical instance path as ngspice names it, kit device, instance parameters),
    from the netlists' text (the cells and the core), parameters evaluated level by
    level (the project's are numbers or {expressions} of the enclosing subckt's)."""
    subckts = {}
    for text in netlist_texts:
        for head, body in subcircuits(logical_lines(text)):
            subckts[head.split()[1]] = (assignments(head), body)

    def num(v, scope):
        v = v.strip()
        if v.startswith("{"):
            expr = NUMBER.sub(lambda n: repr(spice_number(n.group(0))), v.strip("{}"))
            return float(eval(expr, {"__builtins__": {}, "sqrt": math.sqrt}, dict(scope)))
        return spice_number(v)

    out = []

    def walk(name, path, scope, depth):
        if depth > 20 or name not in subckts:
            raise RuntimeError(f"kit_instances: no subcircuit {name}")
        for line in subckts[name][1]:
            words = line.split()
            if not words or words[0][0] != "x":
                continue
            sub = [w for w in words if "=" not in w][-1]
            vals = {k: num(v, scope) for k, v in assignments(line).items()}
            here = f"{path}.{words[0]}"
            if sub.startswith(KIT_PREFIX):
                out.append((here, sub, vals))
            elif sub in subckts:
                inner = {k: num(v, {}) for k, v in subckts[sub][0].items()}
                inner.update(vals)
                walk(sub, here, inner, depth + 1)
            else:
                raise RuntimeError(f"kit_instances: {here}: no subcircuit {sub}")
    walk(top, prefix, {}, 0)
    return out


def mismatch_targets(kit, devices):
    """(ngspice name of the element, parameter, 'add' or 'mul', sigma) for every
    mismatch term of every kit device in `devices` (kit_instances), sorted by name."""
    out = []
    for path, kind, vals in devices:
        for elem, param, mode, sigma in kit.terms(kind, vals):
            out.append((f"{elem[0]}.{path}.{elem}", param, mode, sigma))
    return sorted(out)


def draws(targets, seed):
    """One mismatch sample: each term's value (an added delvto in V, or a relative
    change of a capacitance or resistance), Gaussian with the kit's sigma, numpy's
    generator seeded with `seed`."""
    g = np.random.default_rng(int(seed)).standard_normal(len(targets))
    return g * np.array([t[3] for t in targets])


def alter_lines(targets, now, before):
    """`alter` commands that take every term from the sample `before` to `now` (arrays of
    draws; zeros: the nominal circuit), each relative to the element's present value."""
    out = []
    for (name, param, mode, _), x, x0 in zip(targets, now, before):
        ref = f"@{name}[{param}]"
        if mode == "add":
            out.append(f"alter {ref} = {ref} + {x - x0:.6e}")
        else:
            out.append(f"alter {ref} = {ref} * {(1 + x) / (1 + x0):.9f}")
    return out


# ---------------------------------------------------------------- the deck
def std_cells(corner, sub):
    """The two kit standard cells the drivers use, copied from the kit's library into
    the work folder: the whole library's 440 subcircuits cost 10 s of ngspice's netlist
    expansion (24 against 34 s for this deck at tt)."""
    lib = pathlib.Path(corner.stdcells).read_text()
    out = []
    for name in ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__clkbuf_4"):
        m = re.search(rf"^\.subckt {name} .*?^\.ends", lib, re.M | re.S | re.I)
        if not m:
            raise RuntimeError(f"no {name} in {corner.stdcells}")
        out.append(m.group(0))
    path = sub.workdir / "delays_stdcells.spice"
    path.write_text(f"* from {corner.stdcells}\n" + "\n".join(out) + "\n")
    return path


def core_file(sub):
    """pll_core less OFF_PATH (run_deck.pll_core_less; fails if a left-out block touches
    a net of the phase path), with the pump-diode stand-in on ib_cp, in the work folder.
    Returns (path, text)."""
    head, body, tail = pll_core_less(OFF_PATH, PATH_NETS, "the phase-delay runs")
    body[-1:-1] = ["* the pump's mirror diode stands in as 60 kOhm (10 uA -> 0.6 V), as "
                   "in the divider bench", STANDIN]
    text = ("* generated by benches/phase_delays.py: circuits/pll_core.spice without "
            + ", ".join(OFF_PATH) + "\n" + "\n".join(head + body + tail) + "\n")
    path = sub.workdir / "delays_core.spice"
    path.write_text(text)
    return path, text


DRIVERS = """* drivers (design review R5): a kit cell and a short wire, 100 Ohm with 5 fF at each end
.subckt pd_bit vdrv in out
xb in 0 0 vdrv vdrv x sky130_fd_sc_hd__buf_2
cwa x 0 5f
rw x out 100
cwb out 0 5f
.ends pd_bit
.subckt pd_clk vdrv in out
xb in 0 0 vdrv vdrv x sky130_fd_sc_hd__clkbuf_4
cwa x 0 5f
rw x out 100
cwb out 0 5f
.ends pd_clk
"""

SAVE = ([f"v(xpll.o{i}{s})" for i in range(4) for s in "pn"] +
        [f"v(xpll.ph{i})" for i in range(8)] +
        ["v(xpll.clk_sw)", "v(xpll.xsel.y0)", "v(fdiv)", "v(xpll.tc)"] +
        [f"v(xpll.xsel.a{i})" for i in range(3)])


def initial_states(cells_text):
    """.ic lines: MUX0's register at P0, MUX1's at P0 + 1, the k-sequencer at 0 (advance
    low), the counter at COUNT0 with tc and fdiv low. The ring starts from its balanced
    operating point with a short differential current pulse into stage 0 (KICK), so the
    phase buffers' coupling capacitors start near their running charge: at tt the first
    ones 17 mV off it (the ring's mean falls from 1.569 to 1.552 V as it runs), the
    second ones 60 mV. The other benches' kick, o0p at vdd and o0n at vdd/2, puts stage
    0's first ones 0.25 and 0.65 V off: with it the nominal run's clk_sw edges still
    moved by 0.3 ps a period 20 ns after the start; with the pulse they agree with the
    fit of cycles 2 and 3 to 0.04 ps from about 15 ns (1.5 ps in cycle 1, 4 to 15 ns)."""
    ns = types.SimpleNamespace(cells_text=cells_text)
    ics = []
    for i in range(3):
        ics += flop_ics(ns, f"a{i}", (GRAY[P0] >> i) & 1)
        ics += flop_ics(ns, f"m{i}", (GRAY[(P0 + 1) % 8] >> i) & 1)
        ics += flop_ics(ns, f"c{i}", 0)
    cnt = {f"c{i}": (COUNT0 >> i) & 1 for i in range(5)}
    cnt.update(tcb=1, fdb=1, illb=1)
    ics += [f"v(xpll.xcnt.{k})={'{vdd}' if v else 0}" for k, v in cnt.items()]
    kick = (f"* kick: {KICK[0] * 1e6:.0f} uA for {KICK[1] * 1e12:.0f} ps into o0p and out "
            "of o0n (top-level sources on pll_core's internal nets)\n"
            f"ikp 0 xpll.o0p pulse(0 {KICK[0]:.3e} 0 20p 20p {KICK[1]:.3e} 1)\n"
            f"ikn xpll.o0n 0 pulse(0 {KICK[0]:.3e} 0 20p 20p {KICK[1]:.3e} 1)\n")
    return kick + "".join(f".ic {x}\n" for x in ics)


def pins(band):
    """Sources of pll_core's pins: each that the runs' core takes through a kit cell and
    a wire, held at its level; those that only the left-out blocks take, plain."""
    bits = [(f"n{b}", (N_DIV >> b) & 1) for b in range(5)] + \
        [(f"k{b}", (K_DIV >> b) & 1) for b in range(3)] + \
        [(f"b{b}", (band >> b) & 1) for b in range(5)] + [("en", 1), ("rstb", 1)]
    text = "".join(f"v{p}s {p}s 0 {'{vdd}' if v else 0}\nxd{p} vdrv {p}s {p} pd_bit\n"
                   for p, v in bits)
    text += "* ref held low through a clock cell (the pfd, fdiv's load, takes it)\n"
    text += "vrefs refs 0 0\nxdref vdrv refs ref pd_clk\n"
    text += "* taken only by the blocks left out\n" + "".join(
        f"v{p} {p} 0 0\n" for p in ("i0", "i1", "i2", "i3", "cp_en", "preset_en"))
    return text


def run_end(f_hint, cycles, vdd, next_fdiv=False):
    """How a run that measures `cycles` reference cycles from the first fdiv edge ends:
    (ngspice's stop condition, the longest time it may take). The first fdiv edge is
    clk_sw's COUNT0 - 1'th rising edge, the first about one period after the start.
    A sample's run stops when tc rises on the last edge of the cycles'th cycle: tc is
    high for one clk_sw period a cycle, from the edge at count 1, while MUX0 rests on
    that edge's phase, P0 + K_DIV (cycles - 1) + N_DIV - 1 (mod 8); MUX0 passes
    P0 + K_DIV c .. P0 + K_DIV c + 7 in cycle c, so no earlier cycle shows that pair.
    With next_fdiv (the nominal run) it stops when fdiv rises next, after a time that
    lies between the end of the previous fdiv pulse (N - 5 periods) for a ring 5% slower
    than f_hint and the next fdiv edge for one 5% faster (MUX0 can't mark that edge: it
    moves on about when fdiv rises, 125 to 139 ps after clk_sw at tt). The bound allows
    a ring FREQ_SPREAD slower than f_hint."""
    h = vdd / 2
    first, cycle = (COUNT0 - 1 + 0.2) / f_hint, (N_DIV + K_DIV / 8) / f_hint
    if next_fdiv:
        fall = (first + (cycles - 1) * cycle + (N_DIV - 5 + 0.5) / f_hint) * 1.05
        rise = (first + cycles * cycle) / 1.05
        cond = f"stop when time > {max(fall, (fall + rise) / 2):.5e} when v(fdiv) > {h:.4f}"
    else:
        code = GRAY[(P0 + K_DIV * (cycles - 1) + N_DIV - 1) % 8]
        cond = f"stop when v(xpll.tc) > {h:.4f}" + "".join(
            f" when v(xpll.xsel.a{i}) {'>' if (code >> i) & 1 else '<'} {h:.4f}"
            for i in range(3))
    t_max = (first + cycles * cycle + 1 / f_hint) * (1 + FREQ_SPREAD)
    return cond, t_max + EDGE_MARGIN


def deck(corner, cells2, core, band, vctrl, targets, samples, f_hint, sample_cycles,
         tmax=TMAX):
    """The one deck: nominal transient, then each sample's alter commands and transient;
    each run written to runK.raw (K = 0 nominal, 1.. samples in order)."""
    save = " ".join(SAVE)

    def run(k, cycles):
        cond, t_max = run_end(f_hint, cycles, corner.vdd, next_fdiv=(k == 0))
        return [cond, f"tran {tmax:.4g} {t_max:.5e} 0 {tmax:.4g}", "rusage time traniter "
                "trantime tranpoints", f"write run{k}.raw {save}", "delete all", "destroy all"]
    ctrl = ["set filetype=binary"] + run(0, NOMINAL_CYCLES)
    before = np.zeros(len(targets))
    for k, x in enumerate(samples, 1):
        ctrl += alter_lines(targets, x, before) + run(k, sample_cycles)
        before = x
    cells = pathlib.Path(corner.netlist).read_text()
    return f"""phase delays: pll_core open loop, band {band}, vctrl {vctrl:.4f} V, N + k/8 = {N_DIV} + {K_DIV}/8
* benches/phase_delays.py writes and runs this deck; its docstring says what runs
{corner.includes(core=False, stdcells=False)}.include {cells2}
.include {core}
{DRIVERS}
* pll_core's supply; the drivers have their own
vvdd vdd 0 {{vdd}}
vdrv vdrv 0 {{vdd}}
* loop open: vctrl forced
vvc vctrl 0 {vctrl:.5f}
{pins(band)}
xpll vdd 0 ref rstb en n0 n1 n2 n3 n4 k0 k1 k2 b0 b1 b2 b3 b4 i0 i1 i2 i3 cp_en preset_en
+ clk_out fdiv inlock vctrl pll_core
* the clock tree's root on clk_out, the logic's input on fdiv; inlock's driver (lockdet) is
* left out: a 1 GOhm pull-down holds it
cclk clk_out 0 250f
cfdiv fdiv 0 2f
cinl inlock 0 2f
rinl inlock 0 1e9
* start: no reset (rstb high); registers, counter and ring set here
{initial_states(cells)}.options method=trap klu
.save {save}
.control
""" + "\n".join(ctrl) + "\n.endc\n.end\n"


# ---------------------------------------------------------------- measurement
def measure_run(d, vdd, cycles, name):
    """One run's edges. Returns a dict: T (the ring's period, s), r (for each clk_sw
    rising edge from the first fdiv edge on, `cycles` reference cycles of N_DIV edges: its
    time less the ring's ideal time for the phase MUX0 selects, s), phase and position
    (0 = the fdiv edge) of each, fdiv_delay ((phase, fdiv's rise less its clk_sw edge) at
    each fdiv edge of the run), rise (clk_sw's 20-80% rise time at each edge) and, for the
    record, the phase net's share of r (phase_s: its edge less the ideal time) and the
    selector's (tree_s: clk_sw's edge less the phase net's)."""
    t = d["time"]
    half = vdd / 2
    ck = crossings(t, d["v(xpll.clk_sw)"], half, True)
    fd = crossings(t, d["v(fdiv)"], half, True)
    bits = [d[f"v(xpll.xsel.a{i})"] > half for i in range(3)]
    mux0 = np.array([GRAY_TO_PHASE[int(c)] for c in bits[0] + 2 * bits[1] + 4 * bits[2]])
    src = [int(np.searchsorted(ck, f)) - 1 for f in fd]     # each fdiv edge's clk_sw edge
    if len(fd) < cycles or src[0] < 0:
        raise RuntimeError(f"{name}: {len(fd)} fdiv edges, {cycles} needed (a ring more than "
                           f"{FREQ_SPREAD:.0%} slower than the runs' size?)")
    j0 = src[0]
    need = j0 + cycles * N_DIV
    if [x - j0 for x in src] != [c * N_DIV for c in range(len(src))] or len(ck) < need:
        raise RuntimeError(f"{name}: fdiv edges not every {N_DIV} clk_sw edges, or the run "
                           "ended early")
    edges = ck[j0:need]
    phase = mux0[np.clip(np.searchsorted(t, edges) - 1, 0, len(t) - 1)]
    expect = [(P0 + c * K_DIV + i) % 8 for c in range(cycles) for i in range(N_DIV)]
    if list(phase) != expect:
        raise RuntimeError(f"{name}: MUX0 passed phases {list(phase)}, expected {expect}: "
                           "the divider did not run as at 8 + 7/8")
    # the ring's ideal times: for each edge, t0 + (m + p/8) T from the ring's own crossings
    # of all eight phases over the two periods that end at the edge's own crossing, each
    # phase twice: T the mean of the eight phases' periods there, t0 the mean of crossing
    # - (m + p/8) T. So the ring's own spacing errors stay in r (they add up to zero over
    # the phases), and the slow drift of its period after the start (about 1 ps a period
    # over the first 15 ns at tt) does not
    ref = ring_edges(d, vdd, True)
    cross = np.concatenate(ref)
    label = np.concatenate([np.full(len(x), p) for p, x in enumerate(ref)])
    period = float(np.median(np.diff(ref[0][(ref[0] > edges[0]) & (ref[0] < edges[-1])])))
    ref0 = ref[0][ref[0] > edges[0] - 2 * period][0]           # a phase-0 crossing to count from
    x_all = np.round((cross - ref0) / period - label / 8) + label / 8
    ideal_e = np.empty(len(edges))
    for i, (e, p) in enumerate(zip(edges, phase)):
        # the two ring periods that end at phase p's last crossing before the edge (clk_sw
        # lags its ring crossing by less than a period)
        own = ref[p][ref[p] < e]
        if not len(own):
            raise RuntimeError(f"{name}: no ring crossing of ph{p} before {e * 1e9:.3f} ns")
        w = (cross > own[-1] - (2 - 1 / 16) * period) & (cross < own[-1] + period / 16)
        if w.sum() != 16 or sorted(label[w]) != sorted(list(range(8)) * 2):
            raise RuntimeError(f"{name}: ring crossings before {e * 1e9:.3f} ns incomplete")
        cw, xw, lw = cross[w], x_all[w], label[w]
        t_loc = np.mean([np.ptp(cw[lw == q]) / np.ptp(xw[lw == q]) for q in range(8)])
        t0 = np.mean(cw - xw * t_loc)
        ideal_e[i] = t0 + x_all[w][np.argmax(cw)] * t_loc     # phase p's own crossing
    r = edges - ideal_e
    if np.any(r < 0) or np.any(r > period):
        raise RuntimeError(f"{name}: an edge lies outside the period after its crossing")
    # for the record: the phase net's edge before each clk_sw edge
    ph = [crossings(t, d[f"v(xpll.ph{p})"], half, True) for p in range(8)]
    p_e = np.array([ph[p][ph[p] < e][-1] for p, e in zip(phase, edges)])
    v = d["v(xpll.clk_sw)"]
    rise = []
    for e in edges:
        k = np.searchsorted(t, e)
        w = slice(max(k - 40, 0), k + 40)
        lo = crossings(t[w], v[w], 0.2 * vdd, True)
        hi = crossings(t[w], v[w], 0.8 * vdd, True)
        rise.append(hi[hi > e][0] - lo[lo < e][-1])
    fdl = [(int(mux0[np.searchsorted(t, ck[x]) - 1]), float(f - ck[x])) for f, x in zip(fd, src)]
    w = (cross > edges[0] - period) & (cross < edges[-1])
    slope = np.polyfit(x_all[w], cross[w], 1)[0]
    first = ref[0][(ref[0] > edges[0]) & (ref[0] < edges[0] + 3 * period)]
    last = ref[0][(ref[0] > edges[-1] - 3 * period) & (ref[0] < edges[-1])]
    return {"T": float(slope), "r": r, "phase": phase, "position": np.arange(need - j0) % N_DIV,
            "fdiv_delay": fdl, "rise": np.array(rise), "phase_s": p_e - ideal_e,
            "tree_s": edges - p_e, "first_edge": float(edges[0]),
            "period_drift": float(np.diff(last).mean() - np.diff(first).mean())}


def fit_positions(run, edges):
    """r = e_p + c_position over the run's edges `edges` (a slice; each position on two
    phases or more): least squares with the mean of e_p zero. Returns (e, c, rms of the
    residual)."""
    phase, pos, r = run["phase"][edges], run["position"][edges], run["r"][edges]
    a = np.zeros((len(r) + 1, 16))
    a[np.arange(len(r)), phase] = 1
    a[np.arange(len(r)), 8 + pos] = 1
    a[len(r), :8] = 1                      # mean of e_p zero
    if np.linalg.matrix_rank(a) < 16:
        raise RuntimeError("phases and positions not separable in the edges fitted")
    x, *_ = np.linalg.lstsq(a, np.append(r, 0), rcond=None)
    res = a[:len(r)] @ x - r
    return x[:8], x[8:], float(np.sqrt(np.mean(res ** 2)))


# ---------------------------------------------------------------- characterisation
def characterise(corner, band, vctrl, seeds=(1, 2, 3, 4, 5), log=print, f_hint=F_HINT,
                 sample_cycles=1, tmax=TMAX):
    """The per-phase delays at this corner (see the module's docstring), in
    corner.sub("delays"), one ngspice process. f_hint: about the ring frequency that
    band and vctrl give (it bounds the runs' time, FREQ_SPREAD slower). sample_cycles = 3
    (a check, not for use: twice the time) runs each sample as long as the nominal run
    and notes how far its own fit of cycles 2 and 3 lies from the figure returned. tmax:
    the transients' max step."""
    import resource
    t_start = time.time()
    cpu0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    seeds = [int(x) for x in seeds]
    if len(set(seeds)) != len(seeds):
        raise RuntimeError(f"seeds repeat: {seeds}")
    sub = corner.sub("delays")
    core, core_text = core_file(sub)
    cells = pathlib.Path(corner.netlist).read_text()
    devices = kit_instances([cells, core_text], "pll_core", "xpll")
    targets = mismatch_targets(KitMismatch(corner.header), devices)
    samples = [draws(targets, x) for x in seeds]
    t_nom = run_end(f_hint, NOMINAL_CYCLES, corner.vdd, True)[1]
    t_smp = run_end(f_hint, sample_cycles, corner.vdd)[1]
    log(f"phase delays at {corner.name}: band {band}, vctrl {vctrl:.4f} V; {len(devices)} "
        f"kit devices in pll_core, {len(targets)} mismatch terms; runs of at most "
        f"{t_nom * 1e9:.1f} ns (nominal) and {t_smp * 1e9:.1f} ns x {len(seeds)} (seeds "
        f"{seeds})")
    sub.spice("delays", deck(corner, std_cells(corner, sub), core, band, vctrl, targets,
                             samples, f_hint, sample_cycles, tmax))
    cpu1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (cpu1.ru_utime + cpu1.ru_stime) - (cpu0.ru_utime + cpu0.ru_stime)
    d = results(sub.workdir, corner.vdd, seeds, sample_cycles)
    e_nom, c_pos, fit_rms, nom, runs, out, check = (d[k] for k in (
        "e_nom", "c_pos", "fit_rms", "nom", "runs", "out", "check"))
    first = slice(0, N_DIV)
    order = nom["phase"][first]
    vdd = corner.vdd
    if len(seeds) >= 2:
        diff = max(np.abs(out[a] - out[b]).max() for a in seeds for b in seeds if a < b)
        if diff < 0.1e-12:
            raise RuntimeError(f"mismatch samples give the same delays (within "
                               f"{diff * 1e12:.3f} ps): the draws did not take")
    wall = time.time() - t_start

    def ps(v):
        return ", ".join(f"{y * 1e12:+.2f}" for y in v)
    fd = nom["fdiv_delay"]
    later = [dl for _, dl in fd[1:]]
    tran = [float(x) for x in re.findall(r"^Transient analysis time = (\S+)",
                                         (sub.workdir / "delays.log").read_text(), re.M)]
    tran = np.diff([0.0] + tran)
    by_phase = np.argsort(order)
    notes = [
        f"corner {corner.name} ({corner.process}, {vdd} V, {corner.temp} C), band {band}, "
        f"vctrl {vctrl:.4f} V: pll_core less {', '.join(OFF_PATH)} (pfd kept as fdiv's "
        f"load), open loop, N + k/8 = {N_DIV} + {K_DIV}/8 from .ic states (MUX0 at ph{P0}, "
        f"counter at {COUNT0}, no reset), the ring started by a current pulse from its "
        f"balanced point; trap, max step {tmax * 1e12:.1f} ps; one ngspice process",
        f"nominal run: {NOMINAL_CYCLES} reference cycles from the first fdiv edge at "
        f"{nom['first_edge'] * 1e9:.2f} ns, e_p fitted on cycles 2..{NOMINAL_CYCLES}; each "
        f"seed: {sample_cycles} cycle(s); {len(devices)} kit devices, {len(targets)} "
        "mismatch terms (the kit's sigmas) drawn by numpy with the seed and set by alter, "
        "the pin drivers outside pll_core nominal",
        f"nominal: e_p (ps) {ps(e_nom)}; position offsets (ps, the fdiv edge first, mean "
        f"out) {ps(c_pos - c_pos.mean())}; fit residual {fit_rms * 1e12:.3f} ps rms; ring "
        f"{1 / nom['T'] / 1e6:.2f} MHz (its period {nom['period_drift'] * 1e12:+.2f} ps "
        "from the first to the last edge used)",
        "samples, worst |e_p| (ps): " + ", ".join(
            f"seed {x} {np.abs(out[x]).max() * 1e12:.2f}" for x in seeds) +
        "; ring open loop (MHz): " + ", ".join(f"seed {x} {1 / run['T'] / 1e6:.2f}"
                                               for x, run in zip(seeds, runs)),
        "fdiv check, nominal run: fdiv's delay from its clk_sw edge (ps) " + ", ".join(
            f"ph{p} {dl * 1e12:.3f}" for p, dl in fd) +
        f": {(max(later) - min(later)) * 1e12:.3f} ps apart over the fdiv edges after the "
        f"first (which comes {nom['first_edge'] * 1e9:.1f} ns after the start), "
        f"{(max(dl for _, dl in fd) - min(dl for _, dl in fd)) * 1e12:.3f} with it; clk_sw's "
        "20-80% rise at them (ps) " + ", ".join(
            f"{nom['rise'][k * N_DIV] * 1e12:.3f}" for k in range(NOMINAL_CYCLES)),
        "each sample's change from the nominal run's first cycle (ps, ph0..ph7), at the "
        "phase nets | from them to clk_sw: " + "; ".join(
            f"seed {x}: {ps((run['phase_s'][first] - nom['phase_s'][first])[by_phase])} | "
            f"{ps((run['tree_s'][first] - nom['tree_s'][first])[by_phase])}"
            for x, run in zip(seeds, runs)),
        f"time: {wall:.1f} s wall, {cpu:.1f} CPU s (ngspice); transients (s) nominal "
        f"{tran[0]:.1f}" + "".join(f", seed {x} {t:.1f}" for x, t in zip(seeds, tran[1:])) +
        f"; the rest (loading the deck, 1 + {len(seeds)} operating points) "
        f"{cpu - tran.sum():.1f}",
    ]
    if check:
        notes.append("check, each sample's own fit on its cycles 2.. against the figure "
                     "returned, worst difference: " + "; ".join(check))
    for n in notes:
        log(n)
    return {"f_ring_hz": 1 / nom["T"],
            "nominal_s": [float(y) for y in e_nom],
            "samples_s": {x: [float(y) for y in out[x]] for x in seeds},
            "f_ring_samples_hz": {x: 1 / run["T"] for x, run in zip(seeds, runs)},
            "seconds": wall, "notes": notes}


def results(folder, vdd, seeds, sample_cycles=1):
    """The figures from the runs in `folder` (run0.raw nominal, runK.raw seed K): the
    nominal e_p fitted with position offsets on its cycles 2.., each sample's e_p as the
    nominal's plus the change of each first-cycle edge from the nominal run."""
    folder = pathlib.Path(folder)
    nom = measure_run(read_raw(folder / "run0.raw"), vdd, NOMINAL_CYCLES, "nominal run")
    if nom["first_edge"] > (COUNT0 + 0.5) * nom["T"]:
        raise RuntimeError(f"nominal run: first fdiv edge at {nom['first_edge'] * 1e9:.2f} ns, "
                           f"about {COUNT0 - 1} ring periods expected: the counter's start "
                           "state did not take")
    runs = [measure_run(read_raw(folder / f"run{k}.raw"), vdd, sample_cycles, f"seed {x}")
            for k, x in enumerate(seeds, 1)]
    e_nom, c_pos, fit_rms = fit_positions(nom, slice(N_DIV, None))
    first = slice(0, N_DIV)
    order = nom["phase"][first]
    out, check = {}, []
    for x, run in zip(seeds, runs):
        # the same edges: the counter's start state took in both runs
        if abs(run["first_edge"] - nom["first_edge"]) > 1.5 * nom["T"]:
            raise RuntimeError(f"seed {x}: first fdiv edge at {run['first_edge'] * 1e9:.2f} "
                               f"ns, the nominal run's at {nom['first_edge'] * 1e9:.2f} ns: the "
                               "counter's start state did not take in one of them")
        e = e_nom.copy()
        e[order] += run["r"][first] - nom["r"][first]
        out[x] = e - e.mean()
        if sample_cycles >= 3:
            own, _, own_rms = fit_positions(run, slice(N_DIV, None))
            check.append(f"seed {x}: {np.abs(own - out[x]).max() * 1e12:.3f} ps "
                         f"(fit residual {own_rms * 1e12:.3f})")
    return {"e_nom": e_nom, "c_pos": c_pos, "fit_rms": fit_rms, "nom": nom, "runs": runs,
            "out": out, "check": check}


def check_kit_draws(corner, seed, log=print):
    """The sigmas that characterise() uses against the kit's own draws: the core loaded
    twice (the corner's header, and corner.mismatch(seed)), every mismatch term's value
    read back after an operating point; z = (drawn - nominal) / sigma for each term (for
    'mul' terms relative to the nominal value) should have a mean near 0 and an rms near
    1 for each kind of term. Returns {kind: (count, mean z, rms z)} and logs it."""
    sub = corner.sub("kitdraws")
    core, core_text = core_file(sub)
    cells = pathlib.Path(corner.netlist).read_text()
    devices = kit_instances([cells, core_text], "pll_core", "xpll")
    targets = mismatch_targets(KitMismatch(corner.header), devices)
    values = {}
    for tag, header in (("nominal", corner.header), ("kit", corner.mismatch(seed))):
        c2 = Corner(corner.name, corner.process, corner.vdd, corner.temp, sub.workdir,
                    header, corner.netlist)
        text = deck(c2, std_cells(corner, sub), core, 0, corner.vdd / 2, [], [], F_HINT, 1)
        ctrl = [f"print @{n}[{p}]" for n, p, _, _ in targets] + ["quit"]
        text = text[:text.index(".control")] + ".control\n" + "\n".join(ctrl) + "\n.endc\n.end\n"
        out = c2.spice(f"draws_{tag}", text)
        got = {m.group(1): float(m.group(2)) for m in re.finditer(
            r"^@(\S+)\[\w+\] = (\S+)", out, re.M)}
        values[tag] = np.array([got[n] for n, _, _, _ in targets])
    stats = {}
    for (name, param, mode, sigma), v0, v1 in zip(targets, values["nominal"], values["kit"]):
        z = (v1 - v0) / sigma if mode == "add" else (v1 / v0 - 1) / sigma
        kind = next(k for path, k, _ in devices if name[2:].startswith(path + "."))
        stats.setdefault(f"{kind[len(KIT_PREFIX):]} {param}", []).append(z)
    out = {}
    for kind, z in sorted(stats.items()):
        z = np.array(z)
        out[kind] = (len(z), float(z.mean()), float(np.sqrt(np.mean(z ** 2))))
        log(f"kit draws, seed {seed}, {kind}: {len(z)} terms, z mean {z.mean():+.3f}, "
            f"rms {np.sqrt(np.mean(z ** 2)):.3f}, worst {np.abs(z).max():.2f}")
    return out


def find_band(corner, log=print):
    """The band and vctrl for 800 MHz at this corner, by the phases bench's step 1
    (benches/phases.py, find_band_and_vctrl: bias, replica, ring and phase buffers, one
    ngspice session), in corner.sub("band"). Returns (band, vctrl, f of its ring deck)."""
    from phases import find_band_and_vctrl
    sub = corner.sub("band")
    setup = types.SimpleNamespace(workdir=sub.workdir, header=corner.header,
                                  netlist=corner.netlist, vdd=corner.vdd,
                                  stdcells=std_cells(corner, sub))
    return find_band_and_vctrl(setup, log, False)


def main():
    ap = argparse.ArgumentParser(description="The phase-switching divider's per-phase "
                                 "delays, nominal and under mismatch (prints the dict)")
    ap.add_argument("--corner", help="corner of the locked limits copy (else signoff's)")
    ap.add_argument("--band", type=int, help="with --vctrl; else found for 800 MHz")
    ap.add_argument("--vctrl", type=float, help="with --band (V)")
    ap.add_argument("--seeds", default="1,2,3,4,5")
    ap.add_argument("--out", help="work folder (default build/run/phase_delays-<corner>)")
    ap.add_argument("--check", action="store_true",
                    help="run each sample as long as the nominal run and compare")
    ap.add_argument("--tmax", type=float, default=TMAX, help="max time step (s)")
    ap.add_argument("--check-kit", type=int, metavar="SEED",
                    help="only compare the sigmas with the kit's own draws for SEED")
    a = ap.parse_args()
    corner = Corner.from_env_or_args(a.corner, a.out, "phase_delays")
    if a.check_kit is not None:
        check_kit_draws(corner, a.check_kit, log=lambda m: print("# " + m))
        return
    seeds = [int(x) for x in a.seeds.split(",") if x.strip()]

    def log(m):
        print("# " + m, flush=True)
    f_hint = F_HINT
    if a.band is None or a.vctrl is None:
        t0 = time.time()
        a.band, a.vctrl, f_hint = find_band(corner, log)
        log(f"band {a.band}, vctrl {a.vctrl:.4f} V ({f_hint / 1e6:.2f} MHz on the ring deck), "
            f"found in {time.time() - t0:.0f} s")
    d = characterise(corner, a.band, a.vctrl, seeds, log=log, f_hint=f_hint,
                     sample_cycles=3 if a.check else 1, tmax=a.tmax)
    print(json.dumps(d, indent=1))


if __name__ == "__main__":
    main()
