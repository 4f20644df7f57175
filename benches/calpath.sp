gazflash calpath, comparator input through the replica path and through the 50 ohm path
.include ../cells/tap_selector.spice
.include ../cells/cal_mux.spice
.include ../cells/core.spice
.include ../cells/replica_switch.spice
.include ../cells/gazflash_analog.spice
.include preset_calibration.spice
.include calibration_timing.spice

* timing
.param period=5n
.param clock_delay=1n
.param logic_delay=2.3n
.param edge=100p
.param rise0={clock_delay}
.param fall0={clock_delay+period/2}
.param first_fire={rise0+period}
.param track_end={first_fire+tracking_cycles*period}
.param judged_fire={first_fire+n_settle*period}
.param under_test=15
.csparam period={period}
.csparam clock_delay={clock_delay}
.csparam track_end={track_end}
.csparam judged_fire={judged_fire}
.csparam under_test={under_test}
.csparam lsb=0.03125
.csparam supply={vdd}

* supply, references and small range
Vdd vdd 0 {vdd}
Vrefp refp_src 0 1.2578125
Rrefp refp_src refp 5
Vrefn refn_src 0 0.7421875
Rrefn refn_src refn 5

* clock from 50 ohm
Vclk clk_src 0 pulse(0 {vdd} {clock_delay} 50p 50p {period/2-50p} {period})
Rclk clk_src clk 50

* input from 50 ohm, set to the taps of the comparator under test before the conversion run
Vinp vinp_src 0 1.0
Vinn vinn_src 0 1.0
Rinp vinp_src vinp 50
Rinn vinn_src vinn 50

* calibration logic
* CAL_TRACK and CAL_FIRE move logic_delay after a falling clock edge, as the calibration logic
* launches them, with the slow corner's clock-to-output delay of its routed netlist. A slot starts
* at the falling edge after a firing, tracks for tracking_cycles and fires at its n_settle-th rise.
* The comparators fire once at rise 1 with the replica pair open, so that the judged decision
* starts from the kickback that the previous decision leaves on the hold nodes.
Vcal_en cal_en_src 0 {vdd}
Rcal_en cal_en_src cal_en 50
Vcal_track cal_track_src 0 pwl(0 {vdd}
+ {rise0+logic_delay} {vdd} {rise0+logic_delay+edge} 0
+ {first_fire+period/2+logic_delay} 0 {first_fire+period/2+logic_delay+edge} {vdd}
+ {track_end+period/2+logic_delay} {vdd} {track_end+period/2+logic_delay+edge} 0)
Rcal_track cal_track_src cal_track 50
Vcal_fire cal_fire_src 0 pwl(0 0
+ {fall0+logic_delay} 0 {fall0+logic_delay+edge} {vdd}
+ {fall0+period+logic_delay} {vdd} {fall0+period+logic_delay+edge} 0
+ {judged_fire-period/2+logic_delay} 0 {judged_fire-period/2+logic_delay+edge} {vdd})
Rcal_fire cal_fire_src cal_fire 50

* multiplexer selects of the comparator under test, the others deselected
Vcalsel1 calsel1_src 0 {under_test == 1 ? vdd : 0}
Rcalsel1 calsel1_src calsel1 50
Vcalselb1 calselb1_src 0 {under_test == 1 ? 0 : vdd}
Rcalselb1 calselb1_src calselb1 50
Vcalsel15 calsel15_src 0 {under_test == 15 ? vdd : 0}
Rcalsel15 calsel15_src calsel15 50
Vcalselb15 calselb15_src 0 {under_test == 15 ? 0 : vdd}
Rcalselb15 calselb15_src calselb15 50

* converter at trim code 0 with its calibration inputs
XDUT vdd 0 vinp vinn refp refn clk 0 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14
+ cal_en cal_track cal_fire
+ calsel1 0 0 0 0 0 0 0 0 0 0 0 0 0 calsel15
+ calselb1 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd calselb15
+ gazflash_calpreset

* baseband load on every bit
XL0 d0 0 0 vdd vdd y0 sky130_fd_sc_hd__inv_2
XL1 d1 0 0 vdd vdd y1 sky130_fd_sc_hd__inv_2
XL2 d2 0 0 vdd vdd y2 sky130_fd_sc_hd__inv_2
XL3 d3 0 0 vdd vdd y3 sky130_fd_sc_hd__inv_2
XL4 d4 0 0 vdd vdd y4 sky130_fd_sc_hd__inv_2
XL5 d5 0 0 vdd vdd y5 sky130_fd_sc_hd__inv_2
XL6 d6 0 0 vdd vdd y6 sky130_fd_sc_hd__inv_2
XL7 d7 0 0 vdd vdd y7 sky130_fd_sc_hd__inv_2
XL8 d8 0 0 vdd vdd y8 sky130_fd_sc_hd__inv_2
XL9 d9 0 0 vdd vdd y9 sky130_fd_sc_hd__inv_2
XL10 d10 0 0 vdd vdd y10 sky130_fd_sc_hd__inv_2
XL11 d11 0 0 vdd vdd y11 sky130_fd_sc_hd__inv_2
XL12 d12 0 0 vdd vdd y12 sky130_fd_sc_hd__inv_2
XL13 d13 0 0 vdd vdd y13 sky130_fd_sc_hd__inv_2
XL14 d14 0 0 vdd vdd y14 sky130_fd_sc_hd__inv_2

* estimated wire loads of the baseband routes
CW0 d0 0 20f
CW1 d1 0 20f
CW2 d2 0 20f
CW3 d3 0 20f
CW4 d4 0 20f
CW5 d5 0 20f
CW6 d6 0 20f
CW7 d7 0 20f
CW8 d8 0 20f
CW9 d9 0 20f
CW10 d10 0 20f
CW11 d11 0 20f
CW12 d12 0 20f
CW13 d13 0 20f
CW14 d14 0 20f

.control
set num_threads=1
save xdut.xana.phi_c xdut.xana.holdp xdut.xana.holdn xdut.xana.tp28 xdut.xana.tn28
save xdut.xana.rp1 xdut.xana.rn1 xdut.xana.xcore.rp15 xdut.xana.xcore.rn15

* taps and reference nodes of the comparator under test
* Comparator 15 sits in the core and takes T(28) on its positive side, comparator 1 takes T(-28).
if under_test = 15
  set high = xdut.xana.tp28
  set low = xdut.xana.tn28
  set refp = xdut.xana.xcore.rp15
  set refn = xdut.xana.xcore.rn15
else
  set high = xdut.xana.tn28
  set low = xdut.xana.tp28
  set refp = xdut.xana.rp1
  set refn = xdut.xana.rn1
end

* judge the input at the start of the PHI_C rise, before the tail conducts
let level = 0.1 * supply

* replica path, one decision
* The operating point starts the replica pair closed on its taps, in place of the 64 cycles
* of initial tracking.
let stop = judged_fire + 1n
tran 10p $&stop 0 50p
let judged = -1
meas tran judged when v(xdut.xana.phi_c)=$&level rise=1 td=$&judged_fire
if judged < judged_fire or judged > judged_fire + 1n
  echo "calpath: comparator did not fire in its calibration cycle"
  quit 1
end

* hold nodes against their taps at the end of the last tracking cycle
let opening = track_end - 0.1n
meas tran track_high find v(xdut.xana.holdp) at=$&opening
meas tran track_low find v(xdut.xana.holdn) at=$&opening
meas tran open_high find v($high) at=$&opening
meas tran open_low find v($low) at=$&opening
let hold_error = 1000 * ((track_high - track_low) - (open_high - open_low))
if under_test = 15
  echo "hold_error_mv = $&hold_error"
else
  echo "hold_error_1_mv = $&hold_error"
end

* taps at the end of the last drain cycle, comparator inputs at the PHI_C rise
let quiet = judged_fire - 0.1n
meas tran tap_high find v($high) at=$&quiet
meas tran tap_low find v($low) at=$&quiet
meas tran holdp find v(xdut.xana.holdp) at=$&judged
meas tran holdn find v(xdut.xana.holdn) at=$&judged
meas tran refp find v($refp) at=$&judged
meas tran refn find v($refn) at=$&judged

* the multiplexers and the selectors pick the same taps at code 0, so the ideal is 0 V
let e_cal = 1000 * ((holdp - holdn) - (refp - refn))
let cm_cal = 500 * ((holdp + holdn) - (refp + refn))
echo "e_cal_mv = $&e_cal"
set e_cal = "$&e_cal"
set cm_cal = "$&cm_cal"
set source_p = "$&tap_high"
set source_n = "$&tap_low"
destroy all

* conversion path, calibration idle
alter vcal_en dc = 0
alter @vcal_track[pwl] = [ 0 0 1 0 ]
alter @vcal_fire[pwl] = [ 0 0 1 0 ]
alter vcalsel1 dc = 0
alter vcalselb1 dc = $&supply
alter vcalsel15 dc = 0
alter vcalselb15 dc = $&supply

* convert the tap pair from 50 ohm and judge the fourth sample
alter vinp dc = $source_p
alter vinn dc = $source_n
let fire_edge = clock_delay + 3 * period
let stop = fire_edge + 1n
tran 10p $&stop 0 50p
let judged = -1
meas tran judged when v(xdut.xana.phi_c)=$&level rise=1 td=$&fire_edge
if judged < fire_edge or judged > fire_edge + 1n
  echo "calpath: comparator did not fire in conversion"
  quit 1
end
let quiet = fire_edge - 0.1n
meas tran tap_high find v($high) at=$&quiet
meas tran tap_low find v($low) at=$&quiet
meas tran holdp find v(xdut.xana.holdp) at=$&judged
meas tran holdn find v(xdut.xana.holdn) at=$&judged
meas tran refp find v($refp) at=$&judged
meas tran refn find v($refn) at=$&judged

* ideal is the source difference less the taps that the selectors pick in this run
let ideal = ($source_p - $source_n) - (tap_high - tap_low)
let e_conv = 1000 * ((holdp - holdn) - (refp - refn) - ideal)
let cm_conv = 500 * ((holdp + holdn) - (refp + refn))
echo "e_conv_mv = $&e_conv"

* held minus reference common mode, calibration against conversion
let cm_difference = $cm_cal - cm_conv
echo "calpath_cm_mv = $&cm_difference"
let difference = abs($e_cal - e_conv) / (1000 * lsb)
echo "calpath_lsb = $&difference"
.endc
.end
