* ============================================================================
* follower.spice     channel core held in follow mode
* ============================================================================
* S_FB closed, S_SHORT open, Cc on, comparator idle, EN high.
.subckt unamux_follower in0 in1 in2 in3 in4 in5 in6 in7 out on0 on1 on2 on3 on4 on5 on6 on7
+ code0 code1 code2 code3 code4 code5 code6 host vdd vddio vss
xdriven in0 in1 in2 in3 in4 in5 in6 in7 out on0 on1 on2 on3 on4 on5 on6 on7
+       host vss host vss vss vss vss code0 code1 code2 code3 code4 code5 code6 host host vdd vddio vss unamux_driven
.ends unamux_follower
