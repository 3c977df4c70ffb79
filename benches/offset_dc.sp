UNAMUX buffer with mismatch: settled offset at codes 64, 0 and 127
* ============================================================================
* offset_dc.sp     pre-trim offset and trim range at DC
* ============================================================================
.include benches/lib/channel_cells.spice
.include benches/lib/driven.spice
.include benches/lib/follower.spice

* An operating point of the whole core failed in half of the ss_cold samples,
* so the offsets are taken from a transient: supplies ramp up from zero, and
* each code is held for 4 us once the reference and the DAC have settled.
vdd   vdd   0 pwl(0 0 1u {vdd})
vddio vddio 0 pwl(0 0 1u {vddio})
vhost host  0 pwl(0 0 1u {vdd})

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

* trim code 64 to 14 us, 0 to 18 us, 127 to 22 us
vc0 c0 0 pwl(0 0 18u 0 18.001u {vdd})
vc1 c1 0 pwl(0 0 18u 0 18.001u {vdd})
vc2 c2 0 pwl(0 0 18u 0 18.001u {vdd})
vc3 c3 0 pwl(0 0 18u 0 18.001u {vdd})
vc4 c4 0 pwl(0 0 18u 0 18.001u {vdd})
vc5 c5 0 pwl(0 0 18u 0 18.001u {vdd})
vc6 c6 0 pwl(0 {vdd} 14u {vdd} 14.001u 0 18u 0 18.001u {vdd})

xdut in0 in1 in2 in3 in4 in5 in6 in7 out 0 0 0 0 host 0 0 0
+    c0 c1 c2 c3 c4 c5 c6 host vdd vddio 0 unamux_follower
cadc out 0 2p

.control
set wr_singlescale
set wr_vecnames
save v(out) v(src) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6)
tran 5n 22u
wrdata offset_dc v(out) v(src) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6)
.endc
.end
