# ------------------------------------------------------------------------------
# Makefile                       Build of the lofsartwin logic views
# ------------------------------------------------------------------------------

SHELL  := /bin/bash
BUILD  := build
RTL    := rtl/clock_gate.sv rtl/sar_channel.sv rtl/sequencer.sv rtl/lofsartwin_logic.sv
COSIM  := $(BUILD)/cosim
PYTHON ?= python3

export TMPDIR := /tmp

.PHONY: all cosim flow routed delay python test logic-bench dc channel-offset-cold sine layout plots clean

all: cosim flow routed delay python

# ------------------------------------------------------------------------------
# Co-simulation library for d_cosim
# ------------------------------------------------------------------------------
# vlnggen names its library after the first argument ending in .v, so the
# wrapper is linked under that name and parsed as SystemVerilog.

cosim: $(COSIM)/lofsartwin_cosim.so

$(COSIM)/lofsartwin_cosim.so: $(RTL) rtl/lofsartwin_cosim.sv
	rm -rf $(COSIM) && mkdir -p $(COSIM)
	ln -s ../../rtl/lofsartwin_cosim.sv $(COSIM)/lofsartwin_cosim.v
	cd $(COSIM) && ngspice vlnggen -- -sv -Wno-fatal --top-module lofsartwin_cosim \
	    lofsartwin_cosim.v $(addprefix ../../,$(RTL)) > vlnggen.log 2>&1
	@order=$$(grep -o 'VL_DATA([0-9]*,[a-z]*' $(COSIM)/lofsartwin_cosim_obj_dir/outputs.h | cut -d, -f2 | tr '\n' ' '); \
	if [ "$$order" != "words controls " ]; then \
	    echo "error: vlnggen gave the output order '$$order', the benches expect 'words controls'"; \
	    rm -f $@; exit 1; fi
	@test -f $@ || { echo "error: vlnggen made no library, see $(COSIM)/vlnggen.log"; exit 1; }

# ------------------------------------------------------------------------------
# Stock OpenROAD flow, routed netlists and logic delays
# ------------------------------------------------------------------------------
# The flow synthesises the RTL and routes it once here. Its routed netlist is
# the one that the logic bench simulates, the netlist tests read, adc_power
# simulates and logic_flow times, and the decks take their logic delay from
# that timing.

FLOW   := $(BUILD)/flow
ROUTED := $(FLOW)/lofsartwin_logic_routed

flow: $(FLOW)/flow.stamp

$(FLOW)/flow.stamp: $(RTL) flow/config.mk flow/constraint.sdc
	$(PYTHON) flow/logic_flow.py build
	touch $@

routed: $(ROUTED).v $(ROUTED).json $(ROUTED).spice

$(ROUTED).v $(ROUTED).json &: $(FLOW)/flow.stamp flow/routed_netlist.py
	$(PYTHON) flow/routed_netlist.py $(ROUTED).v $(ROUTED).json

$(ROUTED).spice: $(ROUTED).json flow/routed_spice.py flow/netlist_spice.py
	$(PYTHON) flow/routed_spice.py $(ROUTED).json $@

delay: $(FLOW)/logic_delay.spice

$(FLOW)/logic_delay.spice: $(FLOW)/flow.stamp flow/timing.tcl flow/logic_flow.py
	$(PYTHON) flow/logic_flow.py delay

# ------------------------------------------------------------------------------
# Measurement package
# ------------------------------------------------------------------------------

python: $(BUILD)/python.stamp

$(BUILD)/python.stamp: pyproject.toml
	$(PYTHON) -m pip install --quiet --no-cache-dir -e '.[test]'
	mkdir -p $(BUILD) && touch $@

# ------------------------------------------------------------------------------
# Tests and main job
# ------------------------------------------------------------------------------

test: all
	$(PYTHON) -m pytest -q tests

# logic against its reference model in Icarus, RTL and routed netlist
logic-bench: routed
	$(PYTHON) benches/logic_bench.py

# whole converter, eight DC levels per channel at tt
dc: all
	signoff sim signoff/lofsartwin.toml adc_dc --corner tt
	@grep '^level' $(BUILD)/signoff/lofsartwin.sim.adc_dc/spec/adc_dc/tt/run.log

# whole converter on a coherent sine at tt, code by code against the model's
# noise-off codes, about 11 CPU minutes for the sine and 5 for the model run
sine: all
	signoff sim benches/adc_sine.toml adc_sine --corner tt --out $(BUILD)/signoff/sine
	signoff sim signoff/lofsartwin.toml model --corner tt --out $(BUILD)/signoff/sine_model
	$(PYTHON) benches/adc_sine_compare.py $(BUILD)/signoff/sine/spec/adc_sine/tt/run.log \
	    $(BUILD)/signoff/sine_model/spec/model/tt/model_parameters.json

# ------------------------------------------------------------------------------
# Comparator layout and its picture
# ------------------------------------------------------------------------------
# The script rewrites every .mag in layout/, and signoff extract writes the GDS
# that the picture is taken from.

layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/comparator.tcl < /dev/null
	signoff extract signoff/comparator.toml comparator
	klayout -zz -r doc/layout_picture.py -rd gds=$(BUILD)/extracted/comparator.gds -rd png=doc/comparator_layout.png

# channel offset at ss_cold, the ten seeds of the channel_offset row
channel-offset-cold: all
	signoff sim signoff/lofsartwin.toml channel_offset --corner ss_cold --out $(BUILD)/signoff/channel_offset_cold

# datasheet plots and records, from a model run at tt, comparator_trim at every
# corner and channel_offset at tt
plots: all
	signoff sim signoff/lofsartwin.toml model --corner tt --out $(BUILD)/signoff/plots_model
	signoff sim signoff/lofsartwin.toml comparator_trim --out $(BUILD)/signoff/plots_trim
	signoff sim signoff/lofsartwin.toml channel_offset --corner tt --out $(BUILD)/signoff/plots_offset
	$(PYTHON) doc/plots.py --model $(BUILD)/signoff/plots_model/spec/model/tt \
	    --trim $(BUILD)/signoff/plots_trim/spec/comparator_trim \
	    --offset $(BUILD)/signoff/plots_offset/spec/channel_offset

clean:
	rm -rf $(BUILD)
