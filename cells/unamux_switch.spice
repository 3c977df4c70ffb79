* ============================================================================
* unamux_switch.spice     hv nMOS switch with its level shifter
* ============================================================================
.subckt unamux_switch a b on vdd vddio vss

* input inverter
xinvp  onb   on    vdd   vdd   sg13_lv_pmos w=0.6u  l=0.13u   $ drives one 2u hv gate
xinvn  onb   on    vss   vss   sg13_lv_nmos w=0.3u  l=0.13u   $ drives one 2u hv gate

* level shifter
xpdon  gateb on    vss   vss   sg13_hv_nmos w=2u    l=0.45u   $ 1.08 V gate beats the pMOS at 3.6 V, turn-on 3.3 ns at ss_cold
xpdoff gate  onb   vss   vss   sg13_hv_nmos w=2u    l=0.45u   $ as xpdon, 1u took 4.5 ns at ss_cold against a 0.8u pMOS
xpu    gate  gateb vddio vddio sg13_hv_pmos w=0.3u  l=1u      $ weak, so that the 1.08 V pull-down wins
xpub   gateb gate  vddio vddio sg13_hv_pmos w=0.3u  l=1u      $ as xpu

* off with VDDIO alone
* With VDD absent both pull-downs are off. The coupling cap lifts gateb with a
* VDDIO ramp of 1 to 100 us, and xhold then latches the gate low, so the
* switch powers up open and stays open until VDD drives it.
xhold  gate  gateb vss   vss   sg13_hv_nmos w=0.5u  l=0.45u   $ a quarter of xpdon, so the turn-on still wins
xcup   gateb vddio cap_cmim w=4u l=4u                        $ 24 fF, with xhold the turn-on went from 1.3 to 3.3 ns at ss_cold

* switch
xsw    a     gate  b     vss   sg13_hv_nmos w=1.5u  l=0.6u    $ Ron 2.6 kOhm at ff_hot and 0.9 V, off 9.9 pA at 105 C (6.6 pA/um at L 0.6u)

* injection dummies
* Each takes back half of the switch's channel and overlap charge on its own
* side. Where the far side is a 20 kOhm source nearly all of the charge
* lands on the near side, so only about half of it is cancelled there.
xdumma a     gateb a     vss   sg13_hv_nmos w=0.75u l=0.6u    $ half of xsw, 8.6 fC into 1 pF became 3.6 fC at tt
xdummb b     gateb b     vss   sg13_hv_nmos w=0.75u l=0.6u    $ as xdumma
.ends unamux_switch
