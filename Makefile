PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

include rtl/build.mk

.PHONY: all main test pytest signoff sizing tools clean

all: rtl

# whole circuit at tt with the trim logic: power-up, search, then the three mission inputs
main: tools rtl
	$(SIGNOFF) sim signoff/chatrim.toml function --corner tt

test: tools rtl pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: tools rtl
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

sizing:
	$(PYTHON) sizing/sweep.py

tools:
	@for tool in ngspice iverilog $(SIGNOFF); do \
	  command -v $$tool >/dev/null 2>&1 || { echo "error: $$tool is not on PATH" >&2; exit 1; }; \
	done
	@test -d "$$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice" || \
	  { echo "error: PDK_ROOT does not hold the ihp-sg13g2 kit (PDK_ROOT=$$PDK_ROOT)" >&2; exit 1; }

clean:
	rm -rf build
