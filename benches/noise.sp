output noise of the unity-gain buffer
* ============================================================================
* noise.sp     buffer output noise, 10 Hz to 100 kHz
* ============================================================================

.include benches/lib/channel_cells.spice
.include benches/lib/driven.spice
.include benches/lib/follower.spice

vdd   vdd   0 {vdd}
vddio vddio 0 {vddio}
vhost host  0 {vdd}
vin   src   0 dc 0.6 ac 1
vpark park  0 0.6

* sources without noise of their own, so the figure is the channel's
rsrc src  in4 20k noisy=0
rp0  park in0 20k noisy=0
rp1  park in1 20k noisy=0
rp2  park in2 20k noisy=0
rp3  park in3 20k noisy=0
rp5  park in5 20k noisy=0
rp6  park in6 20k noisy=0
rp7  park in7 20k noisy=0

xdut in0 in1 in2 in3 in4 in5 in6 in7 out 0 0 0 0 host 0 0 0
+    0 0 0 0 0 0 host host vdd vddio 0 unamux_follower
cadc out 0 2p

.control
set noaskquit

* the operating point that the noise is taken at must be the working one
op
let op_error_mv = abs(v(out) - v(src))*1e3
echo "op_error_mv = $&op_error_mv"
destroy all

noise v(out) vin dec 20 10 100k
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat onoise_spectrum
* 20 points a decade from 10 Hz, so points 40 and 60 are 1 kHz and 10 kHz
let nv1k_nv  = onoise_spectrum[40]*1e9
let nv10k_nv = onoise_spectrum[60]*1e9
setplot noise2
let out_uvrms = onoise_total*1e6
let nv1k_nv  = noise1.nv1k_nv
let nv10k_nv = noise1.nv10k_nv
echo "out_uvrms = $&out_uvrms"
echo "density_1k_nv = $&nv1k_nv"
echo "density_10k_nv = $&nv10k_nv"
.endc

.end
