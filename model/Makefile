BUILD = ../build/model

.PHONY: all

all: $(BUILD)/vco.osdi

$(BUILD)/vco.osdi: vco.va
	mkdir -p $(BUILD)
	openvaf vco.va -o $@
