* clock_gen
.subckt clock_gen CLK CAL_EN CAL_TRACK CAL_FIRE PHI_S PHI_SB PHI_M PHI_MB PHI_K PHI_KB PHI_C VDD VSS

* static calibration decode
* minimum devices, these nodes move only when the calibration state changes
* KEN = NAND(CAL_EN, CAL_TRACK), low when the replica pair may track
XKN1 KEN CAL_EN KX VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKN2 KX CAL_TRACK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKP1 KEN CAL_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKP2 KEN CAL_TRACK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* FIREB = NOT CAL_FIRE
XFN FIREB CAL_FIRE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XFP FIREB CAL_FIRE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* CEN = NAND(CAL_EN, FIREB), high when the comparators may fire
XCN1 CEN CAL_EN CX VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCN2 CX FIREB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCP1 CEN CAL_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XCP2 CEN FIREB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* reference switch phase, SR = NOR(CLK, PHI_C)
* w=4 on the CLK input because its pull-down starts the opening edge
XSN1 SR CLK VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSN2 SR PHI_C VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* w=6 series pair for the start of tracking after PHI_C falls
XSP1 SA CLK VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XSP2 SR PHI_C SA VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* plain tracking phase and its complement for the boosted driver
XSBN PHI_SB SR VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSBP PHI_SB SR VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ thirty sampler pfets, the driver and 100 fF of wire
XSIN SI SR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSIP SI SR VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSON SP SI VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ SP only drives the driver's P node
XSOP SP SI VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference near VCM for the boosted driver
* A follower from VDD supplies the boost charge, which must never come from a ladder tap. VM sits
* at 0.75, 0.9 and 1.03 V at ss, tt and ff.
XVF VDD VDD VM VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ sources about 0.1 mA of boost charge with 0.1 V of droop
XRVL VM VSS VSS sky130_fd_pr__res_high_po w=0.69 l=80  $ about 40 kohm, 25 uA of bias
XCVM VSS VM VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ about 1.3 pF holds VM through the boost edge

* boosted gate line PHI_S, VM plus about 0.83 VDD while tracking
* The switches S take their gate from here, so their overdrive does not follow VDD - tap and
* stays high at ss. This is the bootstrap switch's topology with VM as its input, scaled for
* thirty switch gates and 100 fF of wire. PHI_S peaks at 2.25, 2.44 and 2.62 V at ss, tt and ff,
* which leaves at most 1.88 V across an S gate at the lowest tap.
XBC BTOP BBOT sky130_fd_pr__cap_mim_m3_1 w=28 l=28  $ 1.6 pF, boost ratio about 0.83 on the 250 fF line
XBMC BTOP PHI_S VDD BTOP sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ refills 1.6 pF within the hold phase, n-well on BTOP
XBMB BBOT PHI_SB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ as XBMC
XBLN BBL BY VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBLP BBL BY VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBCL VSS BBL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBMK BBOT BBL VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ keeper, holds BBOT until the line is precharged
XBMT PHI_S BP BTOP BTOP sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ boosts the 250 fF line within about 150 ps
XBMI BBOT PHI_S VM VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ as XBMT
XBPU BP SP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBPB BP SP BBOT VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBPG BP PHI_S BBOT VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XBCP VSS BP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBMK2 PHI_S VDD BY VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58  $ cascode, twice XBMD so BY stays near the line as it falls
XBMD BY PHI_SB VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58  $ opens every S within about 100 ps
XBMU BY PHI_SB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ precharges the line to VDD - Vth
XBCY VSS BY VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PHI_S sensed through a cascode, so the opening detector below sees at most VDD - Vth
XBSK PHI_S VDD SS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives two gates only

* main switch phase, MR = NOR(CLK, PHI_C, CAL_EN)
* w=2 on the CLK input, MR carries only about 15 fF
XMN1 MR CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 MR PHI_C VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3 MR CAL_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* w=8 series stack sets the start of tracking
XMP1 MA CAL_EN VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2 MB CLK MA VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP3 MR PHI_C MB VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* PHIB of two switches is the sampling edge, one stage after MR
XMBN PHI_MB MR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBP PHI_MB MR VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMIN MI MR VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMIP MI MR VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMON PHI_M MI VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMOP PHI_M MI VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* replica switch phase, KR = NOR(PHI_C, KEN)
* CLK is left out on purpose. The replica pair tracks through all four tracking cycles and opens
* when CAL_TRACK falls, because reopening at every CLK rise pumped the multiplexer nodes and left
* the hold nodes about 30 mV short of their taps.
XKRN2 KR PHI_C VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKRN3 KR KEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKRP1 KA KEN VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XKRP3 KR PHI_C KA VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XKBN PHI_KB KR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKBP PHI_KB KR VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XKIN KI KR VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XKIP KI KR VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XKON PHI_K KI VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XKOP PHI_K KI VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* all switches open, OPEN = NOR(PHI_S, PHI_M, PHI_K)
* The pfet stack is kept narrow. Its slow rise and the two gates below are the guard
* of at least 0.15 ns between the switches opening and PHI_C rising.
XON1 OPEN SS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XON2 OPEN PHI_M VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XON3 OPEN PHI_K VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOP1 OA PHI_K VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XOP2 OB PHI_M OA VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XOP3 OPEN SS OB VDD sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
* gate OPEN with CEN and buffer it into the wide NAND input
* w=2 NAND, a small load on OPEN
XO1N OPENB OPEN OX VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XO2N OX CEN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XO1P OPENB OPEN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XO2P OPENB CEN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* w=5/10 drives the 24 um NAND input
XO3N FIRE OPENB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XO3P FIRE OPENB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* comparator clock, CR = NAND(FIRE, CLK)
* w=20 stack for the 90 um output stage, FIRE on top as the late input
XCRN1 CR FIRE CRA VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCRN2 CRA CLK VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
* w=32 on CLK because CLK falling ends the comparison and opens tracking
XCRP1 CR CLK VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
XCRP2 CR FIRE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* single stage into PHI_C (fifteen comparator clocks and 100 fF of wire, about 550 fF)
* w=30/60 for 10-90 % edges of about 120 ps with that load
XCON PHI_C CR VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58
XCOP PHI_C CR VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=120.58 ps=120.58

.ends clock_gen
