UNAMUX buffer with mismatch: operating points at trim codes 64, 0 and 127
* ============================================================================
* offset_dc.sp     pre-trim offset and trim range at DC
* ============================================================================
.include benches/lib/channel_cells.spice
.include benches/lib/driven.spice
.include benches/lib/follower.spice
.include benches/lib/follower_nodeset.spice

vdd   vdd   0 {vdd}
vddio vddio 0 {vddio}
vhost host  0 {vdd}

* channel 4 at the calibration point, the others parked mid-range
vsrc  src  0 0.6
vpark park 0 0.6
rsrc  src  in4 20k
rp0   park in0 20k
rp1   park in1 20k
rp2   park in2 20k
rp3   park in3 20k
rp5   park in5 20k
rp6   park in6 20k
rp7   park in7 20k

* trim code 64, then 0 and 127
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0
vc6 c6 0 {vdd}

xdut in0 in1 in2 in3 in4 in5 in6 in7 out 0 0 0 0 host 0 0 0
+    c0 c1 c2 c3 c4 c5 c6 host vdd vddio 0 unamux_follower
cadc out 0 2p

* One operating point a code, each from the seeds of follower_nodeset.spice.
* Newton's method alone never converged on the core, so each goes straight to
* gmin stepping. Its steps give up after 15 iterations and shrink, which
* takes fewer iterations in all than the default limit of 50. tools/measure.py
* refuses a run in which any point fell back to ngspice's transient operating
* point.
.control
set wr_singlescale
set wr_vecnames
option noopiter
option itl2=15
let high = @vc6[dc]
op
let code = 64
wrdata offset_dc code v(out) v(src)
set appendwrite
alter vc6 dc = 0
op
let code = 0
wrdata offset_dc code v(out) v(src)
alter vc0 dc = high
alter vc1 dc = high
alter vc2 dc = high
alter vc3 dc = high
alter vc4 dc = high
alter vc5 dc = high
alter vc6 dc = high
op
let code = 127
wrdata offset_dc code v(out) v(src)
.endc
.end
