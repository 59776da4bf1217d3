* clusterd analog top

.subckt clusterd_loop inp inn outp outn fbp fbn vcm iref clk en_bias en_switch en_loop unmute zc supply_ready dvdd vdd vss

* hold everything off until dvdd and iref are present, and report vdd to the logic
xgood iref good supply_ready dvdd vdd vss supply_good

* controls into the vdd domain
xshift_clk clk good clk_hv dvdd vdd vss level_shifter
xshift_bias en_bias good en_bias_hv dvdd vdd vss level_shifter
xshift_switch en_switch good en_switch_hv dvdd vdd vss level_shifter
xshift_loop en_loop good en_loop_hv dvdd vdd vss level_shifter
xshift_mute unmute good unmute_hv dvdd vdd vss level_shifter

* bias, vcm_ref and the vcm pin
xbias iref en_bias_hv vcm_ref ib_ota1 ib_ota2 ib_cmpa ib_cmpb ib_car ib_vcmb ib_zc ib_clamp vdd vss bias
xvcm vcm_ref vcm ib_vcmb vdd vss vcm_buffer

* loop filter
* The bridge outputs return crossed (fbn to side a), because the modulator
* below drives outp from the comparator that sees int2n.
xint1 inp inn fbn fbp int1p int1n vcm vcm_ref unmute_hv en_loop_hv ib_ota1 clamp_high1 clamp_low1 block_high block_low vdd vss integrator1
xint2 int1p int1n int2p int2n vcm_ref en_loop_hv ib_ota2 clamp_high2 clamp_low2 block_high block_low vdd vss integrator2

* clamp levels, int1 at vdd/2 +/- 0.14 vdd and int2 at vdd/2 +/- 0.155 vdd, off with en_bias low;
* the blockers' gates sit at vdd/2 +/- 0.35 vdd
xclamps ib_clamp en_bias_hv clamp_high1 clamp_low1 clamp_high2 clamp_low2 block_high block_low vdd vss clamp_reference

* modulator core
xmod clk_hv int2p int2n cmpa cmpb vcm_ref ib_car ib_cmpa ib_cmpb vdd vss modulator

* power stage, enabled only with the bias, so that no order of the enables
* lets the drivers follow an unbiased comparator
xenable en_switch_hv en_bias_hv en_drive vdd vss enable_gate
xdrive_p cmpb en_drive gpp gnp vdd vss gate_driver
xbridge_p gpp gnp outp vdd vss bridge_half
xdrive_n cmpa en_drive gpn gnn vdd vss gate_driver
xbridge_n gpn gnn outn vdd vss bridge_half

* input zero crossing for the sequencer
xzero inp inn zc ib_zc dvdd vdd vss zero_cross

* estimated wire loads
cw_good good vss 100f
cw_clk clk_hv vss 150f
cw_en en_switch_hv vss 50f
cw_drive en_drive vss 200f
cw_loop en_loop_hv vss 200f
cw_mute unmute_hv vss 100f
cw_vcm_ref vcm_ref vss 200f
cw_int1p int1p vss 100f
cw_int1n int1n vss 100f
cw_clamp_high1 clamp_high1 vss 50f
cw_clamp_low1 clamp_low1 vss 50f
cw_clamp_high2 clamp_high2 vss 50f
cw_clamp_low2 clamp_low2 vss 50f
cw_block_high block_high vss 50f
cw_block_low block_low vss 50f
cw_cmpa cmpa vss 50f
cw_cmpb cmpb vss 50f
cw_gpp gpp vss 300f
cw_gnp gnp vss 300f
cw_gpn gpn vss 300f
cw_gnn gnn vss 300f
cw_outp outp vss 1p
cw_outn outn vss 1p
.ends

* Feedback taps are ports of clusterd_loop so that a bench can break the loop.
.subckt clusterd_amp inp inn outp outn vcm iref clk en_bias en_switch en_loop unmute zc supply_ready dvdd vdd vss
xloop inp inn outp outn outp outn vcm iref clk en_bias en_switch en_loop unmute zc supply_ready dvdd vdd vss clusterd_loop
.ends
