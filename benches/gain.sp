UNAMUX buffer at DC: input swept 0.25 to 0.9 V through the mux
* ============================================================================
* gain.sp     gain error over the input range
* ============================================================================
.include benches/lib/channel_cells.spice
.include benches/lib/driven.spice
.include benches/lib/follower.spice
.include benches/lib/follower_nodeset.spice

vdd   vdd   0 {vdd}
vddio vddio 0 {vddio}
vhost host  0 {vdd}

vsrc  src  0 0.6
vpark park 0 0.6
rsrc src  in4 20k
rp0  park in0 20k
rp1  park in1 20k
rp2  park in2 20k
rp3  park in3 20k
rp5  park in5 20k
rp6  park in6 20k
rp7  park in7 20k

* mid code: the gain does not depend on the trim
xdut in0 in1 in2 in3 in4 in5 in6 in7 out 0 0 0 0 host 0 0 0
+    0 0 0 0 0 0 host host vdd vddio 0 unamux_follower
cadc out 0 2p

.control
set wr_singlescale
set wr_vecnames
dc vsrc 0.25 0.9 0.05
wrdata gain.dat v(src) v(out)
.endc
.end
