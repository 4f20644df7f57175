gazflash common-mode and code-step sensitivity of comparators 1, 8 and 15
.include ../cells/tap_selector.spice
.include ../cells/core.spice
.csparam vcm=1.0
.csparam swing=0.01
.csparam narrow=0.032
.csparam fine=0.004
.csparam warmup=3
.csparam settle=2
.csparam period=5e-9
.csparam first_edge=0.2e-9
.csparam read_delay=2.4e-9

* supply, references and small range
Vdd vdd 0 {vdd}
Vrefp refp_src 0 1.2578125
Rrefp refp_src refp 5
Vrefn refn_src 0 0.7421875
Rrefn refn_src refn 5
XLAD refp refn 0 vdd 0 tp33 tp32 tp31 tp30 tp29 tp28 tp27 tp26 tp25 tp24 tp23 tp22 tp21 tp20 tp19
+ tp18 tp17 tp16 tp15 tp14 tp13 tp12 tp11 tp10 tp9 tp8 tp7 tp6 tp5 tp4 tp3 tp2 tp1 t0 tn1 tn2 tn3
+ tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15 tn16 tn17 tn18 tn19 tn20 tn21 tn22 tn23 tn24
+ tn25 tn26 tn27 tn28 tn29 tn30 tn31 tn32 tn33 ladder

* clock from 50 ohm, calibration inputs idle
* The first three cycles charge the boost capacitors and bring the hold and reference nodes to
* their steady kick, and every later edge is one step of a search, judged 2.4 ns after it.
Vclk clk_src 0 pulse(0 {vdd} 0.2n 50p 50p 2.45n 5n)
Rclk clk_src clk 50
XCLK clk 0 0 0 phi_s phi_sb phi_m phi_mb phi_k phi_kb phi_c vdd 0 clock_gen

* input from 50 ohm onto the hold capacitors
Vinp vinp_src 0 1.0
Vinn vinn_src 0 1.0
Rinp vinp_src vinp 50
Rinn vinn_src vinn 50
XSWP vinp holdp phi_m phi_mb vdd 0 bootstrap_switch
XSWN vinn holdn phi_m phi_mb vdd 0 bootstrap_switch
XCHP holdp 0 sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
XCHN holdn 0 sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5

* trim code select lines of comparators 1, 8 and 15, code 0 at the start
Vs5 s5 0 {vdd}
Vsb5 sb5 0 0
Vs6 s6 0 0
Vsb6 sb6 0 {vdd}

* comparator 1
XSP1 tn33 tn32 tn31 tn30 tn29 tn28 tn27 tn26 tn25 tn24 tn23 sp1
+ 0 0 0 0 0 s5 s6 0 0 0 0 vdd vdd vdd vdd vdd sb5 sb6 vdd vdd vdd vdd vdd 0 tap_selector
XRP1 sp1 rp1 phi_s phi_sb vdd 0 ref_sampler
XSN1 tp33 tp32 tp31 tp30 tp29 tp28 tp27 tp26 tp25 tp24 tp23 sn1
+ 0 0 0 0 0 s5 s6 0 0 0 0 vdd vdd vdd vdd vdd sb5 sb6 vdd vdd vdd vdd vdd 0 tap_selector
XRN1 sn1 rn1 phi_s phi_sb vdd 0 ref_sampler
XC1 holdp holdn rp1 rn1 phi_c d0 db0 vdd 0 comparator

* comparator 8
XSP8 tn5 tn4 tn3 tn2 tn1 t0 tp1 tp2 tp3 tp4 tp5 sp8
+ 0 0 0 0 0 s5 s6 0 0 0 0 vdd vdd vdd vdd vdd sb5 sb6 vdd vdd vdd vdd vdd 0 tap_selector
XRP8 sp8 rp8 phi_s phi_sb vdd 0 ref_sampler
XSN8 tp5 tp4 tp3 tp2 tp1 t0 tn1 tn2 tn3 tn4 tn5 sn8
+ 0 0 0 0 0 s5 s6 0 0 0 0 vdd vdd vdd vdd vdd sb5 sb6 vdd vdd vdd vdd vdd 0 tap_selector
XRN8 sn8 rn8 phi_s phi_sb vdd 0 ref_sampler
XC8 holdp holdn rp8 rn8 phi_c d7 db7 vdd 0 comparator

* comparator 15 on the code lines and comparator 14 at its nominal code, in the core
* The select lines have their own rail, because ngspice replaces a node named like the parameter vdd
* after many uses on one instance line.
Vsel vsel 0 {vdd}
XCORE vdd 0 holdp holdn phi_c phi_s phi_sb d13 db13 d14 db14 tp19 tp20 tp21 tp22 tp23 tp24 tp25 tp26
+ tp27 tp28 tp29 tp30 tp31 tp32 tp33 tn19 tn20 tn21 tn22 tn23 tn24 tn25 tn26 tn27 tn28 tn29 tn30
+ tn31 tn32 tn33 0 0 0 0 0 vsel 0 0 0 0 0 vsel vsel vsel vsel vsel 0 vsel vsel vsel vsel vsel 0 0 0
+ 0 0 vsel 0 0 0 0 0 vsel vsel vsel vsel vsel 0 vsel vsel vsel vsel vsel 0 0 0 0 0 s5 s6 0 0 0 0
+ vsel vsel vsel vsel vsel sb5 sb6 vsel vsel vsel vsel 0 0 0 0 0 s5 s6 0 0 0 0 vsel vsel vsel vsel
+ vsel sb5 sb6 vsel vsel vsel vsel core

* the other eleven comparators on their nominal taps, which load the hold node as in the top
* Their selectors are left out, because at a fixed code a selector only adds series resistance to its tap.
XRP2 tn24 rp2 phi_s phi_sb vdd 0 ref_sampler
XRN2 tp24 rn2 phi_s phi_sb vdd 0 ref_sampler
XC2 holdp holdn rp2 rn2 phi_c d1 db1 vdd 0 comparator
XRP3 tn20 rp3 phi_s phi_sb vdd 0 ref_sampler
XRN3 tp20 rn3 phi_s phi_sb vdd 0 ref_sampler
XC3 holdp holdn rp3 rn3 phi_c d2 db2 vdd 0 comparator
XRP4 tn16 rp4 phi_s phi_sb vdd 0 ref_sampler
XRN4 tp16 rn4 phi_s phi_sb vdd 0 ref_sampler
XC4 holdp holdn rp4 rn4 phi_c d3 db3 vdd 0 comparator
XRP5 tn12 rp5 phi_s phi_sb vdd 0 ref_sampler
XRN5 tp12 rn5 phi_s phi_sb vdd 0 ref_sampler
XC5 holdp holdn rp5 rn5 phi_c d4 db4 vdd 0 comparator
XRP6 tn8 rp6 phi_s phi_sb vdd 0 ref_sampler
XRN6 tp8 rn6 phi_s phi_sb vdd 0 ref_sampler
XC6 holdp holdn rp6 rn6 phi_c d5 db5 vdd 0 comparator
XRP7 tn4 rp7 phi_s phi_sb vdd 0 ref_sampler
XRN7 tp4 rn7 phi_s phi_sb vdd 0 ref_sampler
XC7 holdp holdn rp7 rn7 phi_c d6 db6 vdd 0 comparator
XRP9 tp4 rp9 phi_s phi_sb vdd 0 ref_sampler
XRN9 tn4 rn9 phi_s phi_sb vdd 0 ref_sampler
XC9 holdp holdn rp9 rn9 phi_c d8 db8 vdd 0 comparator
XRP10 tp8 rp10 phi_s phi_sb vdd 0 ref_sampler
XRN10 tn8 rn10 phi_s phi_sb vdd 0 ref_sampler
XC10 holdp holdn rp10 rn10 phi_c d9 db9 vdd 0 comparator
XRP11 tp12 rp11 phi_s phi_sb vdd 0 ref_sampler
XRN11 tn12 rn11 phi_s phi_sb vdd 0 ref_sampler
XC11 holdp holdn rp11 rn11 phi_c d10 db10 vdd 0 comparator
XRP12 tp16 rp12 phi_s phi_sb vdd 0 ref_sampler
XRN12 tn16 rn12 phi_s phi_sb vdd 0 ref_sampler
XC12 holdp holdn rp12 rn12 phi_c d11 db11 vdd 0 comparator
XRP13 tp20 rp13 phi_s phi_sb vdd 0 ref_sampler
XRN13 tn20 rn13 phi_s phi_sb vdd 0 ref_sampler
XC13 holdp holdn rp13 rn13 phi_c d12 db12 vdd 0 comparator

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

* estimated wire loads, as in the top
CW_D0 d0 0 20f
CW_D1 d1 0 20f
CW_D2 d2 0 20f
CW_D3 d3 0 20f
CW_D4 d4 0 20f
CW_D5 d5 0 20f
CW_D6 d6 0 20f
CW_D7 d7 0 20f
CW_D8 d8 0 20f
CW_D9 d9 0 20f
CW_D10 d10 0 20f
CW_D11 d11 0 20f
CW_D12 d12 0 20f
CW_D13 d13 0 20f
CW_D14 d14 0 20f
CW_HOLDP holdp 0 30f
CW_HOLDN holdn 0 30f
CW_PHI_C phi_c 0 100f
CW_PHI_S phi_s 0 100f
CW_PHI_SB phi_sb 0 100f
CW_SP1 sp1 0 5f
CW_SN1 sn1 0 5f
CW_SP8 sp8 0 5f
CW_SN8 sn8 0 5f
CW_TP33 tp33 0 3f
CW_TP32 tp32 0 3f
CW_TP31 tp31 0 3f
CW_TP30 tp30 0 3f
CW_TP29 tp29 0 3f
CW_TP28 tp28 0 3f
CW_TP27 tp27 0 3f
CW_TP26 tp26 0 3f
CW_TP25 tp25 0 3f
CW_TP24 tp24 0 3f
CW_TP23 tp23 0 3f
CW_TP22 tp22 0 3f
CW_TP21 tp21 0 3f
CW_TP20 tp20 0 3f
CW_TP19 tp19 0 3f
CW_TP18 tp18 0 3f
CW_TP17 tp17 0 3f
CW_TP16 tp16 0 3f
CW_TP15 tp15 0 3f
CW_TP14 tp14 0 3f
CW_TP13 tp13 0 3f
CW_TP12 tp12 0 3f
CW_TP11 tp11 0 3f
CW_TP10 tp10 0 3f
CW_TP9 tp9 0 3f
CW_TP8 tp8 0 3f
CW_TP7 tp7 0 3f
CW_TP6 tp6 0 3f
CW_TP5 tp5 0 3f
CW_TP4 tp4 0 3f
CW_TP3 tp3 0 3f
CW_TP2 tp2 0 3f
CW_TP1 tp1 0 3f
CW_T0 t0 0 3f
CW_TN1 tn1 0 3f
CW_TN2 tn2 0 3f
CW_TN3 tn3 0 3f
CW_TN4 tn4 0 3f
CW_TN5 tn5 0 3f
CW_TN6 tn6 0 3f
CW_TN7 tn7 0 3f
CW_TN8 tn8 0 3f
CW_TN9 tn9 0 3f
CW_TN10 tn10 0 3f
CW_TN11 tn11 0 3f
CW_TN12 tn12 0 3f
CW_TN13 tn13 0 3f
CW_TN14 tn14 0 3f
CW_TN15 tn15 0 3f
CW_TN16 tn16 0 3f
CW_TN17 tn17 0 3f
CW_TN18 tn18 0 3f
CW_TN19 tn19 0 3f
CW_TN20 tn20 0 3f
CW_TN21 tn21 0 3f
CW_TN22 tn22 0 3f
CW_TN23 tn23 0 3f
CW_TN24 tn24 0 3f
CW_TN25 tn25 0 3f
CW_TN26 tn26 0 3f
CW_TN27 tn27 0 3f
CW_TN28 tn28 0 3f
CW_TN29 tn29 0 3f
CW_TN30 tn30 0 3f
CW_TN31 tn31 0 3f
CW_TN32 tn32 0 3f
CW_TN33 tn33 0 3f

* the wiring of each reference net outside the drawn core, for which CR is drawn smaller
CW_RP1 rp1 0 25f
CW_RN1 rn1 0 25f
CW_RP8 rp8 0 25f
CW_RN8 rn8 0 25f
CW_RP2 rp2 0 25f
CW_RN2 rn2 0 25f
CW_RP3 rp3 0 25f
CW_RN3 rn3 0 25f
CW_RP4 rp4 0 25f
CW_RN4 rn4 0 25f
CW_RP5 rp5 0 25f
CW_RN5 rn5 0 25f
CW_RP6 rp6 0 25f
CW_RN6 rn6 0 25f
CW_RP7 rp7 0 25f
CW_RN7 rn7 0 25f
CW_RP9 rp9 0 25f
CW_RN9 rn9 0 25f
CW_RP10 rp10 0 25f
CW_RN10 rn10 0 25f
CW_RP11 rp11 0 25f
CW_RN11 rn11 0 25f
CW_RP12 rp12 0 25f
CW_RN12 rn12 0 25f
CW_RP13 rp13 0 25f
CW_RN13 rn13 0 25f
.control
set num_threads=1
set failed = 0

* read the tap pairs of this run's ladder at codes 0 and +1
op
setplot const
let supply = op1.vdd
let lsb = 0.03125
let nominal = vector(6)
set slot = 0
foreach k 1 8 15
  foreach c 0 1
    let positive = 4 * ($k - 8) + $c
    let negative = -positive
    set pname = "t0"
    set nname = "t0"
    if positive > 0
      set pname = "tp$&positive"
      set nname = "tn$&positive"
    end
    if positive < 0
      set pname = "tn$&negative"
      set nname = "tp$&negative"
    end
    let nominal[$slot] = op1.$pname - op1.$nname
    let next = $slot + 1
    set slot = "$&next"
  end
end
destroy all
save d0 d7 d14 vdd

* pause after every edge but the last
* Each comparator takes 9, 9, 6 and 6 steps, and each change of code two cycles more.
let cycles = warmup + 3 * 30 + 5 * settle
let cycle = 0
while cycle < cycles - 1
  let pause = first_edge + cycle * period + read_delay
  stop when time = $&pause
  let cycle = cycle + 1
end
let finish = first_edge + (cycles - 1) * period + read_delay

* Bisect each threshold, code 0 then +1, each at both input common modes, one step a clock
* cycle in one transient. The input and the code move 2.4 ns after an edge, while the hold
* nodes are isolated. Every search ends in a 0.125 mV bracket.
let threshold = vector(12)
let cycle = 0
set kindex = 0
foreach k 1 8 15
  let bit = $k - 1
  set bitname = "$&bit"
  foreach case 0 1 2 3

    * select the code and centre the window on what is known so far
    let base = 4 * $kindex
    let pair = 2 * $kindex
    let waits = 0
    if $case = 0
      alter vs5 dc = $&supply
      alter vsb5 dc = 0
      alter vs6 dc = 0
      alter vsb6 dc = $&supply
      let center = nominal[pair]
      let window = narrow
      let common = vcm - swing
      let steps = 9
      let waits = settle
      if $kindex = 0
        let waits = warmup
      end
    end
    if $case = 1
      let center = threshold[base]
      let window = narrow
      let common = vcm + swing
      let steps = 9
    end
    if $case = 2
      alter vs5 dc = 0
      alter vsb5 dc = $&supply
      alter vs6 dc = $&supply
      alter vsb6 dc = 0
      let center = threshold[base] + nominal[pair + 1] - nominal[pair]
      let window = fine
      let common = vcm - swing
      let steps = 6
      let waits = settle
    end
    if $case = 3
      let center = threshold[base + 2] + threshold[base + 1] - threshold[base]
      let window = fine
      let common = vcm + swing
      let steps = 6
    end

    * let the new code settle with the input at the window's centre
    let vp = common + center / 2
    let vn = common - center / 2
    alter vinp dc = $&vp
    alter vinn dc = $&vn
    let wait = 0
    while wait < waits
      if cycle = 0
        tran 100p $&finish
      else
        resume
      end
      let cycle = cycle + 1
      let wait = wait + 1
    end

    let lo = center - window
    let hi = center + window
    let iteration = 0
    while iteration < steps
      let mid = (lo + hi) / 2
      let vp = common + mid / 2
      let vn = common - mid / 2
      alter vinp dc = $&vp
      alter vinn dc = $&vn
      resume

      * judge only a transient that reached this step's pause
      let expected = first_edge + cycle * period + read_delay
      let last = length(time) - 1
      set above = 0
      set ran = 0
      if abs(time[last] - expected) < 1e-12
        set ran = 1
        if v(d$bitname)[last] > v(vdd)[last] / 2
          set above = 1
        end
      end
      if $ran = 0
        echo "cm: comparator $k, case $case: transient did not reach step $&iteration"
        let count = $failed + 1
        set failed = "$&count"
      end
      if $above = 1
        let hi = mid
      else
        let lo = mid
      end
      let cycle = cycle + 1
      let iteration = iteration + 1
    end

    * reject a threshold outside the window
    if hi >= center + window * 0.999 or lo <= center - window * 0.999
      echo "cm: comparator $k, case $case: threshold outside the search window"
      let count = $failed + 1
      set failed = "$&count"
    end
    let slot = base + $case
    set slotname = "$&slot"
    let threshold[$slotname] = (lo + hi) / 2
    let thresholdmv = 1000 * threshold[$slotname]
    let commonmv = 1000 * common
    echo "cm: comparator $k, case $case, common mode $&commonmv mV: threshold $&thresholdmv mV"
  end
  let next = $kindex + 1
  set kindex = "$&next"
end
if cycle <> cycles
  echo "cm: the searches took $&cycle cycles against $&cycles planned"
  let count = $failed + 1
  set failed = "$&count"
end

* shift per mV of common mode and code step of each comparator
let shift = vector(3)
let step = vector(3)
foreach kindex 0 1 2
  let base = 4 * $kindex
  let pair = 2 * $kindex
  let low = (threshold[base + 1] - threshold[base]) / (2 * swing)
  let high = (threshold[base + 3] - threshold[base + 2]) / (2 * swing)
  let shift[$kindex] = low
  if abs(high) > abs(low)
    let shift[$kindex] = high
  end
  let step[$kindex] = (threshold[base + 2] + threshold[base + 3] - threshold[base] - threshold[base + 1]) / (2 * lsb)
  let tapstep = (nominal[pair + 1] - nominal[pair]) / lsb
  echo "cm: comparator index $kindex tap step $&tapstep LSB"
end

echo "search_failures = $failed"
if $failed = 0
  let worst = abs(shift[0])
  if abs(shift[1]) > worst
    let worst = abs(shift[1])
  end
  if abs(shift[2]) > worst
    let worst = abs(shift[2])
  end
  let shift1 = shift[0]
  let shift8 = shift[1]
  let shift15 = shift[2]
  let step1 = step[0]
  let step8 = step[1]
  let step15 = step[2]
  echo "cm_shift1_mv_per_mv = $&shift1"
  echo "cm_shift8_mv_per_mv = $&shift8"
  echo "cm_shift15_mv_per_mv = $&shift15"
  echo "cm_shift_mv_per_mv = $&worst"
  echo "code_step1_lsb = $&step1"
  echo "code_step8_lsb = $&step8"
  echo "code_step15_lsb = $&step15"
end
.endc
.end
