CORNER ?= tt
SAMPLE ?= 1
SAMPLES ?= 20
JOBS ?= 2
TEMPS ?= -40,85
NETLISTS ?= auto
PRODUCTION_DIR ?= build/production
CODE_FILE ?= $(PRODUCTION_DIR)/$(CORNER)_sample_$(SAMPLE)/fuse_code.txt

TESTER = $(PYTHON) production/tester.py --config signoff/chatrim.toml --corner $(CORNER) --netlists $(NETLISTS) --out $(PRODUCTION_DIR)

# every drawn block by its extraction, made afresh
PRODUCTION_INPUTS := tools $(RTL_VVP) extract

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
