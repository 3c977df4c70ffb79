* ============================================================================
* unamux_dac.spice     7-bit binary pMOS current-steering trim DAC
* ============================================================================
.subckt unamux_dac d0 d1 d2 d3 d4 d5 d6 half idac foldp foldn vdd vss

* ----------------------------------------------------------------------------
* Master
* ----------------------------------------------------------------------------
* The master takes 200 nA at a third of the unit length, so its gm charges the
* 128 unit gates in about 1 us. Its width is the one ratio that sets Iu.
xmaster     idac idac vdd vdd     sg13_lv_pmos w=56u l=5u ng=4    $ 200 nA, gm/ID 28 /V, Iu 1.55 nA at tt

* ----------------------------------------------------------------------------
* Code inverters
* ----------------------------------------------------------------------------
xinv_d0_p   d0_b d0 vdd vdd       sg13_lv_pmos w=0.5u l=0.13u     $ inverter, drives two switch gates
xinv_d0_n   d0_b d0 vss vss       sg13_lv_nmos w=0.3u l=0.13u     $ inverter, drives two switch gates
xinv_d1_p   d1_b d1 vdd vdd       sg13_lv_pmos w=0.5u l=0.13u     $ inverter, drives two switch gates
xinv_d1_n   d1_b d1 vss vss       sg13_lv_nmos w=0.3u l=0.13u     $ inverter, drives two switch gates
xinv_d2_p   d2_b d2 vdd vdd       sg13_lv_pmos w=0.5u l=0.13u     $ inverter, drives two switch gates
xinv_d2_n   d2_b d2 vss vss       sg13_lv_nmos w=0.3u l=0.13u     $ inverter, drives two switch gates
xinv_d3_p   d3_b d3 vdd vdd       sg13_lv_pmos w=0.5u l=0.13u     $ inverter, drives two switch gates
xinv_d3_n   d3_b d3 vss vss       sg13_lv_nmos w=0.3u l=0.13u     $ inverter, drives two switch gates
xinv_d4_p   d4_b d4 vdd vdd       sg13_lv_pmos w=0.5u l=0.13u     $ inverter, drives two switch gates
xinv_d4_n   d4_b d4 vss vss       sg13_lv_nmos w=0.3u l=0.13u     $ inverter, drives two switch gates
xinv_d5_p   d5_b d5 vdd vdd       sg13_lv_pmos w=0.5u l=0.13u     $ inverter, drives two switch gates
xinv_d5_n   d5_b d5 vss vss       sg13_lv_nmos w=0.3u l=0.13u     $ inverter, drives two switch gates
xinv_d6_p   d6_b d6 vdd vdd       sg13_lv_pmos w=0.5u l=0.13u     $ inverter, drives two switch gates
xinv_d6_n   d6_b d6 vss vss       sg13_lv_nmos w=0.3u l=0.13u     $ inverter, drives two switch gates
xinv_half_p half_b half vdd vdd   sg13_lv_pmos w=0.5u l=0.13u     $ inverter, drives two switch gates
xinv_half_n half_b half vss vss   sg13_lv_nmos w=0.3u l=0.13u     $ inverter, drives two switch gates

* ----------------------------------------------------------------------------
* Binary bits
* ----------------------------------------------------------------------------
* Every unit is its own 15 um2 instance at gm/ID 30 /V and 1 nA, so the VT
* term alone (2.2 mV um) gives an estimated 1.7 % of current sigma. The
* steering pair of bit k is 2^k times 0.15 um wide, so every bit node sits at
* the same voltage and the units see the same VDS (equal switches left
* 0.13 LSB of DNL at ff_hot).

* bit 0, 1 unit
xunit0_0    bit0 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xsteer0_p   foldp d0_b bit0 vdd   sg13_lv_pmos w=0.15u l=0.5u     $ steer, 1 nA at gm/ID 31 /V
xsteer0_n   foldn d0 bit0 vdd     sg13_lv_pmos w=0.15u l=0.5u     $ steer, 1 nA at gm/ID 31 /V

* bit 1, 2 units
xunit1_0    bit1 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit1_1    bit1 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xsteer1_p   foldp d1_b bit1 vdd   sg13_lv_pmos w=0.3u l=0.5u      $ steer, 2 nA at gm/ID 31 /V
xsteer1_n   foldn d1 bit1 vdd     sg13_lv_pmos w=0.3u l=0.5u      $ steer, 2 nA at gm/ID 31 /V

* bit 2, 4 units
xunit2_0    bit2 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit2_1    bit2 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit2_2    bit2 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit2_3    bit2 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xsteer2_p   foldp d2_b bit2 vdd   sg13_lv_pmos w=0.6u l=0.5u      $ steer, 4 nA at gm/ID 31 /V
xsteer2_n   foldn d2 bit2 vdd     sg13_lv_pmos w=0.6u l=0.5u      $ steer, 4 nA at gm/ID 31 /V

* bit 3, 8 units
xunit3_0    bit3 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit3_1    bit3 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit3_2    bit3 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit3_3    bit3 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit3_4    bit3 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit3_5    bit3 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit3_6    bit3 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit3_7    bit3 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xsteer3_p   foldp d3_b bit3 vdd   sg13_lv_pmos w=1.2u l=0.5u      $ steer, 8 nA at gm/ID 31 /V
xsteer3_n   foldn d3 bit3 vdd     sg13_lv_pmos w=1.2u l=0.5u      $ steer, 8 nA at gm/ID 31 /V

* bit 4, 16 units
xunit4_0    bit4 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit4_1    bit4 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit4_2    bit4 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit4_3    bit4 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit4_4    bit4 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit4_5    bit4 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit4_6    bit4 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit4_7    bit4 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit4_8    bit4 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit4_9    bit4 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit4_10   bit4 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit4_11   bit4 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit4_12   bit4 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit4_13   bit4 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit4_14   bit4 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit4_15   bit4 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xsteer4_p   foldp d4_b bit4 vdd   sg13_lv_pmos w=2.4u l=0.5u ng=2 $ steer, 16 nA at gm/ID 31 /V
xsteer4_n   foldn d4 bit4 vdd     sg13_lv_pmos w=2.4u l=0.5u ng=2 $ steer, 16 nA at gm/ID 31 /V

* bit 5, 32 units
xunit5_0    bit5 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit5_1    bit5 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit5_2    bit5 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit5_3    bit5 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit5_4    bit5 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit5_5    bit5 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit5_6    bit5 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit5_7    bit5 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit5_8    bit5 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit5_9    bit5 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit5_10   bit5 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit5_11   bit5 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit5_12   bit5 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit5_13   bit5 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit5_14   bit5 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit5_15   bit5 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit5_16   bit5 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit5_17   bit5 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit5_18   bit5 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit5_19   bit5 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit5_20   bit5 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit5_21   bit5 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit5_22   bit5 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit5_23   bit5 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit5_24   bit5 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit5_25   bit5 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit5_26   bit5 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit5_27   bit5 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit5_28   bit5 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit5_29   bit5 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit5_30   bit5 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit5_31   bit5 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xsteer5_p   foldp d5_b bit5 vdd   sg13_lv_pmos w=4.8u l=0.5u ng=2 $ steer, 32 nA at gm/ID 31 /V
xsteer5_n   foldn d5 bit5 vdd     sg13_lv_pmos w=4.8u l=0.5u ng=2 $ steer, 32 nA at gm/ID 31 /V

* bit 6, 64 units
xunit6_0    bit6 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit6_1    bit6 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit6_2    bit6 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit6_3    bit6 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit6_4    bit6 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit6_5    bit6 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit6_6    bit6 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit6_7    bit6 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit6_8    bit6 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit6_9    bit6 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit6_10   bit6 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit6_11   bit6 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit6_12   bit6 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit6_13   bit6 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit6_14   bit6 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit6_15   bit6 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit6_16   bit6 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit6_17   bit6 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit6_18   bit6 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit6_19   bit6 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit6_20   bit6 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit6_21   bit6 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit6_22   bit6 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit6_23   bit6 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit6_24   bit6 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit6_25   bit6 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit6_26   bit6 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit6_27   bit6 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit6_28   bit6 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit6_29   bit6 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit6_30   bit6 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit6_31   bit6 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit6_32   bit6 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit6_33   bit6 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit6_34   bit6 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit6_35   bit6 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit6_36   bit6 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit6_37   bit6 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit6_38   bit6 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit6_39   bit6 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit6_40   bit6 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit6_41   bit6 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit6_42   bit6 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit6_43   bit6 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit6_44   bit6 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit6_45   bit6 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit6_46   bit6 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit6_47   bit6 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit6_48   bit6 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit6_49   bit6 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit6_50   bit6 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit6_51   bit6 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit6_52   bit6 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit6_53   bit6 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit6_54   bit6 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit6_55   bit6 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit6_56   bit6 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit6_57   bit6 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit6_58   bit6 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit6_59   bit6 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit6_60   bit6 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit6_61   bit6 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit6_62   bit6 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xunit6_63   bit6 idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xsteer6_p   foldp d6_b bit6 vdd   sg13_lv_pmos w=9.6u l=0.5u ng=4 $ steer, 64 nA at gm/ID 31 /V
xsteer6_n   foldn d6 bit6 vdd     sg13_lv_pmos w=9.6u l=0.5u ng=4 $ steer, 64 nA at gm/ID 31 /V

* ----------------------------------------------------------------------------
* Half-LSB cell
* ----------------------------------------------------------------------------
* With half low the unit is dumped to VSS, so neither fold node sees it.
xunit_half  bith idac vdd vdd     sg13_lv_pmos w=1u l=15u         $ unit, 15 um2 for 2 % matching
xsteerh_n   foldn half_b bith vdd sg13_lv_pmos w=0.15u l=0.5u     $ steer, as bit 0
xsteerh_d   vss half bith vdd     sg13_lv_pmos w=0.15u l=0.5u     $ dump, as bit 0

.ends unamux_dac
