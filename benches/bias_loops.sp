bias_loops testbench: CTAT loop and DAC line start assist step responses
* ============================================================================
* bias_loops.sp     CTAT loop and start assist step responses
* ============================================================================
.include cells/unamux_bias.spice
.include cells/unamux_dac.spice

* Supplies settle before EN, as in the channel bench.
vdd      vdd   0 pwl(0 0 1u {vdd})
vddio    vddio 0 pwl(0 0 1u {vddio})
ven      en_h  0 pwl(0 0 5u 0 5.001u {vdd})
ren      en_h  en 1k

xbias    en iota idac por_n vdd vddio 0 unamux_bias
xota     iota iota vdd vdd sg13_lv_pmos w=2.4u l=2u ng=2

* code 0 into a fold-node load, as in the DAC start bench
xdac     0 0 0 0 0 0 0 0 idac foldp foldn vdd 0 unamux_dac
xfold_p  foldp iota vdd vdd sg13_lv_pmos w=6u l=2u ng=5
xfold_n  foldn iota vdd vdd sg13_lv_pmos w=6u l=2u ng=5
xload_p  foldp foldp 0 0 sg13_lv_nmos w=40u l=1u ng=8
xload_n  foldn foldn 0 0 sg13_lv_nmos w=40u l=1u ng=8

* ---- CTAT loop probe ----
* The loop has no port, so a 1 nA step (4 % of the 27 nA that biases cd) is
* injected at cd, up at 40 us and down at 70 us. From cd to cg the response
* follows T/(1+T), so its overshoot reads the loop's damping.
iprobe   0 xbias.cd pwl(0 0 40u 0 40.01u 1n 70u 1n 70.01u 0)

.save v(en) v(idac) v(xbias.assist_g) v(xbias.cg) v(xbias.cd)

.control
set wr_singlescale
set wr_vecnames
tran 10n 100u 0 20n
wrdata bias_loops v(en) v(idac) v(xbias.assist_g) v(xbias.cg) v(xbias.cd)
.endc
.end
