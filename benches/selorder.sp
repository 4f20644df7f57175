gazflash selorder, comparator 15's threshold at codes -5, 0 and +5 on select lines from the RTL
.include ../cells/tap_selector.spice
.include ../cells/core.spice
.include preset_rtl_select.spice
.csparam vcm=1.0
.csparam lsb=0.03125
.csparam window=0.096
.csparam steps=11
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
+ tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15 tn16 tn17 tn18 tn19 tn20 tn21 tn22 tn23
+ tn24 tn25 tn26 tn27 tn28 tn29 tn30 tn31 tn32 tn33 ladder

* clock from 50 ohm, calibration inputs idle
* The first three cycles charge the boost capacitors and bring the hold and reference nodes to
* their steady kick. Judged at the second edge, comparator 15 read 2.5 mV low at tt.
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

* comparators 14 and 15 at the nominal code, with their selectors, samplers and ladder units, in the core
* The select lines have their own rail, because ngspice replaces a node named like the parameter vdd
* after many uses on one instance line.
Vsel vsel 0 {vdd}
XCORE vdd 0 holdp holdn phi_c phi_s phi_sb d13 db13 d14 db14 tp19 tp20 tp21 tp22 tp23 tp24 tp25 tp26
+ tp27 tp28 tp29 tp30 tp31 tp32 tp33 tn19 tn20 tn21 tn22 tn23 tn24 tn25 tn26 tn27 tn28 tn29 tn30
+ tn31 tn32 tn33 0 0 0 0 0 vsel 0 0 0 0 0 vsel vsel vsel vsel vsel 0 vsel vsel vsel vsel vsel 0 0 0
+ 0 0 vsel 0 0 0 0 0 vsel vsel vsel vsel vsel 0 vsel vsel vsel vsel vsel selp15_0 selp15_1 selp15_2
+ selp15_3 selp15_4 selp15_5 selp15_6 selp15_7 selp15_8 selp15_9 selp15_10 selpb15_0 selpb15_1
+ selpb15_2 selpb15_3 selpb15_4 selpb15_5 selpb15_6 selpb15_7 selpb15_8 selpb15_9 selpb15_10
+ seln15_0 seln15_1 seln15_2 seln15_3 seln15_4 seln15_5 seln15_6 seln15_7 seln15_8 seln15_9
+ seln15_10 selnb15_0 selnb15_1 selnb15_2 selnb15_3 selnb15_4 selnb15_5 selnb15_6 selnb15_7
+ selnb15_8 selnb15_9 selnb15_10 core

* comparator 15's select lines, set by the control section from the RTL's lines
Vselp15_0 selp15_0 0 0
Vselp15_1 selp15_1 0 0
Vselp15_2 selp15_2 0 0
Vselp15_3 selp15_3 0 0
Vselp15_4 selp15_4 0 0
Vselp15_5 selp15_5 0 0
Vselp15_6 selp15_6 0 0
Vselp15_7 selp15_7 0 0
Vselp15_8 selp15_8 0 0
Vselp15_9 selp15_9 0 0
Vselp15_10 selp15_10 0 0
Vselpb15_0 selpb15_0 0 0
Vselpb15_1 selpb15_1 0 0
Vselpb15_2 selpb15_2 0 0
Vselpb15_3 selpb15_3 0 0
Vselpb15_4 selpb15_4 0 0
Vselpb15_5 selpb15_5 0 0
Vselpb15_6 selpb15_6 0 0
Vselpb15_7 selpb15_7 0 0
Vselpb15_8 selpb15_8 0 0
Vselpb15_9 selpb15_9 0 0
Vselpb15_10 selpb15_10 0 0
Vseln15_0 seln15_0 0 0
Vseln15_1 seln15_1 0 0
Vseln15_2 seln15_2 0 0
Vseln15_3 seln15_3 0 0
Vseln15_4 seln15_4 0 0
Vseln15_5 seln15_5 0 0
Vseln15_6 seln15_6 0 0
Vseln15_7 seln15_7 0 0
Vseln15_8 seln15_8 0 0
Vseln15_9 seln15_9 0 0
Vseln15_10 seln15_10 0 0
Vselnb15_0 selnb15_0 0 0
Vselnb15_1 selnb15_1 0 0
Vselnb15_2 selnb15_2 0 0
Vselnb15_3 selnb15_3 0 0
Vselnb15_4 selnb15_4 0 0
Vselnb15_5 selnb15_5 0 0
Vselnb15_6 selnb15_6 0 0
Vselnb15_7 selnb15_7 0 0
Vselnb15_8 selnb15_8 0 0
Vselnb15_9 selnb15_9 0 0
Vselnb15_10 selnb15_10 0 0

* the other thirteen comparators on their nominal taps, which load the hold node as in the top
* Their selectors are left out, because at a fixed code a selector only adds series resistance to its tap.
XRP1 tn28 rp1 phi_s phi_sb vdd 0 ref_sampler
XRN1 tp28 rn1 phi_s phi_sb vdd 0 ref_sampler
XC1 holdp holdn rp1 rn1 phi_c d0 db0 vdd 0 comparator
XL0 d0 0 0 vdd vdd y0 sky130_fd_sc_hd__inv_2
XRP2 tn24 rp2 phi_s phi_sb vdd 0 ref_sampler
XRN2 tp24 rn2 phi_s phi_sb vdd 0 ref_sampler
XC2 holdp holdn rp2 rn2 phi_c d1 db1 vdd 0 comparator
XL1 d1 0 0 vdd vdd y1 sky130_fd_sc_hd__inv_2
XRP3 tn20 rp3 phi_s phi_sb vdd 0 ref_sampler
XRN3 tp20 rn3 phi_s phi_sb vdd 0 ref_sampler
XC3 holdp holdn rp3 rn3 phi_c d2 db2 vdd 0 comparator
XL2 d2 0 0 vdd vdd y2 sky130_fd_sc_hd__inv_2
XRP4 tn16 rp4 phi_s phi_sb vdd 0 ref_sampler
XRN4 tp16 rn4 phi_s phi_sb vdd 0 ref_sampler
XC4 holdp holdn rp4 rn4 phi_c d3 db3 vdd 0 comparator
XL3 d3 0 0 vdd vdd y3 sky130_fd_sc_hd__inv_2
XRP5 tn12 rp5 phi_s phi_sb vdd 0 ref_sampler
XRN5 tp12 rn5 phi_s phi_sb vdd 0 ref_sampler
XC5 holdp holdn rp5 rn5 phi_c d4 db4 vdd 0 comparator
XL4 d4 0 0 vdd vdd y4 sky130_fd_sc_hd__inv_2
XRP6 tn8 rp6 phi_s phi_sb vdd 0 ref_sampler
XRN6 tp8 rn6 phi_s phi_sb vdd 0 ref_sampler
XC6 holdp holdn rp6 rn6 phi_c d5 db5 vdd 0 comparator
XL5 d5 0 0 vdd vdd y5 sky130_fd_sc_hd__inv_2
XRP7 tn4 rp7 phi_s phi_sb vdd 0 ref_sampler
XRN7 tp4 rn7 phi_s phi_sb vdd 0 ref_sampler
XC7 holdp holdn rp7 rn7 phi_c d6 db6 vdd 0 comparator
XL6 d6 0 0 vdd vdd y6 sky130_fd_sc_hd__inv_2
XRP8 t0 rp8 phi_s phi_sb vdd 0 ref_sampler
XRN8 t0 rn8 phi_s phi_sb vdd 0 ref_sampler
XC8 holdp holdn rp8 rn8 phi_c d7 db7 vdd 0 comparator
XL7 d7 0 0 vdd vdd y7 sky130_fd_sc_hd__inv_2
XRP9 tp4 rp9 phi_s phi_sb vdd 0 ref_sampler
XRN9 tn4 rn9 phi_s phi_sb vdd 0 ref_sampler
XC9 holdp holdn rp9 rn9 phi_c d8 db8 vdd 0 comparator
XL8 d8 0 0 vdd vdd y8 sky130_fd_sc_hd__inv_2
XRP10 tp8 rp10 phi_s phi_sb vdd 0 ref_sampler
XRN10 tn8 rn10 phi_s phi_sb vdd 0 ref_sampler
XC10 holdp holdn rp10 rn10 phi_c d9 db9 vdd 0 comparator
XL9 d9 0 0 vdd vdd y9 sky130_fd_sc_hd__inv_2
XRP11 tp12 rp11 phi_s phi_sb vdd 0 ref_sampler
XRN11 tn12 rn11 phi_s phi_sb vdd 0 ref_sampler
XC11 holdp holdn rp11 rn11 phi_c d10 db10 vdd 0 comparator
XL10 d10 0 0 vdd vdd y10 sky130_fd_sc_hd__inv_2
XRP12 tp16 rp12 phi_s phi_sb vdd 0 ref_sampler
XRN12 tn16 rn12 phi_s phi_sb vdd 0 ref_sampler
XC12 holdp holdn rp12 rn12 phi_c d11 db11 vdd 0 comparator
XL11 d11 0 0 vdd vdd y11 sky130_fd_sc_hd__inv_2
XRP13 tp20 rp13 phi_s phi_sb vdd 0 ref_sampler
XRN13 tn20 rn13 phi_s phi_sb vdd 0 ref_sampler
XC13 holdp holdn rp13 rn13 phi_c d12 db12 vdd 0 comparator
XL12 d12 0 0 vdd vdd y12 sky130_fd_sc_hd__inv_2

* baseband load on D13 and D14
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
CW_RP8 rp8 0 25f
CW_RN8 rn8 0 25f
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

* read the taps of comparator 15 at codes -5, 0 and +5
op
setplot const
let supply = op1.vdd
let nominal = vector(3)
let nominal[0] = op1.tp23 - op1.tn23
let nominal[1] = op1.tp28 - op1.tn28
let nominal[2] = op1.tp33 - op1.tn33
destroy all
save d14 vdd

* pause after every edge but the last
let cycles = warmup + 3 * steps + 2 * settle
let cycle = 0
while cycle < cycles - 1
  let pause = first_edge + cycle * period + read_delay
  stop when time = $&pause
  let cycle = cycle + 1
end
let finish = first_edge + (cycles - 1) * period + read_delay

* Bisect the threshold at each code, one step a clock cycle in one transient. The select lines
* and the input move 2.4 ns after an edge, while the hold nodes are isolated. Every search spans
* the code 0 taps by 96 mV each way, so a code that moves the wrong way or not at all is still
* measured, and ends in a 0.094 mV bracket.
let threshold = vector(3)
let cycle = 0
set index = 0
foreach label m5 z0 p5

  * apply the RTL's lines for this code
  foreach bus selp selpb seln selnb
    foreach bit 0 1 2 3 4 5 6 7 8 9 10
      let level = rtl_{$label}_{$bus}_{$bit} * supply
      alter v{$bus}15_{$bit} dc = $&level
    end
  end

  * let the new code settle with the input at the code 0 taps
  let center = nominal[1]
  let vp = vcm + center / 2
  let vn = vcm - center / 2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  let waits = settle
  if $index = 0
    let waits = warmup
  end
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
    let vp = vcm + mid / 2
    let vn = vcm - mid / 2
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
      if v(d14)[last] > v(vdd)[last] / 2
        set above = 1
      end
    end
    if $ran = 0
      echo "selorder: code $label: transient did not reach step $&iteration"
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
    echo "selorder: code $label: threshold outside the search window"
    let count = $failed + 1
    set failed = "$&count"
  end
  let threshold[$index] = (lo + hi) / 2
  let thresholdmv = 1000 * threshold[$index]
  let nominalmv = 1000 * nominal[$index]
  echo "selorder: code $label threshold $&thresholdmv mV against taps $&nominalmv mV"
  let next = $index + 1
  set index = "$&next"
end
if cycle <> cycles
  echo "selorder: the searches took $&cycle cycles against $&cycles planned"
  let count = $failed + 1
  set failed = "$&count"
end

* span from -5 to +5 in trim steps, and steps taken downwards
echo "search_failures = $failed"
if $failed = 0
  let trim_step = lsb / 4
  let span = (threshold[2] - threshold[0]) / trim_step
  let tap_span = (nominal[2] - nominal[0]) / trim_step
  let reversed = 0
  if threshold[1] <= threshold[0]
    let reversed = reversed + 1
  end
  if threshold[2] <= threshold[1]
    let reversed = reversed + 1
  end
  echo "tap_span_steps = $&tap_span"
  echo "span_steps = $&span"
  echo "reversed_steps = $&reversed"
end
.endc
.end
