open-loop figures of the buffer amplifier
* ============================================================================
* ota_open.sp     gain, offset, fold trim gain and phase-B gain, unamux_ota
* ============================================================================

.include cells/unamux_ota.spice

.param vin   = 0.6
.param cload = 2e-12
.param vhold = 0.6
.param t0    = 3u

* Phase B is read from the difference of two runs a few tens of uV apart,
* so the operating point must be solved far below the default tolerance.
.options reltol=1e-6 vntol=1e-9 abstol=1e-15

* ----------------------------------------------------------------------------
* Bias stand-in
* ----------------------------------------------------------------------------
* Weak-inversion beta multiplier on rhigh, so that the bias current follows
* T/R over the corners as the channel's reference does.
.subckt bench_bias iota pgate vdd vss
xn1  n1   n1 vss vss sg13_lv_nmos w=4u l=2u
xn2a n2   n1 nr  vss sg13_lv_nmos w=4u l=2u
xn2b n2   n1 nr  vss sg13_lv_nmos w=4u l=2u
xn2c n2   n1 nr  vss sg13_lv_nmos w=4u l=2u
xn2d n2   n1 nr  vss sg13_lv_nmos w=4u l=2u
xn2e n2   n1 nr  vss sg13_lv_nmos w=4u l=2u
xn2f n2   n1 nr  vss sg13_lv_nmos w=4u l=2u
xn2g n2   n1 nr  vss sg13_lv_nmos w=4u l=2u
xn2h n2   n1 nr  vss sg13_lv_nmos w=4u l=2u
xr   nr   vss vss rhigh w=0.5u l=34.5u b=1
xp1  n1   n2 vdd vdd sg13_lv_pmos w=2u l=4u
xp2  n2   n2 vdd vdd sg13_lv_pmos w=2u l=4u
vpg  pgate n2 0
xn3  iota n1 vss vss sg13_lv_nmos w=4u l=2u
.ends bench_bias

* ----------------------------------------------------------------------------
* Trim current stand-in
* ----------------------------------------------------------------------------
* A pMOS mirror of the bias stand-in, about 20 nA at tt, as one DAC source;
* on is low. Its current is read through vsense.
.subckt bench_trim fold pgate on vdd
vsense vdd  top 0
xsrc   mid  pgate top vdd sg13_lv_pmos w=0.4u l=16u
xsw    fold on    mid vdd sg13_lv_pmos w=0.5u l=0.13u
.ends bench_trim

* ----------------------------------------------------------------------------
* Supplies, sources and switch drives
* ----------------------------------------------------------------------------
vdd   vdd   0 {vdd}
vddio vddio 0 {vddio}
vin   src   0 {vin}
vhold hold  0 {vhold}

xbias iota pgate vdd 0 bench_bias
.nodeset v(xbias.n1)=0.25 v(xbias.n2)=0.7

* Phase B: S_SHORT ties INN to the hold source half a cycle before S_FB
* opens and Cc lifts at t0. The hold source stands in for MUXO at the
* balanced level, so the amplifier starts phase B at rest.
vshort gshort 0 pwl(0 0 {t0-0.5u} 0 {t0-0.5u+10n} {vddio})
vfb    gfb    0 pwl(0 {vddio} {t0} {vddio} {t0+10n} 0)
vccon  ccon   0 pwl(0 {vdd} {t0} {vdd} {t0+10n} 0)

xrsrc  src   muxo0 0 rppd w=1u l=77u
xsw    muxo0 vddio muxo 0 sg13_hv_nmos w=2u l=0.45u
xrhold hold  hold0 0 rppd w=1u l=77u
xshrt  hold0 gshort inn 0 sg13_hv_nmos w=2u l=0.45u

* ----------------------------------------------------------------------------
* Buffer and loads
* ----------------------------------------------------------------------------
xota  muxo inn out iota ccon foldp foldn vdd 0 unamux_ota

vtrimp trimp 0 {vdd}
vtrimn trimn 0 {vdd}
xtrimp foldp pgate trimp vdd bench_trim
xtrimn foldn pgate trimn vdd bench_trim

cwellp muxo  0 0.14p
cwelln inn   0 0.14p
cdacp  foldp 0 0.05p
cdacn  foldn 0 0.05p
cload  out   0 {cload}
cac    out   0 0.2p

* loop broken between OUT and S_FB by zero-valued sources
vinj  fbk out   dc 0 ac 0
iinj  0   fbk   dc 0 ac 0
xfb   fbk gfb inn 0 sg13_hv_nmos w=2u l=0.45u

.control
set noaskquit

* offset and fold trim gain, closed loop at DC
op
let offset_mv = (v(out)-v(src))*1e3
let vbal = v(out)
set vbal = "$&vbal"
let supply = v(vdd)
set supply = "$&supply"
alter vtrimp dc = 0
op
let dp = (v(out)-v(src))*1e3 - op1.offset_mv
let ip = i(v.xtrimp.vsense)*1e9
let trimp_mv_per_na = dp/ip
alter vtrimp dc = $supply
alter vtrimn dc = 0
op
let dn = (v(out)-v(src))*1e3 - op1.offset_mv
let in = i(v.xtrimn.vsense)*1e9
let trimn_mv_per_na = dn/in
alter vtrimn dc = $supply

* offset change over the input range
alter vin dc = 0.25
op
let low_mv = (v(out)-v(src))*1e3
alter vin dc = 0.9
op
let cm_shift_mv = (v(out)-v(src))*1e3 - op4.low_mv
let cmrr_db = 20*log10(650/abs(cm_shift_mv))
alter vin dc = 0.6
echo "offset_mv = $&op1.offset_mv"
echo "trimp_na = $&op2.ip"
echo "trimp_mv_per_na = $&op2.trimp_mv_per_na"
echo "trimn_na = $&op3.in"
echo "trimn_mv_per_na = $&op3.trimn_mv_per_na"
echo "cm_shift_mv = $&cm_shift_mv"
echo "cmrr_db = $&cmrr_db"

* open-loop gain through the closed loop, Tian's method
alter vinj acmag = 1
ac dec 20 1 100meg
set first = $curplot
let v1 = v(fbk)
let i1 = i(vinj)
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 1 100meg
let v1 = {$first}.v1
let i1 = {$first}.i1
let v2 = v(fbk)
let i2 = i(vinj)
let gain = -1/(1-1/(2*(i1*v2-v1*i2)+v1+i2))
let gdb = db(gain)
meas ac gbw when gdb=0 fall=1
let gain_db = gdb[0]
let gbw_mhz = gbw/1e6
echo "gain_db = $&gain_db"
echo "gbw_mhz = $&gbw_mhz"
alter iinj acmag = 0

* phase-B gain: hold at the balanced level, then 50 uV above it
alterparam vhold = $vbal
reset
tran 2n 4.2u
meas tran base0 find v(out) at=3u
meas tran base1 find v(out) at=4u
let drift0 = base1 - base0
set base = $curplot
let vstep = $vbal + 50e-6
set vstep = "$&vstep"
alterparam vhold = $vstep
reset
tran 2n 4.2u
meas tran step0 find v(out) at=3u
meas tran step1 find v(out) at=4u
let drift1 = step1 - step0
let phaseb_gain = abs(drift1 - {$base}.drift0)/5e-5
let lift_drift_mv = {$base}.drift0*1e3
echo "phaseb_gain_1us = $&phaseb_gain"
echo "lift_drift_mv = $&lift_drift_mv"
.endc

.end
