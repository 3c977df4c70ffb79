UNAMUX channel: enable, calibrate on 0.6 V, step through the eight channels
* ============================================================================
* channel.sp     whole channel with its logic, power-up to all channels
* ============================================================================
.include benches/lib/channel_cells.spice
.include benches/lib/channel_step.spice
.include cells/unamux.spice

* ----------------------------------------------------------------------------
* Supplies and sources
* ----------------------------------------------------------------------------
* Supplies ramp up in 1 us from zero and are settled long before EN.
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

* ----------------------------------------------------------------------------
* Host logic: EN, CLK and SEL from the kit's buffers on their own supply
* ----------------------------------------------------------------------------
* EN rises at 5 us with SEL at channel 4 (0.6 V). Once READY is up at about
* 43 us the channels are stepped 0 1 2 3 5 6 7 4, 6 us each.
ven  en_h  0 pwl(0 0 5u 0 5.001u {vdd})
vclk clk_h 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
vsel0 sel0_h 0 pwl(0 0 53u 0 53.001u {vdd} 59u {vdd} 59.001u 0 65u 0 65.001u {vdd} 77u {vdd}
+                  77.001u 0 83u 0 83.001u {vdd} 89u {vdd} 89.001u 0)
vsel1 sel1_h 0 pwl(0 0 59u 0 59.001u {vdd} 71u {vdd} 71.001u 0 77u 0 77.001u {vdd} 89u {vdd} 89.001u 0)
vsel2 sel2_h 0 pwl(0 {vdd} 47u {vdd} 47.001u 0 71u 0 71.001u {vdd})
xhen   en   en_h   host 0 sg13g2_buf_1
xhclk  clk  clk_h  host 0 sg13g2_buf_1
xhsel0 sel0 sel0_h host 0 sg13g2_buf_1
xhsel1 sel1 sel1_h host 0 sg13g2_buf_1
xhsel2 sel2 sel2_h host 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Channel and its ADC load
* ----------------------------------------------------------------------------
xdut in0 in1 in2 in3 in4 in5 in6 in7 out sel0 sel1 sel2 en clk ready vdd vddio 0 unamux
cadc out 0 2p

.control
save v(en) v(ready) v(out) i(vdd) v(sel0) v(sel1) v(sel2) v(src0) v(src1) v(src2) v(src3) v(src4) v(src5) v(src6) v(src7)
tran 50n 95u
set wr_singlescale
set wr_vecnames
wrdata channel.dat v(en) v(ready) v(out) i(vdd) v(sel0) v(sel1) v(sel2) v(src0) v(src1) v(src2) v(src3) v(src4) v(src5) v(src6) v(src7)
.endc
.end
