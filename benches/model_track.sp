gazflash model track, held samples of a full-scale tone near 97 MHz

.param vcm=1.0 amp=0.125 fin=96.875e6 phase=20
.csparam samples=10
.csparam first_sample=5
.csparam period=5e-9

* supply and clock
VDD vdd 0 {vdd}
VCLK clks 0 pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n)
RCLK clks clk 50

* conversion mode, calibration controls low
XCG clk 0 0 0 phis phisb phim phimb phik phikb phic vdd 0 clock_gen

* input tone from 50 ohm, 31 cycles in 64 clocks
* Each pair of samples steps 1/32 cycle back along the tone. The 20 degree phase puts the first
* sample near the crest, so ten samples walk from full scale down to about 0.6 of it on
* alternate sides, enough for the cubic fit of the residual.
VSP inps 0 sin({vcm} {amp} {fin} 0 0 {phase})
VSN inns 0 sin({vcm} {-amp} {fin} 0 0 {phase})
RSP inps inp 50
RSN inns inn 50

* main switches and hold capacitors (1.2 pF kit MIM)
XSWP inp holdp phim phimb vdd 0 bootstrap_switch
XSWN inn holdn phim phimb vdd 0 bootstrap_switch
XCHP holdp 0 sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
XCHN holdn 0 sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5

* comparators on the hold nodes, references from their own samplers at VCM
XRP1 vcm rp1 phis phisb vdd 0 ref_sampler
XRN1 vcm rn1 phis phisb vdd 0 ref_sampler
XC1 holdp holdn rp1 rn1 phic q1 qb1 vdd 0 comparator
CQ1 q1 0 20f
XRP2 vcm rp2 phis phisb vdd 0 ref_sampler
XRN2 vcm rn2 phis phisb vdd 0 ref_sampler
XC2 holdp holdn rp2 rn2 phic q2 qb2 vdd 0 comparator
CQ2 q2 0 20f
XRP3 vcm rp3 phis phisb vdd 0 ref_sampler
XRN3 vcm rn3 phis phisb vdd 0 ref_sampler
XC3 holdp holdn rp3 rn3 phic q3 qb3 vdd 0 comparator
CQ3 q3 0 20f
XRP4 vcm rp4 phis phisb vdd 0 ref_sampler
XRN4 vcm rn4 phis phisb vdd 0 ref_sampler
XC4 holdp holdn rp4 rn4 phic q4 qb4 vdd 0 comparator
CQ4 q4 0 20f
XRP5 vcm rp5 phis phisb vdd 0 ref_sampler
XRN5 vcm rn5 phis phisb vdd 0 ref_sampler
XC5 holdp holdn rp5 rn5 phic q5 qb5 vdd 0 comparator
CQ5 q5 0 20f
XRP6 vcm rp6 phis phisb vdd 0 ref_sampler
XRN6 vcm rn6 phis phisb vdd 0 ref_sampler
XC6 holdp holdn rp6 rn6 phic q6 qb6 vdd 0 comparator
CQ6 q6 0 20f
XRP7 vcm rp7 phis phisb vdd 0 ref_sampler
XRN7 vcm rn7 phis phisb vdd 0 ref_sampler
XC7 holdp holdn rp7 rn7 phic q7 qb7 vdd 0 comparator
CQ7 q7 0 20f
XRP8 vcm rp8 phis phisb vdd 0 ref_sampler
XRN8 vcm rn8 phis phisb vdd 0 ref_sampler
XC8 holdp holdn rp8 rn8 phic q8 qb8 vdd 0 comparator
CQ8 q8 0 20f
XRP9 vcm rp9 phis phisb vdd 0 ref_sampler
XRN9 vcm rn9 phis phisb vdd 0 ref_sampler
XC9 holdp holdn rp9 rn9 phic q9 qb9 vdd 0 comparator
CQ9 q9 0 20f
XRP10 vcm rp10 phis phisb vdd 0 ref_sampler
XRN10 vcm rn10 phis phisb vdd 0 ref_sampler
XC10 holdp holdn rp10 rn10 phic q10 qb10 vdd 0 comparator
CQ10 q10 0 20f
XRP11 vcm rp11 phis phisb vdd 0 ref_sampler
XRN11 vcm rn11 phis phisb vdd 0 ref_sampler
XC11 holdp holdn rp11 rn11 phic q11 qb11 vdd 0 comparator
CQ11 q11 0 20f
XRP12 vcm rp12 phis phisb vdd 0 ref_sampler
XRN12 vcm rn12 phis phisb vdd 0 ref_sampler
XC12 holdp holdn rp12 rn12 phic q12 qb12 vdd 0 comparator
CQ12 q12 0 20f
XRP13 vcm rp13 phis phisb vdd 0 ref_sampler
XRN13 vcm rn13 phis phisb vdd 0 ref_sampler
XC13 holdp holdn rp13 rn13 phic q13 qb13 vdd 0 comparator
CQ13 q13 0 20f
XRP14 vcm rp14 phis phisb vdd 0 ref_sampler
XRN14 vcm rn14 phis phisb vdd 0 ref_sampler
XC14 holdp holdn rp14 rn14 phic q14 qb14 vdd 0 comparator
CQ14 q14 0 20f
XRP15 vcm rp15 phis phisb vdd 0 ref_sampler
XRN15 vcm rn15 phis phisb vdd 0 ref_sampler
XC15 holdp holdn rp15 rn15 phic q15 qb15 vdd 0 comparator
CQ15 q15 0 20f

* replica pair, off in conversion, on calibration multiplexer nodes
VCM vcm 0 {vcm}
RCALP vcm calp 1k
RCALN vcm caln 1k
CCALP calp 0 30f
CCALN caln 0 30f
XKP calp holdp phik phikb vdd 0 bootstrap_switch
XKN caln holdn phik phikb vdd 0 bootstrap_switch


* estimated wire loads
CWM phim 0 30f
CWMB phimb 0 30f
CWK phik 0 30f
CWKB phikb 0 30f
CWS phis 0 100f
CWSB phisb 0 100f
CWC phic 0 100f

* the wiring of each reference net, for which CR is drawn smaller (25 fF in the drawn core's extraction)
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
CW_RP14 rp14 0 25f
CW_RN14 rn14 0 25f
CW_RP15 rp15 0 25f
CW_RN15 rn15 0 25f
.control
set num_threads=1
set failed = 0
save v(vdd) v(holdp) v(holdn) v(phic)

* run four settling cycles and the sampled ones
let stop = 2.5e-9 + (first_sample + samples) * period
tran 5p $&stop 0 20p

* held difference at each PHI_C rise from the fifth on
let held = v(holdp) - v(holdn)
meas tran supply find v(vdd) at=1n
let half = supply / 2
let k = 0
while k < samples
  let n = k + first_sample
  let value = -999
  meas tran value find held when v(phic)=$&half rise=$&n
  if value < -900
    echo "track: sample $&k was not taken"
    let tally = $failed + 1
    set failed = "$&tally"
  end
  set kname = "$&k"
  echo "track_held_v_$kname = $&value"
  let k = k + 1
end
echo "search_failures = $failed"
.endc
.end
