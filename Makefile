# kusxo: make runs the typical benches of both ranges; make check is the CI test command

PYTHON ?= python3
# nproc obeys OMP_NUM_THREADS, which the export below sets to 1
JOBS ?= $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
CORNERS := tt slow_hot slow_cold fast_cold
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := margin_a margin_b startup_a startup_b steady_a steady_b buffer_a buffer_b balance_a balance_b
export PYTHONPATH := $(CURDIR)
# One BLAS thread a Python process; the default spins a thread a core in every post step
export OPENBLAS_NUM_THREADS := 1
export OMP_NUM_THREADS := 1

.PHONY: all setup typical blocks closed crossings range conditions gmid probes probes-check layout rules resistance klvs test signoff check clean plots

all: typical

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# Two mismatch samples keep the balance benches to a few CPU minutes
typical: setup probes-check layout
	signoff sim signoff/kusxo.toml $(TYPICAL) --corner tt --samples 2 -j $(JOBS) --out build/typical
	@cat build/typical/spec/table.md

# Loop block benches at tt, outside CI
blocks: setup
	signoff sim benches/blocks.toml loop_step loop_standby loop_closed loop_ota_ac --corner tt -j $(JOBS) --out build/blocks

# The model's pushing and pulling against closed-loop pairs at tt, outside CI
closed: setup layout
	signoff sim benches/model_closed.toml model_closed_a --corner tt -j 1 --samples 0 --out build/closed

# Datasheet plots from one sign-off run, outside CI
RUN ?= build/signoff/kusxo
PLOTS_DIR ?= doc
plots:
	$(PYTHON) -m kusxo.plots $(RUN) --out $(PLOTS_DIR)/

# Crossings of process, supply and passives beyond the sign-off corners, outside CI
CROSSING_CORNERS := fast_hot_low slow_hot_bcs slow_cold_bcs fast_cold_wcs
CROSSING_BENCHES := margin_a margin_b startup_a startup_b buffer_a buffer_b loop_step loop_closed steady_a steady_b

# Every case runs even after a failure, and any failure fails the target
crossings: setup layout
	@status=0; \
	for corner in $(CROSSING_CORNERS); do \
		signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $$corner -j 2 --out build/crossings/$$corner || status=1; \
		signoff sim benches/crossings.toml loop_step loop_closed --corner $$corner --at range_b=1 -j 2 --out build/crossings/$${corner}_loop_b || status=1; \
	done; \
	signoff sim benches/crossings.toml startup_a startup_b --corner fast_cold --at temp=125 -j 2 --out build/crossings/fast_hot_high || status=1; \
	exit $$status

# Both supply ends at both temperature ends (doc/crossings.md, operating range), outside CI
RANGE_CORNERS := slow_hot_high,fast_hot_high,slow_cold_high,fast_cold_low,tt_cold,tt_hot,tt_low,tt_high

range: setup layout
	@status=0; \
	signoff sim benches/range.toml balance_a_range balance_b_range --corner $(RANGE_CORNERS) -j 2 --out build/range/balance || status=1; \
	signoff sim benches/range.toml model_a model_b --corner $(RANGE_CORNERS) -j 2 --samples 0 --out build/range/model || status=1; \
	exit $$status

# Reference current, supply steps and bank codes (doc/conditions.md), outside CI
CONDITION_CORNERS := tt,slow_hot,slow_cold,fast_cold
CONDITION_CROSSINGS := fast_hot_low,slow_hot_bcs,slow_cold_bcs,fast_cold_wcs

conditions: setup layout
	@status=0; \
	signoff sim benches/conditions.toml margin_a margin_b startup_a startup_b --corner $(CONDITION_CORNERS),$(CONDITION_CROSSINGS) --at iref=18u,22u -j 2 --out build/conditions/iref_short || status=1; \
	signoff sim benches/conditions.toml steady_a steady_b --corner $(CONDITION_CORNERS) --at iref=18u,22u -j 2 --out build/conditions/iref_steady || status=1; \
	signoff sim benches/conditions.toml balance_a balance_b --corner $(CONDITION_CORNERS) --at iref=18u,22u --samples 0 -j 2 --out build/conditions/iref_balance || status=1; \
	signoff sim benches/conditions.toml buffer_a buffer_b --corner $(CONDITION_CORNERS) --at iref=18u,22u -j 2 --out build/conditions/iref_buffer || status=1; \
	signoff sim benches/conditions.toml standby_a --corner tt --at temp=125,-40 -j 2 --out build/conditions/standby || status=1; \
	signoff sim benches/conditions.toml restart_a startup_a --corner tt --at temp=125 -j 2 --out build/conditions/restart || status=1; \
	signoff sim benches/conditions.toml restart_a startup_a --corner slow_hot -j 2 --out build/conditions/restart_slow_hot || status=1; \
	signoff sim benches/conditions.toml restart_a startup_a --corner fast_cold --at temp=125 --at vdd=2.75 -j 2 --out build/conditions/restart_fast_hot_high || status=1; \
	for iref in 18u 22u; do \
		signoff sim benches/conditions.toml steady_a steady_b --corner $(CONDITION_CROSSINGS) --at iref=$$iref -j 2 --out build/conditions/iref_steady_crossing_$$iref || status=1; \
	done; \
	signoff sim benches/conditions.toml supply_step_a supply_step_b --corner slow_cold --at trise=10n,30n,100n,300n -j 2 --out build/conditions/step_slow_cold || status=1; \
	signoff sim benches/conditions.toml supply_step_a supply_step_b --corner fast_cold_wcs,fast_cold --at trise=100n,300n -j 2 --out build/conditions/step_fast || status=1; \
	signoff sim benches/conditions.toml supply_step_a supply_step_b --corner tt --at trise=100n,300n -j 2 --out build/conditions/step_tt || status=1; \
	signoff sim benches/conditions.toml supply_step_a supply_step_b --corner slow_hot,slow_cold_bcs,fast_hot_low,slow_hot_bcs --at trise=100n,300n -j 2 --out build/conditions/step_low || status=1; \
	signoff sim benches/conditions.toml supply_step_a --corner slow_cold --at trise=10n,100n --at tstep=50p -j 2 --out build/conditions/step_fine_a || status=1; \
	signoff sim benches/conditions.toml supply_step_b --corner fast_cold_wcs --at trise=100n,300n --at tstep=16.4p -j 2 --out build/conditions/step_fine_b || status=1; \
	signoff sim benches/conditions.toml margin_a margin_b --corner $(CONDITION_CORNERS) --at ca=0,5,10,15 --at cb=0,5,10,15 -j 2 --out build/conditions/codes || status=1; \
	signoff sim benches/conditions.toml margin_a --corner $(CONDITION_CORNERS) --at ca=9 --at cb=15 -j 2 --out build/conditions/codes_own_a || status=1; \
	signoff sim benches/conditions.toml margin_b --corner $(CONDITION_CORNERS) --at ca=5 --at cb=6 -j 2 --out build/conditions/codes_own_b || status=1; \
	exit $$status

gmid:
	$(PYTHON) -m kusxo.gmid --out build/gmid $(addprefix --corner ,$(CORNERS))

# The buffer benches place kusxo_buffer alone, on nodes of their own
BUFFER_PROBES := --top kusxo_buffer --nodes vdd,0,xo,xi,outp,outn,ibias --drawn --prefix buffer_

probes:
	$(PYTHON) -m kusxo.probes
	$(PYTHON) -m kusxo.probes $(BUFFER_PROBES)

# The committed probe lists must match the cells
probes-check:
	@mkdir -p build/probes
	$(PYTHON) -m kusxo.probes --out build/probes
	$(PYTHON) -m kusxo.probes $(BUFFER_PROBES) --out build/probes
	@for name in probes.inc npn_pairs.txt lv_pairs.txt buffer_probes.inc buffer_npn_pairs.txt \
			probes_unbuffered.inc npn_pairs_unbuffered.txt lv_pairs_unbuffered.txt kusxo_unbuffered.spice; do \
		cmp -s build/probes/$$name benches/$$name || { echo "benches/$$name is stale: run make probes"; exit 1; }; \
	done

# Drawn blocks, written to build/layout
# The whole-macro benches simulate the core's extraction with its parallel
# fingers merged, which runs about four times faster than one device a finger.
# That extraction holds capacitance only; signoff/kusxo_core.toml itself extracts with resistance.
layout:
	$(PYTHON) layout/kusxo_core.py
	signoff extract signoff/kusxo_core.toml -D parasitics=c
	$(PYTHON) -m kusxo.merge build/extracted/kusxo_core.spice --out build/layout/kusxo_core_merged.spice

# LU.b and wide-metal spacing of the drawn core; stands in for the rows that
# signoff cannot run (tool: rows of signoff/pending)
rules: layout
	$(PYTHON) -m kusxo.rules build/layout/kusxo_core.gds > build/layout/rules.txt
	@cat build/layout/rules.txt
	@awk '/^lu_tie_um =/ {tie = $$3} /^spacing_violations =/ {count = $$3} \
		END {if (tie == "" || count == "") {print "rules: figures missing"; exit 1} \
		if (tie + 0 > 20 || count + 0 > 0) {print "rules: LU.b over 20 um or spacing violated"; exit 1}}' build/layout/rules.txt

# Resistance of the core's ground and collector paths and the current in their cuts
# (doc/ground_path.md), outside CI. 6.6 mA is 1.5 times the largest DC current seen in Q1.
resistance: layout
	$(PYTHON) -m kusxo.resistance build/layout/kusxo_core.gds --current-ma 6.6

# The kit's KLayout LVS on the same GDS; it exits 0 on a mismatch, so its summary is read
KLVS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py
klvs: layout
	@mkdir -p build/klvs
	$(PYTHON) -m kusxo.cdl cells/kusxo_core.spice cells/kusxo_bank.spice --out build/klvs/kusxo_core.cdl
	$(KLAYOUT_PYTHON) $(KLVS) --layout build/layout/kusxo_core.gds --netlist build/klvs/kusxo_core.cdl \
		--topcell kusxo_core --run_dir build/klvs/run > build/klvs/log 2>&1 || { tail -20 build/klvs/log; exit 1; }
	@grep -E "\| (Status|Outcome) " build/klvs/log
	@grep -qE "\| Status +\| PASS " build/klvs/log || { echo "klvs: KLayout LVS did not pass"; exit 1; }

test:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config -j $(JOBS) || exit 1; \
		$(PYTHON) -m kusxo.cputime build/signoff/$$(basename $$config .toml)/spec || exit 1; \
	done

check: setup gmid probes-check layout rules klvs test signoff
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
