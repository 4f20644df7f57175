largest device voltage in the sampling switches

* large range, 1.0 Vpp differential plus 10 % overrange
.param vcm=1.0 amp=0.275 fin=97e6

* supply and clock
VDD vdd 0 {vdd}
VCLK clks 0 pulse(0 {vdd} 2.5n 50p 50p 2.45n 5n)
RCLK clks clk 50

* conversion mode, calibration controls low
XCG clk 0 0 0 phis phisb phim phimb phik phikb phic vdd 0 clock_gen

* input tone from 50 ohm
* Each pair of samples steps 0.03 cycle back along the tone, so the 36 clocks of the run meet
* every phase of it at the sampling edge, the odd samples on one half and the even on the other.
VSP inps 0 sin({vcm} {amp} {fin})
VSN inns 0 sin({vcm} {-amp} {fin})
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
save v(vdd) v(inp) v(inn) v(holdp) v(holdn) v(phim) v(phimb)
+ v(xswp.g) v(xswp.top) v(xswp.bot) v(xswp.p) v(xswp.y) v(xswp.bl)
+ v(xswn.g) v(xswn.top) v(xswn.bot) v(xswn.p) v(xswn.y) v(xswn.bl)
tran 5p 180n 0 100p

* largest gate-source, gate-drain and drain-source voltage of every device, and its
* gate-bulk voltage while the channel is off (both gate overdrives below 0.3 V)
let worst = 0
let vss = 0 * v(vdd)
let vdd = v(vdd)
let phi = v(phim)
let phib = v(phimb)
foreach side p n
  let in = v(in{$side})
  let out = v(hold{$side})
  let g = v(xsw{$side}.g)
  let top = v(xsw{$side}.top)
  let bot = v(xsw{$side}.bot)
  let p = v(xsw{$side}.p)
  let y = v(xsw{$side}.y)
  let bl = v(xsw{$side}.bl)
  let m = vecmax(abs(g - out))
  let m = max(m, vecmax(abs(g - in)))
  let m = max(m, vecmax(abs(in - out)))
  let m = max(m, vecmax(abs(g - vss) * ((g - in) lt 0.3) * ((g - out) lt 0.3)))
  echo "device xsw{$side}.xms peak $&m V"
  let worst = max(worst, m)
  let m = vecmax(abs(g - vdd))
  let m = max(m, vecmax(abs(g - top)))
  let m = max(m, vecmax(abs(top - vdd)))
  let m = max(m, vecmax(abs(g - top) * ((top - g) lt 0.3) * ((vdd - g) lt 0.3)))
  echo "device xsw{$side}.xmc peak $&m V"
  let worst = max(worst, m)
  let m = vecmax(abs(phib - vss))
  let m = max(m, vecmax(abs(phib - bot)))
  let m = max(m, vecmax(abs(bot - vss)))
  let m = max(m, vecmax(abs(phib - vss) * ((phib - bot) lt 0.3) * ((phib - vss) lt 0.3)))
  echo "device xsw{$side}.xmb peak $&m V"
  let worst = max(worst, m)
  let m = vecmax(abs(y - vss))
  let m = max(m, vecmax(abs(y - bl)))
  let m = max(m, vecmax(abs(bl - vss)))
  let m = max(m, vecmax(abs(y - vss) * ((y - bl) lt 0.3) * ((y - vss) lt 0.3)))
  echo "device xsw{$side}.xbln peak $&m V"
  let worst = max(worst, m)
  let m = vecmax(abs(y - vdd))
  let m = max(m, vecmax(abs(y - bl)))
  let m = max(m, vecmax(abs(bl - vdd)))
  let m = max(m, vecmax(abs(y - vdd) * ((bl - y) lt 0.3) * ((vdd - y) lt 0.3)))
  echo "device xsw{$side}.xblp peak $&m V"
  let worst = max(worst, m)
  let m = vecmax(abs(bl - vss))
  let m = max(m, vecmax(abs(bl - vss)))
  let m = max(m, vecmax(abs(vss - vss)))
  let m = max(m, vecmax(abs(bl - vss) * ((bl - vss) lt 0.3) * ((bl - vss) lt 0.3)))
  echo "device xsw{$side}.xcbl peak $&m V"
  let worst = max(worst, m)
  let m = vecmax(abs(bl - vss))
  let m = max(m, vecmax(abs(bl - bot)))
  let m = max(m, vecmax(abs(bot - vss)))
  let m = max(m, vecmax(abs(bl - vss) * ((bl - bot) lt 0.3) * ((bl - vss) lt 0.3)))
  echo "device xsw{$side}.xmbk peak $&m V"
  let worst = max(worst, m)
  let m = vecmax(abs(p - top))
  let m = max(m, vecmax(abs(p - g)))
  let m = max(m, vecmax(abs(g - top)))
  let m = max(m, vecmax(abs(p - top) * ((g - p) lt 0.3) * ((top - p) lt 0.3)))
  echo "device xsw{$side}.xmt peak $&m V"
  let worst = max(worst, m)
  let m = vecmax(abs(g - in))
  let m = max(m, vecmax(abs(g - bot)))
  let m = max(m, vecmax(abs(bot - in)))
  let m = max(m, vecmax(abs(g - vss) * ((g - bot) lt 0.3) * ((g - in) lt 0.3)))
  echo "device xsw{$side}.xmi peak $&m V"
  let worst = max(worst, m)
  let m = vecmax(abs(phi - vdd))
  let m = max(m, vecmax(abs(phi - p)))
  let m = max(m, vecmax(abs(p - vdd)))
  let m = max(m, vecmax(abs(phi - vdd) * ((p - phi) lt 0.3) * ((vdd - phi) lt 0.3)))
  echo "device xsw{$side}.xmpu peak $&m V"
  let worst = max(worst, m)
  let m = vecmax(abs(phi - bot))
  let m = max(m, vecmax(abs(phi - p)))
  let m = max(m, vecmax(abs(p - bot)))
  let m = max(m, vecmax(abs(phi - vss) * ((phi - p) lt 0.3) * ((phi - bot) lt 0.3)))
  echo "device xsw{$side}.xmpb peak $&m V"
  let worst = max(worst, m)
  let m = vecmax(abs(g - bot))
  let m = max(m, vecmax(abs(g - p)))
  let m = max(m, vecmax(abs(p - bot)))
  let m = max(m, vecmax(abs(g - vss) * ((g - p) lt 0.3) * ((g - bot) lt 0.3)))
  echo "device xsw{$side}.xmpg peak $&m V"
  let worst = max(worst, m)
  let m = vecmax(abs(p - vss))
  let m = max(m, vecmax(abs(p - vss)))
  let m = max(m, vecmax(abs(vss - vss)))
  let m = max(m, vecmax(abs(p - vss) * ((p - vss) lt 0.3) * ((p - vss) lt 0.3)))
  echo "device xsw{$side}.xcp peak $&m V"
  let worst = max(worst, m)
  let m = vecmax(abs(vdd - y))
  let m = max(m, vecmax(abs(vdd - g)))
  let m = max(m, vecmax(abs(g - y)))
  let m = max(m, vecmax(abs(vdd - vss) * ((vdd - g) lt 0.3) * ((vdd - y) lt 0.3)))
  echo "device xsw{$side}.xmk peak $&m V"
  let worst = max(worst, m)
  let m = vecmax(abs(phib - vss))
  let m = max(m, vecmax(abs(phib - y)))
  let m = max(m, vecmax(abs(y - vss)))
  let m = max(m, vecmax(abs(phib - vss) * ((phib - y) lt 0.3) * ((phib - vss) lt 0.3)))
  echo "device xsw{$side}.xmd peak $&m V"
  let worst = max(worst, m)
  let m = vecmax(abs(phib - vdd))
  let m = max(m, vecmax(abs(phib - y)))
  let m = max(m, vecmax(abs(y - vdd)))
  let m = max(m, vecmax(abs(phib - vdd) * ((y - phib) lt 0.3) * ((vdd - phib) lt 0.3)))
  echo "device xsw{$side}.xmu peak $&m V"
  let worst = max(worst, m)
  let m = vecmax(abs(y - vss))
  echo "device xsw{$side}.xcy peak $&m V"
  let worst = max(worst, m)
end
echo "max_device_v = $&worst"

* boosted gate and hold node peaks
let gpeak = vecmax(v(xswp.g))
let hpeak = vecmax(v(holdp))
echo "gate_peak_v = $&gpeak"
echo "hold_peak_v = $&hpeak"
.endc
.end
