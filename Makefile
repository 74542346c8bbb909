CONFIG := signoff/cesdriveamp.toml
BENCHES := function current startup closed loop settle ground noise offset op kick
BLOCKS := divider pdctl bias
PYTHON ?= python3

.PHONY: all gmid blocks table pytest signoff test clean

all: gmid table

gmid:
	$(PYTHON) python/gmid.py build

# BLOCK TESTBENCHES
blocks:
	@for block in $(BLOCKS); do \
	  echo "== $$block"; \
	  (cd benches/blocks && ngspice -b $$block.sp) > build/block_$$block.log 2>&1 \
	    || { tail -20 build/block_$$block.log; exit 1; }; \
	  grep -E "^(MISS|failures|[a-z_]+ = )" build/block_$$block.log || true; \
	done

# WHOLE CIRCUIT AT TT
table:
	@for bench in $(BENCHES); do \
	  signoff sim $(CONFIG) $$bench --corner tt | grep -v "^Not a sign-off"; \
	done

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

test: gmid blocks pytest signoff

clean:
	rm -rf build
