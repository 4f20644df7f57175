* ladder
.subckt ladder REFP REFN RANGE VDD VSS TP33 TP32 TP31 TP30 TP29 TP28 TP27 TP26 TP25 TP24 TP23 TP22 TP21 TP20 TP19 TP18 TP17 TP16 TP15 TP14 TP13 TP12 TP11 TP10 TP9 TP8 TP7 TP6 TP5 TP4 TP3 TP2 TP1 T0 TN1 TN2 TN3 TN4 TN5 TN6 TN7 TN8 TN9 TN10 TN11 TN12 TN13 TN14 TN15 TN16 TN17 TN18 TN19 TN20 TN21 TN22 TN23 TN24 TN25 TN26 TN27 TN28 TN29 TN30 TN31 TN32 TN33
* unit resistor of 101 ohm at tt, half of it head resistance, so the 66 fine units draw 78 uA in the large range

* outer string, REFP side
XRU1 REFP OU1 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRU2 OU1 OU2 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRU3 OU2 OU3 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRU4 OU3 OU4 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRU5 OU4 OU5 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRU6 OU5 OU6 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRU7 OU6 OU7 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRU8 OU7 OU8 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRU9 OU8 OU9 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRU10 OU9 OU10 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRU11 OU10 OU11 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRU12 OU11 OU12 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRU13 OU12 OU13 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRU14 OU13 OU14 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRU15 OU14 OU15 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRU16 OU15 OU16 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRU17 OU16 OU17 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRU18 OU17 OU18 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRU19 OU18 OU19 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRU20 OU19 OU20 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRU21 OU20 OU21 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRU22 OU21 OU22 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRU23 OU22 OU23 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRU24 OU23 OU24 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRU25 OU24 OU25 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRU26 OU25 OU26 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRU27 OU26 OU27 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRU28 OU27 OU28 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRU29 OU28 OU29 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRU30 OU29 OU30 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRU31 OU30 OU31 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRU32 OU31 OU32 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRU33 OU32 TP33 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5

* fine string, TP33 down to TN33
XRF1 TP33 TP32 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRF2 TP32 TP31 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRF3 TP31 TP30 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRF4 TP30 TP29 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRF5 TP29 TP28 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRF6 TP28 TP27 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRF7 TP27 TP26 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRF8 TP26 TP25 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRF9 TP25 TP24 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRF10 TP24 TP23 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRF11 TP23 TP22 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRF12 TP22 TP21 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRF13 TP21 TP20 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRF14 TP20 TP19 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRF15 TP19 TP18 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRF16 TP18 TP17 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRF17 TP17 TP16 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRF18 TP16 TP15 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRF19 TP15 TP14 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRF20 TP14 TP13 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRF21 TP13 TP12 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRF22 TP12 TP11 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRF23 TP11 TP10 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRF24 TP10 TP9 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRF25 TP9 TP8 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRF26 TP8 TP7 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRF27 TP7 TP6 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRF28 TP6 TP5 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRF29 TP5 TP4 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRF30 TP4 TP3 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRF31 TP3 TP2 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRF32 TP2 TP1 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRF33 TP1 T0 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRF34 T0 TN1 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRF35 TN1 TN2 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRF36 TN2 TN3 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRF37 TN3 TN4 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRF38 TN4 TN5 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRF39 TN5 TN6 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRF40 TN6 TN7 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRF41 TN7 TN8 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRF42 TN8 TN9 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRF43 TN9 TN10 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRF44 TN10 TN11 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRF45 TN11 TN12 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRF46 TN12 TN13 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRF47 TN13 TN14 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRF48 TN14 TN15 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRF49 TN15 TN16 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRF50 TN16 TN17 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRF51 TN17 TN18 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRF52 TN18 TN19 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRF53 TN19 TN20 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRF54 TN20 TN21 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRF55 TN21 TN22 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRF56 TN22 TN23 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRF57 TN23 TN24 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRF58 TN24 TN25 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRF59 TN25 TN26 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRF60 TN26 TN27 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRF61 TN27 TN28 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRF62 TN28 TN29 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRF63 TN29 TN30 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRF64 TN30 TN31 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRF65 TN31 TN32 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRF66 TN32 TN33 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5

* outer string, REFN side
XRL1 TN33 OL1 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRL2 OL1 OL2 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRL3 OL2 OL3 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRL4 OL3 OL4 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRL5 OL4 OL5 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRL6 OL5 OL6 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRL7 OL6 OL7 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRL8 OL7 OL8 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRL9 OL8 OL9 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRL10 OL9 OL10 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRL11 OL10 OL11 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRL12 OL11 OL12 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRL13 OL12 OL13 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRL14 OL13 OL14 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRL15 OL14 OL15 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRL16 OL15 OL16 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRL17 OL16 OL17 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRL18 OL17 OL18 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRL19 OL18 OL19 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRL20 OL19 OL20 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRL21 OL20 OL21 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRL22 OL21 OL22 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRL23 OL22 OL23 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRL24 OL23 OL24 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRL25 OL24 OL25 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRL26 OL25 OL26 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRL27 OL26 OL27 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRL28 OL27 OL28 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRL29 OL28 OL29 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRL30 OL29 OL30 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRL31 OL30 OL31 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRL32 OL31 OL32 VSS sky130_fd_pr__res_high_po w=5.73 l=0.5
XRL33 OL32 REFN VSS sky130_fd_pr__res_high_po w=5.73 l=0.5

* range switches
* Each switch adds its resistance to the 6.7 kohm fine string in the large range, so 20 ohm a side
* costs 0.6% of gain. The pfet sits at REFP and the low-Vt nfet at REFN, where each has 1 V of drive.
XSP REFP RANGEB TP33 VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 m=40 ad=2.9 as=2.9 pd=20.6 ps=20.6  $ 17 ohm at tt with 1.26 V of drive
XSN TN33 RANGE REFN VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 m=20 ad=2.9 as=2.9 pd=20.6 ps=20.6  $ 9 ohm at tt, 15 ohm at ss

* range inverter
XIP RANGEB RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static gate, minimum drive
XIN RANGEB RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends ladder
