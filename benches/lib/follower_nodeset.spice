* ============================================================================
* follower_nodeset.spice     operating-point seeds for a follower named xdut
* ============================================================================
* Seeds near the working state for the operating points of the gain, offchan
* and offset_dc benches, because the comparator's latch is bistable and the
* reference has a zero-current state.
.nodeset v(xdut.xdriven.xcore.xcomp.q)=0 v(xdut.xdriven.xcore.xcomp.qb)={vdd}
+        v(xdut.xdriven.xcore.xbias.sense)={vdd} v(xdut.xdriven.xcore.xbias.gn)=0.30
+        v(xdut.xdriven.xcore.xbias.gp)={vdd-0.30} v(xdut.xdriven.xcore.xbias.cg)={vdd-0.26}
+        v(xdut.xdriven.xcore.xbias.cd)={vdd-0.6} v(xdut.xdriven.xcore.xbias.sum)=0.25
+        v(xdut.xdriven.xcore.xbias.rising)=0 v(xdut.xdriven.xcore.xbias.vflag)=0
+        v(xdut.xdriven.xcore.xbias.ioflag)=0
