CORNER ?= tt
SAMPLE ?= 1
SAMPLES ?= 20
JOBS ?= 2
TEMPS ?= -40,85
CORE ?= auto
PRODUCTION_DIR ?= build/production
CODE_FILE ?= $(PRODUCTION_DIR)/$(CORNER)_sample_$(SAMPLE)/fuse_code.txt
EXTRACTED_CORE := build/extracted/chatrim_core.spice

TESTER = $(PYTHON) production/tester.py --config signoff/chatrim.toml --corner $(CORNER) --core $(CORE) --out $(PRODUCTION_DIR)

# the drawn core is used once its GDS exists
PRODUCTION_INPUTS := tools $(RTL_VVP) $(if $(wildcard $(CORE_GDS)),$(EXTRACTED_CORE))

$(EXTRACTED_CORE): $(CORE_GDS)
	$(SIGNOFF) extract signoff/chatrim.toml chatrim_core

trim: $(PRODUCTION_INPUTS)
	$(TESTER) trim --sample $(SAMPLE) --code $(CODE_FILE)

trim-verify: $(PRODUCTION_INPUTS)
	$(TESTER) verify --sample $(SAMPLE) --code $(CODE_FILE)

trim-lot: $(PRODUCTION_INPUTS)
	$(TESTER) lot --samples $(SAMPLES) --jobs $(JOBS)

# parts trimmed at the corner's temperature and read at TEMPS
trim-drift: $(PRODUCTION_INPUTS)
	$(TESTER) drift --samples $(SAMPLES) --jobs $(JOBS) --temps=$(TEMPS)

# offset against every fuse code on one part
trim-codes: $(PRODUCTION_INPUTS)
	$(TESTER) codes --sample $(SAMPLE)
