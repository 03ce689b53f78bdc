# Sequencer: gate netlist, its SPICE netlist and the Icarus image for d_cosim

RTL_BUILD := build/rtl
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
STDCELL_LIB := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_SPICE := $(STDCELL)/spice/sg13g2_stdcell.spice

.PHONY: rtl
rtl: $(RTL_BUILD)/sequencer.v $(RTL_BUILD)/sequencer_cells.spice $(RTL_BUILD)/sequencer_cosim.vvp

$(RTL_BUILD):
	mkdir -p $@

# abc writes its scratch files under TMPDIR
$(RTL_BUILD)/sequencer.v $(RTL_BUILD)/sequencer.json &: rtl/sequencer.sv | $(RTL_BUILD)
	TMPDIR=/tmp yosys -q -l $(RTL_BUILD)/yosys.log -p "read_slang rtl/sequencer.sv; \
	  synth -top sequencer -flatten; \
	  dfflibmap -liberty $(STDCELL_LIB); \
	  opt; abc -liberty $(STDCELL_LIB); \
	  hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
	  opt -purge; rename -enumerate; \
	  tee -o $(RTL_BUILD)/stat.txt stat -liberty $(STDCELL_LIB); \
	  write_verilog -noattr $(RTL_BUILD)/sequencer.v; \
	  write_json $(RTL_BUILD)/sequencer.json"

$(RTL_BUILD)/sequencer_cells.spice: $(RTL_BUILD)/sequencer.json scripts/netlist_spice.py
	python3 scripts/netlist_spice.py $< $(STDCELL_SPICE) $@ --top sequencer --name sequencer_cells --rename refclk=ref

$(RTL_BUILD)/sequencer_cosim.vvp: rtl/sequencer.sv benches/loads/sequencer_cosim.sv | $(RTL_BUILD)
	iverilog -g2012 -s sequencer_cosim -o $@ $^
