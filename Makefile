IVERILOG ?= iverilog
VVP ?= vvp
BUILD := build

.PHONY: all test-logic clean

all: $(BUILD)/sequencer.vvp $(BUILD)/sequencer_model.spice

# d_cosim loads the image by name, so the model line carries its absolute path
$(BUILD)/sequencer.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv | $(BUILD)
	$(IVERILOG) -g2012 -s sequencer_cosim -o $@ $^

$(BUILD)/sequencer_model.spice: $(BUILD)/sequencer.vvp
	printf '.model seq_logic d_cosim simulation="ivlng" sim_args=["%s"]\n' "$(abspath $<)" > $@

$(BUILD)/sequencer_tb.vvp: rtl/sequencer.sv tests/sequencer_tb.sv | $(BUILD)
	$(IVERILOG) -g2012 -s sequencer_tb -o $@ $^

test-logic: $(BUILD)/sequencer_tb.vvp
	$(VVP) -n $<

$(BUILD):
	mkdir -p $@

clean:
	rm -f $(BUILD)/sequencer.vvp $(BUILD)/sequencer_model.spice $(BUILD)/sequencer_tb.vvp
