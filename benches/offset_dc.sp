UNAMUX buffer at DC with mismatch: offset at codes 64, 0 and 127
* ============================================================================
* offset_dc.sp     pre-trim offset and trim range at DC
* ============================================================================
.include benches/lib/channel_cells.spice
.include benches/lib/driven.spice
.include benches/lib/follower.spice

.param code=64

vdd   vdd   0 {vdd}
vddio vddio 0 {vddio}
vhost host  0 {vdd}

* channel 4 at the calibration point, the others parked mid-range
vsrc src  0 0.6
vpark park 0 0.6
rsrc src  in4 20k
rp0  park in0 20k
rp1  park in1 20k
rp2  park in2 20k
rp3  park in3 20k
rp5  park in5 20k
rp6  park in6 20k
rp7  park in7 20k

* trim code bits
vc0 c0 0 {vdd*(floor(code/1)  - 2*floor(code/2))}
vc1 c1 0 {vdd*(floor(code/2)  - 2*floor(code/4))}
vc2 c2 0 {vdd*(floor(code/4)  - 2*floor(code/8))}
vc3 c3 0 {vdd*(floor(code/8)  - 2*floor(code/16))}
vc4 c4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vc5 c5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
vc6 c6 0 {vdd*(floor(code/64) - 2*floor(code/128))}

xdut in0 in1 in2 in3 in4 in5 in6 in7 out 0 0 0 0 host 0 0 0
+    c0 c1 c2 c3 c4 c5 c6 host vdd vddio 0 unamux_follower
cadc out 0 2p

.control
set wr_singlescale
set wr_vecnames
op
let trial = 64
wrdata offset_dc.dat trial v(out) v(src)
set appendwrite
alterparam code=0
reset
op
let trial = 0
wrdata offset_dc.dat trial v(out) v(src)
alterparam code=127
reset
op
let trial = 127
wrdata offset_dc.dat trial v(out) v(src)
.endc
.end
