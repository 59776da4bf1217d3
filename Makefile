# clusterd build and verification

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/clusterd.toml

CELLS := level_shifter supply_good bias vcm_buffer ota1 ota2 carrier comparator \
         gate_driver bridge_half zero_cross mute_switch
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist clean

all: netlist

netlist: $(NETLISTS)

# Netlist one leaf cell as a subcircuit
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	@echo "netlist $*"
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/$(@D) $< >$(@D)/$*.log 2>&1
	@test -s $@ || { cat $(@D)/$*.log; exit 1; }

# Run one block bench at every corner and keep its figures
BLOCK_CORNERS := tt ss_hot ss_cold ff_cold
block-%: netlist
	@mkdir -p results/blocks
	@rm -f results/blocks/$*.txt
	@for corner in $(BLOCK_CORNERS); do \
	  echo "== $* at $$corner" | tee -a results/blocks/$*.txt; \
	  signoff sim $(CONFIG) $* --corner $$corner 2>&1 | tee -a results/blocks/$*.txt || true; \
	done

clean:
	rm -rf build
