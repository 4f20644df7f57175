* ref_sampler
.subckt ref_sampler IN OUT PHI PHIB VDD VSS
* switch S
XMN IN PHI OUT VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ as the selector, so one tap path settles in the tracking window
XMP IN PHIB OUT VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ complementary half halves the injected charge

* capacitor CR
XCR OUT VSS sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3  $ 83 fF, CH/15 so the reference gate sees the hold node's kickback division
.ends ref_sampler
