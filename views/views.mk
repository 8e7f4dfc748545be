OPENVAF ?= openvaf
VA_OSDI := build/views/chatrim_va.osdi

.PHONY: views views-va

views: views-va views-xschem

views-va: $(VA_OSDI)

$(VA_OSDI): views/chatrim_va.va views/views.mk
	@command -v $(OPENVAF) >/dev/null 2>&1 || \
	  { echo "error: $(OPENVAF) not found, OpenVAF is needed to compile $<" >&2; exit 1; }
	@mkdir -p $(@D)
	$(OPENVAF) $< -o $@
