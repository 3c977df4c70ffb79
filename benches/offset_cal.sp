UNAMUX whole channel with mismatch: calibrate on channel 4, then |out - in|
* ============================================================================
* offset_cal.sp     offset after power-up calibration
* ============================================================================
.include benches/lib/channel_cells.spice
.include benches/lib/channel_step.spice
.include cells/unamux.spice

* Supplies ramp up in 1 us from zero and are settled long before EN.
vdd   vdd   0 pwl(0 0 1u {vdd})
vddio vddio 0 pwl(0 0 1u {vddio})
vhost host  0 pwl(0 0 1u {vdd})

* The other channels sit at the ends of the range, so a calibration on a
* wrong channel shows as an offset of tenths of a volt.
.param level = 0.6
vsrc  src  0 {level}
vlow  low  0 0.25
vhigh high 0 0.9
rsrc src  in4 20k
rp0  low  in0 20k
rp1  high in1 20k
rp2  low  in2 20k
rp3  high in3 20k
rp5  low  in5 20k
rp6  high in6 20k
rp7  low  in7 20k

* The host's clock starts half a cycle before EN, since EN low holds the logic
* in reset and earlier edges do nothing.
ven  en_h  0 pwl(0 0 5u 0 5.001u {vdd})
vclk clk_h 0 pulse(0 {vdd} 4.5u 1n 1n 0.499u 1u)
xhen   en   en_h  host 0 sg13g2_buf_1
xhclk  clk  clk_h host 0 sg13g2_buf_1
xhsel2 sel2 host  host 0 sg13g2_buf_1
xhsel1 sel1 0     host 0 sg13g2_buf_1
xhsel0 sel0 0     host 0 sg13g2_buf_1

xdut in0 in1 in2 in3 in4 in5 in6 in7 out sel0 sel1 sel2 en clk ready vdd vddio 0 unamux
cadc out 0 2p

.control
save v(en) v(ready) v(out) v(src)
tran 50n 45u
set wr_singlescale
set wr_vecnames
wrdata offset_cal.dat v(en) v(ready) v(out) v(src)
.endc
.end
