# clusterd build and verification

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/clusterd.toml

CELLS := level_shifter supply_good bias vcm_buffer ota1 ota2 carrier comparator enable_gate \
         gate_driver bridge_half zero_cross mute_switch clamp_reference integrator1_clamp integrator2_clamp
NETLISTS := $(CELLS:%=build/netlist/%.spice) build/netlist/modulator.spice
SEQUENCER_VVP := build/sequencer/clusterd_sequencer.vvp

.PHONY: all netlist layout layout-png amp test power-up crossings psrr thd thd-halving loop-gain plot clean \
        sequencer flow model agreement curves thd-agreement enable-mute

all: netlist

netlist: $(NETLISTS) $(SEQUENCER_VVP)

# Netlist one leaf cell as a subcircuit
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	@echo "netlist $*"
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/$(@D) $< >$(@D)/$*.log 2>&1
	@test -s $@ || { cat $(@D)/$*.log; exit 1; }

# Compile the sequencer for the top level's d_cosim instance
# The RTL sets no timescale. d_cosim advances Icarus in whole steps of its
# precision, so the default of 1 s never lets an output leave reset, and 1 ps
# turned the solver's 60 ps step-backs after an output edge into time-reversal
# errors. 1 ns suits a 400 kHz clock.
$(SEQUENCER_VVP): rtl/clusterd_sequencer.sv
	@mkdir -p $(@D)
	@echo "compile $<"
	@printf '+timescale+1ns/1ns\n' >$(@D)/timescale.cf
	@iverilog -g2012 -c $(@D)/timescale.cf -s clusterd_sequencer -o $@ $<

# Gather the drawn modulator core's schematic with the cells it holds
build/netlist/modulator.spice: build/netlist/carrier.spice build/netlist/comparator.spice spice/modulator.spice
	@cat $^ >$@

# Draw the modulator core
# Magic exits with 0 even when the script fails, so the GDS is removed first
# and looked for afterwards.
layout: build/layout/modulator.gds

build/layout/modulator.gds: layout/modulator.tcl
	@mkdir -p $(@D)
	@rm -f $@
	@magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  layout/modulator.tcl </dev/null >$(@D)/modulator.log 2>&1
	@test -s $@ || { cat $(@D)/modulator.log; exit 1; }
	@grep '^modulator:' $(@D)/modulator.log

# Plot the drawn core into doc/
layout-png: build/layout/modulator.gds
	$${PYTHON_EXE:-python3} scripts/plot_layout.py

# Append every figure that one run printed to its record, since signoff's summary
# line stops after the first few dozen
record_figures = if [ -f $(1) ]; then echo "-- every figure that the bench printed:"; \
	  grep -E '^[A-Za-z0-9_]+ = ' $(1); fi >>$(2)

# Run one block bench at every corner and keep its figures, failures too
BLOCK_CORNERS := tt ss_hot ss_cold ff_cold
comma := ,
space := $(subst ,, )
block-%: netlist layout
	@mkdir -p results/blocks
	@rm -f results/blocks/$*.txt
	@for corner in $(BLOCK_CORNERS); do \
	  echo "== $* at $$corner" | tee -a results/blocks/$*.txt; \
	  { signoff sim $(CONFIG) $* --corner $$corner --out build/blocks/$* 2>&1 \
	    || echo "run failed: $* at $$corner"; } | tee -a results/blocks/$*.txt; \
	  $(call record_figures,build/blocks/$*/spec/$*/$$corner/run.log,results/blocks/$*.txt); \
	done
	@! grep -q "^run failed" results/blocks/$*.txt

# Run the whole amplifier at typical, three benches side by side, and print their figures
amp: netlist layout
	@signoff sim $(CONFIG) loop efficiency idle --corner tt -j 3 --out build/amp

# Sign off every configuration side by side and list what is still open
# The amplifier takes every core, because the drawn core's configuration is short
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORES := $(shell nproc)
test: netlist layout
	@for test in tests/test_*.py; do \
	  echo "== $$test"; python3 $$test || exit 1; \
	done
	@echo "== open items (signoff/pending)"
	@cat signoff/pending
	@mkdir -p build/test
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  case $$name in clusterd) cores=$(CORES) ;; *) cores=1 ;; esac; \
	  echo "== signoff run $$config on $$cores cores, log in build/test/$$name.log"; \
	  { signoff run $$config -j $$cores >build/test/$$name.log 2>&1; \
	    echo $$? >build/test/$$name.status; } & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== result of signoff run $$config"; cat build/test/$$name.log; \
	  [ "$$(cat build/test/$$name.status)" = 0 ] || status=1; \
	done; exit $$status

# Record the power-up runs at every corner: dvdd late, vdd late, vdd dip
POWER_UP_BENCHES := power_up power_up_vdd power_up_dip
power-up: netlist layout
	@mkdir -p results/power_up
	@for bench in $(POWER_UP_BENCHES); do \
	  echo "== $$bench at $(BLOCK_CORNERS)" | tee results/power_up/$$bench.txt; \
	  { signoff sim $(CONFIG) $$bench --corner $(subst $(space),$(comma),$(BLOCK_CORNERS)) -j 4 \
	      --out build/power_up 2>&1 || echo "run failed: $$bench"; } | tee -a results/power_up/$$bench.txt; \
	done
	@! grep -q "^run failed" results/power_up/*.txt

# Record each block's shortest bench at the crossings of the specification's ranges
CROSSINGS := ss_cold_hv ff_hot_lv sf_hot sf_cold fs_hot fs_cold ss_hot_lowrc ff_cold_highrc
CROSSING_BENCHES := level_shifter_delay comparator_delay carrier_wave startup carrier_loop \
                    dead_time bridge_ron ota1_ac ota2_ac stability zero_cross_delay enable_guard loop
crossings: $(CROSSING_BENCHES:%=crossing-%)

crossing-%: netlist layout
	@mkdir -p results/crossings
	@rm -f results/crossings/$*.txt
	@for corner in $(CROSSINGS); do \
	  echo "== $* at $$corner" | tee -a results/crossings/$*.txt; \
	  { signoff sim crossings/crossings.toml $* --corner $$corner --out build/crossings/$* 2>&1 \
	    || echo "run failed: $* at $$corner"; } | tee -a results/crossings/$*.txt; \
	  $(call record_figures,build/crossings/$*/spec/$*/$$corner/run.log,results/crossings/$*.txt); \
	done

# Record the whole amplifier's supply rejection over ten mismatch samples at typical
psrr: netlist layout
	@mkdir -p results
	@{ signoff sim $(CONFIG) psrr --corner tt --samples 10 -j 4 --out build/psrr 2>&1 || echo "run failed: psrr at tt"; } \
	  | tee results/psrr_tt.txt
	@! grep -q "^run failed" results/psrr_tt.txt
	@python3 scripts/psrr_summary.py build/psrr >build/psrr/summary.txt; status=$$?; \
	  cat build/psrr/summary.txt | tee -a results/psrr_tt.txt; exit $$status

# Record the 1 kHz distortion at tt and ss_hot over one period with a 2 ns step
thd: netlist layout
	@mkdir -p results
	@{ signoff sim $(CONFIG) thd --corner tt,ss_hot --at periods=1 -j 2 --out build/thd 2>&1 \
	  || echo "run failed: thd"; } | tee results/thd.txt
	@! grep -q "^run failed" results/thd.txt

# Repeat the first period at ss_hot with half the step, to show that the figure has converged
thd-halving: netlist layout
	@mkdir -p results
	@{ signoff sim $(CONFIG) thd --corner ss_hot --at max_step=1n --at periods=1 -j 1 \
	  --out build/thd_fine 2>&1 || echo "run failed: thd with a 1 ns step"; } | tee results/thd_fine.txt
	@! grep -q "^run failed" results/thd_fine.txt

# Record the switching loop gain at tt, ss_hot and ff_cold
loop-gain: netlist layout
	@mkdir -p results
	@python3 scripts/loop_gain.py -j 2 >results/loop_gain.txt 2>&1; status=$$?; \
	  cat results/loop_gain.txt; exit $$status

# Record the loop model and its agreement with the transistors at every corner,
# with the parameters that each run took from its block benches
MODEL_CORNERS := $(subst $(space),$(comma),$(BLOCK_CORNERS))
model agreement: netlist layout
	@mkdir -p results
	@{ signoff sim $(CONFIG) $@ --corner $(MODEL_CORNERS) -j 4 --out build/$@ 2>&1 \
	  || echo "run failed: $@"; } | tee results/$@.txt
	@for corner in $(BLOCK_CORNERS); do \
	  echo "== $@ at $$corner, from build/$@/spec/$@/$$corner/command.log" >>results/$@.txt; \
	  grep -v '^model: running' build/$@/spec/$@/$$corner/command.log >>results/$@.txt \
	    || echo "run failed: no log at $$corner" | tee -a results/$@.txt; \
	done
	@! grep -q "^run failed" results/$@.txt

# Record the modulator study at ss_hot and tt, with the parameters that it measured
.PHONY: modulator-study
STUDY_CORNERS := ss_hot tt
modulator-study: netlist layout
	@mkdir -p results
	@{ signoff sim $(CONFIG) modulator_study --corner $(subst $(space),$(comma),$(STUDY_CORNERS)) -j 2 \
	    --out build/modulator_study 2>&1 || echo "run failed: modulator_study"; } | tee results/modulator_study.txt
	@for corner in $(STUDY_CORNERS); do \
	  echo "== modulator_study at $$corner, from build/modulator_study/spec/modulator_study/$$corner/command.log" \
	    >>results/modulator_study.txt; \
	  grep -v '^model: running' build/modulator_study/spec/modulator_study/$$corner/command.log \
	    >>results/modulator_study.txt || echo "run failed: no log at $$corner" | tee -a results/modulator_study.txt; \
	done
	@! grep -q "^run failed" results/modulator_study.txt

# Compare the model's THD+N with the transistors' of make thd
thd-agreement:
	@python3 scripts/compare_thd.py | tee results/thd_agreement.txt

# Datasheet curves at tt: THD+N and spectrum from the model, efficiency on
# transistors with DC across the load, PSRR at 3 sigma from the ota1_psrr bench.
# The low-power efficiency points miss the 0.5 W row by design, so the sweeps'
# exit status is not taken; the plot script fails on any run without its figures.
curves: netlist layout
	@signoff sim $(CONFIG) model_curves --corner tt --out build/curves
	-@signoff sim $(CONFIG) efficiency --corner tt --at vin_dc=0.05,0.1,0.2,0.3,0.4,0.5,0.6 -j 4 \
	  --out build/efficiency_curve
	-@signoff sim $(CONFIG) ota1_psrr --corner tt --at ripple_hz=100,300,1k,3k,10k,20k --samples 30 \
	  -j 4 --out build/psrr_curve
	python3 scripts/plot_curves.py

# Simulate the sequencer: testbench and reset test
sequencer:
	@bash scripts/seq_sim.sh bench
	@bash scripts/seq_sim.sh reset

# Run the sequencer through the stock OpenROAD flow on one core
flow:
	@bash scripts/seq_flow.sh

# Record the enable and mute run at tt, with the sequencer and with hard switching
enable-mute: netlist layout
	@mkdir -p results
	@{ signoff sim $(CONFIG) enable_mute enable_mute_hard --corner tt -j 2 --out build/enable_mute 2>&1 \
	  || echo "run failed: enable_mute"; } | tee results/enable_mute.txt
	@for bench in enable_mute enable_mute_hard; do \
	  echo "== every figure of $$bench at tt" >>results/enable_mute.txt; \
	  cat build/enable_mute/spec/$$bench/tt/run.log build/enable_mute/spec/$$bench/tt/post.log 2>/dev/null \
	    | grep -E '^[A-Za-z0-9_]+ = ' >>results/enable_mute.txt \
	    || echo "run failed: no figures from $$bench" | tee -a results/enable_mute.txt; \
	done
	@! grep -q "^run failed" results/enable_mute.txt

# Plot two switching periods at tt
plot: netlist layout
	signoff sim $(CONFIG) waves --corner tt
	python3 scripts/plot_waves.py

clean:
	rm -rf build
