PYTHON ?= python3
CORNER ?= typical
ROOT := $(CURDIR)

.PHONY: all test block clean

all:
	signoff run signoff/cuarzo_ref.toml

test:
	$(PYTHON) -m pytest -q tests

# BLOCK DECKS
# make block DECK=benches/blocks/amp_open.sp CORNER=slow_cold
block:
	@test -n "$(DECK)" || { echo "give DECK=benches/blocks/NAME.sp"; exit 2; }
	@dir=build/blocks/$(basename $(notdir $(DECK)))/$(CORNER); \
	$(PYTHON) -m cuarzo.header $(CORNER) --into $$dir && \
	cd $$dir && ngspice -b $(ROOT)/$(DECK) > run.log 2>&1; status=$$?; \
	grep -E '^[A-Za-z_][A-Za-z0-9_]* *= *[-+0-9.eE]+' run.log; \
	grep -iE 'error|failed|too small' run.log; exit $$status

clean:
	rm -rf build
