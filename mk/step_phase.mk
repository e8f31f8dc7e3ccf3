# ---------------------------------------------------------------
# step_phase.mk  Step overshoot over the dither phase, outside CI
# ---------------------------------------------------------------

STEP_PHASE_CONFIG  := crossings/kombuf_step_phase.toml
STEP_PHASE_DIR     ?= build/step_phase
STEP_PHASE_CORNERS ?= tt_1p08V_0C,tt_1p08V_70C,tt_1p32V_0C,tt_1p32V_70C,ss_1p08V_0C,ss_1p08V_70C,ss_1p32V_0C,ss_1p32V_70C,ff_1p08V_0C,ff_1p08V_70C,ff_1p32V_0C,ff_1p32V_70C
STEP_PHASE_CORES   ?= 2

.PHONY: step-phase

# Each corner runs three ngspice runs at a time, so the run takes
# three times STEP_PHASE_CORES cores. The commit, the tree's changes,
# the wall time and the CPU time are kept with the figures, because the
# run is not part of CI.
step-phase:
	@mkdir -p $(STEP_PHASE_DIR)
	@rm -rf $(STEP_PHASE_DIR)/run
	@{ git rev-parse --short HEAD; git status --short; } > $(STEP_PHASE_DIR)/commit.txt
	@echo "signoff sim $(STEP_PHASE_CONFIG) step_phase out det --corner $(STEP_PHASE_CORNERS)" \
	      "-j $(STEP_PHASE_CORES) --out $(STEP_PHASE_DIR)/run"
	@start=$$(date +%s); \
	signoff sim $(STEP_PHASE_CONFIG) step_phase out det --corner $(STEP_PHASE_CORNERS) \
	  -j $(STEP_PHASE_CORES) --out $(STEP_PHASE_DIR)/run > $(STEP_PHASE_DIR)/sim.log 2>&1; \
	status=$$?; \
	echo "wall time: $$(( $$(date +%s) - start )) s" >> $(STEP_PHASE_DIR)/sim.log; \
	echo "CPU time, user and system, of the runs:" >> $(STEP_PHASE_DIR)/sim.log; \
	times > $(STEP_PHASE_DIR)/sim.times; tail -n 1 $(STEP_PHASE_DIR)/sim.times >> $(STEP_PHASE_DIR)/sim.log; \
	cat $(STEP_PHASE_DIR)/sim.log; exit $$status
