# unamux_bias: current with EN low at ff_hot

## Failure

With EN low the block drew 116 nA from VDD at ff_hot (1.7 nA at tt), and iota still sank 6.6 nA from the OTA master.

## Cause

Pulling gp to VDD and gn to VSS leaves lv devices at zero gate drive, and at ff and 105 C those leak heavily. The eight pair units leaked 6.4 nA each into gn, the nMOS mirror leaked from gp, and the kick enable and the output switches (L = 0.13 um) leaked with the full supply across them.

## Fix

Series pMOS switches (gate on enb) open the pair and mirror branches. The kick enable moved to L = 1 um, and the iota, idac and VDD-stack switches to L = 0.5 um or 1 um. The sense copy was cut to a quarter finger. Longer L made the enable inverter's nMOS leak more (the short device has the higher threshold), so it stays at 0.13 um.

## Run

bias testbench at ff_hot: idd_off_na = 42.8 and iota_off_na = 0.77 (from 116 and 6.6). At tt idd_off_na = 1.7.
