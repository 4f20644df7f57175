* replica_switch
.subckt replica_switch IN OUT PHI PHIB VDD VSS
* The bootstrap switch with its bottom-plate pull-down moved from PHIB to BL. Its input is a
* multiplexer node on a ladder tap, not a 50 ohm source. Pulled down on PHIB, BOT drags IN
* through XMI while the sampling device is still on, and the hold nodes open about 16 mV
* lower in common mode than after the main switches (ss).

* sampling device
* w=12 keeps Ron under 100 ohm with the input at 1.275 V at every corner, ff being the worst
XMS IN G OUT VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* boost capacitor, bottom plate (met3) on the driven node BOT
* 10 x 10 um (about 200 fF) keeps the boost ratio under 0.84 at ff with the gate precharged
XCB TOP BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* estimated wire and n-well load of the top plate and the gate
CWT TOP VSS 4f
CWG G VSS 3f

* recharge during hold
* w=1.5 refills the boost capacitor within one hold phase and is the only path at cold start
* The n-well sits on TOP because TOP rises above VDD while tracking.
XMC TOP G VDD TOP sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* w=4 as in the main switch, but on BL, so BOT falls only after G has fallen
XMB BOT BL VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Keep the bottom plate on VSS until G has risen far enough for XMI to conduct. Without
* the keeper BOT floats in the gap between PHIB falling and XMI conducting, and the gate
* charge drawn from TOP pulls it about 0.5 V below VSS, which overstresses XMPB and XMPU.
* BL is the inverse of Y, which G follows up to VDD - Vth, so the keeper lets go once the
* gate is precharged.
* small inverter
XBLN BL Y VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBLP BL Y VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* about 10 fF on BL keeps the BOT edge coupled through XMBK within the rails
XCBL VSS BL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* w=5 sinks the gate charge current at the start of tracking and loses to XMI
XMBK BOT BL VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* connect the capacitor across gate and input while tracking
* w=2 charges the gate node in about 150 ps, a faster rise draws more current out of BOT
* than the keeper can hold
XMT G P TOP TOP sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* w=6 supplies the gate charge current from the input as the keeper lets go
XMI BOT G IN VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* gate control of the top-plate switch
* small devices, they only move the gate node P, and a narrow XMPU couples less of the
* PHI edge into P
XMPU P PHI VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPB P PHI BOT VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPG P G BOT VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* about 5 fF on P keeps the PHI edge coupled through XMPU and XMPB within the rails
XCP VSS P VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate pull-down at the sampling edge
* The cascode with its gate on VDD keeps drain-source of XMD under VDD while G is boosted.
* XMK is wider than XMD so that Y does not drop far below G at the sampling edge
XMK G VDD Y VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMD Y PHIB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* Pull Y to VDD while tracking. Left at VDD - Vth, Y would put about 2.0 V across XMK at
* ss for the whole tracking phase. The pull-up also precharges G through XMK when
* tracking starts, so less gate charge is taken from the boost capacitor.
* w=2 precharges G to about VDD - Vth within 50 ps
XMU Y PHIB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* about 10 fF on Y keeps the boost edge coupled through XMK within the rails
XCY VSS Y VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends replica_switch
