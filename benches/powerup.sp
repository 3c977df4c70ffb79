UNAMUX channel while its supplies ramp with EN low: the highest READY
* ============================================================================
* powerup.sp     READY during a 1 us supply ramp
* ============================================================================
.include benches/lib/channel_cells.spice
.include cells/unamux.spice

* The supplies and the host's inputs of the channel bench, over its first
* 2 us. READY peaks for about 0.1 us as VDD passes the nMOS threshold, so the
* step is held to 5 ns.
vdd   vdd   0 pwl(0 0 1u {vdd})
vddio vddio 0 pwl(0 0 1u {vddio})
vhost host  0 pwl(0 0 1u {vdd})

vsrc0 src0 0 0.250
vsrc1 src1 0 0.343
vsrc2 src2 0 0.436
vsrc3 src3 0 0.529
vsrc4 src4 0 0.600
vsrc5 src5 0 0.693
vsrc6 src6 0 0.786
vsrc7 src7 0 0.900
rsrc0 src0 in0 20k
rsrc1 src1 in1 20k
rsrc2 src2 in2 20k
rsrc3 src3 in3 20k
rsrc4 src4 in4 20k
rsrc5 src5 in5 20k
rsrc6 src6 in6 20k
rsrc7 src7 in7 20k

vclk clk_h 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
xhen   en   0     host 0 sg13g2_buf_1
xhclk  clk  clk_h host 0 sg13g2_buf_1
xhsel2 sel2 host  host 0 sg13g2_buf_1
xhsel1 sel1 0     host 0 sg13g2_buf_1
xhsel0 sel0 0     host 0 sg13g2_buf_1

xdut in0 in1 in2 in3 in4 in5 in6 in7 out sel0 sel1 sel2 en clk ready vdd vddio 0 unamux
cadc out 0 2p

.control
save v(ready)
tran 5n 2u
meas tran ready_v max v(ready)
.endc
.end
