* ============================================================================
* follower.spice     channel core held in follow mode
* ============================================================================
* S_FB closed, S_SHORT open, Cc on, EN high. The comparator's coupling node
* is held at VMID, as in phase A, because with its reset open it floats and
* at ss_cold the operating point found no solution without a transient.
.subckt unamux_follower in0 in1 in2 in3 in4 in5 in6 in7 out on0 on1 on2 on3 on4 on5 on6 on7
+ code0 code1 code2 code3 code4 code5 code6 host vdd vddio vss
xdriven in0 in1 in2 in3 in4 in5 in6 in7 out on0 on1 on2 on3 on4 on5 on6 on7
+       host vss host host vss vss host code0 code1 code2 code3 code4 code5 code6 host host vdd vddio vss unamux_driven
.ends unamux_follower
