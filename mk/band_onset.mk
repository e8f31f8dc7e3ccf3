# ---------------------------------------------------------------
# band_onset.mk  Limit-cycle onset against Ccm, outside CI
# ---------------------------------------------------------------

BAND_ONSET_CONFIG  := crossings/kombuf_band_onset.toml
BAND_ONSET_DIR     ?= build/band_onset
BAND_ONSET_CORNERS := tt_1p20V_27C,ss_1p08V_0C
BAND_ONSET_SCALES  ?= 0.03125,0.125,0.25,0.5,1,2,4,8,11.31,13.45,16,32
BAND_ONSET_CORES   ?= 2

.PHONY: band-onset

# Each scale of the landed 20 pF is one hold run of the extracted core
# at each corner, and the out and det benches give 2*a*S*t_dec beside
# them. The scales are the doublings from 1/8 to 8, both ends of the
# range at 1/32 and 32, and the halvings of the interval about the jump
# of the ripple. The commit, the tree's changes, the wall time and the
# CPU time are kept with the figures, because the run is not part of CI.
band-onset:
	@mkdir -p $(BAND_ONSET_DIR)
	@rm -rf $(BAND_ONSET_DIR)/run $(BAND_ONSET_DIR)/blocks
	@{ git rev-parse --short HEAD; git status --short; } > $(BAND_ONSET_DIR)/commit.txt
	@echo "signoff sim $(BAND_ONSET_CONFIG) band_onset --corner $(BAND_ONSET_CORNERS)" \
	      "--at ccm_scale=$(BAND_ONSET_SCALES) -j $(BAND_ONSET_CORES) --out $(BAND_ONSET_DIR)/run"
	@echo "signoff sim signoff/kombuf.toml out det --corner $(BAND_ONSET_CORNERS)" \
	      "-j $(BAND_ONSET_CORES) --out $(BAND_ONSET_DIR)/blocks"
	@start=$$(date +%s); \
	signoff sim $(BAND_ONSET_CONFIG) band_onset --corner $(BAND_ONSET_CORNERS) \
	  --at ccm_scale=$(BAND_ONSET_SCALES) -j $(BAND_ONSET_CORES) \
	  --out $(BAND_ONSET_DIR)/run > $(BAND_ONSET_DIR)/sim.log 2>&1; \
	status=$$?; \
	echo "band_onset status: $$status" >> $(BAND_ONSET_DIR)/sim.log; \
	signoff sim signoff/kombuf.toml out det --corner $(BAND_ONSET_CORNERS) \
	  -j $(BAND_ONSET_CORES) --out $(BAND_ONSET_DIR)/blocks >> $(BAND_ONSET_DIR)/sim.log 2>&1; \
	blocks=$$?; \
	echo "out and det status: $$blocks" >> $(BAND_ONSET_DIR)/sim.log; \
	echo "wall time: $$(( $$(date +%s) - start )) s" >> $(BAND_ONSET_DIR)/sim.log; \
	echo "CPU time, user and system, of the runs:" >> $(BAND_ONSET_DIR)/sim.log; \
	times > $(BAND_ONSET_DIR)/sim.times; tail -n 1 $(BAND_ONSET_DIR)/sim.times >> $(BAND_ONSET_DIR)/sim.log; \
	tail -n 6 $(BAND_ONSET_DIR)/sim.log; \
	$(PYTHON) model/band_onset.py table $(BAND_ONSET_DIR)/run --csv $(BAND_ONSET_DIR)/band_onset.csv \
	  || status=1; \
	$(PYTHON) model/band_onset.py loop $(BAND_ONSET_DIR)/blocks --corner $(BAND_ONSET_CORNERS) \
	  --csv $(BAND_ONSET_DIR)/loop_band.csv || status=1; \
	[ $$blocks = 0 ] || status=1; \
	exit $$status
