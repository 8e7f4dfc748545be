IVERILOG ?= iverilog

RTL_SOURCES := rtl/chatrim_trim.sv rtl/chatrim_trim_cosim.sv
RTL_VVP     := build/rtl/chatrim_trim.vvp

.PHONY: rtl
rtl: $(RTL_VVP)

$(RTL_VVP): $(RTL_SOURCES) rtl/build.mk
	@command -v $(IVERILOG) >/dev/null 2>&1 || \
	  { echo "error: $(IVERILOG) not found, Icarus Verilog is needed to build $@" >&2; exit 1; }
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s chatrim_trim_cosim -o $@ $(RTL_SOURCES)

VVP ?= vvp

LOGIC_DIR   := build/logic
LOGIC_MODEL := benches/logic/chatrim_amp_model.sv

.PHONY: logic-bench logic-reset

# self-checking search bench around the amplifier model
logic-bench:
	@mkdir -p $(LOGIC_DIR)
	$(IVERILOG) -g2012 -Wall -s trim_logic_tb -o $(LOGIC_DIR)/trim_logic.vvp \
	  benches/logic/trim_logic_tb.sv $(LOGIC_MODEL) rtl/chatrim_trim.sv
	@$(VVP) -n $(LOGIC_DIR)/trim_logic.vvp > $(LOGIC_DIR)/trim_logic.log; status=$$?; \
	  cat $(LOGIC_DIR)/trim_logic.log; test $$status -eq 0
	@grep -q '^failures = [0-9]' $(LOGIC_DIR)/trim_logic.log || \
	  { echo "error: trim_logic_tb stopped before its end" >&2; exit 1; }

# unknown outputs after reset
logic-reset:
	@mkdir -p $(LOGIC_DIR)
	$(IVERILOG) -g2012 -Wall -s trim_reset_tb -o $(LOGIC_DIR)/trim_reset.vvp \
	  benches/logic/trim_reset_tb.sv rtl/chatrim_trim.sv
	@$(VVP) -n $(LOGIC_DIR)/trim_reset.vvp > $(LOGIC_DIR)/trim_reset.log; status=$$?; \
	  cat $(LOGIC_DIR)/trim_reset.log; test $$status -eq 0
	@grep -q '^unknown_outputs = [0-9]' $(LOGIC_DIR)/trim_reset.log || \
	  { echo "error: trim_reset_tb stopped before its end" >&2; exit 1; }
