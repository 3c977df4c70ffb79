UNAMUX channel switch 0.25 to 0.9 V and back, 20 kOhm sources, 2 pF
* ============================================================================
* settle.sp     settling after a channel switch
* ============================================================================
.include benches/lib/channel_cells.spice
.include benches/lib/driven.spice
.include benches/lib/follower.spice

vdd   vdd   0 {vdd}
vddio vddio 0 {vddio}
vhost host  0 {vdd}

vlow  low  0 0.25
vhigh high 0 0.9
vpark park 0 0.6
rlow  low  in0 20k
rhigh high in7 20k
rp1  park in1 20k
rp2  park in2 20k
rp3  park in3 20k
rp4  park in4 20k
rp5  park in5 20k
rp6  park in6 20k

* channel 7 selected from 4 us to 14 us, channel 0 before and after, as the
* decoder switches them on one edge
vstep step 0 pwl(0 0 4u 0 4.001u {vdd} 14u {vdd} 14.001u 0)
xinv  stepb step host 0 sg13g2_inv_1

xdut in0 in1 in2 in3 in4 in5 in6 in7 out stepb 0 0 0 0 0 0 step
+    0 0 0 0 0 0 host host vdd vddio 0 unamux_follower
cadc out 0 2p

.control
save v(out) v(step)
tran 20n 24u
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(out) v(step)
.endc
.end
