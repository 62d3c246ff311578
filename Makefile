PYTHON ?= python3
CONFIG := signoff/dilinkscan.toml
CORNER ?= tt
export OPENBLAS_NUM_THREADS := 1
export OMP_NUM_THREADS := 1

.PHONY: deps lane wck channel unit test signoff bench eye fixtures clean rtl logic crossings wire2

deps: build/.deps

build/.deps: requirements.txt
	$(PYTHON) -m pip install --disable-pip-version-check -q -r requirements.txt
	mkdir -p build && touch $@

lane: deps
	signoff sim $(CONFIG) lane --corner $(CORNER)

# the lane's eye at typical, for the datasheet; it comes from the run that `make lane` leaves
eye:
	cp build/signoff/dilinkscan.sim.lane/spec/lane/tt/lane_eye.png doc/lane_eye_tt.png

# the model's bathtub at typical, for the datasheet; it comes from the run that `make bench BENCH=model` leaves
.PHONY: bathtub
bathtub:
	cp build/signoff/dilinkscan.sim.model/spec/model/tt/bathtub.png doc/bathtub_tt.png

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

bench: deps
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

channel: deps
	$(PYTHON) -m dilinkscan.channel --out circuits/channel.sp --plot doc/channel_loss.png

# dq_logic: lint, a compile in Icarus and a synthesis that must hold no latch
rtl:
	mkdir -p build
	verilator --lint-only -Wall --top-module dq_logic rtl/*.sv
	iverilog -g2012 -s dq_logic -o build/dq_logic.vvp rtl/*.sv
	yosys -q -p "read_slang rtl/*.sv --top dq_logic; synth -top dq_logic; \
	  select -assert-none t:\$$dlatch t:\$$_DLATCH_*; tee -o build/dq_logic_cells.txt stat"

# dq_logic's closed-loop cases, reset test and planted slip, in build/logic
logic: deps
	SIGNOFF_DIR=build/logic $(PYTHON) -m dilinkscan.logicbench

# every block bench once at the crossings that the specification's ranges allow, into doc/crossings.rst
crossings: deps
	$(PYTHON) -m dilinkscan.sweeps crossings

# every bench at every corner with the delay line's wire loads as estimated and doubled, into doc/wire2.rst;
# the lane and model take about 17 and 9 CPU-min a corner, so the whole sweep is near 200 CPU-min
wire2: deps
	$(PYTHON) -m dilinkscan.sweeps wire2

unit: deps
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	  echo "pending list:"; cat signoff/pending; \
	done

test: unit signoff

clean:
	rm -rf build
