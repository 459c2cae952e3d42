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

# The simulated netlist is signoff's extraction of the drawn core with its
# parallel units merged, so that every bench evaluates each device group once.
LAYOUT_SPICE := build/layout/leons_core.spice

$(LAYOUT_SPICE): $(LAYOUT_GDS) layout/extract.toml tools/merge_parallel.py
	rm -rf build/layout/extracted $@
	signoff extract layout/extract.toml leons_core --to build/layout/extracted
	$(PYTHON) tools/merge_parallel.py build/layout/extracted/leons_core.spice --out $@ \
	    --banner "leons_core, extracted by Magic through signoff, parallel units merged by tools/merge_parallel.py"

layout: $(LAYOUT_SPICE)
	signoff run signoff/core.toml --only drawn

sim: cosim $(LAYOUT_SPICE)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

unit:
	$(PYTHON) -m pytest -q tests

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The configurations run side by side, each in its own folder. The converter's
# three conv runs are the longest, so the core's runs take two cores alone.
CORES_core ?= 2

test: cosim rebuilt unit $(LAYOUT_SPICE)
	@for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    cores=; test $$name = core && cores="-j $(CORES_core)"; \
	    ( signoff run $$cores $$config > build/$$name.signoff.log 2>&1; echo $$? > build/$$name.signoff.rc ) & \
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
sensitivity: cosim $(LAYOUT_SPICE)
	@for corner in tt_1v80_27 ss_1v62_m20 ff_1v98_85; do \
	    signoff sim $(CONFIG) cmp_gain --corner $$corner --at ctop=0.85,1.15 || exit 1; \
	    signoff sim $(CONFIG) cmp_gain --corner $$corner --at v2cm=-0.01,0.01 || exit 1; \
	done
