#!/usr/bin/env python3
"""drumbeat-ring's phase-domain model.

The loop as the model sees it (architecture, sections Loop and budgets and Model):

    ref --> PFD (tristate; both outputs high for t_rst after the later edge)
        --> pump: I = I_up(v) if up, - I_dn(v) if dn, + leakage, at the band's pump code;
            while a side conducts its steered node rides on vctrl (C_sw more on the node)
            and leaves with its charge when the pulse ends: C_sw (v_end - v_start) lost
        --> filter: R + 1/(s C1) in parallel with C2 (C2: every other capacitance on vctrl)
        --> ring: f = f(band, vctrl); its phase theta = integral of f dt, in cycles
        --> divider: fdiv rises each time theta has gone on by N + k/8, plus the delay error
            e_p of the phase p that MUX0 passes (p moves on by k each reference cycle)

Every parameter comes from a plant: a dict measured by the model bench at one corner
(benches/drumbeat.py model, transistor simulations through signoff's models and cells), or a
plant case written from one (tests/cases/). The model measures nothing and reads no other file.
Every figure it gives is the model's.

  Plant          the measured blocks, and what the logic holds: the band search, the pump
                 table, the rule that keeps a band on a ratio write
  open_loop()    G(s) = Icp s_q Kvco Z(s) / (N s) exp(-s T_ref / 2), Kvco in Hz/V (so that
                 fc = Icp s_q R Kvco / (2 pi N)), s_q = C2 / (C2 + C_sw) the share of a short
                 pulse's charge that stays on vctrl: unity-gain frequency and phase margin
  Loop           the event-driven loop: the filter solved exactly between edges, the ring's
                 phase integrated over the exact vctrl(t), PFD, pump and divider as above
  lock_time(), relock_time(), frac_spur()      runs of Loop
  noise_budget() each source's noise at the output, shaped by the loop; jitter = the rms
                 over 10 kHz - 25 MHz
  evaluate()     the model bench's figures, each the worst over the ratios it names

Conventions: SI units; phase error e = t(fdiv rising) - t(ref rising), positive when fdiv
lags (the loop bench's sign); ref leading makes up, up sources current into vctrl, a higher
vctrl a faster ring. PSDs are one-sided: S_phi in rad^2/Hz (L = S_phi / 2), S_x in s^2/Hz.

    python3 model/drumbeat_model.py PLANT.json [--quick]    # the figures of a plant
"""
import json
import math
import sys

import numpy as np

F_REF = 50e6                    # the reference
T_REF = 1 / F_REF
RATIOS = [(n, k) for n in range(8, 16) for k in range(8)] + [(16, 0)]   # the 65 ratios
WINDOW_MARGIN = 0.45            # the control window: 0.45 V .. vdd - 0.45 V (the preset's ends)
LOCK_BAND = 50e-12              # lock: within 50 ps of the settled error ...
HOLD = 0.5e-6                   # ... from an edge on, held at least this long
KEEP_SHARE = 0.2                # a ratio write keeps the band when its target lies inside both
                                # of the band's end counts by a fifth of the band's span
                                # (architecture, Loop and budgets; design review R6, R23)
JITTER_BAND = (10e3, 25e6)      # the jitter row's integration band
K_BOLTZMANN = 1.380649e-23
# The reference is assumed, not measured (the IP does not make it): a 50 MHz crystal
# oscillator with L = -130 dBc/Hz at 1 kHz, falling as 1/f^3 to a floor of -150 dBc/Hz.
REF_L_1K_DBC, REF_FLOOR_DBC = -130.0, -150.0
# The logic releases the divider's reset on a ref edge (design review R9) through a flip-flop
# and a buffer: assumed 0 .. RELEASE_DELAY_MAX after the edge (the logic is not built yet); the
# ring's phase at that instant is anywhere in its cycle.
RELEASE_DELAY_MAX = 1e-9
T_LOCK_MAX = 6e-6               # a lock or relock run ends here at the latest
# The pump table (a design constant: the logic's 32 reset values, one a band, which the
# datasheet gives): code = Icp / 12.5 uA - 1 for fc = Icp s_q R Kvco / (2 pi N) = 2 MHz at each
# band's centre. From the ring bench at tt (2026-12-21): Kvco / f is 0.25 /V at band 6 (800 MHz)
# and 0.27 /V at band 23 (400 MHz), and N follows f, so Kvco / N is nearly the same in every band
# and one code serves them all. s_q, the share of a pulse's charge that stays on vctrl, is
# C2 / (C2 + C_sw) = 0.62 / (0.62 + 0.20) pF = 0.76 at tt (0.76 at ss, 0.75 at ff; loop_parts'
# free-node session, 2026-12-23): Icp = 2 pi 2 MHz / (11 kOhm x 0.25 /V x 50 MHz x 0.76) =
# 120 uA, code 9.
PUMP_TABLE = [9] * 32


# ------------------------------------------------------------------------------- the plant
def zero_offset_extra(pv, i_up, i_dn, t_rst, q_zero):
    """The charge a zero-offset cycle delivers beyond (I_up - I_dn) t_rst at each vctrl of
    q_zero ({vctrl: charge}): the switches' injection and sharing. Returns (the vctrl points
    in order, the extra charges), with I_up and I_dn read from the DC sweep (pv, i_up, i_dn)."""
    qv = sorted((float(v), float(q)) for v, q in q_zero.items())
    return ([v for v, _ in qv],
            [q - (np.interp(v, pv, i_up) - np.interp(v, pv, i_dn)) * t_rst for v, q in qv])


class Table:
    """y(x) on an even grid, read by straight lines (fast scalar lookups for the loop)."""

    def __init__(self, x, y, n=None):
        x, y = np.asarray(x, float), np.asarray(y, float)
        self.x0, self.x1 = float(x[0]), float(x[-1])
        n = n or max(len(x), 2)
        self.dx = (self.x1 - self.x0) / (n - 1)
        self.y = np.interp(np.linspace(self.x0, self.x1, n), x, y).tolist()
        self.n = n

    def __call__(self, x):
        u = (x - self.x0) / self.dx
        j = int(u)
        if j < 0:
            j = 0
        elif j > self.n - 2:
            j = self.n - 2
        w = u - j
        return self.y[j] + w * (self.y[j + 1] - self.y[j])


class Plant:
    """The blocks as measured at one corner (see the model bench for how)."""

    def __init__(self, d):
        self.d = d
        self.corner = d.get("corner", "?")
        self.vdd = float(d["vdd"])
        self.temp_k = float(d.get("temp_c", 27)) + 273.15
        self.v_lo, self.v_hi = WINDOW_MARGIN, self.vdd - WINDOW_MARGIN
        ring = d["ring"]
        self.centres = np.array(ring["centres_hz"], float)      # f(band, v_centre)
        self.v_centre = float(ring["centre_v"])
        sh = ring["shape"]
        self.shape_bands = np.array(sh["bands"], float)
        self.shape_v = np.array(sh["v"], float)
        self.shape = np.array(sh["ratio"], float)               # f(band, v) / f(band, v_centre)
        # a plant case may take a band's gain away (tests/cases: calibration that can't
        # succeed); the measured plant has gain 1 in every band
        self.band_gain = np.array(ring.get("band_gain", [1.0] * 32), float)
        p = d["pump"]
        self.pv = np.array(p["v"], float)
        self.iup_meas = {int(c): np.array(x, float) for c, x in p["iup"].items()}
        self.idn_meas = {int(c): np.array(x, float) for c, x in p["idn"].items()}
        self.ileak = Table(self.pv, p["ileak"], 400)
        self.t_rst = float(d["pfd"]["min_pulse_s"])
        # the charge the PFD and pump deliver at zero phase offset beyond (I_up - I_dn) t_rst
        # (the switches' injection and sharing), measured at the code pfd["code"] and
        # taken the same at every code; delivered at the end of each reset pulse
        qz = d["pfd"].get("q_zero_c") or {}
        qcode = int(d["pfd"]["code"])
        if qz:
            xs, extra = zero_offset_extra(self.pv, self.iup_meas[qcode], self.idn_meas[qcode],
                                          self.t_rst, qz)
            xs = np.array(xs)
            self.q_extra = Table(xs, extra, 200) if len(xs) > 1 else (lambda v, q=extra[0]: q)
        else:
            self.q_extra = lambda v: 0.0
        f = d["filter"]
        self.R, self.C1, self.C2 = float(f["r_ohm"]), float(f["c1_f"]), float(f["c_vctrl_f"])
        # the pump's steered node (pc on the up side, nc on the dn side) joins vctrl while its
        # side conducts and leaves with its charge at the pulse's end: C_sw more on the node
        # during a pulse, C_sw (v_end - v_start) lost to it (measured with vctrl free on its
        # node, the side that leads the pulse; 0 in a plant that does not give it)
        sw = d["pfd"].get("c_switched_f") or {}
        self.c_sw = {"up": float(sw.get("up", 0.0)), "dn": float(sw.get("dn", 0.0))}
        # the share of a short pulse's charge that stays on vctrl (the open loop's gain)
        self.q_share = self.C2 / (self.C2 + (self.c_sw["up"] + self.c_sw["dn"]) / 2)
        # the pump's enable transient: each side's current as a share off its DC value against
        # the time since cp_en's edge (the code switches turning on pull the bias lines ib and
        # vbn, which recover over about 100 ns), measured with vctrl held; none when not given
        en = d["pfd"].get("enable")
        self.enable = None if not en else (
            float(en["t_s"][-1]), Table(en["t_s"], en["up"], len(en["t_s"])),
            Table(en["t_s"], en["dn"], len(en["t_s"])))
        dl = d.get("delays") or {}
        self.delays = np.array(dl.get("nominal_s", [0.0] * 8), float)
        self.delay_samples = {str(k): np.array(v, float)
                              for k, v in dl.get("samples_s", {}).items()}
        self.noise_d = d.get("noise")
        self.pump_table = [int(c) for c in d.get("pump_table", PUMP_TABLE)]
        self._f, self._up, self._dn = {}, {}, {}

    # the ring: f(band, v) = f_centre(band) * shape(band, v); the shape is measured on a few
    # bands and taken straight between them in the band code
    def shape_row(self, band):
        b = self.shape_bands
        j = int(np.clip(np.searchsorted(b, band, side="right") - 1, 0, len(b) - 2))
        w = (band - b[j]) / (b[j + 1] - b[j])
        row = (1 - w) * self.shape[j] + w * self.shape[j + 1]
        return 1 + self.band_gain[band] * (row - 1)

    def f_table(self, band):
        if band not in self._f:
            self._f[band] = Table(self.shape_v, self.centres[band] * self.shape_row(band), 2000)
        return self._f[band]

    def f(self, band, v):
        return self.centres[band] * np.interp(v, self.shape_v, self.shape_row(band))

    def kvco(self, band, v, dv=5e-3):
        return float(self.f(band, v + dv) - self.f(band, v - dv)) / (2 * dv)

    def v_for(self, band, f_target):
        """vctrl where the band runs at f_target; None beyond the measured tuning."""
        vs = np.linspace(self.shape_v[0], self.shape_v[-1], 2001)
        fs = self.f(band, vs)
        if not fs[0] <= f_target <= fs[-1]:
            return None
        return float(np.interp(f_target, fs, vs))

    # the pump at a code, against vctrl (I_up: into vctrl; I_dn: out of it; both positive)
    def i_up(self, code):
        if code not in self._up:
            self._up[code] = Table(self.pv, self.iup_meas[code], 400)
        return self._up[code]

    def i_dn(self, code):
        if code not in self._dn:
            self._dn[code] = Table(self.pv, self.idn_meas[code], 400)
        return self._dn[code]

    # what the logic does (architecture, section Logic)
    def band_search(self, f_target):
        """Binary over the five band bits at vctrl = vdd/2 (the largest code whose centre is
        still at or above the target; a higher code is slower), then that code or the next,
        whichever centre is nearer the target."""
        code = 0
        for bit in (16, 8, 4, 2, 1):
            if self.centres[code | bit] >= f_target:
                code |= bit
        if code < 31 and abs(self.centres[code + 1] - f_target) < abs(self.centres[code] - f_target):
            code += 1
        return code

    def band_ends(self, band):
        """The band's frequencies at the window's ends (the logic's two stored end counts)."""
        return float(self.f(band, self.v_lo)), float(self.f(band, self.v_hi))

    def keeps(self, band, f_target):
        """True when a ratio write to f_target keeps the band (no new search)."""
        lo, hi = self.band_ends(band)
        margin = KEEP_SHARE * (hi - lo)
        return lo + margin < f_target < hi - margin


def n_eff(ratio):
    return ratio[0] + ratio[1] / 8


def operating_point(plant, ratio, band=None):
    """The ratio's band (as the search ends, or the band given: a relock keeps its band),
    pump code (the table's), lock vctrl, Kvco (Hz/V) and Icp (A, the mean of up and dn
    there); None when the band does not reach."""
    ft = n_eff(ratio) * F_REF
    band = plant.band_search(ft) if band is None else band
    code = plant.pump_table[band]
    v = plant.v_for(band, ft)
    if v is None:
        return None
    icp = (plant.i_up(code)(v) + plant.i_dn(code)(v)) / 2
    return {"band": band, "code": code, "v": v, "kvco": plant.kvco(band, v), "icp": icp,
            "f": ft}


# ------------------------------------------------------------------------ the linear loop
def filter_z(plant, s):
    """Z(s) of vctrl: R + 1/(s C1) in parallel with C2."""
    R, C1, C2 = plant.R, plant.C1, plant.C2
    return (1 + s * R * C1) / (s * (C1 + C2) * (1 + s * R * C1 * C2 / (C1 + C2)))


def open_loop_gain(plant, op, n, f):
    """G(j 2 pi f) = Icp s_q Kvco Z / (N s) exp(-s T_ref / 2)."""
    s = 2j * np.pi * np.asarray(f, float)
    return (op["icp"] * plant.q_share * op["kvco"] * filter_z(plant, s) / (n * s)
            * np.exp(-s * T_REF / 2))


def open_loop(plant, ratio):
    """(unity-gain frequency fc in Hz, phase margin in degrees) at the ratio's lock point;
    None when it has none."""
    op = operating_point(plant, ratio)
    if op is None:
        return None
    n = n_eff(ratio)
    lo, hi = 1e4, 2.5e7
    if not abs(open_loop_gain(plant, op, n, lo)) > 1 > abs(open_loop_gain(plant, op, n, hi)):
        return None
    for _ in range(60):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if abs(open_loop_gain(plant, op, n, mid)) > 1 else (lo, mid)
    fc = math.sqrt(lo * hi)
    return fc, 180 + math.degrees(np.angle(open_loop_gain(plant, op, n, fc)))


# ------------------------------------------------------------------- the event-driven loop
class Loop:
    """The loop between edges.

    Filter, with a constant current I into vctrl over a step h (C1 v1 + C2 v2 is the charge):
        the charge-weighted mean vm = (C1 v1 + C2 v2) / (C1 + C2) rises by I h / (C1 + C2);
        the difference d = v2 - v1 relaxes to d_inf = I R C1 / (C1 + C2), tau = R C1 C2 / (C1 + C2);
        v2 = vm + C1 d / (C1 + C2).
    Pump idle (only the node's leakage): one exact step between events, the ring's phase
        theta(h) = integral of f(v2(t)) dt with v2(t) = u + r t + a exp(-t / tau) and f taken
        by its quadratic about u (v2 moves by tens of mV after a pulse), an fdiv edge found by
        Newton on the same expression.
    Pump on: steps of PUMP_STEP, its current taken at each step's start (so its dependence on
        vctrl is followed), the phase by Simpson's rule on f(v2(t)), an edge by bisection;
        the node's C2 is C2 + C_sw of the side that led the pulse (its steered node rides on
        vctrl) until the reset pulse ends, when that node leaves with its charge.
    An edge that reaches the PFD during its reset pulse is lost."""
    PUMP_STEP = 50e-12

    def __init__(self, plant, ratio, band, code, v2, v1, delays=None, f_of_v=None):
        self.p = plant
        self.band, self.code = band, code
        self.f_of_v = f_of_v or plant.f_table(band)
        self.iup, self.idn, self.ileak = plant.i_up(code), plant.i_dn(code), plant.ileak
        C1, C2, R = plant.C1, plant.C2, plant.R
        self.C1, self.C2, self.R = C1, C2, R
        self.c_on = 0.0                 # C_sw of the side that led the present pulse
        self.t_en = None                # cp_en's edge (the pump's enable transient from it)
        self.c = C1 / (C1 + C2)
        self.tau = R * C1 * C2 / (C1 + C2)
        self.d_gain = R * C1 / (C1 + C2)
        d = [0.0] * 8 if delays is None else [float(x) for x in delays]
        self.delays = [x - min(d) for x in d]   # a common delay only moves the static error
        self.set_ratio(ratio)
        self.v2, self.v1 = v2, v1
        self.t, self.theta = 0.0, 0.0
        self.up = self.dn = False
        self.t_up = self.t_dn = self.t_reset = None
        self.phase = 0                  # the phase MUX0 passes: ph0 after reset
        self.refs, self.fdivs, self.theta_at_ref, self.v_at_ref = [], [], [], []
        self.target = None
        self.t_ref = None
        self.writes = []

    def set_ratio(self, ratio):
        self.ratio, self.cycle = ratio, n_eff(ratio)

    def filter_step(self, v2, v1, i, h):
        C1, C2 = self.C1, self.C2 + self.c_on
        q = C1 * v1 + C2 * v2 + i * h
        d_inf = i * self.R * C1 / (C1 + C2)
        d = d_inf + (v2 - v1 - d_inf) * math.exp(-h * (C1 + C2) / (self.R * C1 * C2))
        v1n = (q - C2 * d) / (C1 + C2)
        return v1n + d, v1n

    def current(self, v):
        i = self.ileak(v)
        gu = gd = 1.0
        en = self.p.enable
        if en is not None and self.t_en is not None and 0 <= self.t - self.t_en <= en[0]:
            gu, gd = 1 + en[1](self.t - self.t_en), 1 + en[2](self.t - self.t_en)
        if self.up:
            i += self.iup(v) * gu
        if self.dn:
            i -= self.idn(v) * gd
        return i

    # ---- pump on: Simpson steps
    def cycles(self, i, h):
        """Ring cycles over h from the present state (Simpson on f(v2(t)))."""
        f = self.f_of_v
        fm = f(self.filter_step(self.v2, self.v1, i, h / 2)[0])
        fb = f(self.filter_step(self.v2, self.v1, i, h)[0])
        return h * (f(self.v2) + 4 * fm + fb) / 6

    # ---- pump idle: the exact step
    def idle_form(self, i):
        """(u, r, a, f0, f1, f2) of v2(t) = u + r t + a exp(-t / tau) and of f about u."""
        vm = (self.C1 * self.v1 + self.C2 * self.v2) / (self.C1 + self.C2)
        d_inf = i * self.d_gain
        u = vm + self.c * d_inf
        a = self.c * (self.v2 - self.v1 - d_inf)
        r = i / (self.C1 + self.C2)
        dv = max(0.01, abs(a) / 2)
        f = self.f_of_v
        fp, f0, fm = f(u + dv), f(u), f(u - dv)
        return u, r, a, f0, (fp - fm) / (2 * dv), (fp - 2 * f0 + fm) / (2 * dv * dv)

    def idle_cycles(self, form, h):
        u, r, a, f0, f1, f2 = form
        tau = self.tau
        e1, e2 = math.exp(-h / tau), math.exp(-2 * h / tau)
        ix = r * h * h / 2 + a * tau * (1 - e1)
        ix2 = (a * a * tau / 2 * (1 - e2) + 2 * a * r * tau * tau * (1 - e1 * (1 + h / tau))
               + r * r * h ** 3 / 3)
        return f0 * h + f1 * ix + f2 * ix2

    def idle_rate(self, form, h):
        u, r, a, f0, f1, f2 = form
        x = r * h + a * math.exp(-h / self.tau)
        return f0 + f1 * x + f2 * x * x

    def reset_pfd(self):
        """The end of the reset pulse: up and dn fall, and the switches' extra charge lands."""
        self.up = self.dn = False
        self.t_reset = None
        self.c_on = 0.0                 # the steered node leaves with its charge
        self.v2 += self.p.q_extra(self.v2) / self.C2

    def advance(self, t_end, target=None):
        """Go on to t_end, or to the instant the ring's phase reaches target if that comes
        first (returns True then)."""
        while self.t < t_end - 1e-16:
            if self.t_reset is not None and self.t >= self.t_reset - 1e-16:
                self.reset_pfd()
            pump = self.up or self.dn
            h = t_end - self.t
            if pump:
                h = min(h, self.PUMP_STEP)
            if self.t_reset is not None:
                h = min(h, self.t_reset - self.t)
            i = self.current(self.v2)
            if pump:
                dth = self.cycles(i, h)
            else:
                form = self.idle_form(i)
                dth = self.idle_cycles(form, h)
            if target is not None and self.theta + dth >= target:
                need = target - self.theta
                if pump:
                    lo, hi = 0.0, h
                    for _ in range(40):
                        mid = (lo + hi) / 2
                        if self.cycles(i, mid) >= need:
                            hi = mid
                        else:
                            lo = mid
                else:
                    hi = min(h, max(need / form[3], 0.0))
                    for _ in range(20):
                        step = (self.idle_cycles(form, hi) - need) / self.idle_rate(form, hi)
                        hi = min(max(hi - step, 0.0), h)
                        if abs(step) < 1e-17:
                            break
                self.v2, self.v1 = self.filter_step(self.v2, self.v1, i, hi)
                self.theta, self.t = target, self.t + hi
                return True
            self.v2, self.v1 = self.filter_step(self.v2, self.v1, i, h)
            self.theta += dth
            self.t += h
        if self.t_reset is not None and self.t >= self.t_reset - 1e-16:
            self.reset_pfd()
        return False

    def edge(self, which):
        """A rising edge at the PFD now: ref sets up, fdiv sets dn; both set starts the reset."""
        if self.t_reset is not None:
            return
        if not (self.up or self.dn):    # the side that leads the pulse
            self.c_on = self.p.c_sw["up" if which == "ref" else "dn"]
        if which == "ref" and not self.up:
            self.up, self.t_up = True, self.t
        elif which == "fdiv" and not self.dn:
            self.dn, self.t_dn = True, self.t
        if self.up and self.dn:
            self.t_reset = max(self.t_up, self.t_dn) + self.p.t_rst

    def start(self, t_release, first_count, t_first_ref):
        """The divider's count starts at t_release (theta = 0 there); its first fdiv edge
        comes first_count ring cycles later; ref rises at t_first_ref + j T_REF."""
        self.advance(t_release)
        self.theta = 0.0
        self.target = first_count
        self.t_ref = t_first_ref

    def write(self, t, ratio):
        """A ratio write at t: it takes effect from the first fdiv edge after t (the counter
        loads N, and the sequencer k, at the reload that makes that edge)."""
        self.writes.append((t, ratio))
        self.writes.sort()

    def run(self, t_stop, until=None, check_every=0.25e-6):
        """Go on to t_stop (edges in their order). until(loop) is asked every check_every
        and ends the run early when true."""
        t_check = self.t + check_every
        while True:
            if self.advance(min(self.t_ref, t_stop), self.target):
                t_fd = self.t + self.delays[self.phase]
                if t_fd > self.t:
                    self.advance(t_fd)
                self.edge("fdiv")
                self.fdivs.append(self.t)
                while self.writes and self.writes[0][0] <= self.t:
                    self.set_ratio(self.writes.pop(0)[1])
                self.phase = (self.phase + self.ratio[1]) % 8
                self.target += self.cycle
                continue
            if self.t_ref > t_stop:
                break
            self.t = self.t_ref             # at the ref edge (advance stops within 1e-16 s)
            self.edge("ref")
            self.refs.append(self.t)
            self.theta_at_ref.append(self.theta)
            self.v_at_ref.append(self.v2)
            self.t_ref += T_REF
            if until is not None and self.t >= t_check:
                t_check = self.t + check_every
                if until(self):
                    break

    def trace(self, t_from=0.0):
        """(t_ref, e) for each ref edge from t_from: e = t(fdiv) - t(ref) of the fdiv edge
        nearest it."""
        refs, fdivs = np.array(self.refs), np.array(self.fdivs)
        if len(fdivs):
            # a ref edge whose fdiv edge may still come is left out
            refs = refs[(refs >= t_from) & (refs <= fdivs[-1] + T_REF / 2)]
        if len(fdivs) == 0 or len(refs) == 0:
            return np.zeros((0, 2))
        j = np.abs(fdivs[None, :] - refs[:, None]).argmin(axis=1)
        return np.column_stack([refs, fdivs[j] - refs])


def held(trace, e_settled, band=LOCK_BAND, hold=HOLD):
    """The first ref edge from which every error stays within band of e_settled, if the trace
    goes on at least hold after it; else None."""
    if len(trace) == 0:
        return None
    bad = np.nonzero(np.abs(trace[:, 1] - e_settled) >= band)[0]
    first = 0 if len(bad) == 0 else bad[-1] + 1
    if first >= len(trace) or trace[-1, 0] - trace[first, 0] < hold:
        return None
    return float(trace[first, 0])


def locked_loop(plant, ratio, t_settle=1.0e-6, delays=None, op=None):
    """A Loop started at the ratio's lock point (vctrl and C1 at the lock vctrl, the divider in
    step with ref) and run for t_settle: the loop and its settled (static) error, the mean of
    the last quarter of the run."""
    op = op or operating_point(plant, ratio)
    if op is None:
        return None
    loop = Loop(plant, ratio, op["band"], op["code"], op["v"], op["v"], delays=delays)
    n = n_eff(ratio)
    loop.start(T_REF - n / op["f"], n, T_REF)
    loop.run(t_settle)
    tr = loop.trace()
    e = tr[tr[:, 0] >= 0.75 * t_settle, 1]
    return loop, float(e.mean())


def replay(plant, ratio, code, f_of_v, t_ref1, e0, v2, v1, t_stop, t_en=None):
    """The model from a transistor run's first comparison (the loop bench's model_error_pct):
    ref rises at t_ref1 with vctrl at v2 and C1's plate at v1, and fdiv at t_ref1 + e0, as
    measured; from that fdiv edge on the divider counts N + k/8 cycles of the ring f_of_v; the
    pump at `code`, enabled at t_en (cp_en's edge at its source: the enable transient), if
    given. Returns the phase-error trace from t_ref1 on."""
    loop = Loop(plant, ratio, None, code, v2, v1, f_of_v=f_of_v)
    loop.t_en = t_en
    loop.t = min(t_ref1, t_ref1 + e0)
    for t, which in sorted([(t_ref1, "ref"), (t_ref1 + e0, "fdiv")]):
        loop.advance(t)
        loop.t = t
        loop.edge(which)
        (loop.refs if which == "ref" else loop.fdivs).append(t)
        if which == "ref":
            loop.theta_at_ref.append(loop.theta)
            loop.v_at_ref.append(loop.v2)
        else:
            loop.theta = 0.0
    loop.target, loop.t_ref = n_eff(ratio), t_ref1 + T_REF
    loop.run(t_stop)
    return loop.trace(t_ref1 - 1e-12)


# ---------------------------------------------------------------------- lock and relock
def lock_starts(ratio):
    """The starts the logic's loop closing leaves (design review R9): the divider's reset
    released RELEASE_DELAY_MAX at most after a ref edge, with the ring anywhere in its cycle;
    the counter, loaded with N in reset, gives its first fdiv edge N - 1 + u ring cycles after
    the release (u in [0, 1): the first clock edge comes u of a cycle after it; the first
    reference cycle has no phase advance, as the sequencer takes k at the first terminal
    count); the PFD, released with it, compares that edge with the next ref edge. The two
    extremes of the first error: [(release delay, first count)]."""
    n = ratio[0]
    return [(0.0, n - 1.0), (RELEASE_DELAY_MAX, n - 1e-3)]


def lock_time(plant, ratio, e_settled=None):
    """Lock from preset codes and vctrl (the preset's vdd/2, C1 there too), the worst over
    lock_starts: (time from the release to the lock instant, the first error of that start);
    (None, first error) when a start does not lock by T_LOCK_MAX."""
    op = operating_point(plant, ratio)
    if op is None:
        return None, None
    if e_settled is None:
        e_settled = locked_loop(plant, ratio, op=op)[1]
    vm = plant.vdd / 2
    worst = (0.0, None)
    for release, count in lock_starts(ratio):
        loop = Loop(plant, ratio, op["band"], op["code"], vm, vm)
        loop.start(release, count, T_REF)     # ref at t = 0 releases (the PFD is in reset)
        loop.run(T_LOCK_MAX, until=lambda lp: held(lp.trace(), e_settled) is not None)
        tr = loop.trace()
        t_lock = held(tr, e_settled)
        if t_lock is None:
            return None, float(tr[0, 1]) if len(tr) else None
        if t_lock - release >= worst[0]:
            worst = (t_lock - release, float(tr[0, 1]))
    return worst


def relock_steps(plant):
    """Every 1/8 step of the ratio that the logic keeps in its band: [(from, to)]."""
    steps = []
    for j, r in enumerate(RATIOS):
        op = operating_point(plant, r)
        if op is None:
            continue
        for to in RATIOS[max(j - 1, 0):j] + RATIOS[j + 1:j + 2]:
            if plant.keeps(op["band"], n_eff(to) * F_REF):
                steps.append((r, to))
    return steps


def relock_time(plant, frm, to, e_settled):
    """Time from a ratio write (launched on ref's falling edge, the band kept, vctrl left
    alone: design review F4) to the phase error back within 50 ps of e_settled, the new
    ratio's settled error in the kept band, and held; None when it does not come back by
    T_LOCK_MAX after the write."""
    got = locked_loop(plant, frm)
    if got is None:
        return None
    loop = got[0]
    t_write = loop.refs[-1] + T_REF / 2
    loop.write(t_write, to)
    loop.run(t_write + T_LOCK_MAX,
             until=lambda lp: held(lp.trace(t_write), e_settled) is not None)
    t_back = held(loop.trace(t_write), e_settled)
    return None if t_back is None else t_back - t_write


# --------------------------------------------------------------------------- the spur
def frac_spur(plant, ratio, delays, t_settle=1.5e-6, periods=16):
    """The fractional spur (dBc) of a ratio with k != 0: the loop in lock with the divider's
    per-phase delay errors, the ring's phase sampled at each ref edge over `periods` whole
    patterns of 8 / gcd(k, 8) reference cycles after t_settle, its straight line taken out;
    each harmonic m of f_ref / pattern below f_ref / 2 is a phase modulation of peak beta_m,
    a sideband of beta_m / 2. Returns the largest sideband, dBc."""
    k = ratio[1]
    pattern = 8 // math.gcd(k, 8)
    got = locked_loop(plant, ratio, t_settle=t_settle, delays=delays)
    if got is None:
        return None
    loop = got[0]
    j0 = len(loop.refs)
    loop.run(loop.t + (periods * pattern + 0.5) * T_REF)
    th = np.array(loop.theta_at_ref[j0:j0 + periods * pattern])
    j = np.arange(len(th))
    th = th - np.polyval(np.polyfit(j, th, 1), j)          # cycles
    spec = np.fft.rfft(th) / len(th)
    worst = -300.0
    for m in range(1, pattern):
        if m * 2 >= pattern:
            break
        beta = 2 * np.pi * 2 * abs(spec[m * periods])          # peak phase, rad
        worst = max(worst, 20 * math.log10(max(beta / 2, 1e-15)))
    return worst


# -------------------------------------------------------------------------- the noise
def noise_budget(plant, ratio, f=None):
    """Each source's phase noise at clk_out for a ratio in integer mode, as S_x (s^2/Hz) over
    f, and its rms jitter over JITTER_BAND. Sources (the noise characterisation in the plant,
    measured at the 800 MHz band; taken to other bands as the notes below say):
      ring_*     the ring's devices (impulse sensitivity and .noise) and its bias lines: the
                 free-running S_phi, in time units (S_x = S_phi / (2 pi f0)^2, the same in
                 every band: the bank adds charge and slows the ring as much), times |1/(1+G)|^2
      resistor   4 k T R in series with C1, to vctrl through C2's divider, Kvco / (s f_out),
                 times |1/(1+G)|^2
      pump       its current noise while up and dn are on for t_rst each cycle, referred to
                 the input: S_i t_rst T_ref / Icp^2, S_i measured at one code and vctrl and
                 scaled by the ratio's Icp against the Icp there, times |H|^2
      divider_pfd  the edge-time noise at the PFD's inputs, times |H|^2
      reference  the assumed crystal (REF_*), times |H|^2
      buffers    phase buffer and outbuf after the loop: the measured floor, as a per-edge
                 jitter (S_x taken as 1/f0)
    Returns (sources: {name: S_x array}, f, jitter rms by source, total rms) in seconds."""
    nz = plant.noise_d
    if nz is None:
        return None
    op = operating_point(plant, ratio)
    if op is None:
        return None
    f = np.logspace(math.log10(JITTER_BAND[0]), math.log10(JITTER_BAND[1]), 400) if f is None else f
    n = n_eff(ratio)
    g = open_loop_gain(plant, op, n, f)
    h2 = np.abs(g / (1 + g)) ** 2
    e2 = np.abs(1 / (1 + g)) ** 2
    f0 = float(nz["f0_hz"])
    f_out = op["f"]
    src = {}
    for name, c in nz["ring_by_source"].items():
        s_phi = c["white"] / f ** 2 + c["flicker"] / f ** 3
        src[f"ring_{name}"] = s_phi / (2 * np.pi * f0) ** 2 * e2
    s = 2j * np.pi * f
    zc1, zc2 = 1 / (s * plant.C1), 1 / (s * plant.C2)
    v_r2 = 4 * K_BOLTZMANN * plant.temp_k * plant.R * np.abs(zc2 / (plant.R + zc1 + zc2)) ** 2
    src["resistor"] = v_r2 * (op["kvco"] / (2 * np.pi * f * f_out)) ** 2 * e2
    pz = nz["pump"]
    code_m, v_m = int(pz["code"]), float(pz["vctrl"])
    scale = op["icp"] / ((plant.i_up(code_m)(v_m) + plant.i_dn(code_m)(v_m)) / 2)
    s_i = (pz["white_a2"] + pz["flicker_a2"] / f) * scale
    src["pump"] = s_i * plant.t_rst * T_REF / op["icp"] ** 2 * h2
    src["divider_pfd"] = nz["divider_pfd"]["white_s2"] * np.ones_like(f) * h2
    l_ref = 10 ** (REF_L_1K_DBC / 10) * (1e3 / f) ** 3 + 10 ** (REF_FLOOR_DBC / 10)
    src["reference"] = 2 * l_ref / (2 * np.pi * F_REF) ** 2 * h2
    src["buffers"] = nz["buffers"]["white"] / (2 * np.pi * f0) ** 2 * (f0 / f_out) * np.ones_like(f)
    rms = {k: math.sqrt(float(np.trapezoid(v, f))) for k, v in src.items()}
    total = math.sqrt(sum(r ** 2 for r in rms.values()))
    return src, f, rms, total


# ---------------------------------------------------------------------------- evaluate
def evaluate(plant, log=print, quick=False):
    """Every figure of the model bench (each the model's), the worst over the ratios the
    specification's rows name. quick: the lock and relock rows on a few ratios only (a
    development check, never the bench's figures)."""
    fig, rows = {}, []
    margins, bands = [], []
    for r in RATIOS:
        op = operating_point(plant, r)
        ol = open_loop(plant, r) if op else None
        if op is None or ol is None:
            log(f"ratio {r[0]} + {r[1]}/8: no lock point (band "
                f"{plant.band_search(n_eff(r) * F_REF)} does not reach the target)")
            margins.append(-1.0)
            bands.append(0.0)
            continue
        rows.append((r, op, ol))
        margins.append(ol[1])
        bands.append(ol[0])
    for r, op, ol in rows:
        log(f"ratio {r[0]:2d} + {r[1]}/8 ({op['f'] / 1e6:7.2f} MHz): band {op['band']:2d}, "
            f"code {op['code']:2d}, vctrl {op['v']:.3f} V, Kvco {op['kvco'] / 1e6:6.1f} MHz/V, "
            f"Icp {op['icp'] * 1e6:6.1f} uA: fc {ol[0] / 1e6:.3f} MHz, margin {ol[1]:.2f} deg")
    fig["phase_margin_deg"] = min(margins)
    fig["bandwidth_mhz_min"] = min(bands) / 1e6
    fig["bandwidth_mhz_max"] = max(bands) / 1e6

    # lock from preset codes (every ratio), relock after every kept 1/8 step. A ratio that
    # has no lock point, or does not lock by T_LOCK_MAX, counts as T_LOCK_MAX (a failing
    # value the model measured: no lock within the run), and the log names it
    settled = {}
    worst_lock, unlocked = (-1.0, None, None), []
    for r in (RATIOS if not quick else [(8, 0), (12, 4), (16, 0)]):
        op = operating_point(plant, r)
        t, e0 = (None, None)
        if op is not None:
            settled[r] = locked_loop(plant, r, op=op)[1]
            t, e0 = lock_time(plant, r, settled[r])
        if t is None:
            unlocked.append(r)
            t = T_LOCK_MAX
        if t > worst_lock[0]:
            worst_lock = (t, r, e0)
    fig["lock_time_us"] = worst_lock[0] * 1e6
    if unlocked:
        log(f"lock (model): {len(unlocked)} ratios without lock by {T_LOCK_MAX * 1e6:.1f} us "
            f"(no lock point, or no lock in the run): " +
            ", ".join(f"{r[0]} + {r[1]}/8" for r in unlocked) +
            f"; lock_time_us is given as {T_LOCK_MAX * 1e6:.1f}, a failing value")
    else:
        r = worst_lock[1]
        log(f"lock (model): worst {worst_lock[0] * 1e6:.3f} us at {r[0]} + {r[1]}/8, first "
            f"error {worst_lock[2] * 1e12:.0f} ps (starts: the divider released 0 or "
            f"{RELEASE_DELAY_MAX * 1e9:.0f} ns after a ref edge, the ring at either end of its "
            "cycle; vctrl and C1 at vdd/2)")
    steps = relock_steps(plant)
    if quick:
        steps = steps[:: max(1, len(steps) // 6)]
    worst_re, unback = (0.0, None), []
    kept = {}                   # the settled error of a ratio in a kept band
    for frm, to in steps:
        band = operating_point(plant, frm)["band"]
        if (to, band) not in kept:
            got = locked_loop(plant, to, op=operating_point(plant, to, band=band))
            kept[(to, band)] = got[1] if got else None
        e = kept[(to, band)]
        t = relock_time(plant, frm, to, e) if e is not None else None
        if t is None:
            unback.append((frm, to))
            t = T_LOCK_MAX
        if t > worst_re[0]:
            worst_re = (t, (frm, to))
    fig["relock_time_us"] = worst_re[0] * 1e6 if steps else None
    if not steps:
        log("relock (model): no 1/8 step keeps its band: relock_time not measured")
    elif unback:
        log(f"relock (model): {len(unback)} of {len(steps)} kept steps not back within 50 ps by "
            f"{T_LOCK_MAX * 1e6:.1f} us after the write: " +
            ", ".join(f"{a[0]} + {a[1]}/8 -> {b[0]} + {b[1]}/8" for a, b in unback[:8]) +
            f"; relock_time_us is given as {T_LOCK_MAX * 1e6:.1f}, a failing value")
    else:
        (a, b) = worst_re[1]
        log(f"relock (model): {len(steps)} kept 1/8 steps, worst {worst_re[0] * 1e6:.3f} us "
            f"({a[0]} + {a[1]}/8 -> {b[0]} + {b[1]}/8)")
    e_all = [e for e in settled.values() if e is not None]
    if e_all:
        log(f"static error (model, pump and PFD as measured): {min(e_all) * 1e12:+.1f} .. "
            f"{max(e_all) * 1e12:+.1f} ps over the ratios run")

    # jitter, integer mode, every N
    worst_j = (0.0, None, None)
    for n in range(8, 17):
        nb = noise_budget(plant, (n, 0))
        if nb is None:
            worst_j = (None, n, None)
            break
        if nb[3] > worst_j[0]:
            worst_j = (nb[3], n, nb[2])
    fig["jitter_ps"] = None if worst_j[0] is None else worst_j[0] * 1e12
    fig["jitter_n"] = worst_j[1]
    if worst_j[0] is not None:
        shares = ", ".join(f"{k} {v * 1e12:.3f}" for k, v in
                           sorted(worst_j[2].items(), key=lambda x: -x[1]))
        log(f"jitter (model): worst at N = {worst_j[1]}: {worst_j[0] * 1e12:.3f} ps rms over "
            f"10 kHz - 25 MHz; by source (ps rms): {shares}")

    # fractional spur, k = 1, every N, nominal delays and each mismatch sample
    worst_s = (-300.0, None, None)
    cases = [("nominal", plant.delays)] + sorted(plant.delay_samples.items())
    for n in range(8, 16):
        for name, dl in cases:
            s = frac_spur(plant, (n, 1), dl)
            if s is None:
                continue
            if s > worst_s[0]:
                worst_s = (s, n, name)
    fig["frac_spur_dbc"] = None if worst_s[1] is None else worst_s[0]
    if worst_s[1] is not None:
        log(f"fractional spur (model): worst {worst_s[0]:.1f} dBc at {worst_s[1]} + 1/8, "
            f"delays of sample {worst_s[2]} ({len(cases) - 1} mismatch samples and nominal)")
    return fig


def main():
    if len(sys.argv) < 2:
        sys.exit(__doc__)
    plant = Plant(json.loads(open(sys.argv[1]).read()))
    fig = evaluate(plant, quick="--quick" in sys.argv[2:])
    for k, v in fig.items():
        print(f"{k} = {v}")


if __name__ == "__main__":
    main()
