# ---------------------------------------------------------------
# pvt_map.mk  Model THD at every vertex, then transistors, outside CI
# ---------------------------------------------------------------

PVT_MAP_CONFIG  := crossings/kombuf_pvt_map.toml
PVT_MAP_DIR     := build/pvt_map
PVT_MAP_PNG     := doc/pvt_map.png
PVT_MAP_WORST   := 5
PVT_MAP_SAMPLES := 10
PVT_MAP_CORES   ?= 3
PVT_MAP_AGREE   := model_thd

.PHONY: pvt-map pvt-map-model pvt-map-spice pvt-map-agree

# The second step reads the first step's table, so make pvt-map runs
# them in order; the third, the model_thd row at its own corners, last. Each step keeps the commit it ran on, its log, and its
# wall and CPU time, because neither is part of CI. A vertex without a
# model figure fails the first step, and the second still runs on the
# other vertices and then fails too, naming it.
pvt-map:
	@status=0; \
	$(MAKE) --no-print-directory pvt-map-model || status=1; \
	$(MAKE) --no-print-directory pvt-map-spice || status=1; \
	$(MAKE) --no-print-directory pvt-map-agree || status=1; \
	exit $$status

# The map bench runs the four block decks of each vertex one at a time,
# so three cores carry three ngspice runs.
pvt-map-model: layout
	@mkdir -p $(PVT_MAP_DIR)
	@rm -rf $(PVT_MAP_DIR)/map
	@{ git rev-parse --short HEAD; git status --short -- spice benches layout model crossings; } \
	  > $(PVT_MAP_DIR)/map.commit
	@corners=$$($(PYTHON) model/pvt_map.py corners $(PVT_MAP_CONFIG)) || exit 1; \
	echo "signoff sim $(PVT_MAP_CONFIG) map --corner $$corners -j $(PVT_MAP_CORES) --out $(PVT_MAP_DIR)/map"; \
	start=$$(date +%s); \
	signoff sim $(PVT_MAP_CONFIG) map --corner $$corners -j $(PVT_MAP_CORES) \
	  --out $(PVT_MAP_DIR)/map > $(PVT_MAP_DIR)/map.log 2>&1; \
	status=$$?; \
	echo "wall time: $$(( $$(date +%s) - start )) s" >> $(PVT_MAP_DIR)/map.log; \
	echo "CPU time, user and system, of the runs:" >> $(PVT_MAP_DIR)/map.log; \
	times > $(PVT_MAP_DIR)/map.times; tail -n 1 $(PVT_MAP_DIR)/map.times >> $(PVT_MAP_DIR)/map.log; \
	echo "signoff sim status: $$status" >> $(PVT_MAP_DIR)/map.log; \
	tail -n 5 $(PVT_MAP_DIR)/map.log
	$(PYTHON) model/pvt_map.py table $(PVT_MAP_DIR)/map --config $(PVT_MAP_CONFIG) \
	  --commit $(PVT_MAP_DIR)/map.commit --csv $(PVT_MAP_DIR)/map.csv --png $(PVT_MAP_PNG)

# signoff sim exits non-zero when a point misses the thd row's 1 %, and
# such a point is a result to record, so its status is kept in the log
# and model/pvt_map.py fails only where a run gave no figure.
pvt-map-spice: layout
	@rm -rf $(PVT_MAP_DIR)/thd $(PVT_MAP_DIR)/samples
	@{ git rev-parse --short HEAD; git status --short -- spice benches layout model crossings; } \
	  > $(PVT_MAP_DIR)/spice.commit
	@worst=$$($(PYTHON) model/pvt_map.py worst $(PVT_MAP_DIR)/map.csv --count $(PVT_MAP_WORST)) || exit 1; \
	first=$${worst%%,*}; \
	echo "signoff sim $(PVT_MAP_CONFIG) thd --corner $$worst -j $(PVT_MAP_CORES) --out $(PVT_MAP_DIR)/thd"; \
	echo "signoff sim $(PVT_MAP_CONFIG) thd --corner $$first --samples $(PVT_MAP_SAMPLES)" \
	     "-j $(PVT_MAP_CORES) --out $(PVT_MAP_DIR)/samples"; \
	start=$$(date +%s); \
	signoff sim $(PVT_MAP_CONFIG) thd --corner $$worst -j $(PVT_MAP_CORES) \
	  --out $(PVT_MAP_DIR)/thd > $(PVT_MAP_DIR)/spice.log 2>&1; \
	echo "thd status: $$?" >> $(PVT_MAP_DIR)/spice.log; \
	signoff sim $(PVT_MAP_CONFIG) thd --corner $$first --samples $(PVT_MAP_SAMPLES) -j $(PVT_MAP_CORES) \
	  --out $(PVT_MAP_DIR)/samples >> $(PVT_MAP_DIR)/spice.log 2>&1; \
	echo "samples status: $$?" >> $(PVT_MAP_DIR)/spice.log; \
	echo "wall time: $$(( $$(date +%s) - start )) s" >> $(PVT_MAP_DIR)/spice.log; \
	echo "CPU time, user and system, of the runs:" >> $(PVT_MAP_DIR)/spice.log; \
	times > $(PVT_MAP_DIR)/spice.times; tail -n 1 $(PVT_MAP_DIR)/spice.times >> $(PVT_MAP_DIR)/spice.log; \
	tail -n 8 $(PVT_MAP_DIR)/spice.log
	$(PYTHON) model/pvt_map.py spice $(PVT_MAP_DIR)/map.csv --thd $(PVT_MAP_DIR)/thd \
	  --samples $(PVT_MAP_DIR)/samples --commit $(PVT_MAP_DIR)/spice.commit \
	  --count $(PVT_MAP_WORST) --sample-count $(PVT_MAP_SAMPLES) \
	  --worst-csv $(PVT_MAP_DIR)/worst.csv --samples-csv $(PVT_MAP_DIR)/samples.csv

# The agreement row: the locked thd bench (block decks, model and
# transistors) at the twelve crossings of the row, each its own run. Its
# verdict is signoff's, so the status of signoff sim is the target's.
pvt-map-agree: layout
	@mkdir -p $(PVT_MAP_DIR)
	@rm -rf $(PVT_MAP_DIR)/agree
	@{ git rev-parse --short HEAD; git status --short -- spice benches layout model crossings; } \
	  > $(PVT_MAP_DIR)/agree.commit
	@corners=$$($(PYTHON) model/pvt_map.py row-corners $(PVT_MAP_CONFIG) $(PVT_MAP_AGREE)) || exit 1; \
	echo "signoff sim $(PVT_MAP_CONFIG) agree --corner $$corners -j $(PVT_MAP_CORES) --out $(PVT_MAP_DIR)/agree"; \
	start=$$(date +%s); \
	signoff sim $(PVT_MAP_CONFIG) agree --corner $$corners -j $(PVT_MAP_CORES) \
	  --out $(PVT_MAP_DIR)/agree > $(PVT_MAP_DIR)/agree.log 2>&1; \
	status=$$?; \
	echo "wall time: $$(( $$(date +%s) - start )) s" >> $(PVT_MAP_DIR)/agree.log; \
	echo "CPU time, user and system, of the runs:" >> $(PVT_MAP_DIR)/agree.log; \
	times > $(PVT_MAP_DIR)/agree.times; tail -n 1 $(PVT_MAP_DIR)/agree.times >> $(PVT_MAP_DIR)/agree.log; \
	echo "signoff sim status: $$status" >> $(PVT_MAP_DIR)/agree.log; \
	grep -i "model_thd\|SIGNOFF" $(PVT_MAP_DIR)/agree.log; tail -n 4 $(PVT_MAP_DIR)/agree.log; \
	exit $$status
