# ------------------------------------------------------------------------------
# Makefile  LEONS build, simulation and test entry points
# ------------------------------------------------------------------------------
CONFIG  ?= signoff/leons.toml
BENCH   ?= conv
CORNER  ?= tt_1v80_27
PYTHON  ?= python3

.PHONY: tables rebuilt cosim sim test unit sensitivity crossings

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

# The core's layout is drawn by its script, then checked by signoff
LAYOUT_GDS := build/layout/leons_core.gds

.PHONY: layout

$(LAYOUT_GDS): layout/leons_core.tcl
	rm -f $@ && mkdir -p $(dir $@)
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/leons_core.tcl < /dev/null > build/layout/magic.log 2>&1
	test -s $@

layout: $(LAYOUT_GDS)
	signoff run signoff/core.toml --only drawn

sim: cosim
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

unit:
	$(PYTHON) -m pytest -q tests

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The configurations run side by side, each in its own folder, since the core's
# cmp_gain runs and the converter's long runs together fill the machine best.
test: cosim rebuilt unit $(LAYOUT_GDS)
	@for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    ( signoff run $$config > build/$$name.signoff.log 2>&1; echo $$? > build/$$name.signoff.rc ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "== signoff run $$config"; \
	    cat build/$$name.signoff.log; \
	    test "$$(cat build/$$name.signoff.rc)" = 0 || status=1; \
	done; \
	echo "== signoff/pending"; \
	cat signoff/pending; \
	exit $$status

# Shortest block benches at the crossings of the ranges, outside CI
crossings:
	signoff run crossings/leons_crossings.toml

# Path gains with the top-plate capacitance 15% off and V2's common mode
# 10 mV off, three mismatch samples at each corner, outside CI
sensitivity: cosim $(LAYOUT_GDS)
	@for corner in tt_1v80_27 ss_1v62_m20 ff_1v98_85; do \
	    signoff sim $(CONFIG) cmp_gain --corner $$corner --at ctop=0.85,1.15 || exit 1; \
	    signoff sim $(CONFIG) cmp_gain --corner $$corner --at v2cm=-0.01,0.01 || exit 1; \
	done
