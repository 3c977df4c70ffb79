UNAMUX channel with EN tied to VDD while the supplies ramp, either first
* ============================================================================
* channel_ramp.sp     power-up calibration with EN tied to VDD
* ============================================================================
.include benches/lib/channel_cells.spice
.include benches/lib/channel_step.spice
.include cells/unamux.spice

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The first supply rises in 1 us from 1 us, the second from 10 us over
* 100 us. The host's clock runs from the start on its own supply. The run ends
* 5 us or more after the latest READY (133 us at ff_hot with VDDIO last, 152 us
* at tt with VDDIO first).
.param io_first   = 0
.param t_stop     = {io_first ? 157e-6 : 138e-6}
.param vdd_start  = {io_first ? 10e-6 : 1e-6}
.param vdd_end    = {io_first ? 110e-6 : 2e-6}
.param io_start   = {io_first ? 1e-6 : 10e-6}
.param io_end     = {io_first ? 2e-6 : 110e-6}
vdd   vdd   0 pwl(0 0 {vdd_start} 0 {vdd_end} {vdd})
vddio vddio 0 pwl(0 0 {io_start} 0 {io_end} {vddio})
vhost host  0 {vdd}

* ----------------------------------------------------------------------------
* Sources: channel 4 selected, the others spread over the range
* ----------------------------------------------------------------------------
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
xhclk  clk  clk_h host 0 sg13g2_buf_1
xhsel2 sel2 host  host 0 sg13g2_buf_1
xhsel1 sel1 0     host 0 sg13g2_buf_1
xhsel0 sel0 0     host 0 sg13g2_buf_1

xdut in0 in1 in2 in3 in4 in5 in6 in7 out sel0 sel1 sel2 vdd clk ready vdd vddio 0 unamux
cadc out 0 2p

.tran 50n {t_stop}

.control
save v(vdd) v(vddio) v(ready) v(out) v(src4) i(vsrc0) i(vsrc1) i(vsrc2) i(vsrc3) i(vsrc5) i(vsrc6) i(vsrc7)
run
set wr_singlescale
set wr_vecnames
wrdata channel_ramp.dat v(vdd) v(vddio) v(ready) v(out) v(src4) i(vsrc0) i(vsrc1) i(vsrc2) i(vsrc3) i(vsrc5) i(vsrc6) i(vsrc7)
.endc
.end
