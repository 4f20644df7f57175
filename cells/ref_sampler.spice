* ref_sampler
.subckt ref_sampler IN OUT PHI PHIB VDD VSS
* PHI is the boosted gate line from clock_gen (PHI_S), PHIB its plain complement

* switch S
* nfet scaled to take the hold node's common-mode step on CR when the switches open
XMN IN PHI OUT VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The dummy forms its channel from CR after S has opened. It draws more charge from a higher
* tap, which cancels the part of the nfet's charge that follows the tap.
XMD OUT PHI OUT VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* A minimum pfet keeps OUT on IN at the operating point, where PHI cannot be boosted and the
* nfet is nearly off at ss.
XMP IN PHIB OUT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* capacitor CR
XCR OUT VSS sky130_fd_pr__cap_mim_m3_1 w=5.25 l=5.25  $ 59 fF, with its 25 fF of wiring CH/15, so the reference gate sees the hold node's kickback division
.ends ref_sampler
