#!/usr/bin/env python3
"""The divider at the crossings of the specification's supply and temperature ranges.

    python3 benches/divider_crossings.py [--process tt,ss,ff] [--vdd 1.71,1.89]
        [--temp -40,125] [--cases x800,x400] [--jobs 3] [--out DIR]

"It runs at 1.8 V +-5% from -40 to 125 C": signoff's corners run ss at 1.71 V, 125 C and ff at
1.89 V, -40 C only. This script runs benches/divider.py's pll_core run (open loop, ring,
phase buffers, selector and counter as transistors) at each crossing of the named transistor
corners (each with its own R and C from the locked limits file) with each supply and
temperature: the corner's header with `.temp` and `.param vdd=` rewritten (divider.py's
Setup.crossing). Two cases a crossing, each with band and vctrl found on the ring deck at that
crossing:
  x800  N + k/8 = 15 + 7/8, the ring deck at 800 MHz (pll_core's ring at 796-807 MHz)
  x400  N + k/8 = 8 + 7/8, the ring deck at 400 MHz
four reference cycles each (k = 7), from the dead pair MUX1 = MUX0 + 5, periods 3 and 4
judged as the divider bench judges them (within T/16 of (N + k/8) T).
Prints, for each crossing and case, `<process>_<vdd>_<temp>_<case>_<figure> = value` for
count_errors, min_pulse_ps, dead_state_errors, advance_margin_ps, mux1_margin_ps, ring_mhz,
and a line `crossings_failed = N` (a crossing whose run failed counts, with failing values).
At most --jobs ngspice processes at once (default 3). Exit status 1 if any run failed.
About 70 CPU-seconds a case at ss (ring search and one pll_core run).
"""
import argparse
import argparse as _ap
import concurrent.futures
import pathlib
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import divider  # noqa: E402

CASES = {"x800": dict(freq=800e6, n=15, gain=0.27),
         "x400": dict(freq=400e6, n=8, gain=0.33)}
for _c, _v in CASES.items():
    divider.FREQS[_c] = _v["freq"]
    divider.RING_GAIN[_c] = _v["gain"]
    divider.RUNS[_c] = dict(freq=_c, n=_v["n"], k_seq=[7, 7, 7, 7], p0=2, ahead=5)
MORE = ("advance_margin_ps", "mux1_margin_ps", "ring_mhz")    # beside the judged three


def one(setup, case, log):
    band, vctrl, f_deck = divider.find_band(setup, case, divider.FREQS[case], log)
    d, secs = divider.core_run(setup, case, band, vctrl, f_deck, log)
    r = divider.analyse(setup, case, d, log)
    r.update(band=band, vctrl=vctrl)
    return r


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--process", default="tt,ss,ff")
    ap.add_argument("--vdd", default="1.71,1.89")
    ap.add_argument("--temp", default="-40,125")
    ap.add_argument("--cases", default="x800,x400")
    ap.add_argument("--jobs", type=int, default=3)
    ap.add_argument("--out", default=str(ROOT / "build" / "run" / "divider_crossings"))
    args = ap.parse_args()
    out = pathlib.Path(args.out).resolve()
    cases = args.cases.split(",")
    if any(c not in CASES for c in cases):
        sys.exit(f"divider_crossings: cases are {list(CASES)}")
    log_file = open(out.parent.joinpath(out.name + ".log") if out.parent.exists() else
                    "/dev/null", "w")

    def log(msg):
        log_file.write(msg + "\n")
        log_file.flush()

    jobs = []
    for proc in args.process.split(","):
        base = divider.Setup(_ap.Namespace(corner=proc, seed=None, out=str(out / proc)))
        for v in args.vdd.split(","):
            for t in args.temp.split(","):
                name = f"{proc}_{v}_{t}"
                setup = base.crossing(name, float(v), t)
                for c in cases:
                    jobs.append((name, c, setup))
    t0 = time.time()
    failed = 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        futs = [(name, c, pool.submit(one, setup, c, lambda m, n=name: log(f"{n}: {m}")))
                for name, c, setup in jobs]
        for name, c, fu in futs:
            try:
                r = fu.result()
            except (RuntimeError, ValueError, FileNotFoundError, StopIteration) as e:
                log(f"{name} {c} failed: {e}")
                r = None
            (count, pulse, dead), measured = divider.crossing_values(r)
            vals = dict(count_errors=count, min_pulse_ps=pulse, dead_state_errors=dead)
            vals.update({k: (r.get(k) if r and r.get(k) is not None else -1) for k in MORE})
            if not measured or count or dead or pulse < 250:
                failed += 1
            for k, v in vals.items():
                print(f"{name}_{c}_{k} = {v:.1f}", flush=True)
    print(f"crossings_failed = {failed}")
    print(f"cpu_seconds = {sum(divider.CPU.values()):.0f}")
    print(f"wall_seconds = {time.time() - t0:.0f}")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
