IVERILOG ?= iverilog
BUILD := build

.PHONY: all layout pictures test-logic crossings flow datasheet clean

all: $(BUILD)/sequencer.vvp $(BUILD)/sequencer_model.spice $(BUILD)/sc_hd.spice layout

# d_cosim loads the image by name, so the model line carries its absolute path. d_cosim cannot take
# back a step: with its default 1 ns delay it cuts the analog step back to each output edge, and a
# later convergence cut then asks Icarus to run backwards. A delay above the decks' 40 ns maximum
# step lets every output go out directly, 50 ns after its pclk edge.
$(BUILD)/sequencer.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv | $(BUILD)
	$(IVERILOG) -g2012 -s sequencer_cosim -o $@ $^

$(BUILD)/sequencer_model.spice: $(BUILD)/sequencer.vvp
	printf '.model seq_logic d_cosim simulation="ivlng" delay=50n sim_args=["%s"]\n' "$(abspath $<)" > $@

# the kit's standard cells for the sequencer's output buffers, from wherever PDK_ROOT puts the kit
$(BUILD)/sc_hd.spice: | $(BUILD)
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	@test -f "$(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" || { echo "no sky130_fd_sc_hd spice under $(PDK_ROOT)" >&2; exit 1; }
	printf '.include %s\n' "$(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" > $@

# drawn blocks, from their Magic scripts
MAGIC ?= magic
MAGIC_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# the strip's blocks, each drawn by its own script into a strip at most 40 um wide
STRIP_BLOCKS := column_amp c2c_dac segment_selector

layout: $(BUILD)/gds/pixel.gds $(STRIP_BLOCKS:%=$(BUILD)/gds/%.gds)

# the script writes the pixel and its 2 x 2 tile at pitch (pixel_tile.gds)
$(BUILD)/gds/pixel.gds: layout/pixel.tcl
	@test -f "$(MAGIC_RC)" || { echo "no sky130A magicrc under PDK_ROOT" >&2; exit 1; }
	$(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) $< < /dev/null
	@test -f $@ && test -f $(BUILD)/gds/pixel_tile.gds

# magic leaves a block's cells in a folder of its own; the gds is removed first so that a failed
# script leaves none behind
$(STRIP_BLOCKS:%=$(BUILD)/gds/%.gds): $(BUILD)/gds/%.gds: layout/%.tcl
	@test -f "$(MAGIC_RC)" || { echo "no sky130A magicrc under PDK_ROOT" >&2; exit 1; }
	rm -rf $@ $(BUILD)/mag/$*
	mkdir -p $(BUILD)/mag/$* $(BUILD)/gds
	cd $(BUILD)/mag/$* && GDS_DIR=$(abspath $(BUILD)/gds) $(MAGIC) -dnull -noconsole \
		-rcfile $(MAGIC_RC) $(abspath $<) < /dev/null > magic.log 2>&1
	@test -s $@ || { echo "$< wrote no gds, see $(BUILD)/mag/$*/magic.log" >&2; exit 1; }

# the committed pictures of the drawn blocks in doc/layout/, rendered by KLayout from the GDS
KLAYOUT ?= klayout
LYP = $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

pictures: layout
	@test -f "$(LYP)" || { echo "no sky130A.lyp under PDK_ROOT" >&2; exit 1; }
	for pic in pixel:600 pixel_tile:600 column_amp:1600 c2c_dac:1000 segment_selector:600; do cell=$${pic%:*}; \
		$(KLAYOUT) -zz -r layout/picture.py -rd gds=$(BUILD)/gds/$$cell.gds -rd png=doc/layout/$$cell.png \
			-rd lyp=$(LYP) -rd size=$${pic#*:} || exit 1; \
		test -s doc/layout/$$cell.png || exit 1; \
	done

# signoff's logic bench, failing here on any failure or unknown output
test-logic:
	python3 -m meas.logic --dir $(BUILD)/logic --require-zero

# the blocks' shortest benches at the crossings of the supply, temperature and passive ranges
crossings: all
	signoff sim benches/crossings.toml dac shifters pixel_steps droop amp loop settle -j 4

# doc/datasheet.md and the plots of doc/datasheet/ from one finished run: RUN is its build/signoff
# folder, and COMMIT names the run's commit where its folder lies in no clean git clone
datasheet:
	@test -n "$(RUN)" || { echo "make datasheet needs RUN, the build/signoff folder of a finished sign-off run" >&2; exit 1; }
	python3 -m meas.datasheet "$(RUN)" $(if $(COMMIT),--commit "$(COMMIT)")

# the sequencer through the kit's stock OpenROAD flow, timed at its slow and fast corners; its
# report_power at the typical corner is written into flow/sequencer_power.txt, which the codes
# bench reads for the sequencer's share of the channel power and the flow bench checks
flow:
	python3 -m meas.flow $(BUILD)/flow --write flow/sequencer_power.txt

$(BUILD):
	mkdir -p $@

clean:
	rm -f $(BUILD)/sequencer.vvp $(BUILD)/sequencer_model.spice $(BUILD)/sc_hd.spice
	rm -rf $(BUILD)/gds $(BUILD)/mag $(BUILD)/logic
