clusterd debug run
.param t_dvdd=0 t_bias=10u t_loop=30u t_unmute=35u
.include $ROOT/benches/amp_harness.spice
vsrcp srcp vcm 25m
vsrcn srcn vcm -25m
.option klu
.control
set num_threads=1
save all
tran 5n 80u 0 20n
wrdata debug.txt v(outp) v(outn) v(xamp.int1p) v(xamp.int1n) v(xamp.int2p) v(xamp.int2n) v(xamp.xmod.car) v(xamp.cmpa) v(xamp.cmpb) v(vcm) v(xamp.vcm_ref) v(inp) v(inn)
.endc
.end
