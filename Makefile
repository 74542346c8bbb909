CONFIG := signoff/cesdriveamp.toml
BENCHES := function current startup closed loop settle ground noise offset chop chop_settle op kick model record
BLOCKS := divider pdctl bias
DRAWN := core bias divider pdctl
# the whole circuit first, then one configuration a drawn block
CONFIGS := $(CONFIG) signoff/core.toml signoff/bias.toml signoff/divider.toml signoff/pdctl.toml
PYTHON ?= python3
# the kit's PCells need the klayout module
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all setup gmid blocks layout model model-record chop-high rules plot table crossings compare datasheet pytest signoff test clean

all: gmid layout table

# PYTHON PACKAGES
# Installed into each Python that runs a script, once per build folder.
setup: build/setup.stamp

build/setup.stamp:
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest matplotlib gdstk
	$(KLAYOUT_PYTHON) -m pip install --quiet --disable-pip-version-check numpy gdstk
	$(KLAYOUT_PYTHON) -c "import klayout" 2>/dev/null \
	  || $(KLAYOUT_PYTHON) -m pip install --quiet --disable-pip-version-check klayout
	touch $@

gmid: setup
	$(PYTHON) python/gmid.py build

# BLOCK TESTBENCHES
blocks:
	@mkdir -p build
	@for block in $(BLOCKS); do \
	  echo "== $$block"; \
	  (cd benches/blocks && ngspice -b $$block.sp) > build/block_$$block.log 2>&1 \
	    || { tail -20 build/block_$$block.log; exit 1; }; \
	  grep -E "^(MISS|failures|[a-z_]+ = )" build/block_$$block.log || true; \
	done

# LAYOUT
# The kit's PCell library loads through one fixed file in /tmp, so two builds at once (two
# faults that rebuild the layout) can break each other. The lock runs them in turn.
layout: setup
	@for block in $(DRAWN); do \
	  flock /tmp/cesdriveamp-pcell.lock $(KLAYOUT_PYTHON) layout/$$block.py || exit 1; \
	done

# VERILOG-A MODEL
model: build/cesdriveamp.osdi

build/cesdriveamp.osdi: model/cesdriveamp.va
	@mkdir -p build
	openvaf model/cesdriveamp.va -o build/cesdriveamp.osdi

# LONG MODEL RECORD alone at every corner, the sign-off's bench named record
model-record: setup model layout
	@for corner in tt ss_hot ss_cold ff_cold; do \
	  signoff sim $(CONFIG) record --corner $$corner --out build/model_record/$$corner \
	    | grep -v "^Not a sign-off"; \
	done

# LOOP, NOISE AND HEADROOM WITH CHOP HIGH at tt, beside the sign-off's runs with chop low
chop-high: layout
	signoff sim $(CONFIG) loop noise op --corner tt --at chop_high=1 --out build/chop_high \
	  | grep -v "^Not a sign-off"

rules: layout
	@for block in $(DRAWN); do \
	  $(PYTHON) layout/rules.py build/gds/$$block.gds || exit 1; \
	done

plot: layout
	$(PYTHON) layout/plot.py $(DRAWN:%=build/gds/%.gds) doc/layout.png

# WHOLE CIRCUIT AT TT
table: layout model
	@for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt | grep -v "^Not a sign-off"; \
	done

# CROSSING CORNERS, recorded in doc/crossings.rst and not part of the test
crossings: gmid layout
	$(PYTHON) python/crossings.py

# cascode against Miller compensation, recorded in doc/compare.rst and not part of the test
compare: layout
	$(PYTHON) python/compare.py

# from the last signoff run of the whole circuit, plus its own temperature and supply sweeps
datasheet: layout model
	$(PYTHON) python/datasheet.py

pytest: setup
	$(PYTHON) -m pytest -q tests

# CHOP SEQUENCER TESTBENCHES in Icarus, which print their figures and judge none
.PHONY: logic
logic:
	$(PYTHON) python/logic_bench.py

# CHOP SEQUENCER PLACE AND ROUTE in ORFS, with its slack at the slow and fast corners
.PHONY: flow
flow:
	$(PYTHON) python/flow_bench.py

# Every configuration runs even when one fails, so one log shows every verdict.
signoff: setup layout model
	@status=0; \
	for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	exit $$status

test: gmid blocks rules pytest signoff

clean:
	rm -rf build
