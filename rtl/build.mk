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
