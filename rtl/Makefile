# expanded only in the recipes that need the kit
KIT = $(if $(wildcard $(PDK_ROOT)/ihp-sg13g2),$(PDK_ROOT)/ihp-sg13g2,$(error PDK_ROOT must name the folder that holds ihp-sg13g2 (it is '$(PDK_ROOT)')))
LIBERTY = $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
BUILD = ../build/rtl

.PHONY: all lint synth cosim clean

all: lint synth cosim

lint:
	verilator --lint-only -Wall pictil_ctrl.sv

synth: $(BUILD)/pictil_ctrl.v

$(BUILD)/pictil_ctrl.v: pictil_ctrl.sv
	mkdir -p $(BUILD)
	yosys -q -l $(BUILD)/synth.log -p "read_slang pictil_ctrl.sv --top pictil_ctrl; \
	  synth -top pictil_ctrl -flatten; dfflibmap -liberty $(LIBERTY); abc -liberty $(LIBERTY); \
	  opt_clean; tee -o $(BUILD)/cells.txt stat -liberty $(LIBERTY); write_verilog -noattr $@"
	@grep -E "cells$$|Chip area" $(BUILD)/cells.txt

cosim:
	$(MAKE) -C ../model/ctrl

clean:
	rm -rf $(BUILD)
