# clusterd build and verification

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/clusterd.toml

CELLS := level_shifter supply_good bias vcm_buffer ota1 ota2 carrier comparator \
         gate_driver bridge_half zero_cross mute_switch
NETLISTS := $(CELLS:%=build/netlist/%.spice) build/netlist/modulator.spice

.PHONY: all netlist amp test power-up plot clean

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

# Gather the drawn modulator core's schematic with the cells it holds
build/netlist/modulator.spice: build/netlist/carrier.spice build/netlist/comparator.spice spice/modulator.spice
	@cat $^ >$@

# Run one block bench at every corner and keep its figures, failures too
BLOCK_CORNERS := tt ss_hot ss_cold ff_cold
block-%: netlist
	@mkdir -p results/blocks
	@rm -f results/blocks/$*.txt
	@for corner in $(BLOCK_CORNERS); do \
	  echo "== $* at $$corner" | tee -a results/blocks/$*.txt; \
	  { signoff sim $(CONFIG) $* --corner $$corner 2>&1 || echo "run failed: $* at $$corner"; } \
	    | tee -a results/blocks/$*.txt; \
	done
	@! grep -q "^run failed" results/blocks/$*.txt

# Run the whole amplifier at typical and print its figures
amp: netlist
	@for bench in loop efficiency idle; do \
	  signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

# Sign off every configuration and list what is still open
test: netlist
	@echo "== known-answer tests of the bench measures"
	@python3 tests/test_measures.py
	@echo "== open items (signoff/pending)"
	@cat signoff/pending
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# Record the power-up run with dvdd 50 us after vdd
power-up: netlist
	@mkdir -p results
	@{ signoff sim $(CONFIG) power_up --corner tt 2>&1 || echo "run failed: power_up at tt"; } \
	  | tee results/power_up_tt.txt
	@! grep -q "^run failed" results/power_up_tt.txt

# Plot two switching periods at tt
plot: netlist
	signoff sim $(CONFIG) waves --corner tt
	python3 scripts/plot_waves.py

clean:
	rm -rf build
