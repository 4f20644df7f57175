gazflash model converter, taps in both ranges and threshold searches of comparators 14 and 15
.csparam vcm=1.0
.csparam supply={vdd}
.csparam period=5e-9
.csparam first_edge=0.2e-9
.csparam read_delay=2.4e-9
.csparam warmup=3
* search settings, set by the characterisation
* term and step are each comparator's calibration term and code step in V. A code of 99 is
* predicted from the threshold at code 0, and -99 leaves that search out.
.csparam searching=1
.csparam window0=0.032
.csparam steps0=9
.csparam windowa=0.004
.csparam stepsa=5
.csparam windowb=0.002
.csparam stepsb=4
.csparam term14=0
.csparam term15=0
.csparam step14=0.0078125
.csparam step15=0.0078125
.csparam search0_14=1
.csparam search0_15=1
.csparam known0_14=0
.csparam known0_15=0
.csparam codea_14=99
.csparam codeb_14=99
.csparam codea_15=99
.csparam codeb_15=99
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../cells/tap_selector.spice

* supply, references and range
Vdd vdd 0 {vdd}
Vrefp refp_src 0 1.2578125
Rrefp refp_src refp 5
Vrefn refn_src 0 0.7421875
Rrefn refn_src refn 5
Vrange range 0 0
XLAD refp refn range vdd 0 tp33 tp32 tp31 tp30 tp29 tp28 tp27 tp26 tp25 tp24 tp23 tp22 tp21 tp20 tp19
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

* comparators 14 and 15 in the core, bit i of both select buses on code i-5, code 0 at the start
Vsel14c0 sel14c0 0 0
Vselb14c0 selb14c0 0 {vdd}
Vsel14c1 sel14c1 0 0
Vselb14c1 selb14c1 0 {vdd}
Vsel14c2 sel14c2 0 0
Vselb14c2 selb14c2 0 {vdd}
Vsel14c3 sel14c3 0 0
Vselb14c3 selb14c3 0 {vdd}
Vsel14c4 sel14c4 0 0
Vselb14c4 selb14c4 0 {vdd}
Vsel14c5 sel14c5 0 {vdd}
Vselb14c5 selb14c5 0 0
Vsel14c6 sel14c6 0 0
Vselb14c6 selb14c6 0 {vdd}
Vsel14c7 sel14c7 0 0
Vselb14c7 selb14c7 0 {vdd}
Vsel14c8 sel14c8 0 0
Vselb14c8 selb14c8 0 {vdd}
Vsel14c9 sel14c9 0 0
Vselb14c9 selb14c9 0 {vdd}
Vsel14c10 sel14c10 0 0
Vselb14c10 selb14c10 0 {vdd}
Vsel15c0 sel15c0 0 0
Vselb15c0 selb15c0 0 {vdd}
Vsel15c1 sel15c1 0 0
Vselb15c1 selb15c1 0 {vdd}
Vsel15c2 sel15c2 0 0
Vselb15c2 selb15c2 0 {vdd}
Vsel15c3 sel15c3 0 0
Vselb15c3 selb15c3 0 {vdd}
Vsel15c4 sel15c4 0 0
Vselb15c4 selb15c4 0 {vdd}
Vsel15c5 sel15c5 0 {vdd}
Vselb15c5 selb15c5 0 0
Vsel15c6 sel15c6 0 0
Vselb15c6 selb15c6 0 {vdd}
Vsel15c7 sel15c7 0 0
Vselb15c7 selb15c7 0 {vdd}
Vsel15c8 sel15c8 0 0
Vselb15c8 selb15c8 0 {vdd}
Vsel15c9 sel15c9 0 0
Vselb15c9 selb15c9 0 {vdd}
Vsel15c10 sel15c10 0 0
Vselb15c10 selb15c10 0 {vdd}
XCORE vdd 0 holdp holdn phi_c phi_s phi_sb d13 db13 d14 db14 tp19 tp20 tp21 tp22 tp23 tp24 tp25 tp26
+ tp27 tp28 tp29 tp30 tp31 tp32 tp33 tn19 tn20 tn21 tn22 tn23 tn24 tn25 tn26 tn27 tn28 tn29 tn30
+ tn31 tn32 tn33 sel14c0 sel14c1 sel14c2 sel14c3 sel14c4 sel14c5 sel14c6 sel14c7 sel14c8 sel14c9
+ sel14c10 selb14c0 selb14c1 selb14c2 selb14c3 selb14c4 selb14c5 selb14c6 selb14c7 selb14c8 selb14c9
+ selb14c10 sel14c0 sel14c1 sel14c2 sel14c3 sel14c4 sel14c5 sel14c6 sel14c7 sel14c8 sel14c9 sel14c10
+ selb14c0 selb14c1 selb14c2 selb14c3 selb14c4 selb14c5 selb14c6 selb14c7 selb14c8 selb14c9
+ selb14c10 sel15c0 sel15c1 sel15c2 sel15c3 sel15c4 sel15c5 sel15c6 sel15c7 sel15c8 sel15c9 sel15c10
+ selb15c0 selb15c1 selb15c2 selb15c3 selb15c4 selb15c5 selb15c6 selb15c7 selb15c8 selb15c9
+ selb15c10 sel15c0 sel15c1 sel15c2 sel15c3 sel15c4 sel15c5 sel15c6 sel15c7 sel15c8 sel15c9 sel15c10
+ selb15c0 selb15c1 selb15c2 selb15c3 selb15c4 selb15c5 selb15c6 selb15c7 selb15c8 selb15c9
+ selb15c10 core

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

* Separators go into names through variables, because ngspice reads on into the letters,
* underscore or dot that follow a variable.
set sep = "c"
set us = "_"
set dot = "."

* read all 67 taps in both ranges, as offsets from VCM so that echo keeps microvolts
op
alter vrange dc = $&supply
op
setplot const
foreach range 1 2
  set rangename = "small"
  if $range = 2
    set rangename = "large"
  end
  let n = -33
  while n < 34
    let m = abs(n)
    set node = "t0"
    if n < 0
      set node = "tn$&m"
    end
    if n > 0
      set node = "tp$&m"
    end
    let value = op$range$dot$node - vcm
    echo "tap_$rangename$us$node = $&value"
    let n = n + 1
  end
end
let target14 = op1.tp24 - op1.tn24
let target15 = op1.tp28 - op1.tn28
alter vrange dc = 0
destroy all

if searching > 0
  save d13 d14 vdd

  * pause after every cycle that a search may judge
  let cycles = warmup + 2 * (steps0 + stepsa + stepsb)
  let cycle = warmup
  while cycle < cycles - 1
    let pause = first_edge + cycle * period + read_delay
    stop when time = $&pause
    let cycle = cycle + 1
  end
  let finish = first_edge + (cycles - 1) * period + read_delay

  * Search each comparator at code 0, then at the code below its predicted first flip and at
  * that flip. A new code is set with the new input 2.4 ns after an edge, so the next firing
  * follows one whole tracking phase on it, as in the calibration search.
  let cycle = warmup
  set started = 0
  foreach k 14 15
    let bit = $k - 1
    set bitname = "$&bit"
    let target = target$k
    let term = term$k
    let step = step$k
    let th = 0 * vector(11)
    let known = 0 * vector(11)
    let codea = -99
    let codeb = -99
    let slot = 0
    while slot < 3
      set run = 0
      if slot = 0
        if search0_$k > 0
          let code = 0
          let index = 5
          let centre = target
          let window = window0
          let steps = steps0
          set run = 1
        else
          let th[5] = known0_$k
          let known[5] = 1
        end
      end
      if slot = 1
        let codea = codea_$k
        if codea > 50
          let x = (target + term - th[5]) / step
          let codea = floor(x)
          if codea < -5
            let codea = -5
          end
          if codea > 4
            let codea = 4
          end
        end
        let codeb = codea + 1
        if codeb_$k < 50
          let codeb = codeb_$k
        end
        let code = codea
        let index = code + 5
        if code > -50
          if known[index] = 0
            let centre = th[5] + code * step
            let window = windowa
            let steps = stepsa
            set run = 1
          end
        end
      end
      if slot = 2
        let code = codeb
        let index = code + 5
        let other = codea + 5
        if code > -50
          if known[index] = 0
            let centre = th[5] + code * step
            if codea > -50
              if known[other] > 0
                let centre = th[other] + (code - codea) * step
              end
            end
            let window = windowb
            let steps = stepsb
            set run = 1
          end
        end
      end

      if $run = 1
        * select the code on both buses
        let i = 0
        while i < 11
          set iname = "$&i"
          if i = index
            alter vsel$k$sep$iname dc = $&supply
            alter vselb$k$sep$iname dc = 0
          else
            alter vsel$k$sep$iname dc = 0
            alter vselb$k$sep$iname dc = $&supply
          end
          let i = i + 1
        end

        * bisect, one step a clock cycle
        let lo = centre - window
        let hi = centre + window
        let iteration = 0
        while iteration < steps
          let mid = (lo + hi) / 2
          let vp = vcm + mid / 2
          let vn = vcm - mid / 2
          alter vinp dc = $&vp
          alter vinn dc = $&vn
          if $started = 0
            tran 100p $&finish
            set started = 1
          else
            resume
          end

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
            echo "converter: comparator $k: transient did not reach step $&iteration"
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

        * reject a threshold at an edge of its window
        if hi >= centre + window * 0.999 or lo <= centre - window * 0.999
          echo "converter: comparator $k code $&code: threshold outside the window of $&window V about $&centre V"
          let count = $failed + 1
          set failed = "$&count"
        end
        let index = code + 5
        let th[index] = (lo + hi) / 2
        let known[index] = 1
        let mv = 1000 * th[index]
        let magnitude = abs(code)
        set codename = "$&magnitude"
        if code < 0
          set codename = "m$&magnitude"
        end
        echo "slice_mv_$k$us$codename = $&mv"
      end
      let slot = slot + 1
    end

    * put the comparator back on code 0 for the next one's search
    let i = 0
    while i < 11
      set iname = "$&i"
      if i = 5
        alter vsel$k$sep$iname dc = $&supply
        alter vselb$k$sep$iname dc = 0
      else
        alter vsel$k$sep$iname dc = 0
        alter vselb$k$sep$iname dc = $&supply
      end
      let i = i + 1
    end
    let targetmv = 1000 * target
    echo "slice_nominal_mv_$k = $&targetmv"
  end
  echo "converter_cycles = $&cycle"
  echo "search_failures = $failed"
end
.endc
.end
