# ---------------------------------------------------------------
# datasheet.mk  Datasheet from one whole sign-off run
# ---------------------------------------------------------------
PYTHON ?= python3

RUN    ?= build
COMMIT ?=

.PHONY: datasheet

# The run's commit comes from $(RUN)/commit.txt, or else from COMMIT.
datasheet:
	$(PYTHON) doc/datasheet.py --run $(RUN) $(if $(COMMIT),--commit $(COMMIT))
