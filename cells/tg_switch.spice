* tg_switch
.subckt tg_switch A B EN ENB VDD VSS
* low-Vt pair because a regular pair is nearly off at 0.9 to 1.0 V at ss, -40 C, 1.71 V
* w=4 halves the tap path to CR, which must settle within the tracking window at ss
XMN A EN B VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 22 kohm.um worst at ss near 0.9 V
XMP A ENB B VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ shortest low-Vt pfet, carries the upper taps
.ends tg_switch
