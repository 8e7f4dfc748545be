OPENVAF ?= openvaf
VA_OSDI := build/views/chatrim_va.osdi

.PHONY: views views-va cards

views: views-va views-xschem

views-va: $(VA_OSDI)

$(VA_OSDI): views/chatrim_va.va views/views.mk
	@command -v $(OPENVAF) >/dev/null 2>&1 || \
	  { echo "error: $(OPENVAF) not found, OpenVAF is needed to compile $<" >&2; exit 1; }
	@mkdir -p $(@D)
	$(OPENVAF) $< -o $@

# the cards from the model, pd_current and wake benches of a signoff run: make cards RUN="signoff run on <commit>"
RUNS ?= build/signoff/chatrim
cards: views-va
	@test -n "$(RUN)" || { echo "error: name the run that made the figures, RUN=..." >&2; exit 1; }
	$(PYTHON) views/make_cards.py --runs $(RUNS) --run "$(RUN)"
