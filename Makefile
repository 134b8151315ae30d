# drumbeat-ring: build, test and run targets. Every simulation runs ngspice with one thread;
# run folders are under build/ (never committed).
PYTHON ?= python3
CORNER ?= tt
SIGNOFF ?= signoff

.PHONY: all build test run model plant-cases loop-full review f1 f2f3 f6 counter cp-match divider divider-crossings phases pump loop-behav plots clean

all: build

# Build: every circuit file elaborates in ngspice with the kit's models (pll_core with all
# twelve leaf blocks, at the typical corner); an unknown device, model or port count fails.
build:
	$(PYTHON) benches/run_deck.py benches/elaborate.sp --corner tt --out build/run/elaborate-tt

# The README's test command: the whole sign-off on each configuration in signoff/.
# Exits non-zero when any run ends in SIGNOFF FAIL or ERROR (OPEN: every failure is pending).
test:
	@status=0; for cfg in signoff/*.toml; do \
	  case "$$cfg" in *.limits.toml) continue ;; esac; \
	  echo "--- $(SIGNOFF) run $$cfg"; $(SIGNOFF) run "$$cfg" || status=1; \
	done; exit $$status

# The README's run command: the loop bench at one corner (its runs: settling with the ring
# and dividers as one fitted bench model, and ten cycles at 16 + 0 and at 15 + 7/8 with every
# block as transistors).
run:
	$(PYTHON) benches/drumbeat.py loop --corner $(CORNER) --out build/run/loop-$(CORNER)

# The model bench at one corner: the phase-domain model on a plant measured at that corner
# (its figures and each ratio's band, code, fc and margin; about 5-10 minutes).
model:
	$(PYTHON) benches/drumbeat.py model --corner $(CORNER) --out build/run/model-$(CORNER)

# The logic bench's plant cases (tests/cases/plant_*.json, committed with their generator):
# the model bench at tt, ss and ff, and the plants where calibration can't succeed. With
# FROM=DIR the plants of earlier model runs (DIR/model-<corner>/plant.json) are used.
plant-cases:
	$(PYTHON) benches/plant_cases.py $(if $(FROM),--from $(FROM))

# The whole closed loop with every block as transistors, one run (about 75 minutes at tt;
# docs/cost.md). Results are recorded in docs/cost.md and the README.
loop-full:
	$(PYTHON) benches/drumbeat.py loop --corner $(CORNER) --full --out build/run/loop-full-$(CORNER)

# Runs named in docs/review.md, one deck each, at one corner (CORNER=tt by default).
f1:
	$(PYTHON) benches/run_deck.py benches/f1_divider.sp --corner $(CORNER)
f2f3:
	$(PYTHON) benches/ring.py --corner $(CORNER)
f6:
	$(PYTHON) benches/run_deck.py benches/f6_lockdet.sp --corner $(CORNER)
counter:
	$(PYTHON) benches/run_deck.py benches/counter.sp --corner $(CORNER)
cp-match:
	$(PYTHON) benches/run_deck.py benches/cp_match.sp --corner $(CORNER)

# The block benches of signoff/drumbeat.toml at one corner (SEED=N: one mismatch sample).
divider:
	$(PYTHON) benches/divider.py --corner $(CORNER)
# The divider at the crossings of the specification's supply and temperature ranges: tt, ss
# and ff transistors x {1.71, 1.89} V x {-40, 125} C, 15 + 7/8 near 800 MHz and 8 + 7/8 near
# 400 MHz, each from a dead register pair (benches/divider_crossings.py; about 40 CPU-minutes).
# Results are recorded in docs/failures.md and the README.
divider-crossings:
	$(PYTHON) benches/divider_crossings.py --out build/run/divider_crossings
phases:
	$(PYTHON) benches/phases.py --corner $(CORNER) $(if $(SEED),--seed $(SEED))
pump:
	$(PYTHON) benches/pump.py --corner $(CORNER) $(if $(SEED),--seed $(SEED))
loop-behav:
	$(PYTHON) benches/drumbeat.py loop --corner $(CORNER) --full --behav all --out build/run/loop-behav-$(CORNER)

# Plots for docs/ from recorded runs (needs matplotlib): see docs/plots.py.
plots:
	$(PYTHON) docs/plots.py
review: f1 f2f3 f6

clean:
	rm -rf build
