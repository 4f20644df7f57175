gazflash decision time of comparators 14 and 15 at 7.8 mV overdrive
.include ../cells/tap_selector.spice
.include ../cells/cal_mux.spice
.include ../cells/core.spice
.include ../cells/gazflash_analog.spice
.include preset_nominal.spice
.csparam vcm=1.0
.csparam window=0.032
.csparam window14=0.016
.csparam overdrive=0.0078
.csparam stop=7.6e-9

* supply, references and small range
Vdd vdd 0 {vdd}
Vrefp refp_src 0 1.2578125
Rrefp refp_src refp 5
Vrefn refn_src 0 0.7421875
Rrefn refn_src refn 5

* clock through the kit's largest clock buffer, judged edge at 5.2 ns
* An ideal edge at the pin hid about 30 ps of the decision time at ss, so CLK comes from a
* standard-cell driver as it will in use.
Vclk clk_src 0 pulse(0 {vdd} 0.2n 50p 50p 2.45n 5n)
Rclk clk_src clk_in 50
XCB clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_16

* input from 50 ohm
* The step sources hold the first sample 1 LSB lower, so the timed bit starts low and the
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
set unit = "_ns"

* nominal thresholds of comparators 15 and 14 from this run's taps
op
setplot const
let nominal14 = op1.v(xdut.xana.tp28) - op1.v(xdut.xana.tn28)
let nominal13 = op1.v(xdut.xana.tp24) - op1.v(xdut.xana.tn24)
destroy all
let time_worst = 0
let phi_c_delay = -1

* D14 is comparator 15's bit and D13 comparator 14's
foreach bit 14 13
  save clk d$bit vdd xdut.xana.phi_c
  * Comparator 14 is searched about comparator 15's offset, which it shares without mismatch.
  if $bit = 14
    let centre = nominal14
    let span = window
    let steps = 7
  else
    let centre = nominal13 + trip - nominal14
    let span = window14
    let steps = 6
  end

  * bisect the comparator's trip point
  * Both searches end on a 0.5 mV bracket, so the timed overdrive is within 0.25 mV of 7.8 mV.
  let lo = centre - span
  let hi = centre + span
  let step = 0
  while step < steps
    let step = step + 1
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
      if v(d$bit)[last] > v(vdd)[last] / 2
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
  if hi >= centre + span * 0.999
    echo "decision: D$bit trip point above the search window"
    let count = $failed + 1
    set failed = "$&count"
  end
  if lo <= centre - span * 0.999
    echo "decision: D$bit trip point below the search window"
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
  let d_before = -1
  let clk_edge = -1
  let phi_c_edge = -1
  let d_edge = -1
  meas tran d_before find v(d$bit) at=5.2e-9
  meas tran clk_edge when v(clk)=$&half rise=2
  meas tran phi_c_edge when v(xdut.xana.phi_c)=$&half rise=2
  meas tran d_edge when v(d$bit)=$&half rise=1 td=5.2e-9
  if d_before > half
    echo "decision: D$bit was not low before the judged edge"
    let count = $failed + 1
    set failed = "$&count"
  end
  if d_before < -0.5 or clk_edge < 0 or phi_c_edge < 0
    echo "decision: a measure of the timed run of D$bit failed"
    let count = $failed + 1
    set failed = "$&count"
  end

  * A comparator that has not decided by the end of the timed run gets the run's length from the
  * edge as its time, a lower bound that is above the 2 ns row.
  if d_edge < 0
    echo "decision: D$bit did not rise by the end of the timed run, so the time printed is a lower bound"
    let d_edge = stop
  end
  let time_bit = 1e9 * (d_edge - clk_edge)
  let phi_c_delay = 1e9 * (phi_c_edge - clk_edge)
  if time_bit > time_worst
    let time_worst = time_bit
  end
  let tripmv = 1000 * trip
  let centremv = 1000 * centre
  echo "decision: D$bit trip point $&tripmv mV, searched about $&centremv mV"
  echo "time_d$bit$unit = $&time_bit"
  destroy all
end

echo "search_failures = $failed"
if $failed = 0
  echo "phi_c_ns = $&phi_c_delay"
  echo "time_ns = $&time_worst"
end
.endc
.end
