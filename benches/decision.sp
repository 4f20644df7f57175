gazflash decision time of comparator 15 at 7.8 mV overdrive
.include ../cells/tap_selector.spice
.include ../cells/cal_mux.spice
.include ../cells/core.spice
.include ../cells/gazflash_analog.spice
.include preset_nominal.spice
.csparam vcm=1.0
.csparam window=0.064
.csparam overdrive=0.0078
.csparam stop=7.6e-9

* supply, references and small range
Vdd vdd 0 {vdd}
Vrefp refp_src 0 1.2578125
Rrefp refp_src refp 5
Vrefn refn_src 0 0.7421875
Rrefn refn_src refn 5

* clock from 50 ohm, judged edge at 5.2 ns
Vclk clk_src 0 pulse(0 {vdd} 0.2n 50p 50p 2.45n 5n)
Rclk clk_src clk 50

* input from 50 ohm
* The step sources hold the first sample 1 LSB lower, so D14 starts low and the
* judged edge sees a 1 LSB input step, as in conversion.
Vinp vinp_dc 0 1.0
Vinn vinn_dc 0 1.0
Vstepp vinp_src vinp_dc pulse(-0.015625 0 1n 100p 100p 20n 40n)
Vstepn vinn_src vinn_dc pulse(0.015625 0 1n 100p 100p 20n 40n)
Rinp vinp_src vinp 50
Rinn vinn_src vinn 50

* converter at its nominal codes
XDUT vdd 0 vinp vinn refp refn clk 0 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 gazflash_preset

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

* nominal threshold of comparator 15 from this run's taps
op
setplot const
let nominal = op1.v(xdut.xana.tp28) - op1.v(xdut.xana.tn28)
destroy all
save clk d14 vdd

* bisect the trip point of comparator 15
* Eight steps leave a 0.5 mV bracket, so the timed overdrive is within 0.25 mV of 7.8 mV.
let lo = nominal - window
let hi = nominal + window
repeat 8
  let mid = (lo + hi) / 2
  let vp = vcm + mid / 2
  let vn = vcm - mid / 2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  tran 100p $&stop
  let last = length(time) - 1
  set above = 0
  set ran = 0
  if time[last] > stop * 0.999
    set ran = 1
    if v(d14)[last] > v(vdd)[last] / 2
      set above = 1
    end
  end
  destroy all
  if $ran = 0
    echo "decision: transient stopped early"
    let count = $failed + 1
    set failed = "$&count"
  end
  if $above = 1
    let hi = mid
  else
    let lo = mid
  end
end
if hi >= nominal + window * 0.999
  echo "decision: trip point above the search window"
  let count = $failed + 1
  set failed = "$&count"
end
if lo <= nominal - window * 0.999
  echo "decision: trip point below the search window"
  let count = $failed + 1
  set failed = "$&count"
end
let trip = (lo + hi) / 2

* time the decision at the overdrive above the trip point
let probe = trip + overdrive
let vp = vcm + probe / 2
let vn = vcm - probe / 2
alter vinp dc = $&vp
alter vinn dc = $&vn
tran 10p $&stop
let half = v(vdd)[0] / 2
let d14_before = -1
let clk_edge = -1
let d14_edge = -1
meas tran d14_before find v(d14) at=5.2e-9
meas tran clk_edge when v(clk)=$&half rise=2
meas tran d14_edge when v(d14)=$&half rise=1 td=5.2e-9
if d14_before > half
  echo "decision: D14 was not low before the judged edge"
  let count = $failed + 1
  set failed = "$&count"
end
if d14_before < -0.5 or clk_edge < 0
  echo "decision: a measure of the timed run failed"
  let count = $failed + 1
  set failed = "$&count"
end

* A comparator that has not decided by the end of the timed run gets the run's length from the
* edge as its time, a lower bound that is above the 2 ns row.
if d14_edge < 0
  echo "decision: D14 did not rise by the end of the timed run, so the time printed is a lower bound"
  let d14_edge = stop
end
let tripmv = 1000 * trip
let nominalmv = 1000 * nominal
echo "decision: trip point $&tripmv mV against $&nominalmv mV nominal"
echo "search_failures = $failed"
if $failed = 0
  let time_ns = 1e9 * (d14_edge - clk_edge)
  echo "time_ns = $&time_ns"
end
.endc
.end
