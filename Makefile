CONFIG := signoff/cesdriveamp.toml
CORE_CONFIG := signoff/core.toml
BENCHES := function current startup closed loop settle ground noise offset op kick
BLOCKS := divider pdctl bias
PYTHON ?= python3
# the kit's PCells need the klayout module
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all gmid blocks layout rules plot table crossings compare datasheet pytest signoff test clean

all: gmid layout table

gmid:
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

# CORE LAYOUT
layout:
	$(KLAYOUT_PYTHON) layout/core.py

rules: layout
	$(PYTHON) layout/rules.py build/gds/core.gds

plot: layout
	$(PYTHON) layout/plot.py build/gds/core.gds doc/core_layout.png

# WHOLE CIRCUIT AT TT
table: layout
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
datasheet: layout
	$(PYTHON) python/datasheet.py

pytest:
	$(PYTHON) -m pytest -q tests

# Both configurations run even when the first fails, so one log shows every verdict.
signoff: layout
	@status=0; \
	signoff run $(CONFIG) || status=1; \
	signoff run $(CORE_CONFIG) || status=1; \
	exit $$status

test: gmid blocks rules pytest signoff

clean:
	rm -rf build
