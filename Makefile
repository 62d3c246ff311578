PYTHON ?= python3
CONFIG := signoff/dilinkscan.toml
CORNER ?= tt
export OPENBLAS_NUM_THREADS := 1
export OMP_NUM_THREADS := 1

.PHONY: deps lane pam3-corners wck channel touchstone unit test signoff bench fixtures clean rtl logic logic-plots crossings crossings-bench wire2 flow datasheet

deps: build/.deps

build/.deps: requirements.txt
	$(PYTHON) -m pip install --disable-pip-version-check -q -r requirements.txt
	mkdir -p build && touch $@

# signoff prints a bench's output only when the bench ends, so a follower prints each deck's start, end
# and CPU time from the benches' own logs as they run
define followed
$(1) & run=$$!; $(PYTHON) -m dilinkscan.progress $(2) --pid $$run & follower=$$!; \
wait $$run; status=$$?; wait $$follower; exit $$status
endef

lane: deps
	$(call followed,signoff sim $(CONFIG) lane --corner $(CORNER),build/signoff/dilinkscan.sim.lane)

# the datasheet's tables and the README's results table from one CI run's signoff folder, with its plots;
# RUN is build/signoff/dilinkscan of the clone that .ci/run ran in, COMMIT the commit that it was cloned at
datasheet:
	@test -n "$(RUN)" -a -n "$(COMMIT)" || { echo "usage: make datasheet RUN=folder COMMIT=hash"; exit 1; }
	$(PYTHON) -m dilinkscan.datasheet $(RUN) --commit $(COMMIT) --wire2 doc/wire2.rst --plots

# plant fixtures for the logic and model tests, from the lane bench's characterisation at each corner;
# the lane writes it before training, so a lane that fails later still leaves it
LANE_RUNS := build/signoff/dilinkscan.sim.lane/spec/lane
fixtures: deps
	for corner in tt ss ff; do \
	  signoff sim $(CONFIG) lane --corner $$corner; \
	  $(PYTHON) -m dilinkscan.fixtures $(LANE_RUNS)/$$corner/characterisation.json tests/cases/plant_$$corner.json || exit 1; \
	done

wck: deps
	signoff sim $(CONFIG) wck --corner $(CORNER)
	signoff sim $(CONFIG) wck --corner $(CORNER) --at wire=2

# the pam3 bench at tt, ss and ff, one corner after the other
pam3-corners: deps
	for corner in tt ss ff; do \
	  ( $(call followed,signoff sim $(CONFIG) pam3 --corner $$corner,build/signoff/dilinkscan.sim.pam3) ) \
	  || exit 1; \
	done

bench: deps
	$(call followed,signoff sim $(CONFIG) $(BENCH) --corner $(CORNER),build/signoff/dilinkscan.sim.$(BENCH))

channel: deps
	$(PYTHON) -m dilinkscan.channel --out circuits/channel.sp --plot doc/channel_loss.png

# the bundle's six-port S-parameters, 10 MHz to 40 GHz, into build/ (never committed)
touchstone: deps
	$(PYTHON) -m dilinkscan.channel --touchstone build/channel/channel.s6p

# dq_logic: lint, a compile in Icarus and a synthesis that must hold no latch
rtl:
	mkdir -p build
	verilator --lint-only -Wall --top-module dq_logic rtl/*.sv
	iverilog -g2012 -s dq_logic -o build/dq_logic.vvp rtl/*.sv
	yosys -q -p "read_slang rtl/*.sv --top dq_logic; synth -top dq_logic; \
	  select -assert-none t:\$$dlatch t:\$$_DLATCH_*; tee -o build/dq_logic_cells.txt stat"

# dq_logic's margin maps and training traces on the plant fixtures, for the datasheet
logic-plots: deps
	for corner in tt ss ff; do \
	  $(PYTHON) -m dilinkscan.logicplots --corner $$corner --out doc || exit 1; \
	done

# dq_logic through the kit's stock OpenROAD flow, as the flow bench runs it, into build/flow_bench
flow: deps
	SIGNOFF_DIR=build/flow_bench $(PYTHON) -m dilinkscan.flow

# dq_logic's closed-loop cases, reset test and planted slip, in build/logic
logic: deps
	SIGNOFF_DIR=build/logic $(PYTHON) -m dilinkscan.logicbench

# every block bench and the pam3 lane once at the crossings that the specification's ranges allow, into doc/crossings.rst
crossings: deps
	$(PYTHON) -m dilinkscan.sweeps crossings

# one bench's part of the crossings (make crossings-bench BENCH=pam3), keeping the document's figures of the others
crossings-bench: deps
	$(PYTHON) -m dilinkscan.sweeps crossings --bench $(BENCH) --keep --jobs 2

# every bench at every corner with the delay line's wire loads as estimated and doubled, into doc/wire2.rst;
# the lane and model take about 17 and 9 CPU-min a corner and the pam3 bench about 60, so the whole sweep
# is near 550 CPU-min. BENCHES and CORNERS narrow it, and the document keeps the lines of the rest
wire2: deps
	$(PYTHON) -m dilinkscan.sweeps wire2 $(if $(BENCHES),--bench $(BENCHES)) $(if $(CORNERS),--corner $(CORNERS))

unit: deps
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  name=$$(basename $$config .toml); \
	  ( $(call followed,signoff run $$config,build/signoff/$$name) ) || exit 1; \
	  echo "pending list:"; cat signoff/pending; \
	done

test: unit signoff

clean:
	rm -rf build
