* ============================================================================
* unamux_bias.spice     constant-gm reference, DAC current and power-on reset
* ============================================================================
.subckt unamux_bias en iota idac por_n vdd vddio vss

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
xenb_p     enb en vdd vdd              sg13_lv_pmos w=0.5u l=0.13u    $ logic inverter, no static current
xenb_n     enb en vss vss              sg13_lv_nmos w=0.3u l=0.13u    $ logic inverter, shortest L leaks least at 105 C

* The release logic takes its own copy, because its edges at release coupled
* 3 mV into enb and through xiota_sw a nanosecond kick of 40 % into iota.
xenbl_p    enb_logic en vdd vdd        sg13_lv_pmos w=0.5u l=0.13u    $ as xenb_p
xenbl_n    enb_logic en vss vss        sg13_lv_nmos w=0.3u l=0.13u    $ as xenb_n

* ----------------------------------------------------------------------------
* Reference core
* ----------------------------------------------------------------------------
* A pMOS pair in weak inversion with eight units on rhigh sets I R = n UT ln 8,
* about 69 mV, so the current follows 1/R and the OTA's gm stays constant.
* Each pair unit has its well on rs to keep the body effect out of that law.

* diode and pair, units generated (gen_bias_units.py pair)
xdiode     gp gp vdd vdd               sg13_lv_pmos w=24u l=1u ng=4   $ gm/ID 29 /V at 0.5 uA, 21 nA/um
xres       vdd rs vss                  rhigh        w=1u l=93u b=0    $ 137 kOhm at tt for 0.5 uA
xpair1     pd gp rs rs                 sg13_lv_pmos w=24u l=1u ng=4   $ unit of eight, gm/ID 31 /V, 2.6 nA/um
xpair2     pd gp rs rs                 sg13_lv_pmos w=24u l=1u ng=4   $ unit of eight, gm/ID 31 /V, 2.6 nA/um
xpair3     pd gp rs rs                 sg13_lv_pmos w=24u l=1u ng=4   $ unit of eight, gm/ID 31 /V, 2.6 nA/um
xpair4     pd gp rs rs                 sg13_lv_pmos w=24u l=1u ng=4   $ unit of eight, gm/ID 31 /V, 2.6 nA/um
xpair5     pd gp rs rs                 sg13_lv_pmos w=24u l=1u ng=4   $ unit of eight, gm/ID 31 /V, 2.6 nA/um
xpair6     pd gp rs rs                 sg13_lv_pmos w=24u l=1u ng=4   $ unit of eight, gm/ID 31 /V, 2.6 nA/um
xpair7     pd gp rs rs                 sg13_lv_pmos w=24u l=1u ng=4   $ unit of eight, gm/ID 31 /V, 2.6 nA/um
xpair8     pd gp rs rs                 sg13_lv_pmos w=24u l=1u ng=4   $ unit of eight, gm/ID 31 /V, 2.6 nA/um

* lv nMOS in weak inversion gains about 40 % of current over 0.55 V of VDS even
* at L = 4 um, so every nMOS copy of gn is a self-cascode (wide top, long bottom).

* nMOS mirror
xmir_at    gn gn ma vss                sg13_lv_nmos w=16u l=2u ng=2   $ self-cascode top, gm/ID 30 /V
xmir_ab    ma gn vss vss               sg13_lv_nmos w=2u l=8u         $ self-cascode bottom, gm/ID 14 /V, 0.25 uA/um
xmir_bt    md gn mb vss                sg13_lv_nmos w=16u l=2u ng=2   $ copy of xmir_at
xmir_bb    mb gn vss vss               sg13_lv_nmos w=2u l=8u         $ copy of xmir_ab

* OTA bias
xiota_t    iota_m gn mi vss            sg13_lv_nmos w=16u l=2u ng=2   $ 1:1 copy, 0.5 uA within 1 % for 0.3 to 0.9 V
xiota_b    mi gn vss vss               sg13_lv_nmos w=2u l=8u         $ copy of xmir_ab
xiota_sw   iota enb iota_m vdd         sg13_lv_pmos w=4u l=0.5u       $ switch, 0.13 uA/um, L 0.5 um to cut off-leakage

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
* EN low lifts gp and grounds gn. The pMOS series switches open the pair and
* mirror branches, because at ff and 105 C their subthreshold leakage alone
* reached 0.1 uA.
xoff_gp    gp en vdd vdd               sg13_lv_pmos w=1u l=0.13u      $ pull-up, no current when on
xoff_pd    gn enb pd vdd               sg13_lv_pmos w=8u l=0.5u       $ series switch, gm/ID 28 /V at 0.5 uA
xoff_md    md enb gp vdd               sg13_lv_pmos w=4u l=0.5u       $ series switch, 0.13 uA/um, VSG 0.9 V
xoff_gn    gn enb vss vss              sg13_lv_nmos w=1u l=0.13u      $ pull-down, no current when on

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* The sense node starts at VSS on every ramp and is reset by EN low, so the kick
* pulls gn up until a copy of the diode current has charged it. Once running the
* kick and its copy carry only leakage.
xkick      kick sense vdd vdd          sg13_lv_pmos w=1u l=0.5u       $ kick, peaks near 20 uA at the EN edge
xkick_en   gn enb kick vdd             sg13_lv_pmos w=1u l=1u         $ kick enable, L 1 um, 0.4 nA off at 105 C
xsense     sense gp vdd vdd            sg13_lv_pmos w=1.5u l=1u       $ quarter-finger copy of xdiode, 31 nA
xsense_r   sense enb vss vss           sg13_lv_nmos w=0.15u l=4u      $ reset, its off-leakage keeps sense low in DC
xcsense    sense vss                   cap_cmim     w=6u l=6u         $ 54 fF, charged in 1 us by 31 nA

* ----------------------------------------------------------------------------
* DAC reference
* ----------------------------------------------------------------------------
* VSG of xctat_a appears across xctat_r, a CTAT voltage over rhigh. One finger
* copy of the diode adds the PTAT share. The sum over rhigh is near flat with a
* small PTAT tilt, so idac follows 1/R like the OTA pair's gmb. The sum diode is
* sixteen units, printed by tools/gen_bias_units.py (group sum).

* CTAT loop
xctat_r    vdd cg vss                  rhigh        w=0.5u l=565u b=0 $ 1.84 MOhm, 0.14 uA at VSG 0.26 V
xctat_a    cd cg vdd vdd               sg13_lv_pmos w=4u l=1u         $ gm/ID 31 /V at 27 nA, 6.8 nA/um
xctat_st   cd gn ca vss                sg13_lv_nmos w=0.6u l=2u       $ 27 nA bias for xctat_a, self-cascode top
xctat_sb   ca gn vss vss               sg13_lv_nmos w=0.15u l=16u     $ self-cascode bottom, gm/ID 11 /V
xctat_b    sum cd cg cg                sg13_lv_pmos w=4u l=1u         $ follower in its own well, gm/ID 29 /V at 0.12 uA
xcctat     cd vss                      cap_cmim     w=10u l=10u       $ 150 fF, loop step response is monotonic

* PTAT share
xptat      sum gp vdd vdd              sg13_lv_pmos w=6u l=1u         $ one finger of xdiode, 0.13 uA

* sum diode and output
xsum1t     sum sum s1 vss              sg13_lv_nmos w=2u l=2u         $ unit top, gm/ID 31 /V at 16 nA
xsum1b     s1 sum vss vss              sg13_lv_nmos w=0.5u l=8u       $ unit bottom, gm/ID 24 /V
xsum2t     sum sum s2 vss              sg13_lv_nmos w=2u l=2u         $ unit top, gm/ID 31 /V at 16 nA
xsum2b     s2 sum vss vss              sg13_lv_nmos w=0.5u l=8u       $ unit bottom, gm/ID 24 /V
xsum3t     sum sum s3 vss              sg13_lv_nmos w=2u l=2u         $ unit top, gm/ID 31 /V at 16 nA
xsum3b     s3 sum vss vss              sg13_lv_nmos w=0.5u l=8u       $ unit bottom, gm/ID 24 /V
xsum4t     sum sum s4 vss              sg13_lv_nmos w=2u l=2u         $ unit top, gm/ID 31 /V at 16 nA
xsum4b     s4 sum vss vss              sg13_lv_nmos w=0.5u l=8u       $ unit bottom, gm/ID 24 /V
xsum5t     sum sum s5 vss              sg13_lv_nmos w=2u l=2u         $ unit top, gm/ID 31 /V at 16 nA
xsum5b     s5 sum vss vss              sg13_lv_nmos w=0.5u l=8u       $ unit bottom, gm/ID 24 /V
xsum6t     sum sum s6 vss              sg13_lv_nmos w=2u l=2u         $ unit top, gm/ID 31 /V at 16 nA
xsum6b     s6 sum vss vss              sg13_lv_nmos w=0.5u l=8u       $ unit bottom, gm/ID 24 /V
xsum7t     sum sum s7 vss              sg13_lv_nmos w=2u l=2u         $ unit top, gm/ID 31 /V at 16 nA
xsum7b     s7 sum vss vss              sg13_lv_nmos w=0.5u l=8u       $ unit bottom, gm/ID 24 /V
xsum8t     sum sum s8 vss              sg13_lv_nmos w=2u l=2u         $ unit top, gm/ID 31 /V at 16 nA
xsum8b     s8 sum vss vss              sg13_lv_nmos w=0.5u l=8u       $ unit bottom, gm/ID 24 /V
xsum9t     sum sum s9 vss              sg13_lv_nmos w=2u l=2u         $ unit top, gm/ID 31 /V at 16 nA
xsum9b     s9 sum vss vss              sg13_lv_nmos w=0.5u l=8u       $ unit bottom, gm/ID 24 /V
xsum10t    sum sum s10 vss             sg13_lv_nmos w=2u l=2u         $ unit top, gm/ID 31 /V at 16 nA
xsum10b    s10 sum vss vss             sg13_lv_nmos w=0.5u l=8u       $ unit bottom, gm/ID 24 /V
xsum11t    sum sum s11 vss             sg13_lv_nmos w=2u l=2u         $ unit top, gm/ID 31 /V at 16 nA
xsum11b    s11 sum vss vss             sg13_lv_nmos w=0.5u l=8u       $ unit bottom, gm/ID 24 /V
xsum12t    sum sum s12 vss             sg13_lv_nmos w=2u l=2u         $ unit top, gm/ID 31 /V at 16 nA
xsum12b    s12 sum vss vss             sg13_lv_nmos w=0.5u l=8u       $ unit bottom, gm/ID 24 /V
xsum13t    sum sum s13 vss             sg13_lv_nmos w=2u l=2u         $ unit top, gm/ID 31 /V at 16 nA
xsum13b    s13 sum vss vss             sg13_lv_nmos w=0.5u l=8u       $ unit bottom, gm/ID 24 /V
xsum14t    sum sum s14 vss             sg13_lv_nmos w=2u l=2u         $ unit top, gm/ID 31 /V at 16 nA
xsum14b    s14 sum vss vss             sg13_lv_nmos w=0.5u l=8u       $ unit bottom, gm/ID 24 /V
xsum15t    sum sum s15 vss             sg13_lv_nmos w=2u l=2u         $ unit top, gm/ID 31 /V at 16 nA
xsum15b    s15 sum vss vss             sg13_lv_nmos w=0.5u l=8u       $ unit bottom, gm/ID 24 /V
xsum16t    sum sum s16 vss             sg13_lv_nmos w=2u l=2u         $ unit top, gm/ID 31 /V at 16 nA
xsum16b    s16 sum vss vss             sg13_lv_nmos w=0.5u l=8u       $ unit bottom, gm/ID 24 /V
* The DAC master's gate carries all 128 unit gates, about 6 pF, so idac is
* twelve units (200 nA) to bring its time constant near 1 us, generated
* (gen_bias_units.py idac).
xidac1t    idac_m sum so1 vss          sg13_lv_nmos w=2u l=2u         $ output unit of twelve, 200 nA in all
xidac1b    so1 sum vss vss             sg13_lv_nmos w=0.5u l=8u       $ unit bottom
xidac2t    idac_m sum so2 vss          sg13_lv_nmos w=2u l=2u         $ output unit of twelve, 200 nA in all
xidac2b    so2 sum vss vss             sg13_lv_nmos w=0.5u l=8u       $ unit bottom
xidac3t    idac_m sum so3 vss          sg13_lv_nmos w=2u l=2u         $ output unit of twelve, 200 nA in all
xidac3b    so3 sum vss vss             sg13_lv_nmos w=0.5u l=8u       $ unit bottom
xidac4t    idac_m sum so4 vss          sg13_lv_nmos w=2u l=2u         $ output unit of twelve, 200 nA in all
xidac4b    so4 sum vss vss             sg13_lv_nmos w=0.5u l=8u       $ unit bottom
xidac5t    idac_m sum so5 vss          sg13_lv_nmos w=2u l=2u         $ output unit of twelve, 200 nA in all
xidac5b    so5 sum vss vss             sg13_lv_nmos w=0.5u l=8u       $ unit bottom
xidac6t    idac_m sum so6 vss          sg13_lv_nmos w=2u l=2u         $ output unit of twelve, 200 nA in all
xidac6b    so6 sum vss vss             sg13_lv_nmos w=0.5u l=8u       $ unit bottom
xidac7t    idac_m sum so7 vss          sg13_lv_nmos w=2u l=2u         $ output unit of twelve, 200 nA in all
xidac7b    so7 sum vss vss             sg13_lv_nmos w=0.5u l=8u       $ unit bottom
xidac8t    idac_m sum so8 vss          sg13_lv_nmos w=2u l=2u         $ output unit of twelve, 200 nA in all
xidac8b    so8 sum vss vss             sg13_lv_nmos w=0.5u l=8u       $ unit bottom
xidac9t    idac_m sum so9 vss          sg13_lv_nmos w=2u l=2u         $ output unit of twelve, 200 nA in all
xidac9b    so9 sum vss vss             sg13_lv_nmos w=0.5u l=8u       $ unit bottom
xidac10t   idac_m sum so10 vss         sg13_lv_nmos w=2u l=2u         $ output unit of twelve, 200 nA in all
xidac10b   so10 sum vss vss            sg13_lv_nmos w=0.5u l=8u       $ unit bottom
xidac11t   idac_m sum so11 vss         sg13_lv_nmos w=2u l=2u         $ output unit of twelve, 200 nA in all
xidac11b   so11 sum vss vss            sg13_lv_nmos w=0.5u l=8u       $ unit bottom
xidac12t   idac_m sum so12 vss         sg13_lv_nmos w=2u l=2u         $ output unit of twelve, 200 nA in all
xidac12b   so12 sum vss vss            sg13_lv_nmos w=0.5u l=8u       $ unit bottom
xidac_sw   idac enb idac_m vdd         sg13_lv_pmos w=2u l=0.5u       $ switch, VSG 0.9 V, L 0.5 um to cut off-leakage

* DAC line start assist
* After EN the idac line slews down from VDD at only 200 nA over 6 pF. A copy
* of the master senses the line, and while its current is under half of the
* operating value a pull-down helps, so the line is near its operating point
* within about 1 us and the last part settles linearly. The VDD flag also
* holds the assist off, because below about 0.75 V at ss_cold the starved sum
* current kept the sense copy near its threshold and the assist toggled.
xasense    assist_y idac vdd vdd       sg13_lv_pmos w=9.4u l=5u       $ a sixth of the DAC master, 34 nA at the operating point
xasinkt    assist_y sum sa vss         sg13_lv_nmos w=2u l=2u         $ one sum unit, 17 nA, half of the sense copy
xasinkb    sa sum vss vss              sg13_lv_nmos w=0.5u l=8u       $ unit bottom
xanorp1    assist_p assist_y vdd vdd   sg13_lv_pmos w=0.5u l=0.13u    $ NOR of assist_y, enb and vflag, logic sizes
xanorp2    assist_q enb assist_p vdd   sg13_lv_pmos w=0.5u l=0.13u    $ as xanorp1
xanorp3    assist_g vflag assist_q vdd sg13_lv_pmos w=0.5u l=0.13u    $ as xanorp1
xanorn1    assist_g assist_y vss vss   sg13_lv_nmos w=0.3u l=0.13u    $ as xanorp1
xanorn2    assist_g enb vss vss        sg13_lv_nmos w=0.3u l=0.13u    $ as xanorp1
xanorn3    assist_g vflag vss vss      sg13_lv_nmos w=0.3u l=0.13u    $ as xanorp1
xassist    idac assist_g vss vss       sg13_lv_nmos w=0.15u l=6u       $ weak pull-down; the line still overshoots to about 3 times its current for 1 us

* CTAT loop start
* EN low leaves cd at VDD, and the 27 nA sink alone took 10 us at ss_cold to
* bring it down, while the DAC reference and the rising detector waited on
* it. Until the start-up flag rises, a pull-down moves cd to its working point.
xsenseb_p  senseb sense vdd vdd        sg13_lv_pmos w=0.3u l=0.13u    $ inverter of the start-up flag
xsenseb_n  senseb sense vss vss        sg13_lv_nmos w=0.15u l=0.13u   $ inverter of the start-up flag
xcd_kick   cd en cdk vss               sg13_lv_nmos w=0.3u l=1u       $ cd down within 50 ns at ss_cold
xcd_kicks  cdk senseb vss vss          sg13_lv_nmos w=0.3u l=1u       $ on only while the start-up flag is low

* power-down
xoff_cd    cd en vdd vdd               sg13_lv_pmos w=0.5u l=0.13u    $ turns xctat_b off
xoff_sum   sum enb vss vss             sg13_lv_nmos w=0.5u l=0.13u    $ grounds the sum diode

* ----------------------------------------------------------------------------
* VDD level
* ----------------------------------------------------------------------------
* The pMOS diode runs near its zero-TC point at 27 nA, so VDD is judged high above
* about 0.9 V (xvdd_det takes the 14 nA pull-up once vtap passes its VGS).
xvdd_sw    vtop enb vdd vdd            sg13_lv_pmos w=0.5u l=1u       $ stack switch, L 1 um to cut off-leakage
xvdd_d     vtap vtap vtop vtop         sg13_lv_pmos w=0.15u l=20u     $ near zero-TC, gm/ID 7.5 /V, 0.18 uA/um, VSG 0.6 V
xvdd_st    vtap gn vs vss              sg13_lv_nmos w=0.6u l=2u       $ 27 nA sink, self-cascode top
xvdd_sb    vs gn vss vss               sg13_lv_nmos w=0.15u l=16u     $ self-cascode bottom, gm/ID 11 /V
xvdd_det   vflag vtap vss vss          sg13_lv_nmos w=0.15u l=40u     $ detector, takes the 14 nA pull-up near VGS 0.3 V
xvdd_pu    vflag gp vdd vdd            sg13_lv_pmos w=0.5u l=1u       $ pull-up, gm/ID 29 /V at 14 nA
xvdd_off   vflag en vdd vdd            sg13_lv_pmos w=0.3u l=0.13u    $ flags VDD low while EN is low
xvtap_off  vtap enb vss vss            sg13_lv_nmos w=0.3u l=0.13u    $ grounds vtap while EN is low

* ----------------------------------------------------------------------------
* VDDIO level
* ----------------------------------------------------------------------------
* Two hv pMOS diodes and an hv nMOS diode set the threshold near 2.6 V. The hv
* cascode has its gate on EN, so no current flows from VDDIO while EN is low
* and iotap never rises above VDD.
xio_d1     io1 io1 vddio vddio         sg13_hv_pmos w=0.3u l=20u      $ diode, gm/ID 7.2 /V, 51 nA/um
xio_d2     io2 io2 io1 io1             sg13_hv_pmos w=0.3u l=20u      $ diode in its own well, as xio_d1
xio_d3     io2 io2 io3 vss             sg13_hv_nmos w=1u l=5u         $ diode, gm/ID 24 /V at 15 nA
xio_cas    io3 en iotap vss            sg13_hv_nmos w=10u l=0.5u      $ cascode, gm/ID 31 /V, 1.5 nA/um
xio_st     iotap gn is vss             sg13_lv_nmos w=0.3u l=2u       $ 15 nA sink, self-cascode top
xio_sb     is gn vss vss               sg13_lv_nmos w=0.15u l=32u     $ self-cascode bottom, gm/ID 10 /V
xio_det    ioflag iotap vss vss        sg13_lv_nmos w=0.15u l=20u     $ detector, takes the 7 nA pull-up
xio_pu     ioflag gp vdd vdd           sg13_lv_pmos w=0.25u l=1u      $ pull-up, gm/ID 29 /V at 7 nA
xio_off    ioflag en vdd vdd           sg13_lv_pmos w=0.3u l=0.13u    $ flags VDDIO low while EN is low
xiotap_off iotap enb vss vss           sg13_lv_nmos w=0.3u l=0.13u    $ grounds iotap while EN is low

* ----------------------------------------------------------------------------
* VDD rising
* ----------------------------------------------------------------------------
* While VDD rises faster than about 6 mV/us, xcslope draws its charge through the
* clamp and the three-quarter copy outruns the sink, so rising stays high and
* a 100 us ramp releases at its final level. The clamp carries a standing 5 nA,
* so it settles within microseconds of the ramp's end. A bare diode left a 1/t
* tail of about 30 us.

* flat reference, a copy of xctat_b, units generated (gen_bias_units.py sref)
xslope_rp  sref cd cg cg               sg13_lv_pmos w=0.5u l=1u       $ 1/8 of xctat_b, 19 nA
xsref1t    sref sref sr1 vss           sg13_lv_nmos w=0.6u l=2u       $ unit top, gm/ID 31 /V at 4.7 nA
xsref1b    sr1 sref vss vss            sg13_lv_nmos w=0.15u l=16u     $ unit bottom, gm/ID 19 /V
xsref2t    sref sref sr2 vss           sg13_lv_nmos w=0.6u l=2u       $ unit top, gm/ID 31 /V at 4.7 nA
xsref2b    sr2 sref vss vss            sg13_lv_nmos w=0.15u l=16u     $ unit bottom, gm/ID 19 /V
xsref3t    sref sref sr3 vss           sg13_lv_nmos w=0.6u l=2u       $ unit top, gm/ID 31 /V at 4.7 nA
xsref3b    sr3 sref vss vss            sg13_lv_nmos w=0.15u l=16u     $ unit bottom, gm/ID 19 /V
xsref4t    sref sref sr4 vss           sg13_lv_nmos w=0.6u l=2u       $ unit top, gm/ID 31 /V at 4.7 nA
xsref4b    sr4 sref vss vss            sg13_lv_nmos w=0.15u l=16u     $ unit bottom, gm/ID 19 /V

* clamp, four units, generated (gen_bias_units.py clamp)
xclamp1    slope slope vdd vdd         sg13_lv_pmos w=1u l=2u         $ unit, gm/ID 31 /V at 1.3 nA
xclamp2    slope slope vdd vdd         sg13_lv_pmos w=1u l=2u         $ unit, gm/ID 31 /V at 1.3 nA
xclamp3    slope slope vdd vdd         sg13_lv_pmos w=1u l=2u         $ unit, gm/ID 31 /V at 1.3 nA
xclamp4    slope slope vdd vdd         sg13_lv_pmos w=1u l=2u         $ unit, gm/ID 31 /V at 1.3 nA
xslope_bt  slope sref sb vss           sg13_lv_nmos w=0.6u l=2u       $ standing 5 nA, one sref unit
xslope_bb  sb sref vss vss             sg13_lv_nmos w=0.3u l=32u      $ unit bottom
xcslope    slope vss                   cap_cmim     w=14u l=14u       $ 294 fF, 3.2 nA at 10.8 mV/us

* copy, three units against one sink unit, generated (gen_bias_units.py copy)
xcopy1     rising slope vdd vdd        sg13_lv_pmos w=1u l=2u         $ unit of the clamp
xcopy2     rising slope vdd vdd        sg13_lv_pmos w=1u l=2u         $ unit of the clamp
xcopy3     rising slope vdd vdd        sg13_lv_pmos w=1u l=2u         $ unit of the clamp
xrise_t    rising sref rt vss          sg13_lv_nmos w=0.6u l=2u       $ one sref unit
xrise_b    rt sref vss vss             sg13_lv_nmos w=0.3u l=32u      $ unit bottom
xslope_off rising enb vss vss          sg13_lv_nmos w=0.3u l=0.13u    $ holds rising low while EN is low

* ----------------------------------------------------------------------------
* Release logic
* ----------------------------------------------------------------------------
* por_n is high when sense is high, both supply flags are low, EN is high and
* rising is low or disarmed. The first release disarms the rising detector,
* because a supply step of tens of millivolts after release would otherwise
* reset the logic. EN low or a supply flag arms it again, so the level
* detectors alone act as the brown-out reset.

* supply_ok = NOR(vflag, ioflag)
xn1p1      n1a vflag vdd vdd           sg13_lv_pmos w=0.6u l=0.13u    $ NOR stack, twice the nMOS width
xn1p2      supply_ok ioflag n1a vdd    sg13_lv_pmos w=0.6u l=0.13u    $ NOR stack
xn1n1      supply_ok vflag vss vss     sg13_lv_nmos w=0.3u l=0.13u    $ minimum
xn1n2      supply_ok ioflag vss vss    sg13_lv_nmos w=0.3u l=0.13u    $ minimum

* clear = NAND(supply_ok, en)
xclr_p1    clear supply_ok vdd vdd     sg13_lv_pmos w=0.3u l=0.13u    $ minimum
xclr_p2    clear en vdd vdd            sg13_lv_pmos w=0.3u l=0.13u    $ minimum
xclr_n1    clear supply_ok c1 vss      sg13_lv_nmos w=0.6u l=0.13u    $ NAND stack
xclr_n2    c1 en vss vss               sg13_lv_nmos w=0.6u l=0.13u    $ NAND stack

* disarm latch, reset-dominant: released = NOR(clear, armed), armed = NOR(por_n, released)
xrel_p1    r1 clear vdd vdd            sg13_lv_pmos w=0.6u l=0.13u    $ NOR stack
xrel_p2    released armed r1 vdd       sg13_lv_pmos w=0.6u l=0.13u    $ NOR stack
xrel_n1    released clear vss vss      sg13_lv_nmos w=0.3u l=0.13u    $ minimum
xrel_n2    released armed vss vss      sg13_lv_nmos w=0.3u l=0.13u    $ minimum
xarm_p1    a1 por_n vdd vdd            sg13_lv_pmos w=0.6u l=0.13u    $ NOR stack
xarm_p2    armed released a1 vdd       sg13_lv_pmos w=0.6u l=0.13u    $ NOR stack
xarm_n1    armed por_n vss vss         sg13_lv_nmos w=0.3u l=0.13u    $ minimum
xarm_n2    armed released vss vss      sg13_lv_nmos w=0.3u l=0.13u    $ minimum

* steady = NOR(enb, AND(rising, armed))
xn2p1      n2a rising vdd vdd          sg13_lv_pmos w=0.6u l=0.13u    $ stack with xn2p2
xn2p1a     n2a armed vdd vdd           sg13_lv_pmos w=0.6u l=0.13u    $ beside xn2p1
xn2p2      steady enb_logic n2a vdd    sg13_lv_pmos w=0.6u l=0.13u    $ stack
xn2n1      steady rising n2b vss       sg13_lv_nmos w=0.6u l=0.13u    $ AND stack
xn2n1a     n2b armed vss vss           sg13_lv_nmos w=0.6u l=0.13u    $ AND stack
xn2n2      steady enb_logic vss vss    sg13_lv_nmos w=0.3u l=0.13u    $ minimum

* release_b = NAND(sense, supply_ok, steady)
xn3p1      release_b sense vdd vdd     sg13_lv_pmos w=0.3u l=0.13u    $ minimum
xn3p2      release_b supply_ok vdd vdd sg13_lv_pmos w=0.3u l=0.13u    $ minimum
xn3p3      release_b steady vdd vdd    sg13_lv_pmos w=0.3u l=0.13u    $ minimum
xn3n1      release_b sense n3a vss     sg13_lv_nmos w=0.6u l=0.13u    $ NAND stack of three
xn3n2      n3a supply_ok n3b vss       sg13_lv_nmos w=0.6u l=0.13u    $ NAND stack of three
xn3n3      n3b steady vss vss          sg13_lv_nmos w=0.6u l=0.13u    $ NAND stack of three

* output
xout_p     por_n release_b vdd vdd     sg13_lv_pmos w=1u l=0.13u      $ drives the logic's reset input
xout_n     por_n release_b vss vss     sg13_lv_nmos w=0.5u l=0.13u    $ drives the logic's reset input

.ends unamux_bias
