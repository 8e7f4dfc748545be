PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORE_GDS := build/gds/chatrim_core.gds

.DEFAULT_GOAL := all

include rtl/build.mk
include production/production.mk

.PHONY: all main test pytest signoff sizing crossings layout layout-png kit-rules flow tools clean trim trim-verify trim-lot trim-drift trim-codes

all: rtl layout

# whole circuit at tt with the trim logic: power-up, search, then the three mission inputs
main: tools rtl layout
	$(SIGNOFF) sim signoff/chatrim.toml function --corner tt

test: tools rtl layout pytest kit-rules signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: tools rtl layout
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# the drawn core, from the netlist's sizes
layout:
	$(PYTHON_EXE) layout/chatrim_core.py

# the layout picture of the README and the datasheet, outside CI
layout-png: layout
	$(PYTHON_EXE) layout/layout_png.py $(CORE_GDS) doc/chatrim_core_layout.png

# the project's own measure of LU.b and the wide-metal spacing rules
kit-rules: layout
	$(PYTHON) layout/kit_rules.py $(CORE_GDS) --cell chatrim_core 2>&1

sizing:
	$(PYTHON) sizing/sweep.py

# short benches at the crossings of the ranges, outside CI, written into doc/crossings.rst
crossings: tools rtl layout
	$(PYTHON) benches/crossings.py

# the trim logic through the kit's stock OpenROAD flow, into build/flow
flow:
	$(PYTHON) flow/trim_flow.py

tools:
	@for tool in ngspice iverilog $(SIGNOFF) $(PYTHON_EXE); do \
	  command -v $$tool >/dev/null 2>&1 || { echo "error: $$tool is not on PATH" >&2; exit 1; }; \
	done
	@test -d "$$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice" || \
	  { echo "error: PDK_ROOT does not hold the ihp-sg13g2 kit (PDK_ROOT=$$PDK_ROOT)" >&2; exit 1; }

clean:
	rm -rf build
