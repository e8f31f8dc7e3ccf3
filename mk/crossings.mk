# ---------------------------------------------------------------
# crossings.mk  Benches once at every crossing, outside CI
# ---------------------------------------------------------------

CROSSINGS_CONFIG  := crossings/kombuf_crossings.toml
CROSSINGS_DIR     := build/crossings
CROSSINGS_BENCHES := hold step thd sum det cmx out
CROSSINGS_CORNERS := ss_1p08V_70C ff_1p32V_0C sf_1p20V_27C fs_1p20V_27C \
                     ss_1p08V_0C_bcs ff_1p32V_70C_wcs
CROSSINGS_CORES   ?= 3

CROSSINGS_EMPTY :=
CROSSINGS_SPACE := $(CROSSINGS_EMPTY) $(CROSSINGS_EMPTY)
CROSSINGS_COMMA := ,
CROSSINGS_LIST  := $(subst $(CROSSINGS_SPACE),$(CROSSINGS_COMMA),$(strip $(CROSSINGS_CORNERS)))

.PHONY: crossings

# Other jobs share the machine, so the run is held to three cores.
# The commit and any change under spice/ or benches/ are kept beside
# the figures, because the run is not part of CI.
crossings:
	@mkdir -p $(CROSSINGS_DIR)
	@{ git rev-parse --short HEAD; git status --short -- spice benches; } > $(CROSSINGS_DIR)/commit.txt
	@echo "signoff sim $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) --corner $(CROSSINGS_LIST)" \
	      "-j $(CROSSINGS_CORES) --out $(CROSSINGS_DIR)/run"
	@start=$$(date +%s); \
	signoff sim $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) --corner $(CROSSINGS_LIST) \
	  -j $(CROSSINGS_CORES) --out $(CROSSINGS_DIR)/run > $(CROSSINGS_DIR)/sim.log 2>&1; \
	status=$$?; \
	echo "wall time: $$(( $$(date +%s) - start )) s" >> $(CROSSINGS_DIR)/sim.log; \
	cat $(CROSSINGS_DIR)/sim.log; exit $$status
