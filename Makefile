# ---------------------------------------------------------------
# Makefile  kombuf sizing, benches and sign-off
# ---------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/kombuf.toml
CORNER  ?= typ
VIEW    ?= extracted
BLOCKS  := sum det cmx out
BENCHES := follow hold offset step thd psrr noise $(BLOCKS)

CORNER_typ     := tt_1p20V_27C
CORNER_slow    := ss_1p08V_0C
CORNER_fast    := ff_1p32V_70C
CORNER_fastlow := ff_1p08V_70C
CORNER_skew    := fs_1p08V_70C
CORNERS        := $(CORNER_typ) $(CORNER_slow) $(CORNER_fast) $(CORNER_fastlow) $(CORNER_skew)
CORNER_NAME  = $(or $(CORNER_$(CORNER)),$(filter $(CORNER),$(CORNERS)))
VIEW_FLAG_extracted :=
VIEW_FLAG_schematic := --schematic

# Drawn cells and their analog configurations, as cell:configuration
DRAWN   := kombuf_sum:signoff/kombuf_sum.toml kombuf_det:signoff/kombuf_det.toml \
           kombuf_cmx:signoff/kombuf_cmx.toml kombuf_out:signoff/kombuf_out.toml \
           kombuf:signoff/kombuf_core.toml
CONFIGS := $(CONFIG) $(foreach pair,$(DRAWN),$(word 2,$(subst :, ,$(pair))))

.PHONY: all setup netlist sim table test pytest blocks signoff span pending plots results schematic-rows \
        layout drc lvs pex budget datasheet thd-sweep clean

all: setup tables sim table

setup:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

include mk/tables.mk
include mk/crossings.mk
include mk/thd_sweep.mk
include mk/pvt_map.mk
include mk/datasheet.mk
include mk/band_onset.mk
include mk/step_phase.mk

# ---------------------------------------------------------------
# Sizing
# ---------------------------------------------------------------

# No rule here builds the tables: a missing one is named by size.py,
# which then writes no netlist.
netlist:
	$(PYTHON) sizing/size.py

build/spice/kombuf.spice: $(TABLES_FILES) sizing/size.py sizing/netlist.py
	$(PYTHON) sizing/size.py --out build/spice

# ---------------------------------------------------------------
# Benches at one corner
# ---------------------------------------------------------------

sim: layout
	@if [ -z "$(CORNER_NAME)" ]; then \
	  echo "make sim: unknown corner '$(CORNER)'; corners are typ slow fast fastlow skew" \
	       "($(CORNERS))" >&2; exit 2; fi
	@if [ "$(VIEW)" != extracted ] && [ "$(VIEW)" != schematic ]; then \
	  echo "make sim: unknown view '$(VIEW)'; views are extracted schematic" >&2; exit 2; fi
	@mkdir -p build/sim
	@for bench in $(BENCHES); do \
	  ( signoff sim $(CONFIG) $$bench --corner $(CORNER_NAME) $(VIEW_FLAG_$(VIEW)) \
	      --out build/sim/$$bench.$(CORNER_NAME) \
	      > build/sim/$$bench.$(CORNER_NAME).log 2>&1; \
	    echo $$? > build/sim/$$bench.$(CORNER_NAME).rc ) & \
	done; wait
	@status=0; for bench in $(BENCHES); do \
	  grep -E "^$$bench |^row " build/sim/$$bench.$(CORNER_NAME).log; \
	  [ "$$(cat build/sim/$$bench.$(CORNER_NAME).rc)" = 0 ] || \
	    { echo "make sim: $$bench failed, see build/sim/$$bench.$(CORNER_NAME).log" >&2; status=1; }; \
	done; exit $$status

table:
	@ls build/sim/*.$(CORNER_NAME)/spec/table.md >/dev/null 2>&1 || \
	  { echo "make table: no bench has run at $(CORNER_NAME) yet" >&2; exit 1; }
	@awk 'FNR <= 2 && NR != FNR { next } { print }' build/sim/*.$(CORNER_NAME)/spec/table.md

# ---------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------

test: setup pytest signoff span

pytest: $(TABLES_FILES)
	$(PYTHON) -m pytest -q tests

# Each drawn cell's analog configuration runs its own block bench at
# every corner; make blocks prints every figure of those benches.
blocks:
	@status=0; for corner in typ slow fast fastlow skew; do \
	  $(MAKE) -s --no-print-directory sim CORNER=$$corner BENCHES="$(BLOCKS)" || status=1; \
	done; exit $$status

# signoff's [[rebuilt]] holds spice/ equal to the netlists rebuilt here.
# Every configuration runs even when one fails, and the verdicts are
# printed together at the end.
signoff: build/spice/kombuf.spice layout pending
	@mkdir -p build/logs
	@{ git rev-parse --short HEAD; git status --short; } > build/commit.txt
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config > build/logs/signoff.$$name.log 2>&1 || status=1; \
	  cat build/logs/signoff.$$name.log; \
	done; \
	echo "verdicts:"; for config in $(CONFIGS); do \
	  tail -n 1 build/logs/signoff.$$(basename $$config .toml).log; done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

# CI's budget is the simulated span of the extracted core, the sum of the
# decks' .tran spans over corners and samples, because CPU time differs
# twofold between machines.
SPAN_CONFIGS := kombuf kombuf_core
SPAN_BUDGET  := 28

span:
	$(PYTHON) benches/span.py build/signoff $(foreach config,$(SPAN_CONFIGS),--config $(config)) \
	  --budget-ms $(SPAN_BUDGET)

# ---------------------------------------------------------------
# Layout and its checks
# ---------------------------------------------------------------

layout:
	$(PYTHON) layout/kombuf.py

drc lvs: layout
	@status=0; for pair in $(DRAWN); do \
	  signoff run $${pair#*:} --only $@ -v || status=1; \
	done; exit $$status

pex: layout
	@status=0; for pair in $(DRAWN); do \
	  signoff extract $${pair#*:} $${pair%%:*} || status=1; \
	done; exit $$status

# ---------------------------------------------------------------
# Documents from the last run
# ---------------------------------------------------------------

plots:
	$(PYTHON) doc/plots.py

# The README sets the extracted figures of the last signoff run against
# the schematic ones of every row, from this run outside CI.
ROWS := follow hold offset step thd psrr noise

# signoff sim refuses an --out folder holding files that it did not
# write, and exits non-zero when a row is missed, as the stretch rows
# are, so the commit is written after it, and its status kept.
schematic-rows:
	@rm -rf build/sim/schematic
	@commit=$$(git rev-parse --short HEAD); \
	signoff sim $(CONFIG) $(ROWS) --schematic --out build/sim/schematic; status=$$?; \
	echo $$commit > build/sim/schematic/commit.txt; exit $$status

results:
	$(PYTHON) doc/results.py

# The error and noise budget reads the thd bench's model and the rows of the
# last signoff run, so make test must have run first.
budget:
	$(PYTHON) model/budget.py --run build

clean:
	rm -rf build
