* ladder
.subckt ladder REFP REFN RANGE VDD VSS TP33 TP32 TP31 TP30 TP29 TP28 TP27 TP26 TP25 TP24 TP23 TP22 TP21 TP20 TP19 TP18 TP17 TP16 TP15 TP14 TP13 TP12 TP11 TP10 TP9 TP8 TP7 TP6 TP5 TP4 TP3 TP2 TP1 T0 TN1 TN2 TN3 TN4 TN5 TN6 TN7 TN8 TN9 TN10 TN11 TN12 TN13 TN14 TN15 TN16 TN17 TN18 TN19 TN20 TN21 TN22 TN23 TN24 TN25 TN26 TN27 TN28 TN29 TN30 TN31 TN32 TN33
* unit resistor of 25 ohm at tt, half of it head resistance, so the 66 fine units draw 310 uA in the large range
* and each tap recovers from the reference samplers within the tracking window
* l=0.51 because Magic measures the body 0.16 um shorter than drawn, and 0.5 falls under its 0.35 um rule

* outer string, REFP side
XRU1 REFP OU1 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRU2 OU1 OU2 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRU3 OU2 OU3 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRU4 OU3 OU4 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRU5 OU4 OU5 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRU6 OU5 OU6 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRU7 OU6 OU7 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRU8 OU7 OU8 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRU9 OU8 OU9 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRU10 OU9 OU10 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRU11 OU10 OU11 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRU12 OU11 OU12 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRU13 OU12 OU13 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRU14 OU13 OU14 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRU15 OU14 OU15 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRU16 OU15 OU16 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRU17 OU16 OU17 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRU18 OU17 OU18 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRU19 OU18 OU19 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRU20 OU19 OU20 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRU21 OU20 OU21 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRU22 OU21 OU22 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRU23 OU22 OU23 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRU24 OU23 OU24 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRU25 OU24 OU25 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRU26 OU25 OU26 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRU27 OU26 OU27 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRU28 OU27 OU28 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRU29 OU28 OU29 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRU30 OU29 OU30 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRU31 OU30 OU31 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRU32 OU31 OU32 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRU33 OU32 TP33 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51

* fine string, TP33 down to TN33
* The units between T+33 and T+19 and between T-19 and T-33 are drawn in the core.
XRF15 TP19 TP18 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRF16 TP18 TP17 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRF17 TP17 TP16 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRF18 TP16 TP15 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRF19 TP15 TP14 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRF20 TP14 TP13 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRF21 TP13 TP12 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRF22 TP12 TP11 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRF23 TP11 TP10 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRF24 TP10 TP9 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRF25 TP9 TP8 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRF26 TP8 TP7 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRF27 TP7 TP6 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRF28 TP6 TP5 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRF29 TP5 TP4 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRF30 TP4 TP3 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRF31 TP3 TP2 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRF32 TP2 TP1 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRF33 TP1 T0 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRF34 T0 TN1 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRF35 TN1 TN2 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRF36 TN2 TN3 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRF37 TN3 TN4 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRF38 TN4 TN5 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRF39 TN5 TN6 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRF40 TN6 TN7 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRF41 TN7 TN8 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRF42 TN8 TN9 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRF43 TN9 TN10 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRF44 TN10 TN11 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRF45 TN11 TN12 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRF46 TN12 TN13 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRF47 TN13 TN14 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRF48 TN14 TN15 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRF49 TN15 TN16 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRF50 TN16 TN17 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRF51 TN17 TN18 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRF52 TN18 TN19 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51

* outer string, REFN side
XRL1 TN33 OL1 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRL2 OL1 OL2 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRL3 OL2 OL3 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRL4 OL3 OL4 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRL5 OL4 OL5 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRL6 OL5 OL6 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRL7 OL6 OL7 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRL8 OL7 OL8 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRL9 OL8 OL9 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRL10 OL9 OL10 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRL11 OL10 OL11 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRL12 OL11 OL12 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRL13 OL12 OL13 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRL14 OL13 OL14 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRL15 OL14 OL15 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRL16 OL15 OL16 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRL17 OL16 OL17 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRL18 OL17 OL18 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRL19 OL18 OL19 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRL20 OL19 OL20 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRL21 OL20 OL21 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRL22 OL21 OL22 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRL23 OL22 OL23 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRL24 OL23 OL24 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRL25 OL24 OL25 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRL26 OL25 OL26 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRL27 OL26 OL27 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRL28 OL27 OL28 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRL29 OL28 OL29 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRL30 OL29 OL30 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRL31 OL30 OL31 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRL32 OL31 OL32 VSS sky130_fd_pr__res_high_po w=22.92 l=0.51
XRL33 OL32 REFN VSS sky130_fd_pr__res_high_po w=22.92 l=0.51

* range switches
* Each switch adds its resistance to the 1.7 kohm fine string in the large range, and the two
* cost about 0.9% of gain at tt (433.7 mV against 437.5 mV across T+28 and T-28). The pfet sits
* at REFP and the low-Vt nfet at REFN, where each has 1 V of drive.
XSP REFP RANGEB TP33 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=160 ad=2.9 as=2.9 pd=20.6 ps=20.6  $ 4 ohm at tt with 1.26 V of drive
XSN TN33 RANGE REFN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=80 ad=2.9 as=2.9 pd=20.6 ps=20.6  $ 2 ohm at tt, 4 ohm at ss

* range inverter
XIP RANGEB RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static gate, minimum drive
XIN RANGEB RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends ladder
