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
	@for tool in ngspice openvaf signoff; do \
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

# each block's shortest bench once at the crossings of the specification's ranges, one at a time;
# the divider holds no R or C, so it runs at the supply and temperature crossings only
SS_COLD := --corner ss_0v665_125C --at temp=-40
FF_HOT := --corner ff_0v735_m40C --at vdd=0.665 --at temp=125
SS_RC_LOW := --corner ss_0v665_125C --at temp=125 --at rspread=0.8 --at cspread=0.8
FF_RC_HIGH := --corner ff_0v735_m40C --at temp=-40 --at rspread=1.2 --at cspread=1.2

crossings: deps tools
	@failed=""; \
	for run in "twin ss_cold $(SS_COLD)" "twin ff_hot $(FF_HOT)" \
	    "twin ss_rc_low $(SS_RC_LOW)" "twin ff_rc_high $(FF_RC_HIGH)" \
	    "divider ss_cold $(SS_COLD)" "divider ff_hot $(FF_HOT)" \
	    "bypass ss_cold $(SS_COLD)" "bypass ff_hot $(FF_HOT)" \
	    "bypass ss_rc_low $(SS_RC_LOW)" "bypass ff_rc_high $(FF_RC_HIGH)" \
	    "vwin ss_cold $(SS_COLD)" "vwin ff_hot $(FF_HOT)" \
	    "vwin ss_rc_low $(SS_RC_LOW)" "vwin ff_rc_high $(FF_RC_HIGH)" \
	    "osc ss_cold $(SS_COLD)" "osc ff_hot $(FF_HOT)" \
	    "osc ss_rc_low $(SS_RC_LOW)" "osc ff_rc_high $(FF_RC_HIGH)" \
	    "pfdcp ss_cold $(SS_COLD)" "pfdcp ff_hot $(FF_HOT)" \
	    "pfdcp ss_rc_low $(SS_RC_LOW)" "pfdcp ff_rc_high $(FF_RC_HIGH)"; do \
	  set -- $$run; bench=$$1; crossing=$$2; shift 2; \
	  echo "crossings: $$bench at $$crossing ($$*)"; \
	  signoff sim $(CONFIG) $$bench "$$@" --out build/crossings/$${bench}_$$crossing || failed="$$failed $$bench/$$crossing"; \
	done; \
	test -z "$$failed" || { echo "crossings failed:$$failed"; exit 1; }

# every divider node struck at five instants a reference cycle (outside CI): CORNER=all for the three
.PHONY: divider-sweep
divider-sweep: WORKERS ?= 4
divider-sweep: DECK ?= divider
divider-sweep: deps tools
	$(PYTHON) benches/divider_sweep.py --corner $(CORNER) --workers $(WORKERS) --deck $(DECK)

# noise estimates of the ring, pumps, R1, detector and divider at one corner
noise: deps tools
	WTR_CORNER=$(CORNER) $(PYTHON) benches/noise.py

# a 10 fC strike on pump a's output, both polarities, on transistors in lock against the model
pump-strike: deps tools
	WTR_CORNER=tt_0v70_25C $(PYTHON) benches/pump_strike.py

# the PFD strikes at one corner (outside CI): the model bench, then the strikes from its parameters;
# the model bench itself judges the pump-node and bias strikes on the pump deck
.PHONY: pfd-strike
pfd-strike: deps tools
	signoff sim $(CONFIG) model --corner $(CORNER) --out build/pfd-strike/$(CORNER)/model
	WTR_CORNER=$(CORNER) SIGNOFF_DIR=build/pfd-strike/$(CORNER) $(PYTHON) benches/pfd_strike.py \
	  build/pfd-strike/$(CORNER)/model/spec/model/$(CORNER)/model/params.json

# every outbuf node polarity struck at one corner (outside CI); the sign-off run strikes each class's worst
.PHONY: strike-outbuf
strike-outbuf: deps tools
	WTR_CORNER=$(CORNER) SIGNOFF_DIR=build/strike-outbuf/$(CORNER) $(PYTHON) benches/outbuf_strike.py --every

clean:
	rm -rf build
