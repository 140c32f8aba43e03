# wettwinring: build, benches and tests
CONFIG := signoff/wettwinring.toml
CORNER ?= tt_0v70_25C
CORNERS := tt_0v70_25C ss_0v665_125C ff_0v735_m40C
PYTHON ?= python3

.PHONY: all loop deps test unit signoff osc blocks detector bench wires2 divider-wires2 noise pump-strike tools clean

# the main job: the closed loop at one corner
all: loop

loop: deps tools
	signoff sim $(CONFIG) loop --corner $(CORNER)

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

tools:
	@for tool in ngspice signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@test -n "$$PDK_ROOT" -a -d "$$PDK_ROOT/asap7/models/ngspice" || { echo "missing ASAP7 models under PDK_ROOT"; exit 1; }

# the tests: unit tests, then the whole sign-off, then the open list
test: deps tools unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@echo "Open items (signoff/pending):"; cat signoff/pending; echo
	signoff run $(CONFIG)

osc: deps tools
	for corner in $(CORNERS); do signoff sim $(CONFIG) osc --corner $$corner; done

# block benches outside sign-off, at the three corners
blocks: deps tools
	for bench in pump_dc pump_tran bias_check preset_check; do \
	  $(PYTHON) benches/$$bench.py --all || exit 1; done

# net pump charge against the detector's offset, at the three corners
detector: deps tools
	for corner in $(CORNERS); do WTR_CORNER=$$corner $(PYTHON) benches/detector_curve.py || exit 1; done

# one bench at one corner: make bench BENCH=pfdcp CORNER=ss_0v665_125C
bench: deps tools
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# every bench, row and corner with doubled wire loads (0.30 fF a net)
wires2: deps tools
	signoff run $(CONFIG) -D wires=spice/wires2.sp

# the divider with doubled wire loads at the slow corner
divider-wires2: deps tools
	signoff sim $(CONFIG) divider --corner ss_0v665_125C -D wires=spice/wires2.sp

# noise estimates of the ring, pumps, R1, detector and divider at one corner
noise: deps tools
	WTR_CORNER=$(CORNER) $(PYTHON) benches/noise.py

# a 10 fC strike on pump a's output, both polarities, on transistors in lock against the model
pump-strike: deps tools
	WTR_CORNER=tt_0v70_25C $(PYTHON) benches/pump_strike.py

clean:
	rm -rf build
