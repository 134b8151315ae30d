#!/usr/bin/env python3
"""Run one plain ngspice deck of this project at one corner, outside signoff.

The deck includes `header.spice` (the kit's models at the corner, the corner's
temperature and `vdd` parameter), `cells.spice` (every leaf block of circuits/
and pll_core) and, when it runs in parts, `part.spice` (`.param part=K`), all
written by this script into the run folder build/run/<deck>-<corner>/, where
ngspice runs with one thread. The corners are read from
signoff/drumbeat.limits.toml, the specification's locked copy.

    python3 benches/run_deck.py benches/f6_lockdet.sp --corner tt

Under signoff (a command bench: `python3 benches/run_deck.py DECK --signoff`)
header.spice is signoff's $SIGNOFF_HEADER and cells.spice is its
$SIGNOFF_NETLIST followed by circuits/pll_core.spice, and the run folder is
$SIGNOFF_DIR; the corner is signoff's.

Parts (design review R7): a deck listed in PARTS runs as that many ngspice
processes side by side, part K (1, 2, ...) in the run folder's partK/, each
with one thread and .param part=K; each part runs cases that no other part
runs. Their figures are joined as JOIN says: a figure printed by one part only
is printed as it is; a figure printed by several parts is combined by its rule
(sum, min, max); lockdet's thresholds, bisected at the source in parts 2 and 3,
are the mean of their last brackets moved to the pins by part 1's pin_skew_ps
(join_lockdet). In the echoed
output each part's own `name = number` lines carry a `* part K:` prefix, and
the joined figures follow at the end. --serial runs such a deck as one process
(.param part=0: every case, in the order of the deck, as the deck was run
before it had parts).

Exit status: 1 when any ngspice process ended with an error status or printed
an error line, or when a joined figure can't be made; else 0. The output (with
each part's CPU and wall seconds) is in the run folder's run.log, and is echoed.
"""
import argparse
import os
import pathlib
import re
import subprocess
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
COMBINED = f"{PDK}/sky130A/libs.tech/combined"
CELLS = ["bias", "replica", "ring", "phasebuf", "selector", "counter", "pfd", "cp",
         "lpf", "preset", "lockdet", "outbuf"]

# Decks that run in parts side by side (deck file stem: number of parts), and how the
# figures that several parts print are combined. Each deck's header says what each part runs.
PARTS = {"f1_divider": 3, "counter": 3, "f6_lockdet": 3}
JOIN = {
    "f1_divider": {"count_errors": "sum", "min_pulse_ps": "min"},
    "counter": {"count_errors": "sum", "tc_width_errors": "sum", "fdiv_glitch_errors": "sum",
                "startup_clocks": "max",
                "tc_rise_delay_max_ps": "max", "tc_fall_delay_max_ps": "max",
                "fdiv_duty_min_pct": "min", "fdiv_duty_max_pct": "max"},
    "f6_lockdet": {},
}
# A figure as the decks echo it, `name = number` (a measure's own line, `name<pad>=  value`,
# is not one and passes through as it is)
FIGURE = re.compile(r"^([A-Za-z_]\w*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def header(corner):
    """Model includes for one corner of the locked limits file."""
    proc = corner["process"]
    res = {"high": "high", "low": "low"}.get(corner.get("res"), "nom")
    cap = {"high": "high", "low": "low"}.get(corner.get("cap"), "nom")
    rc = {"nom": "typical", "high": "high", "low": "low"}
    lines = [f"* models at corner {corner['name']}",
             ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for f in (f"parameters_fet_{proc}", f"parameters_res_{res}", f"parameters_cap_{cap}",
              "models_global", "models_fet", "models_bjt", "models_diodes",
              "models_resistors", "models_capacitors"):
        lines.append(f".include {COMBINED}/continuous/{f}.spice")
    lines.append(f".include {COMBINED}/corners/{proc}.spice")
    lines.append(f".include {COMBINED}/corners/{proc}/specialized_cells.spice")
    lines.append(f".include {COMBINED}/rescap/res_{rc[res]}__cap_{rc[cap]}.spice")
    lines.append(f".include {COMBINED}/rescap/res_{rc[res]}__cap_{rc[cap]}__lin.spice")
    lines += [".option seed=1", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def mismatch_header(hdr, seed, who):
    """A corner's header turned into one mismatch sample: the kit's switch on, ngspice's
    seed fixed; exits when either could not be written."""
    hdr = hdr.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
    hdr = hdr.replace(".option seed=1", f".option seed={seed}")
    if ".param MC_MM_SWITCH=1" not in hdr or f".option seed={seed}\n" not in hdr:
        sys.exit(f"{who}: could not write the mismatch header")
    return hdr


# what ngspice prints when it refuses a deck at load
LOAD_BAD = re.compile(r"error|not found|could not|unknown|too (few|many)|line no\.|"
                      r"please check|interrupted|y/n", re.I)


def load_refused(lines):
    """ngspice's lines that show it refused a deck, from its answer to the deck's load
    followed by `setcirc` (whose "List of circuits loaded" follows a good load); the
    deck's title, echoed on "Circuit:" lines and in setcirc's list, is not read. Empty
    when the deck was loaded."""
    head = []
    for line in lines:
        if "List of circuits loaded" in line:
            break
        head.append(line)
    bad = [l.strip() for l in head if LOAD_BAD.search(l) and not l.lstrip().startswith("Circuit:")]
    if len(head) == len(lines) and not bad:      # no circuit list: not loaded
        bad = [l.strip() for l in lines[-8:]] or ["no answer to the load"]
    return bad


def cells_netlist(names):
    out = []
    for n in names:
        p = ROOT / "circuits" / f"{n}.spice"
        if not p.exists():
            sys.exit(f"run_deck: missing circuit {p}")
        out.append(p.read_text())
    return "\n".join(out)


def pll_core_block():
    """circuits/pll_core.spice split into (lines before its .subckt pll_core, the lines
    from that .subckt to its .ends, the lines after: other subcircuits it defines)."""
    lines = (ROOT / "circuits" / "pll_core.spice").read_text().splitlines()
    low = [x.strip().lower() for x in lines]
    try:
        a = next(i for i, x in enumerate(low) if x.startswith(".subckt pll_core"))
        b = next(i for i, x in enumerate(low) if i > a and x.startswith(".ends"))
    except StopIteration:
        raise RuntimeError("circuits/pll_core.spice has no .subckt pll_core ... .ends")
    return lines[:a], lines[a:b + 1], lines[b + 1:]


def instances(lines):
    """Each line of a netlist with its continuation lines: (those lines, the words of the
    joined line without its $ comment)."""
    i = 0
    while i < len(lines):
        inst = [lines[i]]
        while i + 1 < len(lines) and lines[i + 1].startswith("+"):
            i += 1
            inst.append(lines[i])
        i += 1
        yield inst, " ".join(x.lstrip("+") for x in inst).split("$")[0].split()


def pll_core_less(off, nets, who):
    """pll_core_block() with one instance of each cell in `off` left out of pll_core: (head,
    the .subckt pll_core ... .ends lines kept, tail). Fails (RuntimeError) if a left-out
    instance touches one of `nets`, or `off` does not name one instance each."""
    head, block, tail = pll_core_block()
    out, dropped = [], []
    for inst, words in instances(block):
        if words and words[0].lower().startswith("x") and words[-1].lower() in off:
            touch = nets & {w.lower() for w in words[1:-1]}
            if touch:
                raise RuntimeError(f"pll_core: {words[0]} ({words[-1]}) touches "
                                   f"{sorted(touch)}; it can't be left out of {who}")
            dropped.append(words[-1].lower())
            continue
        out.extend(inst)
    if sorted(dropped) != sorted(off):
        raise RuntimeError(f"pll_core: expected one instance each of {off}, found {dropped}")
    return head, drop_dangling_loads(out), tail


def drop_dangling_loads(block):
    """pll_core's lines with each wire load (a C element to vss) left out whose net no kept
    instance and no port of pll_core reaches: a net whose blocks were all cut would hold a
    capacitor only, and ngspice's operating point fails on it (singular matrix)."""
    reached = set()
    for inst, words in instances(block):
        if words and words[0].lower().startswith(".subckt"):
            reached |= {w.lower() for w in words[2:]}
        elif words and words[0].lower().startswith("x"):
            reached |= {w.lower() for w in words[1:-1]}
    out = []
    for inst, words in instances(block):
        if words and words[0].lower().startswith("c") and len(words) >= 4 and \
                words[2].lower() == "vss" and words[1].lower() not in reached:
            continue
        out.extend(inst)
    return out


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("deck")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--cells", default=",".join(CELLS + ["pll_core"]),
                    help="comma-separated circuits/ files to include (default: all)")
    ap.add_argument("--out", help="run folder (default build/run/<deck>-<corner>)")
    ap.add_argument("--signoff", action="store_true",
                    help="take models, cells and run folder from signoff's environment")
    ap.add_argument("--serial", action="store_true",
                    help="run a deck that has parts as one ngspice process (part 0)")
    a = ap.parse_args()
    deck = pathlib.Path(a.deck).resolve()
    if a.signoff:
        out = pathlib.Path(os.environ["SIGNOFF_DIR"])
        hdr = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
        cells = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        cells += "\n" + (ROOT / "circuits" / "pll_core.spice").read_text()
        run(deck, out, hdr, cells, os.environ.get("SIGNOFF_CORNER", "?"), a.serial)
        return
    limits = tomllib.loads((ROOT / "signoff" / "drumbeat.limits.toml").read_text())
    corners = {c["name"]: c for c in limits["corner"]}
    if a.corner not in corners:
        sys.exit(f"run_deck: no corner {a.corner} in the limits file")
    out = pathlib.Path(a.out) if a.out else ROOT / "build" / "run" / f"{deck.stem}-{a.corner}"
    names = [n for n in a.cells.split(",") if n and (ROOT / "circuits" / f"{n}.spice").exists()]
    run(deck, out, header(corners[a.corner]), cells_netlist(names), a.corner, a.serial)


def prepare(folder, hdr, cells, part):
    """One ngspice run folder: header, cells, part and one-thread .spiceinit."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(hdr)
    (folder / "cells.spice").write_text(cells)
    (folder / "part.spice").write_text(f".param part={part}\n")
    (folder / ".spiceinit").write_text("set num_threads=1\n")


def run(deck, out, hdr, cells, corner, serial=False):
    """Run the deck in `out` (one process, or its parts side by side) and echo the output."""
    nparts = 0 if serial else PARTS.get(deck.stem, 0)
    env = dict(os.environ, ROOT=str(ROOT), CORNER=corner)
    if nparts == 0:
        jobs = [(0, out)]
    else:
        jobs = [(k, out / f"part{k}") for k in range(1, nparts + 1)]
    procs = {}
    t0 = time.time()
    for k, folder in jobs:
        prepare(folder, hdr, cells, k)
        log = open(folder / "run.log", "w")
        p = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=log,
                             stderr=subprocess.STDOUT, env=env)
        procs[p.pid] = (k, folder, log)
    status = {}
    while procs:
        pid, st, ru = os.wait4(-1, 0)
        if pid not in procs:
            continue
        k, folder, log = procs.pop(pid)
        log.close()
        status[k] = (os.waitstatus_to_exitcode(st), ru.ru_utime + ru.ru_stime, time.time() - t0)
    failed = False
    lines = []
    parts = {}
    for k, folder in jobs:
        text = (folder / "run.log").read_text(errors="replace")
        rc, cpu, wall = status[k]
        if rc != 0 or re.search(r"^\s*(Error|error):", text, re.M):
            failed = True
        if nparts == 0:
            lines.append(text)
            lines.append(f"* ngspice: {cpu:.1f} CPU s, {wall:.1f} s wall, exit {rc}\n")
            continue
        figs = {}
        lines.append(f"* ---- part {k} of {nparts} ({folder.name}/run.log)\n")
        for ln in text.splitlines(keepends=True):
            m = FIGURE.match(ln)
            if m:
                figs[m.group(1)] = m.group(2)
                ln = f"* part {k}: {ln.lstrip()}"
            lines.append(ln)
        lines.append(f"* part {k}: ngspice {cpu:.1f} CPU s, {wall:.1f} s wall, exit {rc}\n")
        parts[k] = figs
    if nparts:
        joined, err = join(deck.stem, parts)
        lines.append(f"* ---- figures joined from parts 1..{nparts}\n")
        for name, v in joined.items():
            lines.append(f"{name} = {v}\n")
        if err:
            lines.append(f"run_deck: {err}\n")
            failed = True
    text = "".join(lines)
    (out / "run.log").write_text(text)
    sys.stdout.write(text)
    if failed:
        sys.exit(1)


def join(stem, parts):
    """Join the parts' figures (each part's last value of a name, as printed); returns
    (figures as text, error). A figure from one part, a min or a max keeps its printed text."""
    rules = JOIN.get(stem, {})
    names = []
    for figs in parts.values():
        names += [n for n in figs if n not in names]
    out = {}
    err = ""
    for n in names:
        vals = [figs[n] for figs in parts.values() if n in figs]
        rule = rules.get(n)
        if len(vals) == 1:
            out[n] = vals[0]
        elif rule == "sum":
            total = sum(float(v) for v in vals)
            out[n] = str(int(total)) if total == int(total) else f"{total:.6g}"
        elif rule == "min":
            out[n] = min(vals, key=float)
        elif rule == "max":
            out[n] = max(vals, key=float)
        else:
            err += f"figure {n} printed by several parts with no rule to join them; "
    if stem == "f6_lockdet":
        err += join_lockdet(out)
    return out, err


def join_lockdet(figs):
    """The lock window at the pins: the mean of part 2's or 3's last bisection bracket at
    the source plus (lag) or minus (lead) part 1's pin skew, to 7 digits (the one-part deck
    prints 6); 0 (failing) when the bisection found none, or part 1 has no skew or read a
    failed measure (lockdet_errors = 99), as the one-part deck does."""
    err = ""
    skew = figs.get("pin_skew_ps")
    bad = float(figs.get("lockdet_errors", 99)) >= 99
    for side, sgn in (("lag", 1), ("lead", -1)):
        lo = figs.pop(f"window_{side}_lo_ps", None)
        hi = figs.pop(f"window_{side}_hi_ps", None)
        if lo is None or hi is None:
            err += f"no window_{side}_lo_ps / _hi_ps from its part; "
            figs[f"window_{side}_ps"] = "0"
        elif float(lo) == 0 or float(hi) == 0 or skew is None or bad:
            figs[f"window_{side}_ps"] = "0"
        else:
            w = (float(lo) + float(hi)) / 2 + sgn * float(skew)
            figs[f"window_{side}_ps"] = f"{w:.7g}"
    return err

if __name__ == "__main__":
    import cpu_time
    cpu_time.report()
    main()
