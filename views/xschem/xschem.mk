PYTHON ?= python3
XSCHEM ?= xschem
NGSPICE ?= ngspice
XSCHEM_DIR := views/xschem
XSCHEM_OUT := build/views/xschem
XSCHEM_BENCHES := tb_chatrim tb_chatrim_va
XSCHEM_DECKS := $(XSCHEM_BENCHES:%=$(XSCHEM_OUT)/%.spice)
XSCHEM_CHECK := $(PYTHON) $(XSCHEM_DIR)/check_deck.py
SPICEINIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit

.PHONY: views-xschem views-xschem-run

views-xschem: $(XSCHEM_DECKS)

# xschem runs from its own folder so that the xschemrc there is read, and with stdin closed
# because it waits at its tcl prompt otherwise; a deck that fails its check is removed, so the
# next make writes it again
$(XSCHEM_OUT)/%.spice: $(XSCHEM_DIR)/%.sch $(XSCHEM_DIR)/chatrim.sym $(XSCHEM_DIR)/chatrim_va.sym $(XSCHEM_DIR)/xschemrc \
  $(XSCHEM_DIR)/check_deck.py
	@command -v $(XSCHEM) >/dev/null 2>&1 || \
	  { echo "error: $(XSCHEM) not found, xschem is needed to netlist $<" >&2; exit 1; }
	@mkdir -p $(@D)
	@rm -f $@
	cd $(XSCHEM_DIR) && $(XSCHEM) -n -s -q --no_x -o $(abspath $(@D)) $(notdir $<) </dev/null
	@$(XSCHEM_CHECK) deck $@ || { rm -f $@; exit 1; }

# each deck in its own folder at tt, with the kit's .spiceinit for its model path and osdi devices
views-xschem-run: views-va views-xschem
	@test -f $(SPICEINIT) || { echo "error: the kit's $(SPICEINIT) is missing" >&2; exit 1; }
	@command -v $(NGSPICE) >/dev/null 2>&1 || { echo "error: $(NGSPICE) not found" >&2; exit 1; }
	@for bench in $(XSCHEM_BENCHES); do \
	  folder=$(XSCHEM_OUT)/run_$$bench; \
	  rm -rf $$folder; mkdir -p $$folder; \
	  cp $(SPICEINIT) $$folder/.spiceinit; \
	  cp $(XSCHEM_OUT)/$$bench.spice $$folder/; \
	  ( cd $$folder && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 $(NGSPICE) -b $$bench.spice > $$bench.log 2>&1 ) \
	    || { tail -20 $$folder/$$bench.log; echo "error: ngspice failed on $$bench, $$folder/$$bench.log" >&2; exit 1; }; \
	  figures=$$($(XSCHEM_CHECK) log $$folder/$$bench.log) || exit 1; \
	  echo "$$bench at tt: $$figures"; \
	done
