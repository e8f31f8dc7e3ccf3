# ---------------------------------------------------------------
# tables.mk  ngspice sizing tables for the locked corners
# ---------------------------------------------------------------
PYTHON ?= python3

TABLES_DIR     := build/tables
TABLES_CORNERS := tt_1p20V_27C ss_1p08V_0C ff_1p32V_70C ff_1p08V_70C fs_1p08V_70C
TABLES_KINDS   := mos inverter stack
TABLES_SOURCES := sizing/tables.py sizing/candidates.py
TABLES_FILES   := $(foreach corner,$(TABLES_CORNERS),\
                    $(foreach kind,$(TABLES_KINDS),$(TABLES_DIR)/$(corner)/$(kind).csv))

.PHONY: tables

tables: $(TABLES_FILES)

# The script runs the corners as parallel processes itself.
$(TABLES_FILES) &: $(TABLES_SOURCES)
	$(PYTHON) sizing/tables.py --out $(TABLES_DIR)
