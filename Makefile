PYTHON ?= python3
CONFIG := signoff/dilinkscan.toml
CORNER ?= tt
export OPENBLAS_NUM_THREADS := 1
export OMP_NUM_THREADS := 1

.PHONY: deps lane wck channel unit test signoff bench eye clean

deps: build/.deps

build/.deps: requirements.txt
	$(PYTHON) -m pip install --disable-pip-version-check -q -r requirements.txt
	mkdir -p build && touch $@

lane: deps
	signoff sim $(CONFIG) lane --corner $(CORNER)

# the lane's eye at typical, for the datasheet; it comes from the run that `make lane` leaves
eye:
	cp build/signoff/dilinkscan.sim.lane/spec/lane/tt/lane_eye.png doc/lane_eye_tt.png

wck: deps
	signoff sim $(CONFIG) wck --corner $(CORNER)
	signoff sim $(CONFIG) wck --corner $(CORNER) --at wire=2

bench: deps
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

channel: deps
	$(PYTHON) -m dilinkscan.channel --out circuits/channel.sp --plot doc/channel_loss.png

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
