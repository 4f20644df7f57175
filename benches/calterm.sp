gazflash calterm, calibration term of one comparator from its decisions through both paths at code 0
.include ../cells/tap_selector.spice
.include ../cells/cal_mux.spice
.include ../cells/core.spice
.include ../cells/replica_switch.spice
.include ../cells/gazflash_analog.spice
.include preset_calibration.spice
.include calibration_timing.spice

* simulator tolerances
* At the default reltol of 1e-3 with device bypass, a bisected threshold of the whole converter
* moves by about 1 mV with the bisection's path, and by 0.5 mV at 1e-3 without bypass. The
* conversion search runs at 1e-4 without bypass, where it holds to 0.05 mV. The calibration search
* runs at 3e-4 without bypass, which put the trip point within 0.07 mV of 1e-4 at four corners and
* comparators and takes two thirds of the time.
.option reltol=1e-4 bypass=0
.csparam cal_reltol=3e-4

* timing
.param period=5n
.param clock_delay=1n
.param logic_delay=2.3n
.param edge=100p
.param rise0={clock_delay}
.param first_fire={rise0+period}
.param slot={n_settle*period}
.param track_start={first_fire+period/2+logic_delay}
.param under_test=15
* range: 0 for the small range, 1 for the large one, held on RANGE_SYNC
.param range_sync=0
.csparam period={period}
.csparam clock_delay={clock_delay}
.csparam first_fire={first_fire}
.csparam slot={slot}
.csparam track_open={track_start+tracking_cycles*period}
.csparam under_test={under_test}
.csparam lsb=0.03125
.csparam supply={vdd}
* conversion search: window about the taps in V, warm-up cycles and steps
* The window holds a comparator's own offset to about 5 sigma, since the model bench runs with
* mismatch.
.csparam conv_window=0.032
.csparam warmup=3
.csparam steps=9
.csparam read_delay=2.4e-9
* calibration search: judged slots, and the centre and half-width of the window of the held step
* in V, from the conversion threshold; the small range's terms lie from -8.2 to +1.3 mV at tt, ss
* and ff, so the trip point lies from 1.3 mV below to 8.2 mV above the conversion threshold, and
* make calterm-large sets a wider window for the large range's
.csparam slots=6
.param cal_centre=0.0035
.param cal_window=0.010
.csparam cal_centre={cal_centre}
.csparam cal_window={cal_window}
* held step per volt of the injection source, 10 fF against the hold node; the steps are read
* from a straight line through the held differences of all slots, so this only aims the first two
.csparam inject_gain=0.0069

* supply, references and range
Vdd vdd 0 {vdd}
Vrefp refp_src 0 1.2578125
Rrefp refp_src refp 5
Vrefn refn_src 0 0.7421875
Rrefn refn_src refn 5
Vrange range_sync 0 {range_sync * vdd}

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
* launches them, with the slow corner's clock-to-output delay of its routed netlist. The replica
* pair tracks from the operating point in place of a new comparator's 64 cycles and opens before
* rise 1, where the comparators fire once unjudged, so that every judged decision starts from the
* kick that a previous one leaves. Each slot then tracks for tracking_cycles from the falling edge
* after a firing and fires at its n_settle-th rise, as the logic's slots do.
Vcal_en cal_en_src 0 {vdd}
Rcal_en cal_en_src cal_en 50
Vcal_track cal_track_src cal_track_slots pwl(0 {vdd} {rise0+logic_delay} {vdd} {rise0+logic_delay+edge} 0)
Vcal_slots cal_track_slots 0 pulse(0 {vdd} {track_start} {edge} {edge} {tracking_cycles*period-edge} {slot})
Rcal_track cal_track_src cal_track 50
Vcal_fire cal_fire_src 0 pulse(0 {vdd} {first_fire-period/2+logic_delay} {edge} {edge} {period-edge} {slot})
Rcal_fire cal_fire_src cal_fire 50

* bench step onto the hold nodes
* Two 10 fF capacitors carry a differential step onto the hold nodes while the replica pair is
* open, in place of a continuous input through the calibration path. The step is set after the
* pair opens and taken away after the firing, and its size is read from the held difference.
Cinjp xdut.xana.holdp injp 10f
Cinjn xdut.xana.holdn injn 10f
Vinjp injp 0 0
Vinjn injn 0 0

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
XDUT vdd 0 vinp vinn refp refn clk range_sync d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14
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
set failed = 0
let bit = under_test - 1
set bitname = "$&bit"

* taps of the comparator under test at code 0
* Comparator 15 takes T(28) on its positive side and comparator 1 T(-28); both paths compare
* HOLDP - HOLDN with the selected taps in the same sense.
op
if under_test = 15
  let tap = op1.xdut.xana.tp28 - op1.xdut.xana.tn28
else
  let tap = op1.xdut.xana.tn28 - op1.xdut.xana.tp28
end
set tap = "$&tap"
destroy all

* conversion path at code 0, calibration idle, through the 50 ohm path
* CAL_TRACK and CAL_FIRE run on, and CAL_EN low keeps them from the converter.
alter vcal_en dc = 0
alter vcalsel1 dc = 0
alter vcalselb1 dc = $&supply
alter vcalsel15 dc = 0
alter vcalselb15 dc = $&supply
save d$bitname vdd
let cycles = warmup + steps
let cycle = 0
while cycle < cycles - 1
  let pause = clock_delay + cycle * period + read_delay
  stop when time = $&pause
  let cycle = cycle + 1
end
let finish = clock_delay + (cycles - 1) * period + read_delay
let tap = $tap
let lo = tap - conv_window
let hi = tap + conv_window
let vp = 1.0 + tap / 2
let vn = 1.0 - tap / 2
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
  let vp = 1.0 + mid / 2
  let vn = 1.0 - mid / 2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  resume
  let expected = clock_delay + cycle * period + read_delay
  let last = length(time) - 1
  if abs(time[last] - expected) > 1e-12
    echo "calterm: conversion did not reach step $&iteration"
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
if hi >= tap + conv_window * 0.999 or lo <= tap - conv_window * 0.999
  echo "calterm: the conversion threshold lies outside its window"
  let count = $failed + 1
  set failed = "$&count"
end
let conv_threshold = (lo + hi) / 2
set conv_threshold = "$&conv_threshold"
destroy all
delete all

* calibration path at code 0, the comparator under test selected, input at VCM
option reltol=$&cal_reltol
alter vinp dc = 1.0
alter vinn dc = 1.0
alter vcal_en dc = $&supply
if under_test = 1
  alter vcalsel1 dc = $&supply
  alter vcalselb1 dc = 0
else
  alter vcalsel15 dc = $&supply
  alter vcalselb15 dc = 0
end
save d$bitname vdd xdut.xana.holdp xdut.xana.holdn

* pauses: the step after the pair opens, the held difference just before the firing, the decision
let index = 0
while index < slots
  let judged = first_fire + (index + 1) * slot
  let step_at = track_open + index * slot + 1n
  let before = judged - 0.1n
  let read = judged + read_delay
  stop when time = $&step_at
  stop when time = $&before
  stop when time = $&read
  let index = index + 1
end
let finish = first_fire + slots * slot + read_delay + 0.1n

* bisection of the held step at which the comparator turns from 0 to 1
* A slot's step is its held difference before the firing less the one that the replica pair
* leaves alone. That one and the step per volt of the source come from a straight line through
* the held differences and sources of the slots so far, so every slot is judged. The window is
* centred on the conversion threshold less the taps, moved by cal_centre.
let centre = $conv_threshold - $tap + cal_centre
let sources = vector(slots) * 0
let helds = vector(slots) * 0
let decisions = vector(slots) * 0
let gain = inject_gain
let zero = 0
let wanted = centre
let index = 0
while index < slots
  if index = 0
    tran 10p $&finish 0 50p
  else
    resume
  end
  * set the step
  let source = wanted / gain
  let plus = source / 2
  let minus = - source / 2
  alter vinjp dc = $&plus
  alter vinjn dc = $&minus
  resume
  * held difference just before the firing, and the line through the slots so far
  let last = length(time) - 1
  let sources[index] = source
  let helds[index] = v(xdut.xana.holdp)[last] - v(xdut.xana.holdn)[last]
  if index = 0
    let zero = helds[0] - gain * source
  else
    let n = index + 1
    let s1 = 0
    let s2 = 0
    let h1 = 0
    let sh = 0
    let j = 0
    while j < n
      let s1 = s1 + sources[j]
      let s2 = s2 + sources[j] * sources[j]
      let h1 = h1 + helds[j]
      let sh = sh + sources[j] * helds[j]
      let j = j + 1
    end
    let gain = (n * sh - s1 * h1) / (n * s2 - s1 * s1)
    let zero = (h1 - gain * s1) / n
  end
  resume
  * decision, and the step taken away before the pair tracks again
  let last = length(time) - 1
  let expected = first_fire + (index + 1) * slot + read_delay
  if abs(time[last] - expected) > 1e-12
    echo "calterm: the calibration search did not reach the read of slot $&index"
    let count = $failed + 1
    set failed = "$&count"
    break
  end
  alter vinjp dc = 0
  alter vinjn dc = 0
  if v(d$bitname)[last] > v(vdd)[last] / 2
    let decisions[index] = 1
  else
    let decisions[index] = 0
  end
  * window from the decisions so far, with the steps that the line gives now
  let low = centre - cal_window
  let high = centre + cal_window
  let j = 0
  while j <= index
    let step = helds[j] - zero
    if decisions[j] = 1
      if step < high
        let high = step
      end
    else
      if step > low
        let low = step
      end
    end
    let j = j + 1
  end
  let wanted = (low + high) / 2
  let index = index + 1
end

* the final line, the window that the decisions leave and the checks on both
let low = centre - cal_window
let high = centre + cal_window
let below = 0
let above = 0
let residual = 0
let j = 0
while j < slots
  let step = helds[j] - zero
  let stepmv = 1000 * step
  let off = abs(helds[j] - zero - gain * sources[j])
  if off > residual
    let residual = off
  end
  if decisions[j] = 1
    echo "calterm: slot $&j, held step $&stepmv mV, decides 1"
    let above = 1
    if step < high
      let high = step
    end
  else
    echo "calterm: slot $&j, held step $&stepmv mV, decides 0"
    let below = 1
    if step > low
      let low = step
    end
  end
  let j = j + 1
end
if below = 0 or above = 0
  echo "calterm: the held steps did not bracket the calibration trip point"
  let count = $failed + 1
  set failed = "$&count"
end
if low >= high
  echo "calterm: a held step decided 1 below one that decided 0"
  let count = $failed + 1
  set failed = "$&count"
end
let cal_trip = $tap + (low + high) / 2

* conversion threshold less the trip point that the calibration search sees, both at code 0
* The figures are printed only when every check passed.
let term = 1000 * ($conv_threshold - cal_trip)
let conv_mv = 1000 * ($conv_threshold - $tap)
let cal_mv = 1000 * (cal_trip - $tap)
let cal_width = 1000 * (high - low)
let residual_mv = 1000 * residual
let zero_mv = 1000 * (zero - $tap)
if $failed = 0
  echo "calterm_mv = $&term"
  echo "calterm_conv_mv = $&conv_mv"
  echo "calterm_cal_mv = $&cal_mv"
  echo "calterm_cal_width_mv = $&cal_width"
  echo "calterm_line_residual_mv = $&residual_mv"
  echo "calterm_replica_mv = $&zero_mv"
  echo "calterm_gain = $&gain"
end
echo "calterm_failures = $failed"
.endc
.end
