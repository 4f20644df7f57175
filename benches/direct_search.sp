gazflash direct search, first flip through the calibration path and conversion thresholds around it
.include ../cells/tap_selector.spice
.include ../cells/cal_mux.spice
.include ../cells/core.spice
.include ../cells/replica_switch.spice
.include ../cells/gazflash_analog.spice
.include preset_search.spice
.include calibration_timing.spice

* timing
* The calibration controls move logic_delay after a falling CLK edge and the select lines
* select_delay after it, the slow corner's largest clock-to-output delays of the routed
* calibration logic. Each slot starts at a falling edge with
* tracking_cycles of tracking, and the comparators fire at the rise before the slot's last falling
* edge. The logic reads D at the falling edge after the next rise. The first slot's decision is
* not judged, so that every judged one starts from the kick that a previous firing leaves.
.param under_test=15
.param phase=0
.param held_code=0
.param period=5n
.param clock_delay=1n
.param logic_delay=2.3n
.param select_delay=3.5n
.param edge=100p
.param slot={n_settle*period}
.param first_fall={clock_delay+period/2}
.param track_end={first_fall+tracking_cycles*period+logic_delay}
.param fire_start={first_fall+(n_settle-1)*period+logic_delay}
.csparam under_test={under_test}
.csparam period={period}
.csparam clock_delay={clock_delay}
.csparam slot={slot}
.csparam first_fall={first_fall}
.csparam lsb=0.03125
.csparam supply={vdd}
.csparam vcm=1.0
.csparam window=0.04
.csparam steps=10
.csparam warmup=3
.csparam read_delay=2.4e-9

* supply, references and small range
Vdd vdd 0 {vdd}
Vrefp refp_src 0 1.2578125
Rrefp refp_src refp 5
Vrefn refn_src 0 0.7421875
Rrefn refn_src refn 5

* clock from 50 ohm
Vclk clk_src 0 pulse(0 {vdd} {clock_delay} 50p 50p {period/2-50p} {period})
Rclk clk_src clk 50

* input from 50 ohm, set to the comparator's taps for the conversion thresholds
Vinp vinp_src 0 1.0
Vinn vinn_src 0 1.0
Rinp vinp_src vinp 50
Rinn vinn_src vinn 50

* calibration controls, tracking from the operating point in place of the 64 cycles of a new comparator
Vcal_en cal_en_src 0 {phase == 0 ? vdd : 0}
Rcal_en cal_en_src cal_en 50
Vcal_track cal_track_src 0 pulse({phase == 0 ? vdd : 0} 0 {track_end} {edge} {edge} {slot-tracking_cycles*period-edge} {slot})
Rcal_track cal_track_src cal_track 50
Vcal_fire cal_fire_src 0 pulse(0 {phase == 0 ? vdd : 0} {fire_start} {edge} {edge} {period-edge} {slot})
Rcal_fire cal_fire_src cal_fire 50
Vcalsel1 calsel1_src 0 {phase == 0 && under_test == 1 ? vdd : 0}
Rcalsel1 calsel1_src calsel1 50
Vcalselb1 calselb1_src 0 {phase == 0 && under_test == 1 ? 0 : vdd}
Rcalselb1 calselb1_src calselb1 50
Vcalsel15 calsel15_src 0 {phase == 0 && under_test == 15 ? vdd : 0}
Rcalsel15 calsel15_src calsel15 50
Vcalselb15 calselb15_src 0 {phase == 0 && under_test == 15 ? 0 : vdd}
Rcalselb15 calselb15_src calselb15 50

* One select line of a comparator and its complements, SELP and SELN alike. The comparator under
* search holds -5 through the first two slots and then steps one code a slot, from the falling edge
* that ends the previous slot. Otherwise the line holds code 0 in the search and held_code in
* conversion.
.subckt search_line selp selpb seln selnb params: line=0 searched=0
.param fixed={phase == 1 ? (line == held_code + 5 ? 1 : 0) : (line == 5 ? 1 : 0)}
.param stepping={phase == 0 && searched == 1 ? 1 : 0}
.param before={stepping == 1 ? (line == 0 ? 1 : 0) : fixed}
.param during={stepping == 1 ? 1 : fixed}
.param after={stepping == 1 ? 0 : fixed}
.param on={line == 0 ? edge : first_fall+(line+1)*n_settle*period+select_delay}
.param off={first_fall+(line+2)*n_settle*period+select_delay}
Vp p 0 pwl(0 {before*vdd} {on} {before*vdd} {on+edge} {during*vdd} {off} {during*vdd} {off+edge} {after*vdd})
Vn n 0 pwl(0 {(1-before)*vdd} {on} {(1-before)*vdd} {on+edge} {(1-during)*vdd} {off} {(1-during)*vdd} {off+edge} {(1-after)*vdd})
Rp p selp 50
Rpb n selpb 50
Rn p seln 50
Rnb n selnb 50
.ends search_line

* select lines of comparator 1
XL1_0 selp_1_0 selpb_1_0 seln_1_0 selnb_1_0 search_line line=0 searched={under_test == 1 ? 1 : 0}
XL1_1 selp_1_1 selpb_1_1 seln_1_1 selnb_1_1 search_line line=1 searched={under_test == 1 ? 1 : 0}
XL1_2 selp_1_2 selpb_1_2 seln_1_2 selnb_1_2 search_line line=2 searched={under_test == 1 ? 1 : 0}
XL1_3 selp_1_3 selpb_1_3 seln_1_3 selnb_1_3 search_line line=3 searched={under_test == 1 ? 1 : 0}
XL1_4 selp_1_4 selpb_1_4 seln_1_4 selnb_1_4 search_line line=4 searched={under_test == 1 ? 1 : 0}
XL1_5 selp_1_5 selpb_1_5 seln_1_5 selnb_1_5 search_line line=5 searched={under_test == 1 ? 1 : 0}
XL1_6 selp_1_6 selpb_1_6 seln_1_6 selnb_1_6 search_line line=6 searched={under_test == 1 ? 1 : 0}
XL1_7 selp_1_7 selpb_1_7 seln_1_7 selnb_1_7 search_line line=7 searched={under_test == 1 ? 1 : 0}
XL1_8 selp_1_8 selpb_1_8 seln_1_8 selnb_1_8 search_line line=8 searched={under_test == 1 ? 1 : 0}
XL1_9 selp_1_9 selpb_1_9 seln_1_9 selnb_1_9 search_line line=9 searched={under_test == 1 ? 1 : 0}
XL1_10 selp_1_10 selpb_1_10 seln_1_10 selnb_1_10 search_line line=10 searched={under_test == 1 ? 1 : 0}

* select lines of comparator 15
XL15_0 selp_15_0 selpb_15_0 seln_15_0 selnb_15_0 search_line line=0 searched={under_test == 15 ? 1 : 0}
XL15_1 selp_15_1 selpb_15_1 seln_15_1 selnb_15_1 search_line line=1 searched={under_test == 15 ? 1 : 0}
XL15_2 selp_15_2 selpb_15_2 seln_15_2 selnb_15_2 search_line line=2 searched={under_test == 15 ? 1 : 0}
XL15_3 selp_15_3 selpb_15_3 seln_15_3 selnb_15_3 search_line line=3 searched={under_test == 15 ? 1 : 0}
XL15_4 selp_15_4 selpb_15_4 seln_15_4 selnb_15_4 search_line line=4 searched={under_test == 15 ? 1 : 0}
XL15_5 selp_15_5 selpb_15_5 seln_15_5 selnb_15_5 search_line line=5 searched={under_test == 15 ? 1 : 0}
XL15_6 selp_15_6 selpb_15_6 seln_15_6 selnb_15_6 search_line line=6 searched={under_test == 15 ? 1 : 0}
XL15_7 selp_15_7 selpb_15_7 seln_15_7 selnb_15_7 search_line line=7 searched={under_test == 15 ? 1 : 0}
XL15_8 selp_15_8 selpb_15_8 seln_15_8 selnb_15_8 search_line line=8 searched={under_test == 15 ? 1 : 0}
XL15_9 selp_15_9 selpb_15_9 seln_15_9 selnb_15_9 search_line line=9 searched={under_test == 15 ? 1 : 0}
XL15_10 selp_15_10 selpb_15_10 seln_15_10 selnb_15_10 search_line line=10 searched={under_test == 15 ? 1 : 0}

* converter, every other comparator at code 0
XDUT vdd 0 vinp vinn refp refn clk 0 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 cal_en
+ cal_track cal_fire calsel1 0 0 0 0 0 0 0 0 0 0 0 0 0 calsel15 calselb1 vdd vdd vdd vdd vdd vdd vdd
+ vdd vdd vdd vdd vdd vdd calselb15 selp_1_0 selp_1_1 selp_1_2 selp_1_3 selp_1_4 selp_1_5 selp_1_6
+ selp_1_7 selp_1_8 selp_1_9 selp_1_10 selp_15_0 selp_15_1 selp_15_2 selp_15_3 selp_15_4 selp_15_5
+ selp_15_6 selp_15_7 selp_15_8 selp_15_9 selp_15_10 selpb_1_0 selpb_1_1 selpb_1_2 selpb_1_3
+ selpb_1_4 selpb_1_5 selpb_1_6 selpb_1_7 selpb_1_8 selpb_1_9 selpb_1_10 selpb_15_0 selpb_15_1
+ selpb_15_2 selpb_15_3 selpb_15_4 selpb_15_5 selpb_15_6 selpb_15_7 selpb_15_8 selpb_15_9
+ selpb_15_10 seln_1_0 seln_1_1 seln_1_2 seln_1_3 seln_1_4 seln_1_5 seln_1_6 seln_1_7 seln_1_8
+ seln_1_9 seln_1_10 seln_15_0 seln_15_1 seln_15_2 seln_15_3 seln_15_4 seln_15_5 seln_15_6 seln_15_7
+ seln_15_8 seln_15_9 seln_15_10 selnb_1_0 selnb_1_1 selnb_1_2 selnb_1_3 selnb_1_4 selnb_1_5
+ selnb_1_6 selnb_1_7 selnb_1_8 selnb_1_9 selnb_1_10 selnb_15_0 selnb_15_1 selnb_15_2 selnb_15_3
+ selnb_15_4 selnb_15_5 selnb_15_6 selnb_15_7 selnb_15_8 selnb_15_9 selnb_15_10
+ gazflash_searchpreset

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
set failed = 0
let bit = under_test - 1
set bitname = "$&bit"

* taps of the comparator under search at every code
op
setplot const
let tapdiff = vector(11)
foreach c -5 -4 -3 -2 -1 0 1 2 3 4 5
  let slotindex = $c + 5
  set slotname = "$&slotindex"
  if under_test = 15
    let tap = 28 + $c
    set tapname = "$&tap"
    let tapdiff[$slotname] = op1.xdut.xana.tp$tapname - op1.xdut.xana.tn$tapname
  else
    let tap = 28 - $c
    set tapname = "$&tap"
    let tapdiff[$slotname] = op1.xdut.xana.tn$tapname - op1.xdut.xana.tp$tapname
  end
end
destroy all
save d$bitname vdd

* pause at every read of a decision
let slots = 11
let index = 0
while index < slots
  let pause = first_fall + (index + 2) * slot + period
  stop when time = $&pause
  let index = index + 1
end
let finish = first_fall + (slots + 1) * slot + period

* Step the code one decision at a time until the comparator decides 0, the first flip.
let flip = 99
let index = 0
while index < slots
  if index = 0
    tran 10p $&finish 0 50p
  else
    resume
  end
  let expected = first_fall + (index + 2) * slot + period
  let last = length(time) - 1
  if abs(time[last] - expected) > 1e-12
    echo "direct: the search did not reach the read of code $&index"
    let count = $failed + 1
    set failed = "$&count"
    break
  end
  let code = index - 5
  if v(d$bitname)[last] < v(vdd)[last] / 2
    echo "direct: comparator decides 0 at code $&code"
    let flip = code
    break
  end
  echo "direct: comparator decides 1 at code $&code"
  let index = index + 1
end
if flip = 99
  echo "direct: no flip by code +5"
  let flip = 5
end
let flipcode = flip
echo "flip_code = $&flipcode"
let targetmv = 1000 * tapdiff[5]
echo "target_mv = $&targetmv"
destroy all

* conversion thresholds at the first flip and the code below it, through the 50 ohm path
let low = flip - 1
if low < -5
  let low = -5
end
let cycles = warmup + steps
let reads = vector(2)
let reads[0] = low
let reads[1] = flip
set read_index = 0
foreach slotcase 0 1
  let code = reads[$slotcase]
  if $slotcase = 1 and reads[1] = reads[0]
    break
  end
  set codename = "$&code"
  alterparam phase = 1
  alterparam held_code = $codename
  reset
  delete all
  save d$bitname vdd
  let cycle = 0
  while cycle < cycles - 1
    let pause = clock_delay + cycle * period + read_delay
    stop when time = $&pause
    let cycle = cycle + 1
  end
  let finish = clock_delay + (cycles - 1) * period + read_delay
  let center = tapdiff[code + 5]
  let lo = center - window
  let hi = center + window
  let vp = vcm + center / 2
  let vn = vcm - center / 2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  let cycle = 0
  while cycle < warmup
    if cycle = 0
      tran 100p $&finish
    else
      resume
    end
    let cycle = cycle + 1
  end
  let iteration = 0
  while iteration < steps
    let mid = (lo + hi) / 2
    let vp = vcm + mid / 2
    let vn = vcm - mid / 2
    alter vinp dc = $&vp
    alter vinn dc = $&vn
    resume
    let expected = clock_delay + cycle * period + read_delay
    let last = length(time) - 1
    if abs(time[last] - expected) > 1e-12
      echo "direct: conversion at code $codename did not reach step $&iteration"
      let count = $failed + 1
      set failed = "$&count"
    end
    if v(d$bitname)[last] > v(vdd)[last] / 2
      let hi = mid
    else
      let lo = mid
    end
    let cycle = cycle + 1
    let iteration = iteration + 1
  end
  if hi >= center + window * 0.999 or lo <= center - window * 0.999
    echo "direct: conversion threshold at code $codename outside the search window"
    let count = $failed + 1
    set failed = "$&count"
  end
  let thresholdmv = 500 * (lo + hi)
  let nominalmv = 1000 * center
  echo "direct: code $codename conversion threshold $&thresholdmv mV against taps $&nominalmv mV"
  if $slotcase = 0
    echo "threshold_low_mv = $&thresholdmv"
    echo "code_low = $&code"
  else
    echo "threshold_flip_mv = $&thresholdmv"
  end
  destroy all
end
echo "search_failures = $failed"
.endc
.end
