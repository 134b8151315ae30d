#!/usr/bin/env python3
"""The phase-domain model's pump, PFD and filter, measured at one corner.

    p = characterise(corner, code=6, log=print)      # corner: a benches/corner.py Corner
    python3 benches/loop_parts.py --corner tt [--code 6] [--out DIR]

The model (model/drumbeat_model.py, through `benches/drumbeat.py model`) takes from here the
pump's up, down and leakage currents against vctrl, the PFD's minimum pulse and its charge
at zero phase offset, and the filter's R, C1 and the rest of the capacitance on vctrl. Every
figure comes from a simulation at the corner; one that can't be measured raises
RuntimeError. The work is done in corner.sub("parts"), in two ngspice processes (one
thread each) that run side by side, and a third after the second (step 4):

 parts_dc (batch, `ngspice -b`): bias and cp as transistors, wired as pll_core wires them
    (the bias feeds ib_cp; ib_rep loaded by a copy of the replica's input diode), en and
    cp_en high and the code bits through kit buffers; the PFD's outputs replaced by static
    levels on up, upb, dn and dnb; the pump's out held by a DC source swept over the grid
    v, and the current through that source read. 33 sweeps in one .control block: up on
    (dn off) at each code 0..15, dn on (up off) at each code, both off at the given code.
    The grid runs from 0.25 V to vdd - 0.25 V (the control window, 0.45 V .. vdd - 0.45 V,
    and 0.2 V beyond it, where a relock's swing takes vctrl) in equal steps as near 50 mV
    as fit (50 mV at tt, 50.4 mV at ss, 49.6 mV at ff), so both ends are measured. gmin
    1e-15 S (ngspice's 1e-12 S beside every junction made the idle leakage at tt).
 parts_pll (a session, `ngspice -p`, driven as the pump bench drives its own): pll_core
    less its ring side (ring, phase buffers, selector, counter, outbuf and its copies:
    benches/run_deck.py's pll_core_less), so the PFD drives the pump's switches and
    lockdet's inputs as in pll_core, and vctrl carries the filter, the parked preset, the
    pump's output and the replica's input. The pump's out reaches vctrl through a 0 V probe
    (added to the copy of pll_core that this deck uses). vctrl is held by a source; ref and
    fdiv (fb) come from sources with 300 ps edges through sky130_fd_sc_hd__clkbuf_4 and a
    short wire (100 Ohm, 5 fF at each end); i0..i3, en, cp_en, preset_en (low) and rstb
    through sky130_fd_sc_hd__buf_2 and the same wire (design review R5). The filter alone
    (a second lpf on its own source) sits in the same deck.
    0. DC sweep of vctrl's source over the grid, PFD in reset (the pump idle, en = 1),
       preset off, gmin 1e-15 S as in parts_dc: the current into vctrl from everything on
       it but the pump (the probe's current taken from the source's).
    1. `.ac` from 1 kHz to 1 GHz (20 points a decade) at vctrl = 0.45 V, vdd/2 and
       vdd - 0.45 V, with the PFD held in reset (up = dn = 0: the pump idle, en = 1) and
       the preset off (en = 0). The holding source carries AC 1 V: the vctrl node's
       admittance is the AC current out of it (the same small-signal impedance as an AC
       current into vctrl with its DC held through an inductor, with nothing added to
       the node). The filter alone the same way. Each is fitted with
       Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2))), i.e.
       Y(s) = s C2 + s C1 / (1 + s R C1), from 1 kHz to 50 MHz (FIT_TO: the loop's
       dynamics lie below the reference frequency, and above about 50 MHz the node's
       parasitics show their series resistance: at tt the capacitance beside the filter
       falls from 0.51 pF to 0.20 pF by 1 GHz); a linear least-squares start (Levy's),
       then Gauss-Newton on ln Z (relative magnitude and phase error, equal weight at
       every point). r_ohm, c1_f, c2_f: the filter alone at vdd/2; c_vctrl_f: C2 of the
       whole node at vdd/2 (all the capacitance on vctrl besides C1); fit_rms_pct: the
       larger of the two fits' rms relative error of Z over the fit's band. The notes give
       each fit's error to 1 GHz too, and the node's capacitance and conductance beside
       the filter at 1 kHz, 45 MHz and 1 GHz (the conductance at 1 kHz, the node's
       leakage, sets most of the fit's error at ss).
    2. The pins' skew: one edge pair with ref and fb rising together at their sources;
       fb minus ref at the PFD's pins (vdd/2 crossings). fb is then moved by minus that
       skew in every later run, so that ref and fb rise together at the pins.
    3. At vctrl = 0.45 V, vdd/2 and vdd - 0.45 V (held), the given pump code: reference
       cycles of 20 ns from 6 ns (the PFD released at 1 ns; the operating point holds
       bias and pump settled), fb at zero offset at the pins in the first cycle, and at
       vdd/2 two more at +100 ps and -100 ps (fb lagging, leading). Per cycle: the pin
       offset, the widths of up and dn at the pump's switch gates (vdd/2 crossings), and
       the charge into vctrl, the integral of the probe's current over [ref - 5 ns,
       ref + 15 ns] (trapezoid on the simulator's own points). trap, reltol 1e-5, 100 ps
       maximum step (see RELTOL).
    3b. The pump's enable transient: vctrl held at vdd/2, one side held on by a lone edge
       (ref at T_LONE for up, fb for dn: the tristate PFD keeps that output high), cp_en
       rising at its source at T_EN0 (cp_en's source is a flat PWL in the other steps); the
       probe's current on a 1 ns grid to T_EN_SPAN after T_EN0, as a share off the side's
       DC current. The code switches turning on pull the pump's bias lines (ib, the up
       sources' gate, and vbn), which recover over about 100 ns: the current overshoots by
       about a third 20 ns after the edge, where the loop's first comparison falls.
    4. vctrl free (step 4, a second session of the same deck with vvc taken out and vctrl
       and C1's plate started at vdd/2 by .ic): one cycle with fb FREE_OFFSET behind ref (up
       leads) and one with fb as far ahead (dn leads). The pump steers its current (pc on the
       up side, nc on the dn side) to vbuf, which a buffer holds at out, while its side is
       off: while a side conducts, its steered node rides on vctrl, and it leaves with its
       charge when the pulse ends (and the buffer, which carries the other side's whole dump
       current then, lets vbuf stand off vctrl, so the other side's node joins at the reset
       away from vctrl). With vctrl held (steps 0 and 3) neither shows; on the free node a
       pulse leaves about a fifth less charge than the DC currents give. Per cycle: the
       charge into vctrl (the probe) against the DC currents' charge over the same widths at
       the same vctrl(t) (the integral of I_up(v(t)) over up's width less that of I_dn(v(t))
       over dn's, plus the zero-offset extra charge of step 3), divided by how far vctrl
       moved from the leading side's rising edge to the reset's end: C_sw of that side.
    The left-over pin offset of a zero-offset cycle (a few fs after the skew correction)
    is taken out: of the widths with a slope of one (the later input's pulse is the
    shorter; gain_check measures the slope), of the charge with the DC-measured current of
    the side that ran longer.

Returned (units SI; "into vctrl" is the loop's sign: up sources current into vctrl):
  {"pump": {"v": [V], the grid,
            "iup": {code: [A]} every code 0..15, up on, dn off, > 0 into vctrl (the up
                   current plus the leakage of the off dn switch),
            "idn": {code: [A]} every code, dn on, up off, > 0 out of vctrl,
            "ileak": [A] both off at the given code, > 0 into vctrl,
            "ileak_rest": [A] the DC current into vctrl from the node's other blocks (the
                   parked preset, the replica's input, the filter) in pll_core less its
                   ring side, pump idle and excluded: vctrl's leakage besides the pump},
   "pfd": {"min_pulse_s": mean of the up and dn widths when ref and fb rise together at
                          the pins (vctrl = vdd/2),
           "up_width_s", "dn_width_s": those two widths,
           "gain_check": d(up width - dn width) / d(pin offset) over -100 .. +100 ps,
           "q_zero_c": {v: C} net charge into vctrl in the reference cycle at zero offset,
                       at vctrl = 0.45 V, vdd/2 and vdd - 0.45 V, the given code,
           "widths_by_v_s": {v: [up, dn]} the widths at zero offset at those three points
                       (the pump's switch gates load the PFD by an amount that moves with
                       vctrl),
           "enable": {"t_s": [s] from cp_en's source edge, "up": [share], "dn": [share]}
                       the enable transient of step 3b (I / I_dc - 1),
           "c_switched_f": {"up": F, "dn": F} C_sw of step 4, the side that leads the
                       pulse (the model's node carries C2 + C_sw from its rising edge to the
                       reset's end, and loses C_sw times vctrl's move then)},
   "filter": {"r_ohm", "c1_f", "c2_f": the filter alone at vdd/2,
              "c_vctrl_f": the whole node's C2 at vdd/2 (C2 of the filter and the
                           parasitics of the pump's output, the parked preset and the
                           replica's input),
              "c_vctrl_by_v_f": {v: F} the same at 0.45 V, vdd/2, vdd - 0.45 V,
              "fit_rms_pct": the larger rms error of the two fits at vdd/2},
   "code": the pump code of the PFD runs, "corner": its name, "vdd": V,
   "seconds": wall seconds of the call, "cpu_seconds": its CPU seconds (this process's,
   and its child processes' that ended during the call: the two ngspice processes),
   "notes": [what was run, assumed and read, line by line]}

Assumed: the pins that pll_core's other blocks would drive (the ring side's n, k, b and
clk_out) are tied low; fdiv's driver is the bench's kit buffer, not the counter; inlock
carries 2 fF for the logic's input. pll_core's block must have the ports this script
knows (PLL_PORTS); another port fails rather than float (a new pin, such as the pump's
and filter's fast gear, needs its own measurement here).
"""
import argparse
import math
import pathlib
import pprint
import re
import resource
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from corner import Corner  # noqa: E402
from pump import Spice, integral, kit_cells  # noqa: E402
from run_deck import instances, pll_core_less  # noqa: E402
from waveforms import crossings, read_raw  # noqa: E402
sys.path.insert(0, str(ROOT / "model"))
import drumbeat_model as dm  # noqa: E402

CODES = range(16)          # the pump's DAC: Icp = 12.5 uA (code + 1)
V_EDGE = 0.25              # the grid's first point; its last is vdd - V_EDGE
V_STEP = 0.05              # the grid's step, as near as fits between the two ends
WINDOW_EDGE = 0.45         # control window 0.45 V .. vdd - 0.45 V
FREF = 50e6
TREF = 1 / FREF
EDGE = 300e-12             # source ramps into the kit cells
T_RSTB = 1e-9              # the PFD leaves reset here (rstb's source ramp starts)
T_REF0 = 6e-9              # first ref edge at its source
T_PRE = 5e-9               # a cycle's charge over [ref - T_PRE, ref + TREF - T_PRE]
T_SKEW = 2e-9              # the skew run ends this long after its edges
OFFSET_GAIN = 100e-12      # gain check: fb at +- this at the pins
T_LONE = 3e-9              # the enable runs: the lone edge that holds one side on
T_EN0 = 6e-9               # cp_en's source edge in the enable runs (the time origin)
T_EN_SPAN = 200e-9         # how long after it the pump's current is read (within 0.2 %
                           # of its DC value from 160 ns on at tt, ss and ff) ...
T_EN_STEP = 1e-9           # ... and on what grid
EN_SHOW = (0, 5e-9, 10e-9, 15e-9, 20e-9, 40e-9, 80e-9, 160e-9, 200e-9)   # logged
FREE_OFFSET = 1e-9         # the free-node runs: fb this far behind and ahead of ref (the
                           # loop's large pulses: run settle starts at 1 ns)
TMAX = 100e-12             # transient max step and reltol (trap): at tt, vdd/2, one cycle
RELTOL = 1e-5              # at reltol 1e-5 and 100 ps agrees with 5-25 ps steps within 0.01 fC
                           # and 0.05 ps; at 1e-4 (the pump bench's) the charge moved by up to
                           # 0.1 fC and the widths by 0.9 ps between steps of 2.5-100 ps, and
                           # the pins' crossings by 2.6 ps
AC_FROM, AC_TO, AC_PER_DEC = 1e3, 1e9, 20
FIT_TO = FREF              # the fit's top: the loop's dynamics lie below the reference
                           # frequency; above about 50 MHz the parasitics on vctrl show their
                           # series resistance (their capacitance falls by half by 1 GHz, tt)
# pll_core's ring side: the instances that touch neither vctrl, the pump, the PFD nor
# lockdet (each named once per instance, as pll_core_less counts them)
RING_SIDE = ["ring", "phasebuf", "phasebuf", "phasebuf", "phasebuf", "selector", "counter",
             "outbuf"] + ["outbuf_load"] * 7
# nets whose load the figures need: none of the dropped instances may touch them
LOOP_NETS = {"ref", "up", "upb", "dn", "dnb", "vctrl", "ib_cp", "ib_rep", "i0", "i1", "i2",
             "i3", "cp_en", "preset_en", "inlock"}
# pll_core's ports -> this deck's nets (unknown ports fail: see the docstring)
PLL_PORTS = {"vdd": "vdd", "vss": "0", "ref": "ref", "rstb": "rstb", "en": "en",
             "fdiv": "fb", "i0": "i0", "i1": "i1", "i2": "i2", "i3": "i3", "cp_en": "cp_en",
             "preset_en": "preset_en", "inlock": "inlock", "vctrl": "vctrl", "clk_out": "0",
             **{f"n{b}": "0" for b in range(5)}, **{f"k{b}": "0" for b in range(3)},
             **{f"b{b}": "0" for b in range(5)}}

# Drivers (design review R5): a kit cell on the drivers' own supply vdrv and a short wire,
# about 100 um of metal (100 Ohm, 5 fF at each end).
DRIVERS = """.subckt parts_bit vdrv in out
xcell in 0 0 vdrv vdrv d sky130_fd_sc_hd__buf_2   $ a code or control bit
rwire d out 100
cwd d 0 5f
cwo out 0 5f
.ends parts_bit
.subckt parts_clk vdrv in out
xcell in 0 0 vdrv vdrv d sky130_fd_sc_hd__clkbuf_4   $ a clock
rwire d out 100
cwd d 0 5f
cwo out 0 5f
.ends parts_clk
"""


# ---------------------------------------------------------------- small helpers
def grid(vdd):
    """0.25 V .. vdd - 0.25 V in equal steps as near 50 mV as fit."""
    n = max(1, round((vdd - 2 * V_EDGE) / V_STEP))
    return np.linspace(V_EDGE, vdd - V_EDGE, n + 1)


def dc_sweep(source, v):
    """ngspice's dc command over the grid v (its last point included)."""
    step = (v[-1] - v[0]) / (len(v) - 1)
    return f"dc {source} {v[0]:.6f} {v[-1] + step / 10:.6f} {step:.9f}"


def on_grid(d, v, what):
    """The sweep vector of a DC raw file, checked against the grid v."""
    vs = d.get("v-sweep")
    if vs is None:
        vs = next(x for k, x in d.items() if not k.startswith("i("))
    if len(vs) != len(v) or np.max(np.abs(vs - v)) > 1e-6:
        raise RuntimeError(f"{what}: the sweep ran {len(vs)} points ({vs[0]:.4f} .. "
                           f"{vs[-1]:.4f} V), not the grid's {len(v)}")


def bits(name, value, nbits, vdd):
    return {f"{name}{b}": vdd if (value >> b) & 1 else 0.0 for b in range(nbits)}


def driven(net, level, cell="parts_bit"):
    """A net through a kit cell and the wire from a source at `level` (a value or a
    source specification)."""
    return f"v{net}_s {net}_s 0 {level}\nxd_{net} vdrv {net}_s {net} {cell}\n"


def needs_cells(corner, names):
    """Fail unless the corner's cell netlist defines every subcircuit in `names`."""
    text = pathlib.Path(corner.netlist).read_text()
    missing = [n for n in names
               if not re.search(rf"^\s*\.subckt\s+{n}\s", text, re.M | re.I)]
    if missing:
        raise RuntimeError(f"loop_parts: the cell netlist {corner.netlist} has no "
                           + ", ".join(missing))


# ---------------------------------------------------------------- the pump, DC
def dc_deck(corner, stdcells, vdd, v, code):
    """bias and cp; the PFD's outputs static; out held by vout, swept over v."""
    sweep = dc_sweep("vout", v)
    ctl, files = [], []

    def case(tag, c, up, dn):
        lv = {**bits("vi", c, 4, vdd), "vup": vdd * up, "vupb": vdd * (1 - up),
              "vdn": vdd * dn, "vdnb": vdd * (1 - dn)}
        for src, x in lv.items():
            name = f"{src}_s" if src.startswith("vi") else src
            ctl.append(f"alter {name} dc = {x:.4f}")
        ctl.extend([sweep, f"write parts_dc_{tag}.raw i(vout)", "destroy all"])
        files.append(tag)

    for c in CODES:
        case(f"up{c}", c, 1, 0)
    for c in CODES:
        case(f"dn{c}", c, 0, 1)
    case("off", code, 0, 0)
    deck = f"""drumbeat loop parts: the pump's currents against vctrl (bias and cp, DC sweeps)
{corner.includes(core=False, stdcells=False)}.include {stdcells}
{DRIVERS}
vvdd vdd 0 {{vdd}}
vdrv vdrv 0 {{vdd}}
* code bits, en and cp_en through kit buffers (the code is altered per sweep)
""" + "".join(driven(f"i{b}", "dc 0") for b in range(4)) + driven("en", "dc {vdd}") + \
        driven("cp_en", "dc {vdd}") + """* the PFD's outputs as static levels (altered per sweep)
vup up 0 dc 0
vupb upb 0 dc {vdd}
vdn dn 0 dc 0
vdnb dnb 0 dc {vdd}
* bias and pump as pll_core wires them; ib_rep into a copy of the replica's input diode
xbias vdd 0 en ib_cp ib_rep bias
xmrep ib_rep ib_rep vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1   $ as replica's xmp0
xcp vdd 0 up upb dn dnb i0 i1 i2 i3 ib_cp cp_en vctrl cp
* out held: i(vout) > 0 is current from the pump into vctrl
vout vctrl 0 dc {vdd/2}
* ngspice's default gmin (1e-12 S beside every junction) put +-2.6 pA on the idle leakage
* at tt, a thousand times the devices' own
.option gmin=1e-15
.control
set filetype=binary
""" + "\n".join(ctl) + "\n.endc\n.end\n"
    return deck, files


def pump_dc(corner, stdcells, vdd, v, code, log):
    deck, files = dc_deck(corner, stdcells, vdd, v, code)
    corner.spice("parts_dc", deck)
    out = {}
    for tag in files:
        d = read_raw(corner.workdir / f"parts_dc_{tag}.raw")
        on_grid(d, v, f"parts_dc {tag}")
        i = d["i(vout)"]
        if not np.all(np.isfinite(i)):
            raise RuntimeError(f"parts_dc {tag}: a current is not finite")
        out[tag] = i
    iup = {c: out[f"up{c}"].tolist() for c in CODES}
    idn = {c: (-out[f"dn{c}"]).tolist() for c in CODES}
    ileak = out["off"].tolist()
    for c in CODES:
        if min(iup[c]) <= 0 or min(idn[c]) <= 0:
            raise RuntimeError(f"parts_dc: code {c}: the up or dn current is not positive "
                               "over the grid (min up "
                               f"{min(iup[c]) * 1e6:.3f} uA, dn {min(idn[c]) * 1e6:.3f} uA)")
    log(f"pump DC: {len(files)} sweeps of {len(v)} points in {corner.last_seconds:.1f} s")
    return {"v": [float(x) for x in v], "iup": iup, "idn": idn, "ileak": ileak}


# ---------------------------------------------------------------- pll_core less its ring side
def parts_core(corner):
    """circuits/pll_core.spice less RING_SIDE, the pump's out through the probe vcpo into
    vctrl, written to the work folder; returns (path, pll_core's ports)."""
    head, block, tail = pll_core_less(RING_SIDE, LOOP_NETS, "the loop parts bench")
    out, ports, probed = [], None, 0
    for inst, words in instances(block):
        if words and words[0].lower() == ".subckt":
            ports = [w.lower() for w in words[2:]]
        elif words and words[0].lower().startswith("x") and words[-1].lower() == "cp":
            nets = [w.lower() for w in words[1:-1]]
            if nets.count("vctrl") != 1:
                raise RuntimeError("pll_core: the pump's instance does not touch vctrl once")
            out.append(" ".join([words[0]] + ["cp_out" if n == "vctrl" else n for n in nets]
                                + [words[-1]]) + "   $ out through the probe")
            out.append("vcpo cp_out vctrl 0   $ probe: i > 0 from the pump into vctrl")
            probed += 1
            continue
        out.extend(inst)
    if ports is None or probed != 1:
        raise RuntimeError("pll_core: no .subckt line or not one pump instance")
    unknown = [p for p in ports if p not in PLL_PORTS]
    if unknown:
        raise RuntimeError(f"pll_core has ports this bench does not drive: {unknown} "
                           "(benches/loop_parts.py PLL_PORTS)")
    path = corner.workdir / "parts_core.spice"
    path.write_text("* generated by benches/loop_parts.py: circuits/pll_core.spice without "
                    + ", ".join(sorted(set(RING_SIDE))) + "; the pump's out through the "
                    "probe vcpo\n" + "\n".join(head + out + tail) + "\n")
    return path, ports


def pll_deck(corner, stdcells, core, ports, vdd, code):
    rst = f"pwl(0 0 {T_RSTB:.4e} 0 {T_RSTB + EDGE:.4e} {{vdd}})"
    code_lv = bits("i", code, 4, vdd)
    return f"""drumbeat loop parts: PFD, pump charge and the vctrl node (pll_core less ring side)
{corner.includes(core=False, stdcells=False)}.include {stdcells}
.include {core}
{DRIVERS}
vvdd vdd 0 {{vdd}}
vdrv vdrv 0 {{vdd}}
* ref and fb (pll_core's fdiv): 300 ps ramps (rewritten per run), kit clock buffers
""" + driven("ref", "pwl(0 0 1 0)", "parts_clk") + driven("fb", "pwl(0 0 1 0)", "parts_clk") + \
        "* code bits, en, cp_en (high), preset_en (low) and rstb through kit buffers\n" + \
        "".join(driven(n, f"dc {x:.4f}") for n, x in code_lv.items()) + \
        driven("en", "dc {vdd}") + driven("cp_en", "pwl(0 {vdd} 1 {vdd})") + \
        driven("preset_en", "dc 0") + \
        driven("rstb", rst) + \
        "xpll " + " ".join(PLL_PORTS[p] for p in ports) + " pll_core\n" + \
        """cinl inlock 0 2f   $ the logic's input on inlock
* vctrl held; AC 1 V for the node's admittance (.ac only)
vvc vctrl 0 dc {vdd/2} ac 1
* the filter alone and the preset alone (off, as in pll_core), each on its own source
vla lpf_a 0 dc {vdd/2} ac 1
xlpfa lpf_a 0 lpf
vpa pre_a 0 dc {vdd/2} ac 1
xprea vdd 0 preset_en pre_a preset
""" + f""".options method=trap reltol={RELTOL:g}
.save v(ref) v(fb) v(xpll.up) v(xpll.dn) i(v.xpll.vcpo) i(vvc) i(vla) i(vpa)
.end
"""


# ---------------------------------------------------------------- the filter fit
def fit_filter(f, y):
    """R, C1, C2 of Y(s) = s C2 + s C1 / (1 + s R C1) fitted to the admittance y at the
    frequencies f; returns (R, C1, C2, rms relative error of Z in %)."""
    s = 2j * math.pi * f
    yc = y / s                                 # C2 + C1 / (1 + s tau)
    # Levy: yc = a + s b - s tau yc with a = C1 + C2, b = tau C2; rows weighted by 1/|yc|
    w = 1 / np.abs(yc)
    A = np.stack([np.ones_like(s), s, -s * yc], axis=1) * w[:, None]
    rhs = yc * w
    A = np.vstack([A.real, A.imag])
    scale = np.linalg.norm(A, axis=0)          # columns to one size (s spans six decades)
    sol, *_ = np.linalg.lstsq(A / scale, np.concatenate([rhs.real, rhs.imag]), rcond=None)
    a, b, tau = sol / scale
    if not (a > 0 and b > 0 and tau > 0):
        raise RuntimeError(f"filter fit: no RC start (C1+C2 {a:.3g}, tau C2 {b:.3g}, "
                           f"tau {tau:.3g})")
    c2 = b / tau
    c1 = a - c2
    if not c1 > 0:
        raise RuntimeError(f"filter fit: C1 {c1:.3g} F from the start")
    p = np.log([tau / c1, c1, c2])

    def resid(p):
        r, c1, c2 = np.exp(p)
        z = 1 / (s * c2 + s * c1 / (1 + s * r * c1))
        e = np.log(z * y)                      # ln Z_fit - ln Z_meas
        return np.concatenate([e.real, e.imag])

    for _ in range(30):                        # Gauss-Newton on ln Z, parameters in ln
        e0 = resid(p)
        J = np.stack([(resid(p + dp) - e0) / 1e-6 for dp in np.eye(3) * 1e-6], axis=1)
        step, *_ = np.linalg.lstsq(J, -e0, rcond=None)
        p = p + step
        if np.max(np.abs(step)) < 1e-9:
            break
    r, c1, c2 = (float(x) for x in np.exp(p))
    return r, c1, c2, fit_error(f, y, r, c1, c2)


def fit_error(f, y, r, c1, c2):
    """rms relative error of Z(R, C1, C2) against the admittance y at f, in %."""
    s = 2j * math.pi * f
    z = 1 / (s * c2 + s * c1 / (1 + s * r * c1))
    return 100 * math.sqrt(float(np.mean(np.abs(z * y - 1) ** 2)))


def read_ac(path, n):
    """wrdata of n complex vectors (f, re, im for each) -> f, [y1 .. yn]."""
    a = np.loadtxt(path)
    if a.ndim != 2 or a.shape[1] != 3 * n:
        raise RuntimeError(f"{path.name}: not {n} complex vectors")
    return a[:, 0], [a[:, 3 * k + 1] + 1j * a[:, 3 * k + 2] for k in range(n)]


# ---------------------------------------------------------------- PFD runs
def pwl(t_edges, vdd):
    pts = [0.0, 0.0]
    for t in t_edges:
        pts += [t, 0.0, t + EDGE, vdd, t + TREF / 2, vdd, t + TREF / 2 + EDGE, 0.0]
    return "[ " + " ".join(f"{x:.6e}" for x in pts) + " ]"


NODES = ["v(ref)", "v(fb)", "v(xpll.up)", "v(xpll.dn)", "i(v.xpll.vcpo)"]


def one_edge(t, v, th, a, b, rising, what):
    e = crossings(t, v, th, rising)
    e = e[(e > a) & (e < b)]
    if len(e) != 1:
        raise RuntimeError(f"{what}: {len(e)} {'rising' if rising else 'falling'} "
                           f"crossings in {a * 1e9:.2f} .. {b * 1e9:.2f} ns, not one")
    return float(e[0])


def cycles(d, vdd, n, tag):
    """Per reference cycle: pin offset fb - ref, up and dn widths, charge into vctrl."""
    t = d["time"]
    th = vdd / 2
    out = []
    for k in range(n):
        t0 = T_REF0 + k * TREF
        a, b = t0 - T_PRE, t0 + TREF - T_PRE
        what = f"{tag} cycle {k}"
        r = one_edge(t, d["v(ref)"], th, a, b, True, what + " ref")
        f = one_edge(t, d["v(fb)"], th, a, b, True, what + " fb")
        w = {}
        for side in ("up", "dn"):
            x = d[f"v(xpll.{side})"]
            ra = one_edge(t, x, th, a, b, True, f"{what} {side}")
            fa = one_edge(t, x, th, ra, b, False, f"{what} {side}")
            w[side] = fa - ra
        q = integral(t, d["i(v.xpll.vcpo)"], a, b)
        out.append({"offset": f - r, "up": w["up"], "dn": w["dn"], "q": q})
    return out


def free_node(sub, stdcells, core, ports, vdd, code, pump, pfd, skew, note):
    """Step 4: the parts_pll deck with vctrl free on its own node (the filter, the parked
    preset, the replica's input and the pump's output; vctrl and C1's plate start at vdd/2),
    one reference cycle with fb FREE_OFFSET behind ref (up leads) and one with fb as far
    ahead (dn leads). Per cycle, the charge into vctrl (the probe) against the charge the
    DC currents give over the same widths at the same vctrl(t), the integral of I_up(v(t))
    over up's width less that of I_dn(v(t)) over dn's, plus the zero-offset extra charge:
    the difference, divided by how far vctrl moved from the leading side's rising edge to
    the reset's end, is the capacitance that leaves the node with the pump's steered node
    at the pulse's end (see the module docstring). Returns {"up": F, "dn": F}."""
    deck = sub.workdir / "parts_free.sp"
    text = pll_deck(sub, stdcells, core, ports, vdd, code)
    held = "vvc vctrl 0 dc {vdd/2} ac 1"
    if held not in text:
        raise RuntimeError("parts_free: the deck's holding source is not where expected")
    text = text.replace(held, f".ic v(vctrl)={vdd / 2:.5f} v(xpll.xlpf.z)={vdd / 2:.5f}"
                        "   $ vctrl free")
    deck.write_text(text.replace("\n.save ", "\n.save v(vctrl) ", 1))
    sp = Spice(deck, sub.workdir, lambda m: None)
    try:
        offs = [FREE_OFFSET, -FREE_OFFSET]
        tr = [T_REF0 + k * TREF for k in range(len(offs))]
        sp.cmd(f"alter @vref_s[pwl] = {pwl(tr, vdd)}\n"
               f"alter @vfb_s[pwl] = {pwl([x + o - skew for x, o in zip(tr, offs)], vdd)}")
        d = sp.tran(TMAX, tr[-1] + TREF - T_PRE, "parts_free.raw", NODES + ["v(vctrl)"])
    finally:
        sp.close()
    t, vc, th = d["time"], d["v(vctrl)"], vdd / 2
    pv = np.array(pump["v"])
    i_up, i_dn = np.array(pump["iup"][code]), np.array(pump["idn"][code])
    v_extra, q_extra = dm.zero_offset_extra(pv, i_up, i_dn, pfd["min_pulse_s"],
                                            pfd["q_zero_c"])
    out = {}
    for k, side in enumerate(("up", "dn")):
        a, b = T_REF0 + k * TREF - T_PRE, T_REF0 + (k + 1) * TREF - T_PRE
        what = f"parts_free cycle {k}"
        on = {}
        for s2 in ("up", "dn"):
            x = d[f"v(xpll.{s2})"]
            ra = one_edge(t, x, th, a, b, True, f"{what} {s2}")
            on[s2] = (ra, one_edge(t, x, th, ra, b, False, f"{what} {s2}"))
        q = integral(t, d["i(v.xpll.vcpo)"], a, b)
        q_dc = 0.0
        for s2, i_s, sign in (("up", i_up, 1), ("dn", i_dn, -1)):
            ra, fa = on[s2]
            q_dc += sign * integral(t, np.interp(vc, pv, i_s), ra, fa)
        t0, t1 = on[side][0], max(on["up"][1], on["dn"][1])
        v0, v1 = float(np.interp(t0, t, vc)), float(np.interp(t1, t, vc))
        q_dc += float(np.interp(v1, v_extra, q_extra))
        if abs(v1 - v0) < 1e-3:
            raise RuntimeError(f"{what}: vctrl moved only {(v1 - v0) * 1e3:.2f} mV")
        out[side] = (q_dc - q) / (v1 - v0)
        note(f"vctrl free from {vdd / 2:.3f} V, {side} leading (fb "
             f"{offs[k] * 1e12:+.0f} ps): up {(on['up'][1] - on['up'][0]) * 1e12:.1f} ps, dn "
             f"{(on['dn'][1] - on['dn'][0]) * 1e12:.1f} ps; charge {q * 1e15:+.3f} fC against "
             f"{q_dc * 1e15:+.3f} fC from the DC currents ({q / q_dc * 100:.1f} %); vctrl moved "
             f"{(v1 - v0) * 1e3:+.2f} mV over the pulse: the steered node takes "
             f"{out[side] * 1e15:.1f} fF along")
    return out


# ---------------------------------------------------------------- the whole
def characterise(corner, code=6, log=print):
    """Pump currents, PFD pulse and charge, and filter at `corner` (a Corner), with the
    given pump code for the PFD runs and the node's idle pump; see the module docstring
    for what is run and the dict returned. Raises RuntimeError on anything unmeasured."""
    t_start = time.time()
    ru0 = resource.getrusage(resource.RUSAGE_SELF)
    rc0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    if code not in CODES:
        raise RuntimeError(f"loop_parts: pump code {code} is not 0..15")
    sub = corner.sub("parts")
    vdd = sub.vdd
    notes = [f"corner {sub.name} ({sub.process}, vdd {vdd} V, {sub.temp} C), pump code {code}"]

    def note(msg):
        notes.append(msg)
        log("loop_parts: " + msg)

    needs_cells(sub, ["bias", "replica", "pfd", "cp", "lpf", "preset", "lockdet"])
    stdcells = kit_cells(sub.workdir)
    core, ports = parts_core(sub)
    v = grid(vdd)
    v_pts = (WINDOW_EDGE, vdd / 2, vdd - WINDOW_EDGE)
    deck = sub.workdir / "parts_pll.sp"
    deck.write_text(pll_deck(sub, stdcells, core, ports, vdd, code))
    sp = Spice(deck, sub.workdir, log)      # loads while the DC sweeps run
    try:
        pump = pump_dc(sub, stdcells, vdd, v, code, log)
        note(f"pump: DC sweeps of bias and cp, out held from {v[0]:.3f} to {v[-1]:.3f} V "
             f"in {len(v) - 1} steps of {(v[-1] - v[0]) / (len(v) - 1) * 1e3:.1f} mV")
        sp.loaded()
        t_load = time.time()

        # 0. the node's DC currents, the pump idle (PFD in reset) and the preset off
        sp.cmd(f"option gmin=1e-15\n{dc_sweep('vvc', v)}\noption gmin=1e-12")  # as parts_dc
        sp.cmd("write parts_node_dc.raw i(vvc) i(v.xpll.vcpo)")
        d = read_raw(sub.workdir / "parts_node_dc.raw")
        on_grid(d, v, "parts_pll node DC")
        i_rest = d["i(vvc)"] - d["i(v.xpll.vcpo)"]   # into vctrl from all but the pump
        pump["ileak_rest"] = i_rest.tolist()
        note("vctrl node, DC, pump idle in pll_core: the pump's leak "
             + ", ".join(f"{x * 1e12:+.3g}" for x in d["i(v.xpll.vcpo)"][::4])
             + " pA, the rest (parked preset, replica's input, filter) "
             + ", ".join(f"{x * 1e12:+.3g}" for x in i_rest[::4])
             + f" pA at " + ", ".join(f"{x:.2f}" for x in v[::4]) + " V")

        # 1. the filter and the vctrl node, .ac
        fits = {}
        for j, vc in enumerate(v_pts):
            sp.cmd(f"alter vvc dc = {vc:.5f}\nalter vla dc = {vc:.5f}\nalter vpa dc = {vc:.5f}\n"
                   f"ac dec {AC_PER_DEC} {AC_FROM:g} {AC_TO:g}\n"
                   f"wrdata parts_ac_{j}.data i(vvc) i(vla) i(vpa)")
            fq, (i_node, i_lpf, i_pre) = read_ac(sub.workdir / f"parts_ac_{j}.data", 3)
            band = fq <= FIT_TO * (1 + 1e-9)
            fits[vc] = (fit_filter(fq[band], -i_node[band]), fit_filter(fq[band], -i_lpf[band]))
            whole = [fit_error(fq, -y, *fit[:3]) for y, fit in zip((i_node, i_lpf), fits[vc])]
            # for the record: the rest of the node beside the filter, and the preset's part
            # of it, at the sweep's ends and the fit's top
            y_x, y_p = i_lpf - i_node, -i_pre
            c_x, c_p = (y.imag / (2 * math.pi * fq) for y in (y_x, y_p))
            k = int(np.nonzero(band)[0][-1])
            note(f"vctrl node at {vc:.3f} V beside the filter: {c_x[0] * 1e15:.1f} fF and "
                 f"{y_x[0].real * 1e9:.3f} nS at {fq[0] / 1e3:g} kHz, {c_x[k] * 1e15:.1f} "
                 f"fF at {fq[k] / 1e6:.3g} MHz, {c_x[-1] * 1e15:.1f} fF and "
                 f"{y_x[-1].real * 1e6:.1f} uS at {fq[-1] / 1e9:g} GHz; the preset alone "
                 f"(off) {c_p[0] * 1e15:.1f} fF and {y_p[0].real * 1e9:.3f} nS, "
                 f"{c_p[k] * 1e15:.1f} fF, {c_p[-1] * 1e15:.1f} fF")
            (rn, c1n, c2n, en), (rl, c1l, c2l, el) = fits[vc]
            note(f"vctrl node at {vc:.3f} V: R {rn / 1e3:.3f} kOhm, C1 {c1n * 1e12:.3f} pF, "
                 f"C2 {c2n * 1e15:.1f} fF (fit {en:.3f}% rms to {FIT_TO / 1e6:g} MHz, "
                 f"{whole[0]:.2f}% to {AC_TO / 1e9:g} GHz); filter alone: R {rl / 1e3:.3f} "
                 f"kOhm, C1 {c1l * 1e12:.3f} pF, C2 {c2l * 1e15:.1f} fF (fit {el:.3f}%, "
                 f"{whole[1]:.2f}%)")
        (rn, c1n, c2n, en), (rl, c1l, c2l, el) = fits[vdd / 2]
        filt = {"r_ohm": rl, "c1_f": c1l, "c2_f": c2l, "c_vctrl_f": c2n,
                "c_vctrl_by_v_f": {float(vc): fits[vc][0][2] for vc in v_pts},
                "fit_rms_pct": max(en, el)}

        # 2. the pins' skew
        sp.cmd(f"alter @vref_s[pwl] = {pwl([T_REF0], vdd)}\n"
               f"alter @vfb_s[pwl] = {pwl([T_REF0], vdd)}\nalter vvc dc = {vdd / 2:.5f}")
        d = sp.tran(TMAX, T_REF0 + T_SKEW, "parts_skew.raw", NODES)
        t = d["time"]
        a, b = T_REF0 - T_PRE, T_REF0 + T_SKEW
        skew = (one_edge(t, d["v(fb)"], vdd / 2, a, b, True, "skew run fb")
                - one_edge(t, d["v(ref)"], vdd / 2, a, b, True, "skew run ref"))
        note(f"pins: fb lags ref by {skew * 1e12:+.3f} ps when both rise together at their "
             "sources (ref also drives lockdet); fb is moved by minus that")

        # 3. charge and widths at zero offset; gain at vdd/2
        runs = {}
        for vc in v_pts:
            offs = [0.0] + ([OFFSET_GAIN, -OFFSET_GAIN] if vc == vdd / 2 else [])
            tr = [T_REF0 + k * TREF for k in range(len(offs))]
            sp.cmd(f"alter @vref_s[pwl] = {pwl(tr, vdd)}\n"
                   f"alter @vfb_s[pwl] = {pwl([x + o - skew for x, o in zip(tr, offs)], vdd)}\n"
                   f"alter vvc dc = {vc:.5f}")
            tag = f"parts_pfd_{round(vc * 1000)}mv"
            d = sp.tran(TMAX, tr[-1] + TREF - T_PRE, tag + ".raw", NODES)
            runs[vc] = cycles(d, vdd, len(offs), tag)

        # 3b. the pump's enable transient: vctrl held at vdd/2, one side held on by a lone
        # edge (ref for up, fb for dn) before cp_en rises at its source at T_EN0
        enable = {}
        flat = f"[ 0 {vdd:.4f} 1 {vdd:.4f} ]"
        for side, lone, none in (("up", "ref", "fb"), ("dn", "fb", "ref")):
            sp.cmd(f"alter @v{lone}_s[pwl] = [ 0 0 {T_LONE:.4e} 0 {T_LONE + EDGE:.4e} "
                   f"{vdd:.4f} 1 {vdd:.4f} ]\nalter @v{none}_s[pwl] = [ 0 0 1 0 ]\n"
                   f"alter @vcp_en_s[pwl] = [ 0 0 {T_EN0:.4e} 0 {T_EN0 + EDGE:.4e} {vdd:.4f} "
                   f"1 {vdd:.4f} ]\nalter vvc dc = {vdd / 2:.5f}")
            d = sp.tran(TMAX, T_EN0 + T_EN_SPAN, f"parts_enable_{side}.raw", NODES)
            i_dc = float(np.interp(vdd / 2, v, pump["i" + side][code]))
            i_t = d["i(v.xpll.vcpo)"] * (1 if side == "up" else -1)
            grid_t = np.arange(0.0, T_EN_SPAN + 1e-15, T_EN_STEP)
            enable[side] = (np.interp(T_EN0 + grid_t, d["time"], i_t) / i_dc - 1).tolist()
        sp.cmd(f"alter @vcp_en_s[pwl] = {flat}")
        t_sim = time.time() - t_load
    finally:
        sp.close()

    q_zero, widths = {}, {}
    for vc in v_pts:
        c = runs[vc][0]
        o = c["offset"]
        side = "iup" if o > 0 else "idn"
        i_side = float(np.interp(vc, v, pump[side][code]))
        q0 = c["q"] - i_side * o
        up0, dn0 = c["up"] - max(o, 0.0), c["dn"] - max(-o, 0.0)
        q_zero[float(vc)] = q0
        widths[vc] = (up0, dn0)
        # the offset that would null it: fb later (up's current) for a negative charge
        i_null = float(np.interp(vc, v, pump["iup" if q0 < 0 else "idn"][code]))
        note(f"PFD at vctrl {vc:.3f} V: pins {o * 1e15:+.1f} fs off zero; up "
             f"{up0 * 1e12:.2f} ps, dn {dn0 * 1e12:.2f} ps wide; charge {q0 * 1e15:+.4f} fC a "
             f"cycle (nulled by fb {-q0 / i_null * 1e12:+.2f} ps later)")
    c0, cp_, cm = runs[vdd / 2]
    gain = ((cp_["up"] - cp_["dn"]) - (cm["up"] - cm["dn"])) / (cp_["offset"] - cm["offset"])
    i_up_q = (cp_["q"] - c0["q"]) / (cp_["offset"] - c0["offset"])
    i_dn_q = (c0["q"] - cm["q"]) / (c0["offset"] - cm["offset"])
    note(f"PFD at vdd/2: fb at {cp_['offset'] * 1e12:+.2f} / {cm['offset'] * 1e12:+.2f} ps "
         f"(pins): up - dn {(cp_['up'] - cp_['dn']) * 1e12:+.2f} / "
         f"{(cm['up'] - cm['dn']) * 1e12:+.2f} ps, gain {gain:.4f}; charge slopes "
         f"{i_up_q * 1e6:.2f} uA (lagging) and {i_dn_q * 1e6:.2f} uA (leading) against the "
         f"DC currents {np.interp(vdd / 2, v, pump['iup'][code]) * 1e6:.2f} and "
         f"{np.interp(vdd / 2, v, pump['idn'][code]) * 1e6:.2f} uA")
    en_t = np.arange(0.0, T_EN_SPAN + 1e-15, T_EN_STEP)
    for side in ("up", "dn"):
        x = enable[side]
        note(f"enable transient, {side} on, vctrl held at {vdd / 2:.3f} V: the current "
             + ", ".join(f"{x[int(round(u / T_EN_STEP))] * 100:+.1f} %" for u in EN_SHOW)
             + " off the DC current at " + ", ".join(f"{u * 1e9:g}" for u in EN_SHOW)
             + " ns after cp_en's source edge")
    up0, dn0 = widths[vdd / 2]
    pfd = {"min_pulse_s": (up0 + dn0) / 2, "up_width_s": up0, "dn_width_s": dn0,
           "gain_check": gain, "q_zero_c": q_zero,
           "widths_by_v_s": {float(vc): list(widths[vc]) for vc in v_pts},
           "enable": {"t_s": en_t.tolist(), "up": enable["up"], "dn": enable["dn"]}}
    note(f"ngspice: the session's runs took {t_sim:.1f} s after its load")

    # 4. the pump's charge with vctrl free on its own node
    pfd["c_switched_f"] = free_node(sub, stdcells, core, ports, vdd, code, pump, pfd, skew,
                                    note)

    ru1 = resource.getrusage(resource.RUSAGE_SELF)
    rc1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (ru1.ru_utime + ru1.ru_stime - ru0.ru_utime - ru0.ru_stime
           + rc1.ru_utime + rc1.ru_stime - rc0.ru_utime - rc0.ru_stime)
    seconds = time.time() - t_start
    note(f"{seconds:.1f} s wall, {cpu:.1f} s CPU (this process and both ngspice processes)")
    return {"pump": pump, "pfd": pfd, "filter": filt, "code": code, "corner": sub.name,
            "vdd": vdd, "seconds": seconds, "cpu_seconds": cpu, "notes": notes}


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", help="run at this corner by hand (else signoff's)")
    ap.add_argument("--code", type=int, default=6, help="pump code of the PFD runs (6)")
    ap.add_argument("--out", help="work folder (default build/run/loop_parts-<corner>)")
    a = ap.parse_args()
    corner = Corner.from_env_or_args(a.corner, a.out, "loop_parts")
    p = characterise(corner, a.code, log=lambda m: print("# " + m, flush=True))
    pprint.pprint(p, width=100, sort_dicts=False)


if __name__ == "__main__":
    main()
