PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORE_GDS := build/gds/chatrim_core.gds
BLOCKS := chatrim_core chatrim_bias chatrim_trimdac chatrim_switch chatrim_divider
CELLS := $(BLOCKS) chatrim_amp
MACRO_LEF := build/lef/chatrim_amp.lef
# cells of resistors, capacitors and ties only, where LU.b has nothing to judge
PASSIVE := chatrim_divider
KIT_DRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py

.DEFAULT_GOAL := all

include rtl/build.mk
include production/production.mk
include views/views.mk
include views/xschem/xschem.mk

.PHONY: all main test pytest signoff sizing crossings layout layout-png kit-rules antenna extract wire-loads wire-loads-check flow tools clean trim trim-verify trim-lot trim-drift trim-codes

all: rtl layout

# whole circuit at tt with the trim logic: power-up, search, then the three mission inputs
main: tools rtl layout
	$(SIGNOFF) sim signoff/chatrim.toml function --corner tt

test: tools rtl layout views pytest kit-rules antenna wire-loads-check signoff

pytest:
	$(PYTHON) -m pytest -q tests

# the whole circuit beside the blocks' and the macro's configurations, one after another, each into its log
signoff: tools rtl layout views
	@mkdir -p build/runs
	@( $(SIGNOFF) run signoff/chatrim.toml > build/runs/chatrim.log 2>&1; echo $$? > build/runs/chatrim.status ) & \
	for config in $(filter-out signoff/chatrim.toml,$(CONFIGS)); do \
	  name=$$(basename $$config .toml); \
	  $(SIGNOFF) run $$config > build/runs/$$name.log 2>&1; echo $$? > build/runs/$$name.status; \
	done; \
	wait; \
	status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; \
	  cat build/runs/$$name.log; \
	  [ "$$(cat build/runs/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; \
	exit $$status

# every block from its netlist's sizes, then the macro and its LEF
layout:
	@for block in $(BLOCKS); do $(PYTHON_EXE) layout/$$block.py || exit 1; done
	$(PYTHON_EXE) layout/chatrim_amp.py
	$(PYTHON) layout/lef.py build/gds/chatrim_amp.gds $(MACRO_LEF)
	$(PYTHON) layout/wire_loads.py --unloaded build/spice/chatrim_amp.spice

# the layout pictures of the README and the datasheet, outside CI
layout-png: layout
	$(PYTHON_EXE) layout/layout_png.py $(CORE_GDS) doc/chatrim_core_layout.png
	$(PYTHON_EXE) layout/layout_png.py build/gds/chatrim_amp.gds doc/chatrim_amp_layout.png

# the project's own measure of LU.b and the wide-metal spacing rules
kit-rules: layout
	@for cell in $(CELLS); do \
	  flag=; case " $(PASSIVE) " in *" $$cell "*) flag=--passive;; esac; \
	  echo "== $$cell"; \
	  $(PYTHON) layout/kit_rules.py build/gds/$$cell.gds --cell $$cell $$flag 2>&1 || exit 1; \
	done

# the kit's antenna deck, which signoff does not run
antenna: layout
	@test -f $(KIT_DRC) || { echo "error: the kit's DRC runner $(KIT_DRC) is missing" >&2; exit 1; }
	@mkdir -p build/antenna
	@for cell in $(CELLS); do \
	  $(PYTHON_EXE) $(KIT_DRC) --path build/gds/$$cell.gds --topcell $$cell --run_dir build/antenna/$$cell \
	    --antenna_only --mp 1 > build/antenna/$$cell.log 2>&1 \
	    && echo "antenna: $$cell clean" \
	    || { grep -E "Violated|ERROR" build/antenna/$$cell.log; echo "antenna: $$cell fails, build/antenna/$$cell.log" >&2; exit 1; }; \
	done

# wire loads between the blocks, from the macro's extraction, into spice/chatrim_amp.spice
extract: layout
	$(SIGNOFF) extract signoff/chatrim_amp.toml chatrim_amp
	$(SIGNOFF) extract signoff/chatrim.toml $(BLOCKS)

wire-loads: extract
	$(PYTHON) layout/wire_loads.py

wire-loads-check: extract
	$(PYTHON) layout/wire_loads.py --check

sizing:
	$(PYTHON) sizing/sweep.py

# short benches at the crossings of the ranges, outside CI, written into doc/crossings.rst
crossings: tools rtl layout
	$(PYTHON) benches/crossings.py

# the trim logic through the kit's stock OpenROAD flow, into build/flow
flow:
	$(PYTHON) flow/trim_flow.py

tools:
	@for tool in ngspice iverilog klayout openvaf xschem $(SIGNOFF) $(PYTHON_EXE); do \
	  command -v $$tool >/dev/null 2>&1 || { echo "error: $$tool is not on PATH" >&2; exit 1; }; \
	done
	@test -d "$$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice" || \
	  { echo "error: PDK_ROOT does not hold the ihp-sg13g2 kit (PDK_ROOT=$$PDK_ROOT)" >&2; exit 1; }

clean:
	rm -rf build
