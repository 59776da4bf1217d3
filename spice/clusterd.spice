* clusterd top level

* Read the kit's standard cells from the PDK at run time. Their transistors take
* the models of the corner that the deck runs at.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* logic thresholds and bridge edges
* A bridge's levels cannot follow a node, so the output level is the run's dvdd
* parameter. It drives only the input of a kit buffer powered by dvdd.
.model clusterd_logic_in adc_bridge in_low={dvdd / 2} in_high={dvdd / 2}
+ rise_delay=100p fall_delay=100p
.model clusterd_logic_out dac_bridge out_low=0 out_high={dvdd}
+ t_rise=200p t_fall=200p
.model clusterd_sequencer d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/sequencer/clusterd_sequencer.vvp"] delay=400p

.subckt clusterd inp inn outp outn vcm iref clk en mute_req rst_n dvdd vdd vss
xamp inp inn outp outn vcm iref clk en_bias en_switch en_loop unmute zc supply_ready dvdd vdd vss
+ clusterd_amp

* soft-start sequencer, Icarus through d_cosim
* The input thresholds have no band between them, because Icarus would take an
* unknown clk as an edge.
ain [clk rst_n supply_ready en mute_req zc] [clk_d rst_n_d supply_ready_d en_d mute_req_d zc_d]
+ clusterd_logic_in
aseq [clk_d rst_n_d supply_ready_d en_d mute_req_d zc_d] [en_bias_d en_switch_d en_loop_d unmute_d]
+ clusterd_sequencer
aout [en_bias_d en_switch_d en_loop_d unmute_d] [en_bias_q en_switch_q en_loop_q unmute_q]
+ clusterd_logic_out

* output buffers into the level shifters
* buf_2 is ample: each drives one level-shifter input gate and about 30 fF of wire.
xbuf_bias en_bias_q vss vss dvdd dvdd en_bias sky130_fd_sc_hd__buf_2
xbuf_switch en_switch_q vss vss dvdd dvdd en_switch sky130_fd_sc_hd__buf_2
xbuf_loop en_loop_q vss vss dvdd dvdd en_loop sky130_fd_sc_hd__buf_2
xbuf_mute unmute_q vss vss dvdd dvdd unmute sky130_fd_sc_hd__buf_2

* estimated wire loads
cw_bias en_bias vss 30f
cw_switch en_switch vss 30f
cw_loop en_loop vss 30f
cw_mute unmute vss 30f
cw_zc zc vss 30f
cw_ready supply_ready vss 30f
.ends
