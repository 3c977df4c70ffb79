UNAMUX trim DAC reference start after enable
* ============================================================================
* dac_start.sp     trim current settling after EN
* ============================================================================
.include cells/unamux_bias.spice
.include cells/unamux_dac.spice

* Supplies are settled before EN, as in the channel bench.
vdd   vdd   0 pwl(0 0 1u {vdd})
vddio vddio 0 pwl(0 0 1u {vddio})
ven   en_h  0 pwl(0 0 5u 0 5.001u {vdd})
ren   en_h  en 1k

xbias en iota idac por_n vdd vddio 0 unamux_bias
xota  iota iota vdd vdd sg13_lv_pmos w=2.4u l=2u ng=2

* code 0, every unit into foldn
xdac  0 0 0 0 0 0 0 0 idac foldp foldn vdd 0 unamux_dac

* fold-node loads near 0.15 V, fed as the OTA feeds its fold nodes
vm_p    foldp load_p 0
vm_n    foldn load_n 0
xfold_p load_p iota vdd vdd sg13_lv_pmos w=6u l=2u ng=5
xfold_n load_n iota vdd vdd sg13_lv_pmos w=6u l=2u ng=5
xload_p load_p load_p 0 0 sg13_lv_nmos w=40u l=1u ng=8
xload_n load_n load_n 0 0 sg13_lv_nmos w=40u l=1u ng=8

.control
set wr_singlescale
set wr_vecnames
save v(en) i(vm_n)
tran 10n 40u
let itrim = i(vm_n)
wrdata dac_start v(en) itrim
.endc
.end
