# ------------------------------------------------------------------------------
# Makefile  LEONS build, simulation and test entry points
# ------------------------------------------------------------------------------
CONFIG  ?= signoff/leons.toml
BENCH   ?= conv
CORNER  ?= tt_1v80_27
PYTHON  ?= python3

.PHONY: tables rebuilt cosim sim test unit

tables:
	$(PYTHON) tools/make_tables.py --out tables

# The committed tables are generated again for signoff's rebuilt check
rebuilt:
	$(PYTHON) tools/make_tables.py --out build/tables_rebuilt --work build/tables_work

cosim: build/cosim/leons_cosim.so

build/cosim/leons_cosim.so: rtl/leons_logic.sv rtl/leons_cosim.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module leons_cosim ../../rtl/leons_logic.sv ../../rtl/leons_cosim.sv
	cd build/cosim && mv .so leons_cosim.so

sim: cosim
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

unit:
	$(PYTHON) -m pytest -q tests

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: cosim rebuilt unit
	@for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending
