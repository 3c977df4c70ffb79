* ============================================================================
* unamux_ota.spice     bulk-driven Miller OTA, folded self-cascode load
* ============================================================================

.subckt unamux_ota inp inn out iota cc_on foldp foldn vdd vss

* ----------------------------------------------------------------------------
* Bias master and pMOS mirrors
* ----------------------------------------------------------------------------
* Mirror fingers are 2 um long, and a 1.2 um finger carries 0.25 uA at 0.5 uA into iota.
xmaster     iota     iota vdd vdd sg13_lv_pmos w=2.4u  l=2u ng=2 $ 0.5 uA master, gm/ID 16 /V, VSDsat 0.13 V
xtailleft   tail     iota vdd vdd sg13_lv_pmos w=9.6u  l=2u ng=8 $ 2.0 uA tail half, VSD 0.72 V at tt
xtailright  tail     iota vdd vdd sg13_lv_pmos w=9.6u  l=2u ng=8 $ 2.0 uA tail half, matched to xtailleft
xrepfold    replica  iota vdd vdd sg13_lv_pmos w=2.4u  l=2u ng=2 $ 0.5 uA, a quarter of the 2.0 uA that each pair side folds
xreptop     vbn      iota vdd vdd sg13_lv_pmos w=0.84u l=2u ng=1 $ 0.18 uA, a quarter of the 0.78 uA cascode current, sets the fold mirror current
xsinkfeed   sinkbias iota vdd vdd sg13_lv_pmos w=3.2u  l=2u ng=2 $ 0.67 uA into the output sink diode; 2 degrees of margin on the drawn OTA at ff_hot
xgatefeed   gatebias iota vdd vdd sg13_lv_pmos w=1.2u  l=2u ng=1 $ 0.25 uA into the gate follower sink diode

* ----------------------------------------------------------------------------
* Input pair, driven on the wells
* ----------------------------------------------------------------------------
* Each side is two instances in their own wells, for an ABBA layout.
xinn1       foldp gate tail inn sg13_lv_pmos w=120u l=1u ng=24 $ 1.0 uA, gm/ID 31 /V, gmb/ID 5.6 /V at 0.6 V, 120 um2 gate
xinn2       foldp gate tail inn sg13_lv_pmos w=120u l=1u ng=24 $ matched to xinn1
xinp1       foldn gate tail inp sg13_lv_pmos w=120u l=1u ng=24 $ matched to xinn1
xinp2       foldn gate tail inp sg13_lv_pmos w=120u l=1u ng=24 $ matched to xinn1

* ----------------------------------------------------------------------------
* Self-cascode fold sinks
* ----------------------------------------------------------------------------
* The lower device sits in triode at 0.15 V, so the fold nodes leave the pair
* 0.2 V of drain-source voltage at ff_hot with a 0.25 V input.
xsinkp1     foldp  vbn vss   vss sg13_lv_nmos w=1u l=12u $ 0.70 uA, gm/ID 6.8 /V in triode, low gm over the pair's gmb for offset
xsinkp2     foldp  vbn vss   vss sg13_lv_nmos w=1u l=12u $ matched to xsinkp1
xsinkp3     foldp  vbn vss   vss sg13_lv_nmos w=1u l=12u $ matched to xsinkp1
xsinkp4     foldp  vbn vss   vss sg13_lv_nmos w=1u l=12u $ matched to xsinkp1
xcascp1     mirror vbn foldp vss sg13_lv_nmos w=1u l=6u  $ 0.18 uA, gm/ID 18 /V, passes 0.6 of the fold signal current on
xcascp2     mirror vbn foldp vss sg13_lv_nmos w=1u l=6u  $ matched to xcascp1
xcascp3     mirror vbn foldp vss sg13_lv_nmos w=1u l=6u  $ matched to xcascp1
xcascp4     mirror vbn foldp vss sg13_lv_nmos w=1u l=6u  $ matched to xcascp1
xsinkn1     foldn  vbn vss   vss sg13_lv_nmos w=1u l=12u $ matched to xsinkp1
xsinkn2     foldn  vbn vss   vss sg13_lv_nmos w=1u l=12u $ matched to xsinkp1
xsinkn3     foldn  vbn vss   vss sg13_lv_nmos w=1u l=12u $ matched to xsinkp1
xsinkn4     foldn  vbn vss   vss sg13_lv_nmos w=1u l=12u $ matched to xsinkp1
xcascn1     first  vbn foldn vss sg13_lv_nmos w=1u l=6u  $ matched to xcascp1
xcascn2     first  vbn foldn vss sg13_lv_nmos w=1u l=6u  $ matched to xcascp1
xcascn3     first  vbn foldn vss sg13_lv_nmos w=1u l=6u  $ matched to xcascp1
xcascn4     first  vbn foldn vss sg13_lv_nmos w=1u l=6u  $ matched to xcascp1

* ----------------------------------------------------------------------------
* Fold mirror
* ----------------------------------------------------------------------------
* The mirror's own noise reaches the input undivided by the fold, so each
* side is degenerated to gm R near 1. A longer mirror did the same but raised
* its VSG 0.3 V over the driver's and left xmirrorn in triode at ff_hot.
xmirrorp    mirror mirror msrcp vdd sg13_lv_pmos w=8u l=2u ng=2 $ 0.73 uA, gm/ID 20 /V, 2 um length trades offset against the mirror pole
xmirrorn    first  mirror msrcn vdd sg13_lv_pmos w=8u l=2u ng=2 $ matched to xmirrorp
xrmirp      vdd    msrcp  vss rhigh w=1u l=48u b=0 $ 65 kOhm, 50 mV at tt; 1 um wide for matching, leaves xmirrorn 0.2 V of VSD at ff_hot
xrmirn      vdd    msrcn  vss rhigh w=1u l=48u b=0 $ matched to xrmirp

* ----------------------------------------------------------------------------
* Sink replica and gate bias
* ----------------------------------------------------------------------------
* The pair's gates follow the replica fold node, so the pair keeps 0.2 V of
* drain-source voltage and the common source stays within 0.42 to 0.58 V over
* corners and inputs. A follower drives the gates because a rail-to-0.6 V step
* on inn couples about 0.1 V into them, and they must settle inside phase A.
xrepsink    replica vbn vss     vss sg13_lv_nmos w=1u l=12u $ one unit of xsinkp1 at the same current, 0.69 uA
xrepcasc    vbn     vbn replica vss sg13_lv_nmos w=1u l=6u  $ one unit of xcascp1, diode, sets vbn
xfollower   vdd     vbn gate    vss sg13_lv_nmos w=2u l=1u  $ 0.49 uA, gm/ID 26 /V, 80 kOhm gate drive, gate 0.02 to 0.08 V above the fold nodes
xgatesinkb  gatemid gatebias vss     vss sg13_lv_nmos w=1u l=2u  ng=2 $ 0.49 uA, two units of xgatediodeb
xgatesinkt  gate    gatebias gatemid vss sg13_lv_nmos w=4u l=0.5u ng=2 $ two units of xgatediodet
xgatediodeb gatebiasmid gatebias vss         vss sg13_lv_nmos w=0.5u l=2u  $ 0.25 uA, self-cascode diode, gm/ID 15 /V
xgatediodet gatebias    gatebias gatebiasmid vss sg13_lv_nmos w=2u   l=0.5u $ upper device, gm/ID 29 /V

* ----------------------------------------------------------------------------
* Second stage
* ----------------------------------------------------------------------------
* The first-stage output sits one pMOS VSG below VDD, as the mirror does, so
* the second stage is a pMOS common source with a self-cascode nMOS sink.
xdriver     out      first    vdd     vdd sg13_lv_pmos w=20u l=0.3u ng=20 $ 7.0 uA, gm/ID 23 /V, 160 uS; narrow to keep its gate-drain overlap, the Miller cap of phase B, small
xsinkdiodeb sinkmid  sinkbias vss     vss sg13_lv_nmos w=1u  l=2u   ng=2  $ 0.67 uA, self-cascode diode, gm/ID 14 /V
xsinkdiodet sinkbias sinkbias sinkmid vss sg13_lv_nmos w=4u  l=0.5u ng=2  $ upper device, gm/ID 28 /V
xoutsinkb   outmid   sinkbias vss     vss sg13_lv_nmos w=10u l=2u   ng=20 $ 7.0 uA, ten times the diode, sets the falling slew at I/(CL + Cc)
xoutsinkt   out      sinkbias outmid  vss sg13_lv_nmos w=40u l=0.5u ng=20 $ upper device, 0.74 uS, 2.8 times below xoutsinkb alone, 7 % less current at OUT 0.25 V

* ----------------------------------------------------------------------------
* Miller capacitor and its lift switch
* ----------------------------------------------------------------------------
xccinvp     ccoff    cc_on vdd      vdd sg13_lv_pmos w=0.5u l=0.13u $ minimum inverter for the switch's pMOS gate
xccinvn     ccoff    cc_on vss      vss sg13_lv_nmos w=0.3u l=0.13u $ minimum inverter
xccswn      first    cc_on ccswitch vss sg13_lv_nmos w=0.5u l=0.13u $ minimum size for charge, conducts with the first stage at 0.65 to 1.05 V
xccswp      first    ccoff ccswitch vdd sg13_lv_pmos w=1u   l=0.13u $ minimum size for charge, VSG 0.65 V and more
xrz         ccswitch ccres vss rsil w=0.5u l=50u b=47 $ 33 kOhm, 4770 squares, five times 1/gm of xdriver at tt, so the zero adds phase at ff_hot
xcc         ccres    out   cap_cmim w=23.5u l=23.5u $ 0.83 pF, GBW 1.36 MHz at tt and 0.71 MHz at ss_cold, 0.6 V, 2 pF

.ends unamux_ota
