UNAMUX channel with SEL changed during calibration
* ============================================================================
* channel_sel.sp     SEL moved from channel 4 to 7 mid-calibration
* ============================================================================
.include benches/lib/channel_cells.spice
.include benches/lib/channel_step.spice
.include cells/unamux.spice

vdd   vdd   0 pwl(0 0 1u {vdd})
vddio vddio 0 pwl(0 0 1u {vddio})
vhost host  0 pwl(0 0 1u {vdd})

vsrc4 src4 0 0.6
vsrc7 src7 0 0.9
vlow  low  0 0.25
rsrc4 src4 in4 20k
rsrc7 src7 in7 20k
rp0   low  in0 20k
rp1   low  in1 20k
rp2   low  in2 20k
rp3   low  in3 20k
rp5   low  in5 20k
rp6   low  in6 20k

* EN rises at 5 us on channel 4; SEL moves to channel 7 at 20 us, in the
* middle of the bit decisions. The host's clock starts half a cycle before EN,
* since EN low holds the logic in reset and earlier edges do nothing.
ven   en_h   0 pwl(0 0 5u 0 5.001u {vdd})
vclk  clk_h  0 pulse(0 {vdd} 4.5u 1n 1n 0.499u 1u)
vsel  sel_h  0 pwl(0 0 20u 0 20.001u {vdd})
xhen   en   en_h  host 0 sg13g2_buf_1
xhclk  clk  clk_h host 0 sg13g2_buf_1
xhsel2 sel2 host  host 0 sg13g2_buf_1
xhsel1 sel1 sel_h host 0 sg13g2_buf_1
xhsel0 sel0 sel_h host 0 sg13g2_buf_1

xdut in0 in1 in2 in3 in4 in5 in6 in7 out sel0 sel1 sel2 en clk ready vdd vddio 0 unamux
cadc out 0 2p

.control
save v(en) v(ready) v(out) v(src7)
tran 50n 46u
set wr_singlescale
set wr_vecnames
wrdata channel_sel.dat v(en) v(ready) v(out) v(src7)
.endc
.end
