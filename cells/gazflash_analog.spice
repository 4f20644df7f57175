* gazflash_analog
* Written by tools/make_top.py; edit the generator, not this file.

.subckt gazflash_analog VDD VSS VINP VINN REFP REFN CLK RANGE_SYNC D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10
+ D11 D12 D13 D14 CAL_EN CAL_TRACK CAL_FIRE CALSEL1 CALSEL2 CALSEL3 CALSEL4 CALSEL5 CALSEL6 CALSEL7
+ CALSEL8 CALSEL9 CALSEL10 CALSEL11 CALSEL12 CALSEL13 CALSEL14 CALSEL15 CALSELB1 CALSELB2 CALSELB3
+ CALSELB4 CALSELB5 CALSELB6 CALSELB7 CALSELB8 CALSELB9 CALSELB10 CALSELB11 CALSELB12 CALSELB13
+ CALSELB14 CALSELB15 SELP_1_0 SELP_1_1 SELP_1_2 SELP_1_3 SELP_1_4 SELP_1_5 SELP_1_6 SELP_1_7
+ SELP_1_8 SELP_1_9 SELP_1_10 SELP_2_0 SELP_2_1 SELP_2_2 SELP_2_3 SELP_2_4 SELP_2_5 SELP_2_6
+ SELP_2_7 SELP_2_8 SELP_2_9 SELP_2_10 SELP_3_0 SELP_3_1 SELP_3_2 SELP_3_3 SELP_3_4 SELP_3_5
+ SELP_3_6 SELP_3_7 SELP_3_8 SELP_3_9 SELP_3_10 SELP_4_0 SELP_4_1 SELP_4_2 SELP_4_3 SELP_4_4
+ SELP_4_5 SELP_4_6 SELP_4_7 SELP_4_8 SELP_4_9 SELP_4_10 SELP_5_0 SELP_5_1 SELP_5_2 SELP_5_3
+ SELP_5_4 SELP_5_5 SELP_5_6 SELP_5_7 SELP_5_8 SELP_5_9 SELP_5_10 SELP_6_0 SELP_6_1 SELP_6_2
+ SELP_6_3 SELP_6_4 SELP_6_5 SELP_6_6 SELP_6_7 SELP_6_8 SELP_6_9 SELP_6_10 SELP_7_0 SELP_7_1
+ SELP_7_2 SELP_7_3 SELP_7_4 SELP_7_5 SELP_7_6 SELP_7_7 SELP_7_8 SELP_7_9 SELP_7_10 SELP_8_0
+ SELP_8_1 SELP_8_2 SELP_8_3 SELP_8_4 SELP_8_5 SELP_8_6 SELP_8_7 SELP_8_8 SELP_8_9 SELP_8_10
+ SELP_9_0 SELP_9_1 SELP_9_2 SELP_9_3 SELP_9_4 SELP_9_5 SELP_9_6 SELP_9_7 SELP_9_8 SELP_9_9
+ SELP_9_10 SELP_10_0 SELP_10_1 SELP_10_2 SELP_10_3 SELP_10_4 SELP_10_5 SELP_10_6 SELP_10_7
+ SELP_10_8 SELP_10_9 SELP_10_10 SELP_11_0 SELP_11_1 SELP_11_2 SELP_11_3 SELP_11_4 SELP_11_5
+ SELP_11_6 SELP_11_7 SELP_11_8 SELP_11_9 SELP_11_10 SELP_12_0 SELP_12_1 SELP_12_2 SELP_12_3
+ SELP_12_4 SELP_12_5 SELP_12_6 SELP_12_7 SELP_12_8 SELP_12_9 SELP_12_10 SELP_13_0 SELP_13_1
+ SELP_13_2 SELP_13_3 SELP_13_4 SELP_13_5 SELP_13_6 SELP_13_7 SELP_13_8 SELP_13_9 SELP_13_10
+ SELP_14_0 SELP_14_1 SELP_14_2 SELP_14_3 SELP_14_4 SELP_14_5 SELP_14_6 SELP_14_7 SELP_14_8
+ SELP_14_9 SELP_14_10 SELP_15_0 SELP_15_1 SELP_15_2 SELP_15_3 SELP_15_4 SELP_15_5 SELP_15_6
+ SELP_15_7 SELP_15_8 SELP_15_9 SELP_15_10 SELPB_1_0 SELPB_1_1 SELPB_1_2 SELPB_1_3 SELPB_1_4
+ SELPB_1_5 SELPB_1_6 SELPB_1_7 SELPB_1_8 SELPB_1_9 SELPB_1_10 SELPB_2_0 SELPB_2_1 SELPB_2_2
+ SELPB_2_3 SELPB_2_4 SELPB_2_5 SELPB_2_6 SELPB_2_7 SELPB_2_8 SELPB_2_9 SELPB_2_10 SELPB_3_0
+ SELPB_3_1 SELPB_3_2 SELPB_3_3 SELPB_3_4 SELPB_3_5 SELPB_3_6 SELPB_3_7 SELPB_3_8 SELPB_3_9
+ SELPB_3_10 SELPB_4_0 SELPB_4_1 SELPB_4_2 SELPB_4_3 SELPB_4_4 SELPB_4_5 SELPB_4_6 SELPB_4_7
+ SELPB_4_8 SELPB_4_9 SELPB_4_10 SELPB_5_0 SELPB_5_1 SELPB_5_2 SELPB_5_3 SELPB_5_4 SELPB_5_5
+ SELPB_5_6 SELPB_5_7 SELPB_5_8 SELPB_5_9 SELPB_5_10 SELPB_6_0 SELPB_6_1 SELPB_6_2 SELPB_6_3
+ SELPB_6_4 SELPB_6_5 SELPB_6_6 SELPB_6_7 SELPB_6_8 SELPB_6_9 SELPB_6_10 SELPB_7_0 SELPB_7_1
+ SELPB_7_2 SELPB_7_3 SELPB_7_4 SELPB_7_5 SELPB_7_6 SELPB_7_7 SELPB_7_8 SELPB_7_9 SELPB_7_10
+ SELPB_8_0 SELPB_8_1 SELPB_8_2 SELPB_8_3 SELPB_8_4 SELPB_8_5 SELPB_8_6 SELPB_8_7 SELPB_8_8
+ SELPB_8_9 SELPB_8_10 SELPB_9_0 SELPB_9_1 SELPB_9_2 SELPB_9_3 SELPB_9_4 SELPB_9_5 SELPB_9_6
+ SELPB_9_7 SELPB_9_8 SELPB_9_9 SELPB_9_10 SELPB_10_0 SELPB_10_1 SELPB_10_2 SELPB_10_3 SELPB_10_4
+ SELPB_10_5 SELPB_10_6 SELPB_10_7 SELPB_10_8 SELPB_10_9 SELPB_10_10 SELPB_11_0 SELPB_11_1
+ SELPB_11_2 SELPB_11_3 SELPB_11_4 SELPB_11_5 SELPB_11_6 SELPB_11_7 SELPB_11_8 SELPB_11_9
+ SELPB_11_10 SELPB_12_0 SELPB_12_1 SELPB_12_2 SELPB_12_3 SELPB_12_4 SELPB_12_5 SELPB_12_6
+ SELPB_12_7 SELPB_12_8 SELPB_12_9 SELPB_12_10 SELPB_13_0 SELPB_13_1 SELPB_13_2 SELPB_13_3
+ SELPB_13_4 SELPB_13_5 SELPB_13_6 SELPB_13_7 SELPB_13_8 SELPB_13_9 SELPB_13_10 SELPB_14_0
+ SELPB_14_1 SELPB_14_2 SELPB_14_3 SELPB_14_4 SELPB_14_5 SELPB_14_6 SELPB_14_7 SELPB_14_8 SELPB_14_9
+ SELPB_14_10 SELPB_15_0 SELPB_15_1 SELPB_15_2 SELPB_15_3 SELPB_15_4 SELPB_15_5 SELPB_15_6
+ SELPB_15_7 SELPB_15_8 SELPB_15_9 SELPB_15_10 SELN_1_0 SELN_1_1 SELN_1_2 SELN_1_3 SELN_1_4 SELN_1_5
+ SELN_1_6 SELN_1_7 SELN_1_8 SELN_1_9 SELN_1_10 SELN_2_0 SELN_2_1 SELN_2_2 SELN_2_3 SELN_2_4
+ SELN_2_5 SELN_2_6 SELN_2_7 SELN_2_8 SELN_2_9 SELN_2_10 SELN_3_0 SELN_3_1 SELN_3_2 SELN_3_3
+ SELN_3_4 SELN_3_5 SELN_3_6 SELN_3_7 SELN_3_8 SELN_3_9 SELN_3_10 SELN_4_0 SELN_4_1 SELN_4_2
+ SELN_4_3 SELN_4_4 SELN_4_5 SELN_4_6 SELN_4_7 SELN_4_8 SELN_4_9 SELN_4_10 SELN_5_0 SELN_5_1
+ SELN_5_2 SELN_5_3 SELN_5_4 SELN_5_5 SELN_5_6 SELN_5_7 SELN_5_8 SELN_5_9 SELN_5_10 SELN_6_0
+ SELN_6_1 SELN_6_2 SELN_6_3 SELN_6_4 SELN_6_5 SELN_6_6 SELN_6_7 SELN_6_8 SELN_6_9 SELN_6_10
+ SELN_7_0 SELN_7_1 SELN_7_2 SELN_7_3 SELN_7_4 SELN_7_5 SELN_7_6 SELN_7_7 SELN_7_8 SELN_7_9
+ SELN_7_10 SELN_8_0 SELN_8_1 SELN_8_2 SELN_8_3 SELN_8_4 SELN_8_5 SELN_8_6 SELN_8_7 SELN_8_8
+ SELN_8_9 SELN_8_10 SELN_9_0 SELN_9_1 SELN_9_2 SELN_9_3 SELN_9_4 SELN_9_5 SELN_9_6 SELN_9_7
+ SELN_9_8 SELN_9_9 SELN_9_10 SELN_10_0 SELN_10_1 SELN_10_2 SELN_10_3 SELN_10_4 SELN_10_5 SELN_10_6
+ SELN_10_7 SELN_10_8 SELN_10_9 SELN_10_10 SELN_11_0 SELN_11_1 SELN_11_2 SELN_11_3 SELN_11_4
+ SELN_11_5 SELN_11_6 SELN_11_7 SELN_11_8 SELN_11_9 SELN_11_10 SELN_12_0 SELN_12_1 SELN_12_2
+ SELN_12_3 SELN_12_4 SELN_12_5 SELN_12_6 SELN_12_7 SELN_12_8 SELN_12_9 SELN_12_10 SELN_13_0
+ SELN_13_1 SELN_13_2 SELN_13_3 SELN_13_4 SELN_13_5 SELN_13_6 SELN_13_7 SELN_13_8 SELN_13_9
+ SELN_13_10 SELN_14_0 SELN_14_1 SELN_14_2 SELN_14_3 SELN_14_4 SELN_14_5 SELN_14_6 SELN_14_7
+ SELN_14_8 SELN_14_9 SELN_14_10 SELN_15_0 SELN_15_1 SELN_15_2 SELN_15_3 SELN_15_4 SELN_15_5
+ SELN_15_6 SELN_15_7 SELN_15_8 SELN_15_9 SELN_15_10 SELNB_1_0 SELNB_1_1 SELNB_1_2 SELNB_1_3
+ SELNB_1_4 SELNB_1_5 SELNB_1_6 SELNB_1_7 SELNB_1_8 SELNB_1_9 SELNB_1_10 SELNB_2_0 SELNB_2_1
+ SELNB_2_2 SELNB_2_3 SELNB_2_4 SELNB_2_5 SELNB_2_6 SELNB_2_7 SELNB_2_8 SELNB_2_9 SELNB_2_10
+ SELNB_3_0 SELNB_3_1 SELNB_3_2 SELNB_3_3 SELNB_3_4 SELNB_3_5 SELNB_3_6 SELNB_3_7 SELNB_3_8
+ SELNB_3_9 SELNB_3_10 SELNB_4_0 SELNB_4_1 SELNB_4_2 SELNB_4_3 SELNB_4_4 SELNB_4_5 SELNB_4_6
+ SELNB_4_7 SELNB_4_8 SELNB_4_9 SELNB_4_10 SELNB_5_0 SELNB_5_1 SELNB_5_2 SELNB_5_3 SELNB_5_4
+ SELNB_5_5 SELNB_5_6 SELNB_5_7 SELNB_5_8 SELNB_5_9 SELNB_5_10 SELNB_6_0 SELNB_6_1 SELNB_6_2
+ SELNB_6_3 SELNB_6_4 SELNB_6_5 SELNB_6_6 SELNB_6_7 SELNB_6_8 SELNB_6_9 SELNB_6_10 SELNB_7_0
+ SELNB_7_1 SELNB_7_2 SELNB_7_3 SELNB_7_4 SELNB_7_5 SELNB_7_6 SELNB_7_7 SELNB_7_8 SELNB_7_9
+ SELNB_7_10 SELNB_8_0 SELNB_8_1 SELNB_8_2 SELNB_8_3 SELNB_8_4 SELNB_8_5 SELNB_8_6 SELNB_8_7
+ SELNB_8_8 SELNB_8_9 SELNB_8_10 SELNB_9_0 SELNB_9_1 SELNB_9_2 SELNB_9_3 SELNB_9_4 SELNB_9_5
+ SELNB_9_6 SELNB_9_7 SELNB_9_8 SELNB_9_9 SELNB_9_10 SELNB_10_0 SELNB_10_1 SELNB_10_2 SELNB_10_3
+ SELNB_10_4 SELNB_10_5 SELNB_10_6 SELNB_10_7 SELNB_10_8 SELNB_10_9 SELNB_10_10 SELNB_11_0
+ SELNB_11_1 SELNB_11_2 SELNB_11_3 SELNB_11_4 SELNB_11_5 SELNB_11_6 SELNB_11_7 SELNB_11_8 SELNB_11_9
+ SELNB_11_10 SELNB_12_0 SELNB_12_1 SELNB_12_2 SELNB_12_3 SELNB_12_4 SELNB_12_5 SELNB_12_6
+ SELNB_12_7 SELNB_12_8 SELNB_12_9 SELNB_12_10 SELNB_13_0 SELNB_13_1 SELNB_13_2 SELNB_13_3
+ SELNB_13_4 SELNB_13_5 SELNB_13_6 SELNB_13_7 SELNB_13_8 SELNB_13_9 SELNB_13_10 SELNB_14_0
+ SELNB_14_1 SELNB_14_2 SELNB_14_3 SELNB_14_4 SELNB_14_5 SELNB_14_6 SELNB_14_7 SELNB_14_8 SELNB_14_9
+ SELNB_14_10 SELNB_15_0 SELNB_15_1 SELNB_15_2 SELNB_15_3 SELNB_15_4 SELNB_15_5 SELNB_15_6
+ SELNB_15_7 SELNB_15_8 SELNB_15_9 SELNB_15_10

* clock phases
XCLK CLK CAL_EN CAL_TRACK CAL_FIRE PHI_S PHI_SB PHI_M PHI_MB PHI_K PHI_KB PHI_C VDD VSS clock_gen

* main sampling switches and hold capacitors
XSWP VINP HOLDP PHI_M PHI_MB VDD VSS bootstrap_switch
XSWN VINN HOLDN PHI_M PHI_MB VDD VSS bootstrap_switch
XCHP HOLDP VSS sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
XCHN HOLDN VSS sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5

* reference ladder
XLAD REFP REFN RANGE_SYNC VDD VSS TP33 TP32 TP31 TP30 TP29 TP28 TP27 TP26 TP25 TP24 TP23 TP22 TP21
+ TP20 TP19 TP18 TP17 TP16 TP15 TP14 TP13 TP12 TP11 TP10 TP9 TP8 TP7 TP6 TP5 TP4 TP3 TP2 TP1 T0 TN1
+ TN2 TN3 TN4 TN5 TN6 TN7 TN8 TN9 TN10 TN11 TN12 TN13 TN14 TN15 TN16 TN17 TN18 TN19 TN20 TN21 TN22
+ TN23 TN24 TN25 TN26 TN27 TN28 TN29 TN30 TN31 TN32 TN33 ladder

* calibration multiplexers and replica switches
XCMP TN28 TN24 TN20 TN16 TN12 TN8 TN4 T0 TP4 TP8 TP12 TP16 TP20 TP24 TP28 CALP CALSEL1 CALSEL2
+ CALSEL3 CALSEL4 CALSEL5 CALSEL6 CALSEL7 CALSEL8 CALSEL9 CALSEL10 CALSEL11 CALSEL12 CALSEL13
+ CALSEL14 CALSEL15 CALSELB1 CALSELB2 CALSELB3 CALSELB4 CALSELB5 CALSELB6 CALSELB7 CALSELB8 CALSELB9
+ CALSELB10 CALSELB11 CALSELB12 CALSELB13 CALSELB14 CALSELB15 VDD VSS cal_mux
XCMN TP28 TP24 TP20 TP16 TP12 TP8 TP4 T0 TN4 TN8 TN12 TN16 TN20 TN24 TN28 CALN CALSEL1 CALSEL2
+ CALSEL3 CALSEL4 CALSEL5 CALSEL6 CALSEL7 CALSEL8 CALSEL9 CALSEL10 CALSEL11 CALSEL12 CALSEL13
+ CALSEL14 CALSEL15 CALSELB1 CALSELB2 CALSELB3 CALSELB4 CALSELB5 CALSELB6 CALSELB7 CALSELB8 CALSELB9
+ CALSELB10 CALSELB11 CALSELB12 CALSELB13 CALSELB14 CALSELB15 VDD VSS cal_mux
XRSP CALP HOLDP PHI_K PHI_KB VDD VSS replica_switch
XRSN CALN HOLDN PHI_K PHI_KB VDD VSS replica_switch

* comparator 1
XSP1 TN33 TN32 TN31 TN30 TN29 TN28 TN27 TN26 TN25 TN24 TN23 SP1 SELP_1_0 SELP_1_1 SELP_1_2 SELP_1_3
+ SELP_1_4 SELP_1_5 SELP_1_6 SELP_1_7 SELP_1_8 SELP_1_9 SELP_1_10 SELPB_1_0 SELPB_1_1 SELPB_1_2
+ SELPB_1_3 SELPB_1_4 SELPB_1_5 SELPB_1_6 SELPB_1_7 SELPB_1_8 SELPB_1_9 SELPB_1_10 VDD VSS
+ tap_selector
XRP1 SP1 RP1 PHI_S PHI_SB VDD VSS ref_sampler
XSN1 TP33 TP32 TP31 TP30 TP29 TP28 TP27 TP26 TP25 TP24 TP23 SN1 SELN_1_0 SELN_1_1 SELN_1_2 SELN_1_3
+ SELN_1_4 SELN_1_5 SELN_1_6 SELN_1_7 SELN_1_8 SELN_1_9 SELN_1_10 SELNB_1_0 SELNB_1_1 SELNB_1_2
+ SELNB_1_3 SELNB_1_4 SELNB_1_5 SELNB_1_6 SELNB_1_7 SELNB_1_8 SELNB_1_9 SELNB_1_10 VDD VSS
+ tap_selector
XRN1 SN1 RN1 PHI_S PHI_SB VDD VSS ref_sampler
XC1 HOLDP HOLDN RP1 RN1 PHI_C D0 DB0 VDD VSS comparator

* comparator 2
XSP2 TN29 TN28 TN27 TN26 TN25 TN24 TN23 TN22 TN21 TN20 TN19 SP2 SELP_2_0 SELP_2_1 SELP_2_2 SELP_2_3
+ SELP_2_4 SELP_2_5 SELP_2_6 SELP_2_7 SELP_2_8 SELP_2_9 SELP_2_10 SELPB_2_0 SELPB_2_1 SELPB_2_2
+ SELPB_2_3 SELPB_2_4 SELPB_2_5 SELPB_2_6 SELPB_2_7 SELPB_2_8 SELPB_2_9 SELPB_2_10 VDD VSS
+ tap_selector
XRP2 SP2 RP2 PHI_S PHI_SB VDD VSS ref_sampler
XSN2 TP29 TP28 TP27 TP26 TP25 TP24 TP23 TP22 TP21 TP20 TP19 SN2 SELN_2_0 SELN_2_1 SELN_2_2 SELN_2_3
+ SELN_2_4 SELN_2_5 SELN_2_6 SELN_2_7 SELN_2_8 SELN_2_9 SELN_2_10 SELNB_2_0 SELNB_2_1 SELNB_2_2
+ SELNB_2_3 SELNB_2_4 SELNB_2_5 SELNB_2_6 SELNB_2_7 SELNB_2_8 SELNB_2_9 SELNB_2_10 VDD VSS
+ tap_selector
XRN2 SN2 RN2 PHI_S PHI_SB VDD VSS ref_sampler
XC2 HOLDP HOLDN RP2 RN2 PHI_C D1 DB1 VDD VSS comparator

* comparator 3
XSP3 TN25 TN24 TN23 TN22 TN21 TN20 TN19 TN18 TN17 TN16 TN15 SP3 SELP_3_0 SELP_3_1 SELP_3_2 SELP_3_3
+ SELP_3_4 SELP_3_5 SELP_3_6 SELP_3_7 SELP_3_8 SELP_3_9 SELP_3_10 SELPB_3_0 SELPB_3_1 SELPB_3_2
+ SELPB_3_3 SELPB_3_4 SELPB_3_5 SELPB_3_6 SELPB_3_7 SELPB_3_8 SELPB_3_9 SELPB_3_10 VDD VSS
+ tap_selector
XRP3 SP3 RP3 PHI_S PHI_SB VDD VSS ref_sampler
XSN3 TP25 TP24 TP23 TP22 TP21 TP20 TP19 TP18 TP17 TP16 TP15 SN3 SELN_3_0 SELN_3_1 SELN_3_2 SELN_3_3
+ SELN_3_4 SELN_3_5 SELN_3_6 SELN_3_7 SELN_3_8 SELN_3_9 SELN_3_10 SELNB_3_0 SELNB_3_1 SELNB_3_2
+ SELNB_3_3 SELNB_3_4 SELNB_3_5 SELNB_3_6 SELNB_3_7 SELNB_3_8 SELNB_3_9 SELNB_3_10 VDD VSS
+ tap_selector
XRN3 SN3 RN3 PHI_S PHI_SB VDD VSS ref_sampler
XC3 HOLDP HOLDN RP3 RN3 PHI_C D2 DB2 VDD VSS comparator

* comparator 4
XSP4 TN21 TN20 TN19 TN18 TN17 TN16 TN15 TN14 TN13 TN12 TN11 SP4 SELP_4_0 SELP_4_1 SELP_4_2 SELP_4_3
+ SELP_4_4 SELP_4_5 SELP_4_6 SELP_4_7 SELP_4_8 SELP_4_9 SELP_4_10 SELPB_4_0 SELPB_4_1 SELPB_4_2
+ SELPB_4_3 SELPB_4_4 SELPB_4_5 SELPB_4_6 SELPB_4_7 SELPB_4_8 SELPB_4_9 SELPB_4_10 VDD VSS
+ tap_selector
XRP4 SP4 RP4 PHI_S PHI_SB VDD VSS ref_sampler
XSN4 TP21 TP20 TP19 TP18 TP17 TP16 TP15 TP14 TP13 TP12 TP11 SN4 SELN_4_0 SELN_4_1 SELN_4_2 SELN_4_3
+ SELN_4_4 SELN_4_5 SELN_4_6 SELN_4_7 SELN_4_8 SELN_4_9 SELN_4_10 SELNB_4_0 SELNB_4_1 SELNB_4_2
+ SELNB_4_3 SELNB_4_4 SELNB_4_5 SELNB_4_6 SELNB_4_7 SELNB_4_8 SELNB_4_9 SELNB_4_10 VDD VSS
+ tap_selector
XRN4 SN4 RN4 PHI_S PHI_SB VDD VSS ref_sampler
XC4 HOLDP HOLDN RP4 RN4 PHI_C D3 DB3 VDD VSS comparator

* comparator 5
XSP5 TN17 TN16 TN15 TN14 TN13 TN12 TN11 TN10 TN9 TN8 TN7 SP5 SELP_5_0 SELP_5_1 SELP_5_2 SELP_5_3
+ SELP_5_4 SELP_5_5 SELP_5_6 SELP_5_7 SELP_5_8 SELP_5_9 SELP_5_10 SELPB_5_0 SELPB_5_1 SELPB_5_2
+ SELPB_5_3 SELPB_5_4 SELPB_5_5 SELPB_5_6 SELPB_5_7 SELPB_5_8 SELPB_5_9 SELPB_5_10 VDD VSS
+ tap_selector
XRP5 SP5 RP5 PHI_S PHI_SB VDD VSS ref_sampler
XSN5 TP17 TP16 TP15 TP14 TP13 TP12 TP11 TP10 TP9 TP8 TP7 SN5 SELN_5_0 SELN_5_1 SELN_5_2 SELN_5_3
+ SELN_5_4 SELN_5_5 SELN_5_6 SELN_5_7 SELN_5_8 SELN_5_9 SELN_5_10 SELNB_5_0 SELNB_5_1 SELNB_5_2
+ SELNB_5_3 SELNB_5_4 SELNB_5_5 SELNB_5_6 SELNB_5_7 SELNB_5_8 SELNB_5_9 SELNB_5_10 VDD VSS
+ tap_selector
XRN5 SN5 RN5 PHI_S PHI_SB VDD VSS ref_sampler
XC5 HOLDP HOLDN RP5 RN5 PHI_C D4 DB4 VDD VSS comparator

* comparator 6
XSP6 TN13 TN12 TN11 TN10 TN9 TN8 TN7 TN6 TN5 TN4 TN3 SP6 SELP_6_0 SELP_6_1 SELP_6_2 SELP_6_3
+ SELP_6_4 SELP_6_5 SELP_6_6 SELP_6_7 SELP_6_8 SELP_6_9 SELP_6_10 SELPB_6_0 SELPB_6_1 SELPB_6_2
+ SELPB_6_3 SELPB_6_4 SELPB_6_5 SELPB_6_6 SELPB_6_7 SELPB_6_8 SELPB_6_9 SELPB_6_10 VDD VSS
+ tap_selector
XRP6 SP6 RP6 PHI_S PHI_SB VDD VSS ref_sampler
XSN6 TP13 TP12 TP11 TP10 TP9 TP8 TP7 TP6 TP5 TP4 TP3 SN6 SELN_6_0 SELN_6_1 SELN_6_2 SELN_6_3
+ SELN_6_4 SELN_6_5 SELN_6_6 SELN_6_7 SELN_6_8 SELN_6_9 SELN_6_10 SELNB_6_0 SELNB_6_1 SELNB_6_2
+ SELNB_6_3 SELNB_6_4 SELNB_6_5 SELNB_6_6 SELNB_6_7 SELNB_6_8 SELNB_6_9 SELNB_6_10 VDD VSS
+ tap_selector
XRN6 SN6 RN6 PHI_S PHI_SB VDD VSS ref_sampler
XC6 HOLDP HOLDN RP6 RN6 PHI_C D5 DB5 VDD VSS comparator

* comparator 7
XSP7 TN9 TN8 TN7 TN6 TN5 TN4 TN3 TN2 TN1 T0 TP1 SP7 SELP_7_0 SELP_7_1 SELP_7_2 SELP_7_3 SELP_7_4
+ SELP_7_5 SELP_7_6 SELP_7_7 SELP_7_8 SELP_7_9 SELP_7_10 SELPB_7_0 SELPB_7_1 SELPB_7_2 SELPB_7_3
+ SELPB_7_4 SELPB_7_5 SELPB_7_6 SELPB_7_7 SELPB_7_8 SELPB_7_9 SELPB_7_10 VDD VSS tap_selector
XRP7 SP7 RP7 PHI_S PHI_SB VDD VSS ref_sampler
XSN7 TP9 TP8 TP7 TP6 TP5 TP4 TP3 TP2 TP1 T0 TN1 SN7 SELN_7_0 SELN_7_1 SELN_7_2 SELN_7_3 SELN_7_4
+ SELN_7_5 SELN_7_6 SELN_7_7 SELN_7_8 SELN_7_9 SELN_7_10 SELNB_7_0 SELNB_7_1 SELNB_7_2 SELNB_7_3
+ SELNB_7_4 SELNB_7_5 SELNB_7_6 SELNB_7_7 SELNB_7_8 SELNB_7_9 SELNB_7_10 VDD VSS tap_selector
XRN7 SN7 RN7 PHI_S PHI_SB VDD VSS ref_sampler
XC7 HOLDP HOLDN RP7 RN7 PHI_C D6 DB6 VDD VSS comparator

* comparator 8
XSP8 TN5 TN4 TN3 TN2 TN1 T0 TP1 TP2 TP3 TP4 TP5 SP8 SELP_8_0 SELP_8_1 SELP_8_2 SELP_8_3 SELP_8_4
+ SELP_8_5 SELP_8_6 SELP_8_7 SELP_8_8 SELP_8_9 SELP_8_10 SELPB_8_0 SELPB_8_1 SELPB_8_2 SELPB_8_3
+ SELPB_8_4 SELPB_8_5 SELPB_8_6 SELPB_8_7 SELPB_8_8 SELPB_8_9 SELPB_8_10 VDD VSS tap_selector
XRP8 SP8 RP8 PHI_S PHI_SB VDD VSS ref_sampler
XSN8 TP5 TP4 TP3 TP2 TP1 T0 TN1 TN2 TN3 TN4 TN5 SN8 SELN_8_0 SELN_8_1 SELN_8_2 SELN_8_3 SELN_8_4
+ SELN_8_5 SELN_8_6 SELN_8_7 SELN_8_8 SELN_8_9 SELN_8_10 SELNB_8_0 SELNB_8_1 SELNB_8_2 SELNB_8_3
+ SELNB_8_4 SELNB_8_5 SELNB_8_6 SELNB_8_7 SELNB_8_8 SELNB_8_9 SELNB_8_10 VDD VSS tap_selector
XRN8 SN8 RN8 PHI_S PHI_SB VDD VSS ref_sampler
XC8 HOLDP HOLDN RP8 RN8 PHI_C D7 DB7 VDD VSS comparator

* comparator 9
XSP9 TN1 T0 TP1 TP2 TP3 TP4 TP5 TP6 TP7 TP8 TP9 SP9 SELP_9_0 SELP_9_1 SELP_9_2 SELP_9_3 SELP_9_4
+ SELP_9_5 SELP_9_6 SELP_9_7 SELP_9_8 SELP_9_9 SELP_9_10 SELPB_9_0 SELPB_9_1 SELPB_9_2 SELPB_9_3
+ SELPB_9_4 SELPB_9_5 SELPB_9_6 SELPB_9_7 SELPB_9_8 SELPB_9_9 SELPB_9_10 VDD VSS tap_selector
XRP9 SP9 RP9 PHI_S PHI_SB VDD VSS ref_sampler
XSN9 TP1 T0 TN1 TN2 TN3 TN4 TN5 TN6 TN7 TN8 TN9 SN9 SELN_9_0 SELN_9_1 SELN_9_2 SELN_9_3 SELN_9_4
+ SELN_9_5 SELN_9_6 SELN_9_7 SELN_9_8 SELN_9_9 SELN_9_10 SELNB_9_0 SELNB_9_1 SELNB_9_2 SELNB_9_3
+ SELNB_9_4 SELNB_9_5 SELNB_9_6 SELNB_9_7 SELNB_9_8 SELNB_9_9 SELNB_9_10 VDD VSS tap_selector
XRN9 SN9 RN9 PHI_S PHI_SB VDD VSS ref_sampler
XC9 HOLDP HOLDN RP9 RN9 PHI_C D8 DB8 VDD VSS comparator

* comparator 10
XSP10 TP3 TP4 TP5 TP6 TP7 TP8 TP9 TP10 TP11 TP12 TP13 SP10 SELP_10_0 SELP_10_1 SELP_10_2 SELP_10_3
+ SELP_10_4 SELP_10_5 SELP_10_6 SELP_10_7 SELP_10_8 SELP_10_9 SELP_10_10 SELPB_10_0 SELPB_10_1
+ SELPB_10_2 SELPB_10_3 SELPB_10_4 SELPB_10_5 SELPB_10_6 SELPB_10_7 SELPB_10_8 SELPB_10_9
+ SELPB_10_10 VDD VSS tap_selector
XRP10 SP10 RP10 PHI_S PHI_SB VDD VSS ref_sampler
XSN10 TN3 TN4 TN5 TN6 TN7 TN8 TN9 TN10 TN11 TN12 TN13 SN10 SELN_10_0 SELN_10_1 SELN_10_2 SELN_10_3
+ SELN_10_4 SELN_10_5 SELN_10_6 SELN_10_7 SELN_10_8 SELN_10_9 SELN_10_10 SELNB_10_0 SELNB_10_1
+ SELNB_10_2 SELNB_10_3 SELNB_10_4 SELNB_10_5 SELNB_10_6 SELNB_10_7 SELNB_10_8 SELNB_10_9
+ SELNB_10_10 VDD VSS tap_selector
XRN10 SN10 RN10 PHI_S PHI_SB VDD VSS ref_sampler
XC10 HOLDP HOLDN RP10 RN10 PHI_C D9 DB9 VDD VSS comparator

* comparator 11
XSP11 TP7 TP8 TP9 TP10 TP11 TP12 TP13 TP14 TP15 TP16 TP17 SP11 SELP_11_0 SELP_11_1 SELP_11_2
+ SELP_11_3 SELP_11_4 SELP_11_5 SELP_11_6 SELP_11_7 SELP_11_8 SELP_11_9 SELP_11_10 SELPB_11_0
+ SELPB_11_1 SELPB_11_2 SELPB_11_3 SELPB_11_4 SELPB_11_5 SELPB_11_6 SELPB_11_7 SELPB_11_8 SELPB_11_9
+ SELPB_11_10 VDD VSS tap_selector
XRP11 SP11 RP11 PHI_S PHI_SB VDD VSS ref_sampler
XSN11 TN7 TN8 TN9 TN10 TN11 TN12 TN13 TN14 TN15 TN16 TN17 SN11 SELN_11_0 SELN_11_1 SELN_11_2
+ SELN_11_3 SELN_11_4 SELN_11_5 SELN_11_6 SELN_11_7 SELN_11_8 SELN_11_9 SELN_11_10 SELNB_11_0
+ SELNB_11_1 SELNB_11_2 SELNB_11_3 SELNB_11_4 SELNB_11_5 SELNB_11_6 SELNB_11_7 SELNB_11_8 SELNB_11_9
+ SELNB_11_10 VDD VSS tap_selector
XRN11 SN11 RN11 PHI_S PHI_SB VDD VSS ref_sampler
XC11 HOLDP HOLDN RP11 RN11 PHI_C D10 DB10 VDD VSS comparator

* comparator 12
XSP12 TP11 TP12 TP13 TP14 TP15 TP16 TP17 TP18 TP19 TP20 TP21 SP12 SELP_12_0 SELP_12_1 SELP_12_2
+ SELP_12_3 SELP_12_4 SELP_12_5 SELP_12_6 SELP_12_7 SELP_12_8 SELP_12_9 SELP_12_10 SELPB_12_0
+ SELPB_12_1 SELPB_12_2 SELPB_12_3 SELPB_12_4 SELPB_12_5 SELPB_12_6 SELPB_12_7 SELPB_12_8 SELPB_12_9
+ SELPB_12_10 VDD VSS tap_selector
XRP12 SP12 RP12 PHI_S PHI_SB VDD VSS ref_sampler
XSN12 TN11 TN12 TN13 TN14 TN15 TN16 TN17 TN18 TN19 TN20 TN21 SN12 SELN_12_0 SELN_12_1 SELN_12_2
+ SELN_12_3 SELN_12_4 SELN_12_5 SELN_12_6 SELN_12_7 SELN_12_8 SELN_12_9 SELN_12_10 SELNB_12_0
+ SELNB_12_1 SELNB_12_2 SELNB_12_3 SELNB_12_4 SELNB_12_5 SELNB_12_6 SELNB_12_7 SELNB_12_8 SELNB_12_9
+ SELNB_12_10 VDD VSS tap_selector
XRN12 SN12 RN12 PHI_S PHI_SB VDD VSS ref_sampler
XC12 HOLDP HOLDN RP12 RN12 PHI_C D11 DB11 VDD VSS comparator

* comparator 13
XSP13 TP15 TP16 TP17 TP18 TP19 TP20 TP21 TP22 TP23 TP24 TP25 SP13 SELP_13_0 SELP_13_1 SELP_13_2
+ SELP_13_3 SELP_13_4 SELP_13_5 SELP_13_6 SELP_13_7 SELP_13_8 SELP_13_9 SELP_13_10 SELPB_13_0
+ SELPB_13_1 SELPB_13_2 SELPB_13_3 SELPB_13_4 SELPB_13_5 SELPB_13_6 SELPB_13_7 SELPB_13_8 SELPB_13_9
+ SELPB_13_10 VDD VSS tap_selector
XRP13 SP13 RP13 PHI_S PHI_SB VDD VSS ref_sampler
XSN13 TN15 TN16 TN17 TN18 TN19 TN20 TN21 TN22 TN23 TN24 TN25 SN13 SELN_13_0 SELN_13_1 SELN_13_2
+ SELN_13_3 SELN_13_4 SELN_13_5 SELN_13_6 SELN_13_7 SELN_13_8 SELN_13_9 SELN_13_10 SELNB_13_0
+ SELNB_13_1 SELNB_13_2 SELNB_13_3 SELNB_13_4 SELNB_13_5 SELNB_13_6 SELNB_13_7 SELNB_13_8 SELNB_13_9
+ SELNB_13_10 VDD VSS tap_selector
XRN13 SN13 RN13 PHI_S PHI_SB VDD VSS ref_sampler
XC13 HOLDP HOLDN RP13 RN13 PHI_C D12 DB12 VDD VSS comparator

* comparators 14 and 15 with their selectors, samplers and ladder units
XCORE VDD VSS HOLDP HOLDN PHI_C PHI_S PHI_SB D13 DB13 D14 DB14 TP19 TP20 TP21 TP22 TP23 TP24 TP25
+ TP26 TP27 TP28 TP29 TP30 TP31 TP32 TP33 TN19 TN20 TN21 TN22 TN23 TN24 TN25 TN26 TN27 TN28 TN29
+ TN30 TN31 TN32 TN33 SELP_14_0 SELP_14_1 SELP_14_2 SELP_14_3 SELP_14_4 SELP_14_5 SELP_14_6
+ SELP_14_7 SELP_14_8 SELP_14_9 SELP_14_10 SELPB_14_0 SELPB_14_1 SELPB_14_2 SELPB_14_3 SELPB_14_4
+ SELPB_14_5 SELPB_14_6 SELPB_14_7 SELPB_14_8 SELPB_14_9 SELPB_14_10 SELN_14_0 SELN_14_1 SELN_14_2
+ SELN_14_3 SELN_14_4 SELN_14_5 SELN_14_6 SELN_14_7 SELN_14_8 SELN_14_9 SELN_14_10 SELNB_14_0
+ SELNB_14_1 SELNB_14_2 SELNB_14_3 SELNB_14_4 SELNB_14_5 SELNB_14_6 SELNB_14_7 SELNB_14_8 SELNB_14_9
+ SELNB_14_10 SELP_15_0 SELP_15_1 SELP_15_2 SELP_15_3 SELP_15_4 SELP_15_5 SELP_15_6 SELP_15_7
+ SELP_15_8 SELP_15_9 SELP_15_10 SELPB_15_0 SELPB_15_1 SELPB_15_2 SELPB_15_3 SELPB_15_4 SELPB_15_5
+ SELPB_15_6 SELPB_15_7 SELPB_15_8 SELPB_15_9 SELPB_15_10 SELN_15_0 SELN_15_1 SELN_15_2 SELN_15_3
+ SELN_15_4 SELN_15_5 SELN_15_6 SELN_15_7 SELN_15_8 SELN_15_9 SELN_15_10 SELNB_15_0 SELNB_15_1
+ SELNB_15_2 SELNB_15_3 SELNB_15_4 SELNB_15_5 SELNB_15_6 SELNB_15_7 SELNB_15_8 SELNB_15_9
+ SELNB_15_10 core

* estimated wire loads
CW_HOLDP HOLDP VSS 30f
CW_HOLDN HOLDN VSS 30f
CW_PHI_C PHI_C VSS 100f
CW_PHI_S PHI_S VSS 100f
CW_PHI_SB PHI_SB VSS 100f
CW_PHI_M PHI_M VSS 30f
CW_PHI_MB PHI_MB VSS 30f
CW_PHI_K PHI_K VSS 30f
CW_PHI_KB PHI_KB VSS 30f
CW_TP33 TP33 VSS 3f
CW_TP32 TP32 VSS 3f
CW_TP31 TP31 VSS 3f
CW_TP30 TP30 VSS 3f
CW_TP29 TP29 VSS 3f
CW_TP28 TP28 VSS 3f
CW_TP27 TP27 VSS 3f
CW_TP26 TP26 VSS 3f
CW_TP25 TP25 VSS 3f
CW_TP24 TP24 VSS 3f
CW_TP23 TP23 VSS 3f
CW_TP22 TP22 VSS 3f
CW_TP21 TP21 VSS 3f
CW_TP20 TP20 VSS 3f
CW_TP19 TP19 VSS 3f
CW_TP18 TP18 VSS 3f
CW_TP17 TP17 VSS 3f
CW_TP16 TP16 VSS 3f
CW_TP15 TP15 VSS 3f
CW_TP14 TP14 VSS 3f
CW_TP13 TP13 VSS 3f
CW_TP12 TP12 VSS 3f
CW_TP11 TP11 VSS 3f
CW_TP10 TP10 VSS 3f
CW_TP9 TP9 VSS 3f
CW_TP8 TP8 VSS 3f
CW_TP7 TP7 VSS 3f
CW_TP6 TP6 VSS 3f
CW_TP5 TP5 VSS 3f
CW_TP4 TP4 VSS 3f
CW_TP3 TP3 VSS 3f
CW_TP2 TP2 VSS 3f
CW_TP1 TP1 VSS 3f
CW_T0 T0 VSS 3f
CW_TN1 TN1 VSS 3f
CW_TN2 TN2 VSS 3f
CW_TN3 TN3 VSS 3f
CW_TN4 TN4 VSS 3f
CW_TN5 TN5 VSS 3f
CW_TN6 TN6 VSS 3f
CW_TN7 TN7 VSS 3f
CW_TN8 TN8 VSS 3f
CW_TN9 TN9 VSS 3f
CW_TN10 TN10 VSS 3f
CW_TN11 TN11 VSS 3f
CW_TN12 TN12 VSS 3f
CW_TN13 TN13 VSS 3f
CW_TN14 TN14 VSS 3f
CW_TN15 TN15 VSS 3f
CW_TN16 TN16 VSS 3f
CW_TN17 TN17 VSS 3f
CW_TN18 TN18 VSS 3f
CW_TN19 TN19 VSS 3f
CW_TN20 TN20 VSS 3f
CW_TN21 TN21 VSS 3f
CW_TN22 TN22 VSS 3f
CW_TN23 TN23 VSS 3f
CW_TN24 TN24 VSS 3f
CW_TN25 TN25 VSS 3f
CW_TN26 TN26 VSS 3f
CW_TN27 TN27 VSS 3f
CW_TN28 TN28 VSS 3f
CW_TN29 TN29 VSS 3f
CW_TN30 TN30 VSS 3f
CW_TN31 TN31 VSS 3f
CW_TN32 TN32 VSS 3f
CW_TN33 TN33 VSS 3f
CW_SP1 SP1 VSS 5f
CW_SN1 SN1 VSS 5f
CW_SP2 SP2 VSS 5f
CW_SN2 SN2 VSS 5f
CW_SP3 SP3 VSS 5f
CW_SN3 SN3 VSS 5f
CW_SP4 SP4 VSS 5f
CW_SN4 SN4 VSS 5f
CW_SP5 SP5 VSS 5f
CW_SN5 SN5 VSS 5f
CW_SP6 SP6 VSS 5f
CW_SN6 SN6 VSS 5f
CW_SP7 SP7 VSS 5f
CW_SN7 SN7 VSS 5f
CW_SP8 SP8 VSS 5f
CW_SN8 SN8 VSS 5f
CW_SP9 SP9 VSS 5f
CW_SN9 SN9 VSS 5f
CW_SP10 SP10 VSS 5f
CW_SN10 SN10 VSS 5f
CW_SP11 SP11 VSS 5f
CW_SN11 SN11 VSS 5f
CW_SP12 SP12 VSS 5f
CW_SN12 SN12 VSS 5f
CW_SP13 SP13 VSS 5f
CW_SN13 SN13 VSS 5f
CW_RP1 RP1 VSS 25f
CW_RN1 RN1 VSS 25f
CW_RP2 RP2 VSS 25f
CW_RN2 RN2 VSS 25f
CW_RP3 RP3 VSS 25f
CW_RN3 RN3 VSS 25f
CW_RP4 RP4 VSS 25f
CW_RN4 RN4 VSS 25f
CW_RP5 RP5 VSS 25f
CW_RN5 RN5 VSS 25f
CW_RP6 RP6 VSS 25f
CW_RN6 RN6 VSS 25f
CW_RP7 RP7 VSS 25f
CW_RN7 RN7 VSS 25f
CW_RP8 RP8 VSS 25f
CW_RN8 RN8 VSS 25f
CW_RP9 RP9 VSS 25f
CW_RN9 RN9 VSS 25f
CW_RP10 RP10 VSS 25f
CW_RN10 RN10 VSS 25f
CW_RP11 RP11 VSS 25f
CW_RN11 RN11 VSS 25f
CW_RP12 RP12 VSS 25f
CW_RN12 RN12 VSS 25f
CW_RP13 RP13 VSS 25f
CW_RN13 RN13 VSS 25f
.ends gazflash_analog
