<!-- written by tools/compare_runs.py from doc/runs/e63aebb and doc/runs/64eccd7; not edited by hand -->

# UNAMUX figures of two sign-off runs

Every row's figure in the sign-off run of e63aebb and in that of 64eccd7 is listed below at each place it runs. A row's tolerance is a tenth of its margin to the nearest limit in the run of e63aebb, or the floor of its unit where that is larger, and 1 % of the figure where the row has no limit. The floors are 0.01 mV, 1 uV, 0.1 uVrms, 0.001 V, 0.01 us, 0.1 deg, 0.1 dB, 0.01 %, 0.01 pp, 0.01 uA, 0.1 pA, 0.01 LSB, 0.01 um, 1 um2, 0.01 ns, and zero for a figure without a unit.

## 1 unamux

The rows of the configuration unamux are listed below.

| Row | Where | Before | After | Change | Tolerance | Unit | Verdict |
|-----|-------|-------:|------:|-------:|----------:|------|---------|
| channel_tt | tt | 0.14239 | 0.14239 | 0 | 0.295761 | mV | within |
| channel | tt | 0.14239 | 0.14239 | 0 | 0.295761 | mV | within |
| channel | ss_cold | 0.155283 | 0.155286 | 3e-06 | 0.294472 | mV | within |
| channel | ff_hot | 0.432259 | 0.432256 | -3e-06 | 0.266774 | mV | within |
| offset_cal | tt sample 1 | 0.0304558 | 0.0304577 | 1.9e-06 | 0.0969544 | mV | within |
| offset_cal | tt sample 2 | 0.0746691 | 0.0746671 | -2e-06 | 0.0925331 | mV | within |
| offset_cal | tt sample 3 | 0.0425774 | 0.042578 | 6e-07 | 0.0957423 | mV | within |
| offset_cal | ss_cold sample 1 | 0.164198 | 0.164195 | -3e-06 | 0.0835802 | mV | within |
| offset_cal | ss_cold sample 2 | 0.0900923 | 0.0900923 | 0 | 0.0909908 | mV | within |
| offset_cal | ss_cold sample 3 | 0.138929 | 0.138928 | -1e-06 | 0.0861071 | mV | within |
| offset_cal | ff_hot sample 1 | 0.126853 | 0.126853 | 0 | 0.0873147 | mV | within |
| offset_cal | ff_hot sample 2 | 0.12223 | 0.122232 | 2e-06 | 0.087777 | mV | within |
| offset_cal | ff_hot sample 3 | 0.0867511 | 0.0867511 | 0 | 0.0913249 | mV | within |
| pretrim_offset | tt, sigma of 30 samples | 2.12754 | 2.12754 | 1.75458e-06 | 0.0212754 | mV | within |
| pretrim_offset | ss_cold, sigma of 30 samples | 2.36085 | 2.36085 | 5.48529e-06 | 0.0236085 | mV | within |
| pretrim_offset | ff_hot, sigma of 30 samples | 1.8535 | 1.8535 | 2.26288e-08 | 0.018535 | mV | within |
| trim_cover | tt, sigma of 30 samples | 0.123286 | 0.123286 | 2.15597e-07 | 0.00989139 |  | within |
| trim_cover | ss_cold, sigma of 30 samples | 0.132789 | 0.13279 | 8.20322e-07 | 0.00894107 |  | within |
| trim_cover | ff_hot, sigma of 30 samples | 0.108541 | 0.108541 | 1.67032e-07 | 0.0113659 |  | within |
| gain_error | tt | 0.0231525 | 0.0231525 | 0 | 0.0576847 | % | within |
| gain_error | ss_cold | 0.00733333 | 0.00733333 | 0 | 0.0592667 | % | within |
| gain_error | ff_hot | 0.0475376 | 0.0475376 | 0 | 0.0552462 | % | within |
| settle | tt | 1.36428 | 1.36515 | 0.00087 | 0.363572 | us | within |
| settle | ss_cold | 2.12706 | 2.12764 | 0.00058 | 0.287294 | us | within |
| settle | ff_hot | 0.77401 | 0.772447 | -0.001563 | 0.422599 | us | within |
| phase_margin | tt cload=1e-12 | 72.1867 | 72.1867 | 0 | 2.21867 | deg | within |
| phase_margin | tt cload=3e-12 | 63.6686 | 63.6686 | 0 | 1.36686 | deg | within |
| phase_margin | ss_cold cload=1e-12 | 82.6633 | 82.6633 | 0 | 3.26633 | deg | within |
| phase_margin | ss_cold cload=3e-12 | 75.3615 | 75.3615 | 0 | 2.53615 | deg | within |
| phase_margin | ff_hot cload=1e-12 | 63.186 | 63.186 | 0 | 1.3186 | deg | within |
| phase_margin | ff_hot cload=3e-12 | 52.5102 | 52.5102 | 0 | 0.25102 | deg | within |
| ready | tt | 35.5012 | 35.5014 | 0.0002 | 0.44988 | us | within |
| ready | ss_cold | 36.5013 | 36.504 | 0.0027 | 0.34987 | us | within |
| ready | ff_hot | 36.5011 | 35.5012 | -0.9999 | 0.34989 | us | beyond |
| core_current | tt | 16.9561 | 16.9587 | 0.0026 | 0.10439 | uA | within |
| off_channels | tt temp=105 | 0.00048694 | 0.00048694 | 0 | 0.0499513 | mV | within |
| off_channels | ss_cold temp=105 | 0.00016014 | 0.00016014 | 0 | 0.049984 | mV | within |
| off_channels | ff_hot temp=105 | 0.001558 | 0.001558 | 0 | 0.0498442 | mV | within |
| noise | tt | 71.3438 | 71.3438 | 0 | 0.86562 | uVrms | within |
| noise | ss_cold | 79.0369 | 79.0369 | 0 | 0.1 | uVrms | within |
| noise | ff_hot | 60.1129 | 60.1129 | 0 | 1.98871 | uVrms | within |
| drift | tt | 2.30296 | 2.30296 | 0 | 0.01 | mV | within |
| drift | ss_cold | 2.27284 | 2.27284 | 0 | 0.01 | mV | within |
| drift | ff_hot | 2.34919 | 2.34919 | 0 | 0.01 | mV | within |
| reference_start | tt ramp_us=1 | 1 | 1 | 0 | 0.002 |  | within |
| reference_start | tt ramp_us=100 | 1 | 1 | 0 | 0.002 |  | within |
| reference_start | ss_cold ramp_us=1 | 1 | 1 | 0 | 0.002 |  | within |
| reference_start | ss_cold ramp_us=100 | 1 | 1 | 0 | 0.002 |  | within |
| reference_start | ff_hot ramp_us=1 | 1 | 1 | 0 | 0.002 |  | within |
| reference_start | ff_hot ramp_us=100 | 1 | 1 | 0 | 0.002 |  | within |
| model_gain_error | tt | 1.55925e-06 | 1.55925e-06 | 0 | 0.0149998 | pp | within |
| model_gain_error | ss_cold | 3.90658e-05 | 3.90658e-05 | 0 | 0.0149961 | pp | within |
| model_gain_error | ff_hot | 0.000261198 | 0.000261198 | 0 | 0.0149739 | pp | within |
| cal_yield | tt | 100 | 100 | 0 | 1 | % | within |
| cal_yield | ss_cold | 100 | 100 | 0 | 1 | % | within |
| cal_yield | ff_hot | 100 | 100 | 0 | 1 | % | within |
| ota_area | the bounding box of unamux_ota | 15742.5 | 15742.5 | 0 | 157.425 | um2 | within |
| logic_bench | tt | 0 | 0 | 0 | 0 |  | within |
| logic_reset | tt | 0 | 0 | 0 | 0 |  | within |
| flow_setup | tt | 98.243 | 98.243 | 0 | 9.8243 | ns | within |
| flow_hold | tt | 0.109 | 0.109 | 0 | 0.0109 | ns | within |
| flow_violations | tt | 0 | 0 | 0 | 0 |  | within |
| phase_a_recovery | tt | 1.09412 | 1.09392 | -0.0002 | 0.090588 | us | within |
| phase_a_recovery | ss_cold | 1.89626 | 1.89619 | -7e-05 | 0.010374 | us | within |
| phase_a_recovery | ff_hot | 0.615334 | 0.616438 | 0.001104 | 0.138467 | us | within |
| por_vdd | tt | 1.2 | 1.2 | 0 | 0.02 | V | within |
| por_vdd | ss_cold | 1.08 | 1.08 | 0 | 0.008 | V | within |
| por_vdd | ff_hot | 1.32 | 1.32 | 0 | 0.032 | V | within |
| por_vddio | tt | 2.62345 | 2.62341 | -4e-05 | 0.012345 | V | within |
| por_vddio | ss_cold | 2.74199 | 2.74196 | -3e-05 | 0.024199 | V | within |
| por_vddio | ff_hot | 2.56848 | 2.56847 | -1e-05 | 0.006848 | V | within |
| por_steady | tt | 0 | 0 | 0 | 0 |  | within |
| por_steady | ss_cold | 0 | 0 | 0 | 0 |  | within |
| por_steady | ff_hot | 0 | 0 | 0 | 0 |  | within |
| reference_start_time | tt ramp_us=1 | 0.694334 | 0.69443 | 9.6e-05 | 0.430567 | us | within |
| reference_start_time | ss_cold ramp_us=1 | 0.869785 | 0.869759 | -2.6e-05 | 0.413021 | us | within |
| reference_start_time | ff_hot ramp_us=1 | 0.545613 | 0.545755 | 0.000142 | 0.445439 | us | within |
| dac_start | tt | 7.09312 | 7.09312 | 0 | 0.290688 | us | within |
| dac_start | ss_cold | 8.07325 | 8.07325 | 0 | 0.192675 | us | within |
| dac_start | ff_hot | 5.82127 | 5.82127 | 0 | 0.417873 | us | within |
| switch_unpowered | tt | 6.01694 | 6.01694 | 0 | 1.39831 | pA | within |
| switch_unpowered | ss_cold | 6.27715 | 6.27715 | 0 | 1.37229 | pA | within |
| switch_unpowered | ff_hot | 5.64908 | 5.64908 | 0 | 1.43509 | pA | within |
| loop_operating_point | tt cload=1e-12 | 0.960216 | 0.960216 | 0 | 1.90398 | mV | within |
| loop_operating_point | tt cload=3e-12 | 0.960216 | 0.960216 | 0 | 1.90398 | mV | within |
| loop_operating_point | ss_cold cload=1e-12 | 0.662268 | 0.662268 | 0 | 1.93377 | mV | within |
| loop_operating_point | ss_cold cload=3e-12 | 0.662268 | 0.662268 | 0 | 1.93377 | mV | within |
| loop_operating_point | ff_hot cload=1e-12 | 1.52797 | 1.52797 | 0 | 1.8472 | mV | within |
| loop_operating_point | ff_hot cload=3e-12 | 1.52797 | 1.52797 | 0 | 1.8472 | mV | within |
| noise_operating_point | tt | 0.91786 | 0.91786 | 0 | 1.90821 | mV | within |
| noise_operating_point | ss_cold | 0.662268 | 0.662268 | 0 | 1.93377 | mV | within |
| noise_operating_point | ff_hot | 1.36284 | 1.36284 | 0 | 1.86372 | mV | within |
| ready_powerup | tt | 0.0153522 | 0.0153522 | 0 | 0.00846478 | V | within |
| ready_powerup | ss_cold | 0.0193521 | 0.0193521 | 0 | 0.00806479 | V | within |
| ready_powerup | ff_hot | 0.0177285 | 0.0177285 | 3e-08 | 0.00822715 | V | within |
| por_disturb_dips | tt | 0 | 0 | 0 | 0 |  | within |
| por_disturb_dips | ss_cold | 0 | 0 | 0 | 0 |  | within |
| por_disturb_dips | ff_hot | 0 | 0 | 0 | 0 |  | within |
| por_vdd_level | tt | 0.887122 | 0.887115 | -7e-06 | 0.0132878 | V | within |
| por_vdd_level | ss_cold | 0.897114 | 0.897113 | -1e-06 | 0.0122886 | V | within |
| por_vdd_level | ff_hot | 0.996636 | 0.996626 | -1e-05 | 0.0023364 | V | within |
| por_vddio_level | tt | 2.57382 | 2.57378 | -4e-05 | 0.027618 | V | within |
| por_vddio_level | ss_cold | 2.67447 | 2.67441 | -6e-05 | 0.017553 | V | within |
| por_vddio_level | ff_hot | 2.53779 | 2.5377 | -9e-05 | 0.031221 | V | within |
| por_level_chatter | tt | 0 | 0 | 0 | 0 |  | within |
| por_level_chatter | ss_cold | 0 | 0 | 0 | 0 |  | within |
| por_level_chatter | ff_hot | 0 | 0 | 0 | 0 |  | within |
| ctat_loop_overshoot | tt | 6.8233e-05 | 6.8233e-05 | 0 | 0.999993 | % | within |
| ctat_loop_overshoot | ss_cold | 3.15604e-05 | 3.15604e-05 | 0 | 0.999997 | % | within |
| ctat_loop_overshoot | ff_hot | 0.000185417 | 0.000185417 | 0 | 0.999981 | % | within |
| dac_assist_pulses | tt | 1 | 1 | 0 | 0 |  | within |
| dac_assist_pulses | ss_cold | 1 | 1 | 0 | 0 |  | within |
| dac_assist_pulses | ff_hot | 1 | 1 | 0 | 0 |  | within |
| en_ramp_ready | ss_cold io_first=0 | 12.5021 | 12.5049 | 0.0028 | 1.25021 | us | within |
| en_ramp_ready | ff_hot io_first=0 | 22.5018 | 22.5019 | 0.0001 | 2.25018 | us | within |
| en_ramp_error | ss_cold io_first=0 | 0.107303 | 0.107306 | 3e-06 | 0.0892697 | mV | within |
| en_ramp_error | ff_hot io_first=0 | 0.00628944 | 0.00626911 | -2.033e-05 | 0.0993711 | mV | within |
| io_first_ready | tt io_first=1 | 42.5019 | 42.5021 | 0.0002 | 4.25019 | us | within |
| io_first_error | tt io_first=1 | 0.101672 | 0.101673 | 1e-06 | 0.0898328 | mV | within |
| io_first_inputs | tt io_first=1 | 0.237674 | 0.229191 | -0.008483 | 1.97623 | pA | within |
| cal_ends | ss_cold level=0.25 | 0.0853777 | 0.0853767 | -1e-06 | 0.0914622 | mV | within |
| cal_ends | ss_cold level=0.9 | 0.0455351 | 0.0455302 | -4.9e-06 | 0.0954465 | mV | within |
| cal_ends | ff_hot level=0.25 | 0.432259 | 0.432256 | -3e-06 | 0.0567741 | mV | within |
| cal_ends | ff_hot level=0.9 | 0.134789 | 0.134791 | 2e-06 | 0.0865211 | mV | within |
| sel_change | tt | 0.0541265 | 0.0541268 | 3e-07 | 0.0945874 | mV | within |
| sel_change | ss_cold | 0.0455575 | 0.0455722 | 1.47e-05 | 0.0954443 | mV | within |
| dac_dnl | tt, 3sigma of 30 samples | -0.426545 | -0.426764 | -0.00021906 | 0.0273455 | LSB | within |
| dac_dnl | tt, 3sigma of 30 samples | 0.675835 | 0.676122 | 0.000286667 | 0.01 | LSB | within |
| dac_dnl | ss_cold, 3sigma of 30 samples | -0.513169 | -0.513854 | -0.000684795 | 0.0186831 | LSB | within |
| dac_dnl | ss_cold, 3sigma of 30 samples | 0.815072 | 0.815998 | 0.000926189 | 0.01 | LSB | within |
| dac_dnl | ff_hot, 3sigma of 30 samples | -0.324426 | -0.324369 | 5.70239e-05 | 0.0375574 | LSB | within |
| dac_dnl | ff_hot, 3sigma of 30 samples | 0.509393 | 0.509352 | -4.14039e-05 | 0.0190607 | LSB | within |
| por_vdd_level_sigma | tt, sigma of 10 samples | 0.0142799 | 0.0142806 | 7.61229e-07 | 0.001 | V | within |
| por_vddio_level_sigma | tt, sigma of 10 samples | 0.0170077 | 0.0170073 | -3.17213e-07 | 0.00129923 | V | within |
| model_trim_cover | tt | 0.12459 | 0.12459 | 0 | 0.009761 |  | within |
| model_trim_cover | ss_cold | 0.138101 | 0.138101 | 0 | 0.0084099 |  | within |
| model_trim_cover | ff_hot | 0.102961 | 0.102961 | 0 | 0.0119239 |  | within |
| model_offset_cal | tt | 0.650685 | 0.650685 | 0 | 0.0349315 | mV | within |
| model_offset_cal | ss_cold | 0.579124 | 0.579124 | 0 | 0.0420876 | mV | within |
| model_offset_cal | ff_hot | 0.341679 | 0.341679 | 0 | 0.0658321 | mV | within |

## 2 unamux_ota

The rows of the configuration unamux_ota are listed below.

| Row | Where | Before | After | Change | Tolerance | Unit | Verdict |
|-----|-------|-------:|------:|-------:|----------:|------|---------|
| ota_phase_margin | tt cload=1e-12 | 72.1867 | 72.1867 | 0 | 2.21867 | deg | within |
| ota_phase_margin | tt cload=3e-12 | 63.6686 | 63.6686 | 0 | 1.36686 | deg | within |
| ota_phase_margin | ss_cold cload=1e-12 | 82.6633 | 82.6633 | 0 | 3.26633 | deg | within |
| ota_phase_margin | ss_cold cload=3e-12 | 75.3615 | 75.3615 | 0 | 2.53615 | deg | within |
| ota_phase_margin | ff_hot cload=1e-12 | 63.186 | 63.186 | 0 | 1.3186 | deg | within |
| ota_phase_margin | ff_hot cload=3e-12 | 52.5102 | 52.5102 | 0 | 0.25102 | deg | within |
| ota_loop_gain | tt cload=1e-12 | 71.8786 | 71.8786 | 0 | 0.58786 | dB | within |
| ota_loop_gain | tt cload=3e-12 | 71.8786 | 71.8786 | 0 | 0.58786 | dB | within |
| ota_loop_gain | ss_cold cload=1e-12 | 68.5843 | 68.5843 | 0 | 0.25843 | dB | within |
| ota_loop_gain | ss_cold cload=3e-12 | 68.5843 | 68.5843 | 0 | 0.25843 | dB | within |
| ota_loop_gain | ff_hot cload=1e-12 | 70.8279 | 70.8279 | 0 | 0.48279 | dB | within |
| ota_loop_gain | ff_hot cload=3e-12 | 70.8279 | 70.8279 | 0 | 0.48279 | dB | within |
| ota_area | the bounding box of unamux_ota | 15742.5 | 15742.5 | 0 | 157.425 | um2 | within |
| lu_b | tt | 6.71 | 6.71 | 0 | 1.329 | um | within |
| wide_metal_space | tt | 1.08 | 1.08 | 0 | 0.108 | um | within |

Rows beyond their tolerance, new or gone: 1.
