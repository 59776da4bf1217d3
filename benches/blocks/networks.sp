* loop filter networks, element by element
.include $ROOT/spice/integrator1.spice
.include $ROOT/spice/integrator2.spice

* every node at mid-rail, playing
vsupply vdd 0 {vdd}
vmid mid 0 {vdd / 2}
vunmute unmute 0 {vdd}

* first integrator network, each port driven or held by its own source
x1 in1p in1n fb1a fb1b out1p out1n sum1a sum1b mid unmute vdd 0 integrator1_network
vin1p in1p mid dc 0 ac 0
vin1n in1n mid dc 0
vfb1a fb1a mid dc 0 ac 0
vfb1b fb1b mid dc 0
vout1p out1p mid dc 0
vout1n out1n mid dc 0 ac 0
vsum1a sum1a mid dc 0
vsum1b sum1b mid dc 0

* second integrator network
x2 in2p in2n out2p out2n sum2a sum2b 0 integrator2_network
vin2p in2p mid dc 0 ac 0
vin2n in2n mid dc 0
vout2p out2p mid dc 0
vout2n out2n mid dc 0 ac 0
vsum2a sum2a mid dc 0
vsum2b sum2b mid dc 0

.control
set num_threads=1

* input resistors of both networks, from the summing node current
alter @vin1p[acmag] = 1
alter @vin2p[acmag] = 1
ac lin 1 1k 1k
let rin = 1 / real(i(vsum1a))
let r2 = 1 / real(i(vsum2a))
let rin_k = rin / 1e3
let r2_k = r2 / 1e3
echo "rin_kohm = $&rin_k"
echo "r2_kohm = $&r2_k"
alter @vin1p[acmag] = 0
alter @vin2p[acmag] = 0

* feedback resistor
alter @vfb1a[acmag] = 1
ac lin 1 1k 1k
let rfb = 1 / real(i(vsum1a))
let rfb_k = rfb / 1e3
echo "rfb_kohm = $&rfb_k"
alter @vfb1a[acmag] = 0

* integrating capacitors from each output, and the zero network at 1 MHz
alter @vout1n[acmag] = 1
alter @vout2n[acmag] = 1
ac dec 1 1k 1meg
let w_low = 2 * 3.141592653589793 * 1e3
let w_high = 2 * 3.141592653589793 * 1e6
let c1 = imag(i(vsum1a)[0]) / w_low
let c1_p = c1 * 1e12
echo "c1_pf = $&c1_p"
let z_low = 1 / (i(vsum2a)[0])
let c2 = -1 / (w_low * imag(z_low))
let c2_p = c2 * 1e12
echo "c2_pf = $&c2_p"
let z_branch = 1 / (i(vsum2a)[3])
let z_zero = z_branch - 1 / j(w_high * c2)
let y_zero = 1 / z_zero
let rz_k = 1 / real(y_zero) / 1e3
let cf_p = imag(y_zero) / w_high * 1e12
echo "rz_kohm = $&rz_k"
echo "cf_pf = $&cf_p"
.endc
.end
