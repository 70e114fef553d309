# kusxo: make runs the typical benches of both ranges; make check is the CI test command

PYTHON ?= python3
JOBS ?= $(shell nproc)
CORNERS := tt slow_hot slow_cold fast_cold
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
TYPICAL := margin_a margin_b startup_a startup_b steady_a steady_b buffer_a buffer_b balance_a balance_b
export PYTHONPATH := $(CURDIR)

.PHONY: all setup typical blocks gmid probes probes-check layout rules test signoff check clean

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

gmid:
	$(PYTHON) -m kusxo.gmid --out build/gmid $(addprefix --corner ,$(CORNERS))

probes:
	$(PYTHON) -m kusxo.probes

# The committed probe lists must match the cells
probes-check:
	@mkdir -p build/probes
	$(PYTHON) -m kusxo.probes --out build/probes
	@for name in probes.inc npn_pairs.txt lv_pairs.txt; do \
		cmp -s build/probes/$$name benches/$$name || { echo "benches/$$name is stale: run make probes"; exit 1; }; \
	done

# Drawn blocks, written to build/layout
layout:
	$(PYTHON) layout/kusxo_core.py

# LU.b and wide-metal spacing of the drawn core; stands in for the rows that
# signoff cannot run (tool: rows of signoff/pending)
rules: layout
	$(PYTHON) -m kusxo.rules build/layout/kusxo_core.gds > build/layout/rules.txt
	@cat build/layout/rules.txt
	@awk '/^lu_tie_um =/ {tie = $$3} /^spacing_violations =/ {count = $$3} \
		END {if (tie == "" || count == "") {print "rules: figures missing"; exit 1} \
		if (tie + 0 > 20 || count + 0 > 0) {print "rules: LU.b over 20 um or spacing violated"; exit 1}}' build/layout/rules.txt

test:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config -j $(JOBS) || exit 1; \
		$(PYTHON) -m kusxo.cputime build/signoff/$$(basename $$config .toml)/spec || exit 1; \
	done

check: setup gmid probes-check layout rules test signoff
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
