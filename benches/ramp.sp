gazflash ramp, whole converter on transistors
.include ../cells/tap_selector.spice
.include ../cells/cal_mux.spice
.include ../cells/core.spice
.include ../cells/gazflash_analog.spice
.include preset_nominal.spice

* conditions
.param range=0
.param lsb={0.03125*(1+range)}
.param period=5n
.param clock_delay=1n
.param warmup=4
.param samples=256
.param ramp_start={clock_delay+(warmup-0.5)*period}
.param ramp_stop={clock_delay+(warmup+samples-0.5)*period}
.param stop_time={clock_delay+(warmup+samples)*period+0.2n}

* supply, references and range pin
Vdd vdd 0 {vdd}
Vrefp refp_src 0 1.2578125
Rrefp refp_src refp 5
Vrefn refn_src 0 0.7421875
Rrefn refn_src refn 5
Vrange range_sync 0 {range*vdd}

* clock from 50 ohm
Vclk clk_src 0 pulse(0 {vdd} {clock_delay} 50p 50p {period/2-50p} {period})
Rclk clk_src clk 50

* differential ramp from 50 ohm, -8 to +8 LSB over the samples
Vinp vinp_src 0 pwl(0 {1-4*lsb} {ramp_start} {1-4*lsb} {ramp_stop} {1+4*lsb})
Vinn vinn_src 0 pwl(0 {1+4*lsb} {ramp_start} {1+4*lsb} {ramp_stop} {1-4*lsb})
Rinp vinp_src vinp 50
Rinn vinn_src vinn 50

* converter
XDUT vdd 0 vinp vinn refp refn clk range_sync d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 gazflash_preset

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

* run, and power from the supply and both references
.tran 10p {stop_time} 0 20p
.csparam ramp_start={ramp_start}
.csparam ramp_stop={ramp_stop}
.csparam period={period}
.csparam first={clock_delay+(warmup+1)*period}
.csparam count={samples}

.control
set num_threads=1
save d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 vinp_src vinn_src vdd i(vdd) i(vrefp) i(vrefn)

* pause at every eighth of the ramp to report progress
let part = 1
repeat 7
  let pause = ramp_start + (ramp_stop - ramp_start) * part / 8
  stop when time = $&pause
  let part = part + 1
end
echo "progress: ramp of $&count clocks started"
run
let part = 1
repeat 7
  let clocks = count * part / 8
  echo "progress: $&clocks of $&count clocks"
  resume
  let part = part + 1
end
echo "progress: ramp done"
meas tran ivdd avg i(vdd) from=$&ramp_start to=$&ramp_stop
meas tran irefp avg i(vrefp) from=$&ramp_start to=$&ramp_stop
meas tran irefn avg i(vrefn) from=$&ramp_start to=$&ramp_stop
let supply_mw = -1000*ivdd*v(vdd)[0]
let reference_mw = -1000*(irefp*1.2578125 + irefn*0.7421875)
let power_mw = supply_mw + reference_mw
print supply_mw reference_mw power_mw

* samples for the decoder
let vid = v(vinp_src) - v(vinn_src)
set wr_singlescale
set wr_vecnames
wrdata ramp.dat d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 vid
let supply = v(vdd)[0]
echo $&period $&first $&count $&supply > ramp.par
.endc
