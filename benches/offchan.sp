UNAMUX off channels at the opposite rail
* ============================================================================
* offchan.sp     error from seven off channels
* ============================================================================
.include benches/lib/channel_cells.spice
.include benches/lib/driven.spice
.include benches/lib/follower.spice
.include benches/lib/follower_nodeset.spice

vdd   vdd   0 {vdd}
vddio vddio 0 {vddio}
vhost host  0 {vdd}

vsrc src  0 0.9
voff off  0 0.9
rsrc src in0 20k
ro1  off in1 20k
ro2  off in2 20k
ro3  off in3 20k
ro4  off in4 20k
ro5  off in5 20k
ro6  off in6 20k
ro7  off in7 20k

xdut in0 in1 in2 in3 in4 in5 in6 in7 out host 0 0 0 0 0 0 0
+    0 0 0 0 0 0 host host vdd vddio 0 unamux_follower
cadc out 0 2p

* cases: 1 and 2 select 0.9 V with the others at 0.9 V and at VSS,
* 3 and 4 select 0.25 V with the others at 0.25 V and at VDD
.control
set wr_singlescale
set wr_vecnames
op
let case = 1
wrdata offchan.dat case v(out) v(src)
set appendwrite
alter voff dc = 0
op
let case = 2
wrdata offchan.dat case v(out) v(src)
alter vsrc dc = 0.25
alter voff dc = 0.25
op
let case = 3
wrdata offchan.dat case v(out) v(src)
alter voff dc = @vdd[dc]
op
let case = 4
wrdata offchan.dat case v(out) v(src)
.endc
.end
