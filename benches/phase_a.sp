UNAMUX phase-A recovery of the buffer from a railed trial
* ============================================================================
* phase_a.sp     closed-loop recovery after the open-loop phase
* ============================================================================
.include benches/lib/channel_cells.spice
.include benches/lib/driven.spice

.param prior = 0
.param vin   = 0.6

* The run starts from the operating point with the buffer following, the
* state that the bias and the DAC reach about 10 us after EN.
vdd   vdd   0 {vdd}
vddio vddio 0 {vddio}
vhost host  0 {vdd}

vsrc  src  0 {vin}
vpark park 0 0.6
rsrc src  in4 20k
rp0  park in0 20k
rp1  park in1 20k
rp2  park in2 20k
rp3  park in3 20k
rp5  park in5 20k
rp6  park in6 20k
rp7  park in7 20k

* An open-loop trial with code 0 or 127 rails OUT from 0.1 us. S_SHORT opens
* at 5.1 us, and half a cycle later S_FB closes, Cc connects and code 64 is
* applied.
vfb    fb    0 pwl(0 0 5.6u 0 5.601u {vdd})
vshort short 0 pwl(0 0 0.1u 0 0.101u {vdd} 5.1u {vdd} 5.101u 0)
vc0 c0 0 pwl(0 {vdd*(floor(prior/1)  - 2*floor(prior/2))} 5.6u {vdd*(floor(prior/1)  - 2*floor(prior/2))} 5.601u 0)
vc1 c1 0 pwl(0 {vdd*(floor(prior/2)  - 2*floor(prior/4))} 5.6u {vdd*(floor(prior/2)  - 2*floor(prior/4))} 5.601u 0)
vc2 c2 0 pwl(0 {vdd*(floor(prior/4)  - 2*floor(prior/8))} 5.6u {vdd*(floor(prior/4)  - 2*floor(prior/8))} 5.601u 0)
vc3 c3 0 pwl(0 {vdd*(floor(prior/8)  - 2*floor(prior/16))} 5.6u {vdd*(floor(prior/8)  - 2*floor(prior/16))} 5.601u 0)
vc4 c4 0 pwl(0 {vdd*(floor(prior/16) - 2*floor(prior/32))} 5.6u {vdd*(floor(prior/16) - 2*floor(prior/32))} 5.601u 0)
vc5 c5 0 pwl(0 {vdd*(floor(prior/32) - 2*floor(prior/64))} 5.6u {vdd*(floor(prior/32) - 2*floor(prior/64))} 5.601u 0)
vc6 c6 0 pwl(0 {vdd*(floor(prior/64) - 2*floor(prior/128))} 5.6u {vdd*(floor(prior/64) - 2*floor(prior/128))} 5.601u {vdd})

* before 0.1 us the buffer follows, so the trial starts from the balanced state
vcc cc 0 pwl(0 {vdd} 0.1u {vdd} 0.101u 0 5.6u 0 5.601u {vdd})
vfbpre fbpre 0 pwl(0 {vdd} 0.1u {vdd} 0.101u 0)
xor_fb fbany fb fbpre host 0 sg13g2_or2_1

* The comparator loads OUT as in the channel: its divider is on and its
* coupling node is held at VMID whenever S_FB is closed. The half-LSB cell
* is on, as it is through every bit.
xdut in0 in1 in2 in3 in4 in5 in6 in7 out 0 0 0 0 host 0 0 0
+    fbany short cc fbany 0 host host c0 c1 c2 c3 c4 c5 c6 host host vdd vddio 0 unamux_driven
cadc out 0 2p

.control
set wr_singlescale
set wr_vecnames

* four cases: the trial railed OUT low (code 0) or high (code 127), on a
* channel at 0.6 V and at 0.25 V; one file a case, judged by tools/measure.py
foreach case 0 1 2 3
  let prior = 127 * ($case % 2)
  let level = 0.6 - 0.35 * floor($case / 2)
  set prior = $&prior
  set level = $&level
  alterparam prior = $prior
  alterparam vin = $level
  reset
  save v(out) v(fb) v(src)
  tran 5n 10.1u
  wrdata phase_a$case v(out) v(fb) v(src)
  destroy all
end
.endc
.end
