* comparator
.subckt comparator INP INN REFP REFN CLK Q QB VDD VSS

* tail
* four times the peak quad current at ss, so the tail stays in deep triode
XMT tail CLK VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* input quad
* 3 um2 each gives 2.2 mV of threshold sigma, 4.4 mV for the quad, L=0.75 keeps the drains narrow
XMI1 xa INP tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.75 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* reference devices equal to the input ones so the threshold is exactly REFP-REFN
XMR1 xa REFN tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.75 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMI2 xb INN tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.75 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMR2 xb REFP tail VSS sky130_fd_pr__nfet_01v8 w=4 l=0.75 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* regenerative pair
* nfet pair L=0.3, its 6 mV sigma is divided by the integration gain
XMN1 outn outp xa VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 outp outn xb VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pfet pair acts only after the outputs fall by a threshold, so its offset is divided more
XMP1 outn outp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 outp outn VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset
* outputs and both drain nodes precharge so no decision is remembered
XMS1 outn CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMS2 outp CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMS3 xa CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS4 xb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* output buffers
* equal inverters load both outputs alike and hide the latch state from them
* Wn=Wp=2 puts their switching point low. Neither may turn on while both outputs hover
* undecided near the trip point, or the latch's state is written back into the comparator
* (0.038 LSB of memory at ss with Wn=1).
XBN1 set outn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBP1 set outn VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBN2 rst outp VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBP2 rst outp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SR latch
* NOR pair, both inputs low during reset hold Q
* The series pull-up charging the D load (inv_2 input and 20 fF of wire) sets the rising
* decision, so it is twice as wide as a plain NOR's, w=4 in two fingers.
XLN1 Q rst VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLN2 Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLP1 qm1 rst VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XLP2 Q QB qm1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XLN3 QB set VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLN4 QB Q VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLP3 qm2 set VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XLP4 QB Q qm2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
.ends comparator
