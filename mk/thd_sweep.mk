# ---------------------------------------------------------------
# thd_sweep.mk  THD against amplitude, extracted core and model
# ---------------------------------------------------------------

SWEEP_DIR        := build/thd_sweep
SWEEP_AMPLITUDES := 0.05,0.1,0.15,0.2,0.3,0.4,0.5
SWEEP_CORNERS    := tt_1p20V_27C,ss_1p08V_0C,ff_1p32V_70C
SWEEP_CORES      ?= 4

.PHONY: thd-sweep thd-sweep-spice

# The thd bench prints the transistors' THD at each amplitude and writes
# the model's curve beside it, so one run gives both. The run is long,
# so it keeps the commit it ran on, and make thd-sweep then writes
# doc/thd_sweep.csv and doc/thd_sweep.png.
thd-sweep: thd-sweep-spice
	$(PYTHON) doc/thd_sweep.py $(SWEEP_DIR)

# signoff sim exits non-zero when a point misses the thd row's 1 %, and
# such a point is a result to record, so the status is kept beside the
# log and doc/thd_sweep.py marks every point without a figure.
thd-sweep-spice: layout
	@mkdir -p $(SWEEP_DIR)
	@{ git rev-parse --short HEAD; git status --short -- spice benches layout model; } > $(SWEEP_DIR)/spice.commit
	signoff sim $(CONFIG) thd --corner $(SWEEP_CORNERS) --at amp=$(SWEEP_AMPLITUDES) \
	  -j $(SWEEP_CORES) --out $(SWEEP_DIR)/spice > $(SWEEP_DIR)/spice.log 2>&1; \
	echo $$? > $(SWEEP_DIR)/spice.status; tail -n 30 $(SWEEP_DIR)/spice.log
