#!/usr/bin/env python3
"""Writes the logic bench's plant cases, tests/cases/plant_*.json (design review F7).

    python3 benches/plant_cases.py                    # make plant-cases: runs the model bench
    python3 benches/plant_cases.py --from build/run   # takes model-<corner>/plant.json from there
    python3 benches/plant_cases.py --from build/signoff/drumbeat/spec/model   # signoff's runs

The logic's bench (tb/, cocotb on Icarus) closes its loops around the phase-domain model
(model/drumbeat_model.py) and can't run block simulations itself, so it runs on plants: the
blocks as the model bench measured them at one corner. This generator writes

  plant_tt.json, plant_ss.json, plant_ff.json
      the model bench's plant at each corner (benches/drumbeat.py model --corner C, or its
      plant.json from a run folder given by --from), unchanged but for the keys below;
  plant_above_fastest.json
      tt's plant with every band slowed so that the fastest band's top (band 0 at the window's
      high end) lies 10 % under 800 MHz: a search for 16 + 0 (and the ratios near it) can't
      reach its target, so calibration must end in the failed flag;
  plant_below_slowest.json
      tt's plant with every band sped up so that the slowest band's bottom (band 31 at the
      window's low end) lies 10 % over 400 MHz: 8 + 0 can't be reached;
  plant_no_gain.json
      tt's plant with no tuning in the band the search picks for 12 + 0 (600 MHz): the band's
      two end counts are equal, so the loop can't pull the ring to the target there.

Each file carries "generated_by" (this script and its command), "case" (what it is) and
"expect" (what a right logic does with it); the model reads the rest. The files are written
by this script only: change the script and run it again, never the files.
"""
import argparse
import copy
import json
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import drumbeat_model as dm  # noqa: E402

CORNERS = ("tt", "ss", "ff")
OUT = ROOT / "tests" / "cases"


def measured(corner, source, run=None):
    """The model bench's plant at a corner: from source/model-<corner>/plant.json, or from a
    run of the bench made here."""
    if source:
        # a folder of runs by hand (model-<corner>/) or signoff's bench folder (<corner>/)
        paths = [pathlib.Path(source) / d / "plant.json" for d in (f"model-{corner}", corner)]
        path = next((x for x in paths if x.exists()), None)
        if path is None:
            sys.exit(f"plant_cases: no {paths[0]} nor {paths[1]}")
        return json.loads(path.read_text()), ("benches/drumbeat.py model at " + corner + ", " +
                                               (run or f"the run's plant.json in {source}"))
    out = ROOT / "build" / "run" / f"model-{corner}"
    cmd = [sys.executable, str(ROOT / "benches" / "drumbeat.py"), "model", "--corner", corner,
           "--out", str(out)]
    p = subprocess.run(cmd, cwd=ROOT)
    path = out / "plant.json"
    if not path.exists():
        sys.exit(f"plant_cases: the model bench at {corner} wrote no plant (exit {p.returncode})")
    return json.loads(path.read_text()), "benches/drumbeat.py model --corner " + corner


def scaled(plant, factor):
    p = copy.deepcopy(plant)
    p["ring"]["centres_hz"] = [f * factor for f in p["ring"]["centres_hz"]]
    return p


def write(name, plant, generated, case, expect):
    plant = dict(plant)
    plant["generated_by"] = ("benches/plant_cases.py (make plant-cases); the plant: " +
                             generated + "; do not edit, run the generator again")
    plant["case"] = case
    plant["expect"] = expect
    # run folders named relative to the project (a clone's build/ as this one's)
    text = re.sub(r'/[^"\s]*?/(build/)', r"\1", json.dumps(plant, indent=1))
    (OUT / name).write_text(text + "\n")
    print(f"wrote tests/cases/{name}: {case}")


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--from", dest="source", help="a folder with model-<corner>/plant.json "
                    "or <corner>/plant.json (signoff's bench folder)")
    ap.add_argument("--run", help="with --from: the name of the run the plants come from "
                    "(written into generated_by)")
    a = ap.parse_args()
    OUT.mkdir(parents=True, exist_ok=True)
    plants, hows = {}, {}
    for c in CORNERS:
        plants[c], how = measured(c, a.source, a.run)
        hows[c] = how
        write(f"plant_{c}.json", plants[c], how,
              f"the blocks as the model bench measured them at {c}",
              "every ratio locks from a cold start; every kept 1/8 step relocks")
    tt = dm.Plant(plants["tt"])
    top = tt.band_ends(0)[1]
    write("plant_above_fastest.json", scaled(plants["tt"], 0.9 * 800e6 / top),
          f"tt's plant ({hows['tt']}), slowed",
          "every band slowed: the fastest band's top lies 10 % under 800 MHz",
          "a search for 16 + 0 ends on band 0 and its end counts stay under the target: "
          "calibration fails and the failed flag rises (no hang)")
    bottom = tt.band_ends(31)[0]
    write("plant_below_slowest.json", scaled(plants["tt"], 1.1 * 400e6 / bottom),
          f"tt's plant ({hows['tt']}), sped up",
          "every band sped up: the slowest band's bottom lies 10 % over 400 MHz",
          "a search for 8 + 0 ends on band 31 and its end counts stay over the target: "
          "calibration fails and the failed flag rises (no hang)")
    band = tt.band_search(12 * dm.F_REF)
    p = copy.deepcopy(plants["tt"])
    p["ring"]["band_gain"] = [0.0 if b == band else 1.0 for b in range(32)]
    write("plant_no_gain.json", p, f"tt's plant ({hows['tt']}), one band's gain taken away",
          f"band {band}, the one the search picks for 12 + 0, has no tuning: its frequency "
          "is its centre's at every vctrl",
          f"at 12 + 0 the band's two end counts are equal: the logic does not lock in band "
          f"{band}; it searches again or ends in the failed flag (no hang)")


if __name__ == "__main__":
    main()
