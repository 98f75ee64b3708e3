PYTHON ?= python3
CORNER ?= typical
BENCHES := powerup tempco psrr loop noise linestep deadstart trim ladder model
JOBS ?= 2
VALUES ?= build/signoff/cuarzo_ref/spec/values.csv
SEEDS_CORNER ?= fast_hot

.PHONY: all setup typical gds extracted layout-png rules check test signoff budget bench directed-offset directed-ratio directed-timing crossings ramps tempco-seeds tempco-worst zero-current loop-break supply-split datasheet clean

all: typical

# SET-UP
setup:
	sh .ci/setup

# MAIN JOB
# Every bench at the typical corner.
typical: extracted
	@for bench in $(BENCHES); do \
		signoff sim signoff/cuarzo_ref.toml $$bench --corner typical || exit 1; \
	done

# EXTRACTED CORE
# signoff's extraction of the drawn core, then the named copy that every bench simulates.
extracted: gds
	signoff extract signoff/bgr_core.toml bgr_core -D named=
	$(PYTHON) -m cuarzo.extracted build/extracted/bgr_core.spice build/extracted/bgr_core_named.spice

# TESTS AND SIGN-OFF
# The test of the named copy (marker extracted) and every configuration need the extraction first.
check: test rules signoff budget
	@echo "OPEN ITEMS (signoff/pending)"
	@cat signoff/pending

test: extracted
	$(PYTHON) -m pytest -q tests

signoff: extracted
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue ;; esac; \
		signoff run $$config || exit 1; \
	done

# ERROR BUDGET
# The spread of Vref split by source and the model's sigma against the transistor seeds, read
# from the last signoff run of cuarzo_ref.
budget:
	$(PYTHON) -m cuarzo.budget build/signoff/cuarzo_ref

# LAYOUT
# Plain python3 with the klayout module. The script loads the kit's PCell library SG13_dev itself,
# so neither the klayout binary nor KLAYOUT_PATH is needed.
gds:
	$(PYTHON) layout/bgr_core.py

layout-png: gds
	$(PYTHON) layout/png.py

# ONE BENCH AT ONE CORNER
# make bench BENCH=loop CORNER=fast_hot
bench: extracted
	@test -n "$(BENCH)" || { echo "give BENCH=one of $(BENCHES)"; exit 2; }
	signoff sim signoff/cuarzo_ref.toml $(BENCH) --corner $(CORNER)

# DIRECTED RUNS
# The benches of benches/directed/directed.toml through signoff sim, outside CI. The results are in
# the directed-runs note. JOBS is the core count of each signoff sim.
directed-offset: extracted
	$(PYTHON) -m cuarzo.directed --jobs $(JOBS) offset

directed-ratio: extracted
	$(PYTHON) -m cuarzo.directed --jobs $(JOBS) ratio

directed-timing: extracted
	$(PYTHON) -m cuarzo.directed --jobs $(JOBS) timing

# CROSSINGS
# The corners of benches/crossings.toml, outside CI. Results are recorded in doc/notes/crossings.rst.
crossings: extracted
	@status=0; \
	for corner in fast_cold_high slow_cold_high fast_hot_low slow_hot_low; do \
		for bench in powerup loop psrr linestep tempco; do \
			signoff sim benches/crossings.toml $$bench --corner $$corner --samples 0 || status=1; \
		done; \
	done; \
	exit $$status

# SUPPLY EVENTS
# Power-up at other ramp times and after a brown-out, at the sign-off corners and the crossings,
# outside CI. JOBS is the core count of each signoff sim.
ramps: extracted
	$(PYTHON) -m cuarzo.ramps --jobs $(JOBS)

# TEMPCO OVER THE SEEDS
# The 30 mismatch seeds of benches/seeds.toml, outside CI, at fast_hot unless SEEDS_CORNER is given:
# each seed's coefficient at code 16 (tempco bench), then at the code that the trim search picks
# at 27 C (tempco_trimmed). A seed without both figures fails the target.
# make tempco-seeds SEEDS_CORNER=slow_cold
tempco-seeds: extracted
	@signoff sim benches/seeds.toml tempco tempco_trimmed --corner $(SEEDS_CORNER) --out build/seeds/$(SEEDS_CORNER) -j $(JOBS); \
	status=$$?; \
	echo "EVERY SEED"; \
	$(PYTHON) -m cuarzo.seeds --report build/seeds/$(SEEDS_CORNER) || status=1; \
	exit $$status

# TEMPCO AFTER TRIM AT THE WORST SEEDS
# Trims the three seeds of make tempco-seeds with the largest coefficient at 27 C and sweeps them
# again at their code. Run make tempco-seeds at the same SEEDS_CORNER first.
tempco-worst: extracted
	signoff sim benches/worst_seeds.toml worst_seeds --corner $(SEEDS_CORNER) --out build/worst/$(SEEDS_CORNER) -j 1

# ZERO-CURRENT STATE
# Newton from the zero-current nodeset at the three corners over the 30 seeds, outside CI.
# Prints each run's state: 1 working, 0 zero-current, or no operating point. A run with no
# operating point decides nothing about the zero-current state; make loop-break does.
zero-current: extracted
	@for corner in typical slow_cold fast_hot; do \
		signoff sim benches/zero_current.toml zero_current --corner $$corner --out build/zero-current/$$corner -j $(JOBS) > /dev/null; \
		for run in build/zero-current/$$corner/spec/zero_current/*_sample_*; do \
			state=$$(grep -h '^core_conducting' $$run/run.log 2>/dev/null | awk '{print $$3}'); \
			echo "$$(basename $$run): $${state:-no operating point, undecided}"; \
		done | sort -V; \
	done

# LOOP BROKEN AT THE BASE NODE
# The base node forced from 0 V to 1.3 V and back at the three corners, nominal and 5 seeds,
# outside CI. Prints, for each corner and seed, the equilibria that the loop's return crosses.
# A run without figures, or with other than one working crossing, fails the target.
loop-break: extracted
	@status=0; \
	for corner in typical slow_cold fast_hot; do \
		signoff sim benches/loop_break.toml loop_break --corner $$corner --out build/loop-break/$$corner -j $(JOBS) > /dev/null; \
		for run in $$(ls -d build/loop-break/$$corner/spec/loop_break/* | sort -V); do \
			log=$$run/command.log; \
			count=$$(sed -n 's/^crossings = //p' $$log 2>/dev/null); \
			working=$$(sed -n 's/^working_crossings = //p' $$log 2>/dev/null); \
			values=$$(sed -n 's/^crossing[0-9]*_v = //p' $$log 2>/dev/null | tr '\n' ' '); \
			lift=$$(sed -n 's/^lift_min_mv = //p' $$log 2>/dev/null); \
			if [ -z "$$count" ]; then echo "$$(basename $$run): no figure, the sweep failed"; status=1; continue; fi; \
			echo "$$(basename $$run): $$count crossing(s) at $${values}V, $$working working, lift $${lift:-none} mV"; \
			[ "$$count" = 1 ] && [ "$$working" = 1 ] || status=1; \
		done; \
	done; \
	exit $$status

# SUPPLY SPLIT
# Each block's supply pin driven alone at slow_cold and typical, outside CI, with the results in
# the supply-split note. The blocks are those of the list in the deck, and a run that leaves out a
# figure of any of them fails.
supply-split: extracted
	@status=0; \
	blocks=$$(sed -n 's/^set blocks = ( \(.*\) )$$/\1/p' benches/supply_split.sp); \
	test -n "$$blocks" || { echo "no list of blocks in benches/supply_split.sp"; exit 1; }; \
	sources=$$(sed -n 's/^VSPLIT_\([A-Z]*\) .*/\1/p' benches/supply_split.sp | tr A-Z a-z | tr '\n' ' '); \
	test "$$(echo $$sources)" = "$$(echo $$blocks)" || { echo "split sources ($$sources) and list of blocks ($$blocks) differ"; exit 1; }; \
	top=$$(sed -n '/^\.subckt cuarzo_ref /,/^\.ends/p' cells/cuarzo_ref.spice | grep '^X' | sed 's/ *;.*//'); \
	copy=$$(sed -n '/^\.subckt cuarzo_ref_split /,/^\.ends/p' benches/supply_split.sp | grep '^X' | sed 's/ *;.*//'); \
	test "$$(echo "$$copy" | sed -E 's/\<vdd_[a-z]+\>/vdd/g; s/\<trim4_trim\>/trim4/')" = "$$top" || { echo "the split deck's copy of the top level does not follow cells/cuarzo_ref.spice"; exit 1; }; \
	if echo "$$copy" | grep -q '\<vdd\>'; then echo "a block of the split deck's copy sits on the unsplit vdd"; exit 1; fi; \
	for corner in slow_cold typical; do \
		signoff sim benches/supply_split.toml supply_split --corner $$corner --samples 0 --out build/supply-split/$$corner || status=1; \
		log=build/supply-split/$$corner/spec/supply_split/$$corner/run.log; \
		for figure in all_1k_db all_dip_db dip_khz; do \
			grep -q "^$$figure = [-0-9]" $$log 2>/dev/null || { echo "$$corner: no $$figure"; status=1; }; \
		done; \
		for block in $$blocks; do \
			for figure in 1k_db 1k_deg dip_db dip_deg; do \
				grep -q "^$${block}_$$figure = [-0-9]" $$log 2>/dev/null || { echo "$$corner: no $${block}_$$figure"; status=1; }; \
			done; \
		done; \
	done; \
	exit $$status

# OWN LAYOUT RULES
# LU.b with contacted ties only, and the spacing beside wide metal, on the drawn core.
rules: gds
	$(PYTHON) -m layout.rules build/gds/bgr_core.gds --cell bgr_core

# DATASHEET
# Curves from fresh runs at the three corners into doc/datasheet, and the characteristics table
# from a run's spec/values.csv, by default the last signoff run of cuarzo_ref.
datasheet: extracted
	$(PYTHON) -m cuarzo.datasheet --values $(VALUES) --jobs $(JOBS)

clean:
	rm -rf build
