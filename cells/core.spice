* core
.subckt core VDD VSS HOLDP HOLDN PHI_C PHI_S PHI_SB D13 DB13 D14 DB14 TP19 TP20 TP21 TP22 TP23 TP24
+ TP25 TP26 TP27 TP28 TP29 TP30 TP31 TP32 TP33 TN19 TN20 TN21 TN22 TN23 TN24 TN25 TN26 TN27 TN28
+ TN29 TN30 TN31 TN32 TN33 SELP_14_0 SELP_14_1 SELP_14_2 SELP_14_3 SELP_14_4 SELP_14_5 SELP_14_6
+ SELP_14_7 SELP_14_8 SELP_14_9 SELP_14_10 SELPB_14_0 SELPB_14_1 SELPB_14_2 SELPB_14_3 SELPB_14_4
+ SELPB_14_5 SELPB_14_6 SELPB_14_7 SELPB_14_8 SELPB_14_9 SELPB_14_10 SELN_14_0 SELN_14_1 SELN_14_2
+ SELN_14_3 SELN_14_4 SELN_14_5 SELN_14_6 SELN_14_7 SELN_14_8 SELN_14_9 SELN_14_10 SELNB_14_0
+ SELNB_14_1 SELNB_14_2 SELNB_14_3 SELNB_14_4 SELNB_14_5 SELNB_14_6 SELNB_14_7 SELNB_14_8 SELNB_14_9
+ SELNB_14_10 SELP_15_0 SELP_15_1 SELP_15_2 SELP_15_3 SELP_15_4 SELP_15_5 SELP_15_6 SELP_15_7
+ SELP_15_8 SELP_15_9 SELP_15_10 SELPB_15_0 SELPB_15_1 SELPB_15_2 SELPB_15_3 SELPB_15_4 SELPB_15_5
+ SELPB_15_6 SELPB_15_7 SELPB_15_8 SELPB_15_9 SELPB_15_10 SELN_15_0 SELN_15_1 SELN_15_2 SELN_15_3
+ SELN_15_4 SELN_15_5 SELN_15_6 SELN_15_7 SELN_15_8 SELN_15_9 SELN_15_10 SELNB_15_0 SELNB_15_1
+ SELNB_15_2 SELNB_15_3 SELNB_15_4 SELNB_15_5 SELNB_15_6 SELNB_15_7 SELNB_15_8 SELNB_15_9
+ SELNB_15_10

* comparator 15
XSP15 TP23 TP24 TP25 TP26 TP27 TP28 TP29 TP30 TP31 TP32 TP33 SP15 SELP_15_0 SELP_15_1 SELP_15_2
+ SELP_15_3 SELP_15_4 SELP_15_5 SELP_15_6 SELP_15_7 SELP_15_8 SELP_15_9 SELP_15_10 SELPB_15_0
+ SELPB_15_1 SELPB_15_2 SELPB_15_3 SELPB_15_4 SELPB_15_5 SELPB_15_6 SELPB_15_7 SELPB_15_8 SELPB_15_9
+ SELPB_15_10 VDD VSS tap_selector
XRP15 SP15 RP15 PHI_S PHI_SB VDD VSS ref_sampler
XSN15 TN23 TN24 TN25 TN26 TN27 TN28 TN29 TN30 TN31 TN32 TN33 SN15 SELN_15_0 SELN_15_1 SELN_15_2
+ SELN_15_3 SELN_15_4 SELN_15_5 SELN_15_6 SELN_15_7 SELN_15_8 SELN_15_9 SELN_15_10 SELNB_15_0
+ SELNB_15_1 SELNB_15_2 SELNB_15_3 SELNB_15_4 SELNB_15_5 SELNB_15_6 SELNB_15_7 SELNB_15_8 SELNB_15_9
+ SELNB_15_10 VDD VSS tap_selector
XRN15 SN15 RN15 PHI_S PHI_SB VDD VSS ref_sampler
XC15 HOLDP HOLDN RP15 RN15 PHI_C D14 DB14 VDD VSS comparator

* comparator 14
XSP14 TP19 TP20 TP21 TP22 TP23 TP24 TP25 TP26 TP27 TP28 TP29 SP14 SELP_14_0 SELP_14_1 SELP_14_2
+ SELP_14_3 SELP_14_4 SELP_14_5 SELP_14_6 SELP_14_7 SELP_14_8 SELP_14_9 SELP_14_10 SELPB_14_0
+ SELPB_14_1 SELPB_14_2 SELPB_14_3 SELPB_14_4 SELPB_14_5 SELPB_14_6 SELPB_14_7 SELPB_14_8 SELPB_14_9
+ SELPB_14_10 VDD VSS tap_selector
XRP14 SP14 RP14 PHI_S PHI_SB VDD VSS ref_sampler
XSN14 TN19 TN20 TN21 TN22 TN23 TN24 TN25 TN26 TN27 TN28 TN29 SN14 SELN_14_0 SELN_14_1 SELN_14_2
+ SELN_14_3 SELN_14_4 SELN_14_5 SELN_14_6 SELN_14_7 SELN_14_8 SELN_14_9 SELN_14_10 SELNB_14_0
+ SELNB_14_1 SELNB_14_2 SELNB_14_3 SELNB_14_4 SELNB_14_5 SELNB_14_6 SELNB_14_7 SELNB_14_8 SELNB_14_9
+ SELNB_14_10 VDD VSS tap_selector
XRN14 SN14 RN14 PHI_S PHI_SB VDD VSS ref_sampler
XC14 HOLDP HOLDN RP14 RN14 PHI_C D13 DB13 VDD VSS comparator

* ladder units T+33 to T+19, as in the ladder cell
XUP1 TP33 TP32 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XUP2 TP32 TP31 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XUP3 TP31 TP30 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XUP4 TP30 TP29 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XUP5 TP29 TP28 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XUP6 TP28 TP27 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XUP7 TP27 TP26 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XUP8 TP26 TP25 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XUP9 TP25 TP24 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XUP10 TP24 TP23 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XUP11 TP23 TP22 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XUP12 TP22 TP21 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XUP13 TP21 TP20 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XUP14 TP20 TP19 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51

* ladder units T-19 to T-33
XUN1 TN19 TN20 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XUN2 TN20 TN21 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XUN3 TN21 TN22 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XUN4 TN22 TN23 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XUN5 TN23 TN24 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XUN6 TN24 TN25 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XUN7 TN25 TN26 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XUN8 TN26 TN27 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XUN9 TN27 TN28 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XUN10 TN28 TN29 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XUN11 TN29 TN30 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XUN12 TN30 TN31 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XUN13 TN31 TN32 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XUN14 TN32 TN33 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
.ends core
