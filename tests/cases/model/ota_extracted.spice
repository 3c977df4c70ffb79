* test case: extracted OTA in the form Magic writes, drain and source swapped on some devices
.subckt unamux_ota inp inn out iota cc_on foldp foldn vdd vss
X0 foldn gate tail inp sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X1 tail gate foldp inn sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=1u pre_layout=0
X2 foldp vbn vss vss sg13_lv_nmos w=1u l=12u
X3 vss vbn foldn vss sg13_lv_nmos w=1u l=12u
X4 mirror vbn foldp vss sg13_lv_nmos w=1u l=6u
X5 foldn vbn first vss sg13_lv_nmos
+ w=1u l=6u
X6 mirror mirror msrcp vdd sg13_lv_pmos w=4u l=2u
X7 msrcn mirror first vdd sg13_lv_pmos w=4u l=2u
X8 vdd first out vdd sg13_lv_pmos w=1u l=0.3u
X9 msrcp vdd vss rhigh l=48u w=1u b=0
X10 msrcn vdd vss rhigh l=48u w=1u b=0
.ends unamux_ota
* unamux_comp
.subckt unamux_comp sig strobe rst div_en dec vdd vss
xins    drain_sense sense       tail        vss sg13_lv_nmos w=6u l=0.5u ng=2
xinm    drain_mid   ref         tail        vss sg13_lv_nmos w=6u l=0.5u ng=2
.ends unamux_comp
