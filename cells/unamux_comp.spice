* ============================================================================
* unamux_comp.spice     StrongARM comparator, coupling capacitor, VMID
* ============================================================================
.subckt unamux_comp sig strobe rst div_en dec vdd vss

* ----------------------------------------------------------------------------
* Coupling capacitor and sampled reference
* ----------------------------------------------------------------------------
* The reference input is not VMID itself but a sample of it on ref, taken by
* a copy of the sense reset. The OUT swing of phase A pulls VMID through
* C_AC, and VMID was still recovering at release, which moved the threshold
* by about 2.5 mV at ss_cold with the direction of the previous bit.
xcac    sense   sig     cap_cmim w=11.6u l=11.6u                 $ C_AC 0.20 pF, bottom plate on the driven side
xcref   ref     vss     cap_cmim w=11.1u l=11.1u                 $ 0.185 pF, C_AC in series with 2 pF, so the tail kick is common mode
xrstinp rstb    rst     vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u    $ drives two 1u gates
xrstinn rstb    rst     vss  vss sg13_lv_nmos w=0.15u l=0.13u    $ drives two 1u gates
xrstn   sense   rst     vmid vss sg13_lv_nmos w=1u    l=0.13u    $ with xrstp 112 kOhm at ss_cold and 0.54 V, where 0.3u gave 650 kOhm
xrstp   sense   rstb    vmid vdd sg13_lv_pmos w=1u    l=0.13u    $ as xrstn, closes the mid-supply gap of the nMOS
xrefn   ref     rst     vmid vss sg13_lv_nmos w=1u    l=0.13u    $ copy of xrstn, its charge matches on ref
xrefp   ref     rstb    vmid vdd sg13_lv_pmos w=1u    l=0.13u    $ copy of xrstp

* ----------------------------------------------------------------------------
* VMID divider
* ----------------------------------------------------------------------------
xdivinp div_enb div_en  vdd  vdd sg13_lv_pmos w=0.3u  l=0.13u    $ drives one 1u gate
xdivinn div_enb div_en  vss  vss sg13_lv_nmos w=0.15u l=0.13u    $ drives one 1u gate
xdivp   top     div_enb vdd  vdd sg13_lv_pmos w=1u    l=0.13u    $ Ron a small part of 2.2 MOhm, VMID within 0.03 % of VDD/2
xrtop   top     vmid    vss  rhigh w=0.5u l=28u b=11             $ 1.1 MOhm at tt (1360 Ohm/sq), 1.0 uA at ff_hot and 1.32 V
xrbot   vmid    bottom  vss  rhigh w=0.5u l=28u b=11             $ as xrtop
xdivn   bottom  div_en  vss  vss sg13_lv_nmos w=0.5u  l=0.13u    $ as xdivp
xcmid   vmid    vss     cap_cmim w=10u l=10u                     $ 0.15 pF, within 1 % of VDD/2 0.73 us after enable at ss_cold

* ----------------------------------------------------------------------------
* StrongARM
* ----------------------------------------------------------------------------
xtail   tail        strobe      vss         vss sg13_lv_nmos w=2u l=0.2u      $ decision 1.2 ns at ss_cold with 1 mV, speed to spare
xins    drain_sense sense       tail        vss sg13_lv_nmos w=6u l=0.5u ng=2 $ 3 um2 for offset sigma 4.1 mV, gm/ID 5.7 /V at 221 uA as evaluation starts (tt)
xinm    drain_mid   ref         tail        vss sg13_lv_nmos w=6u l=0.5u ng=2 $ as xins
xlns    latch_sense latch_mid   drain_sense vss sg13_lv_nmos w=2u l=0.3u      $ 1u/0.2u with a 2 um2 pair gave offset sigma 5.7 mV
xlnm    latch_mid   latch_sense drain_mid   vss sg13_lv_nmos w=2u l=0.3u      $ as xlns
xlps    latch_sense latch_mid   vdd         vdd sg13_lv_pmos w=2u l=0.3u      $ as xlns
xlpm    latch_mid   latch_sense vdd         vdd sg13_lv_pmos w=2u l=0.3u      $ as xlns
xpls    latch_sense strobe      vdd         vdd sg13_lv_pmos w=0.5u l=0.13u   $ precharge, 0.5 us to do it
xplm    latch_mid   strobe      vdd         vdd sg13_lv_pmos w=0.5u l=0.13u   $ as xpls
xpds    drain_sense strobe      vdd         vdd sg13_lv_pmos w=0.5u l=0.13u   $ as xpls, clears the pair's drains of the last decision
xpdm    drain_mid   strobe      vdd         vdd sg13_lv_pmos w=0.5u l=0.13u   $ as xpds

* ----------------------------------------------------------------------------
* SR latch and output
* ----------------------------------------------------------------------------
* Inverters isolate the StrongARM from the latch. With NAND latch gates on
* its outputs the load followed the stored state, a hysteresis of 13 mV.
xsetp   set    latch_sense vdd vdd sg13_lv_pmos w=0.5u l=0.13u   $ same load on both outputs in every state
xsetn   set    latch_sense vss vss sg13_lv_nmos w=0.3u l=0.13u   $ as xsetp
xclrp   clear  latch_mid   vdd vdd sg13_lv_pmos w=0.5u l=0.13u   $ as xsetp
xclrn   clear  latch_mid   vss vss sg13_lv_nmos w=0.3u l=0.13u   $ as xsetp

xqp1    qp     clear       vdd vdd sg13_lv_pmos w=1u   l=0.13u   $ NOR, series pMOS doubled
xqp2    q      qb          qp  vdd sg13_lv_pmos w=1u   l=0.13u   $ as xqp1
xqn1    q      clear       vss vss sg13_lv_nmos w=0.3u l=0.13u   $ NOR, minimum
xqn2    q      qb          vss vss sg13_lv_nmos w=0.3u l=0.13u   $ as xqn1
xqbp1   qbp    set         vdd vdd sg13_lv_pmos w=1u   l=0.13u   $ as xqp1
xqbp2   qb     q           qbp vdd sg13_lv_pmos w=1u   l=0.13u   $ as xqp1
xqbn1   qb     set         vss vss sg13_lv_nmos w=0.3u l=0.13u   $ as xqn1
xqbn2   qb     q           vss vss sg13_lv_nmos w=0.3u l=0.13u   $ as xqn1

xoutp   dec    qb          vdd vdd sg13_lv_pmos w=1u   l=0.13u   $ drives the logic's input
xoutn   dec    qb          vss vss sg13_lv_nmos w=0.5u l=0.13u   $ as xoutp
.ends unamux_comp
