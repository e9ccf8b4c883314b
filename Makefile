PYTHON ?= python3
CORNERS := tt ss_cold ss_cold_lowbias ff_hot ff_hot_highbias
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build layout picture test signoff check op-table pending clean

all: check

build: layout

layout:
	mkdir -p build/layout
	$(PYTHON) layout/ina_core.py > build/layout/ina_core.tcl
	cd build/layout && magic -dnull -noconsole -rcfile $$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ina_core.tcl > magic.log 2>&1 \
		|| { tail -20 magic.log; exit 1; }
	test -s build/layout/ina_core.gds

# KLayout's Python, not the project's, renders the picture.
picture: layout
	$$PYTHON_EXE layout/picture.py

test:
	$(PYTHON) -m pytest -q tests

signoff: build
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
		signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "Open items (signoff/pending):"; cat signoff/pending

check: test signoff pending

# Operating-point margins of every device at every corner and both ends of the input range.
op-table: build
	@for corner in $(CORNERS); do \
		signoff sim signoff/ina.toml op --corner $$corner --schematic --at vcm=0.3,0.75 >/dev/null || exit 1; \
		for log in build/signoff/ina.sim.op/spec/op/*/run.log; do \
			echo "== $$(basename $$(dirname $$log))"; sed -n '/^device/,/^v_folda/p' $$log; \
		done; \
	done

clean:
	rm -rf build
