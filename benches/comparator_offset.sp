comparator offset by threshold bisection
.param vcm=1.0 lsb=0.03125

* supplies
vsup vdd 0 {vdd}
vdut vddd 0 {vdd}

* clock phases through 50 ohm, sampling instant at 0.5 ns
* The track phase swings to vdd+1 V like a bootstrapped gate, because a 1.8 V gate leaves every switch near threshold at 1 V and -40 C.
vphis sphis 0 pulse({vdd+1.0} 0 0.5n 50p 50p 2.45n 5n)
rphis sphis phis 50
vclk sclk 0 pulse(0 {vdd} 0.65n 50p 50p 2.45n 5n)
rclk sclk clk 50
vclkd sclkd 0 pulse(0 {vdd} 0.65n 50p 50p 2.45n 5n)
rclkd sclkd clkd 50

* track switch
.subckt track a b en vss w=20
xn a en b vss sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={w*0.29} as={w*0.29} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends track

* D output load, devices of one sky130_fd_sc_hd__inv_2
.subckt dload a vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* estimated wire load
cwire a vss 20f
.ends dload

* held input, 1.2 pF a side
vinp sinp 0 1.0
vinn sinn 0 1.0
rinp sinp inp 50
rinn sinn inn 50
xsp inp holdp phis 0 track w=20
xsn inn holdn phis 0 track w=20
xchp holdp 0 sky130_fd_pr__cap_mim_m3_1 w=24.35 l=24.35
xchn holdn 0 sky130_fd_pr__cap_mim_m3_1 w=24.35 l=24.35

* sampled references of the device under test, 80 fF
vrefp srefp 0 {vcm}
vrefn srefn 0 {vcm}
rrefp srefp refpt 50
rrefn srefn refnt 50
xsrp refpt refp phis 0 track w=2
xsrn refnt refn phis 0 track w=2
xcrp refp 0 sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17
xcrn refn 0 sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17

* device under test at comparator 8
xdut holdp holdn refp refn clkd q qb vddd 0 comparator
xld q vdd 0 dload

* the other fourteen comparators on their nominal taps
vrp1 srp1 0 {vcm+(1-8)*lsb/2}
vrn1 srn1 0 {vcm-(1-8)*lsb/2}
rrp1 srp1 rp1 50
rrn1 srn1 rn1 50
xcrp1 rp1 0 sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17
xcrn1 rn1 0 sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17
xc1 holdp holdn rp1 rn1 clk q1 qb1 vdd 0 comparator
xl1 q1 vdd 0 dload
vrp2 srp2 0 {vcm+(2-8)*lsb/2}
vrn2 srn2 0 {vcm-(2-8)*lsb/2}
rrp2 srp2 rp2 50
rrn2 srn2 rn2 50
xcrp2 rp2 0 sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17
xcrn2 rn2 0 sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17
xc2 holdp holdn rp2 rn2 clk q2 qb2 vdd 0 comparator
xl2 q2 vdd 0 dload
vrp3 srp3 0 {vcm+(3-8)*lsb/2}
vrn3 srn3 0 {vcm-(3-8)*lsb/2}
rrp3 srp3 rp3 50
rrn3 srn3 rn3 50
xcrp3 rp3 0 sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17
xcrn3 rn3 0 sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17
xc3 holdp holdn rp3 rn3 clk q3 qb3 vdd 0 comparator
xl3 q3 vdd 0 dload
vrp4 srp4 0 {vcm+(4-8)*lsb/2}
vrn4 srn4 0 {vcm-(4-8)*lsb/2}
rrp4 srp4 rp4 50
rrn4 srn4 rn4 50
xcrp4 rp4 0 sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17
xcrn4 rn4 0 sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17
xc4 holdp holdn rp4 rn4 clk q4 qb4 vdd 0 comparator
xl4 q4 vdd 0 dload
vrp5 srp5 0 {vcm+(5-8)*lsb/2}
vrn5 srn5 0 {vcm-(5-8)*lsb/2}
rrp5 srp5 rp5 50
rrn5 srn5 rn5 50
xcrp5 rp5 0 sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17
xcrn5 rn5 0 sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17
xc5 holdp holdn rp5 rn5 clk q5 qb5 vdd 0 comparator
xl5 q5 vdd 0 dload
vrp6 srp6 0 {vcm+(6-8)*lsb/2}
vrn6 srn6 0 {vcm-(6-8)*lsb/2}
rrp6 srp6 rp6 50
rrn6 srn6 rn6 50
xcrp6 rp6 0 sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17
xcrn6 rn6 0 sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17
xc6 holdp holdn rp6 rn6 clk q6 qb6 vdd 0 comparator
xl6 q6 vdd 0 dload
vrp7 srp7 0 {vcm+(7-8)*lsb/2}
vrn7 srn7 0 {vcm-(7-8)*lsb/2}
rrp7 srp7 rp7 50
rrn7 srn7 rn7 50
xcrp7 rp7 0 sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17
xcrn7 rn7 0 sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17
xc7 holdp holdn rp7 rn7 clk q7 qb7 vdd 0 comparator
xl7 q7 vdd 0 dload
vrp9 srp9 0 {vcm+(9-8)*lsb/2}
vrn9 srn9 0 {vcm-(9-8)*lsb/2}
rrp9 srp9 rp9 50
rrn9 srn9 rn9 50
xcrp9 rp9 0 sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17
xcrn9 rn9 0 sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17
xc9 holdp holdn rp9 rn9 clk q9 qb9 vdd 0 comparator
xl9 q9 vdd 0 dload
vrp10 srp10 0 {vcm+(10-8)*lsb/2}
vrn10 srn10 0 {vcm-(10-8)*lsb/2}
rrp10 srp10 rp10 50
rrn10 srn10 rn10 50
xcrp10 rp10 0 sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17
xcrn10 rn10 0 sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17
xc10 holdp holdn rp10 rn10 clk q10 qb10 vdd 0 comparator
xl10 q10 vdd 0 dload
vrp11 srp11 0 {vcm+(11-8)*lsb/2}
vrn11 srn11 0 {vcm-(11-8)*lsb/2}
rrp11 srp11 rp11 50
rrn11 srn11 rn11 50
xcrp11 rp11 0 sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17
xcrn11 rn11 0 sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17
xc11 holdp holdn rp11 rn11 clk q11 qb11 vdd 0 comparator
xl11 q11 vdd 0 dload
vrp12 srp12 0 {vcm+(12-8)*lsb/2}
vrn12 srn12 0 {vcm-(12-8)*lsb/2}
rrp12 srp12 rp12 50
rrn12 srn12 rn12 50
xcrp12 rp12 0 sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17
xcrn12 rn12 0 sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17
xc12 holdp holdn rp12 rn12 clk q12 qb12 vdd 0 comparator
xl12 q12 vdd 0 dload
vrp13 srp13 0 {vcm+(13-8)*lsb/2}
vrn13 srn13 0 {vcm-(13-8)*lsb/2}
rrp13 srp13 rp13 50
rrn13 srn13 rn13 50
xcrp13 rp13 0 sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17
xcrn13 rn13 0 sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17
xc13 holdp holdn rp13 rn13 clk q13 qb13 vdd 0 comparator
xl13 q13 vdd 0 dload
vrp14 srp14 0 {vcm+(14-8)*lsb/2}
vrn14 srn14 0 {vcm-(14-8)*lsb/2}
rrp14 srp14 rp14 50
rrn14 srn14 rn14 50
xcrp14 rp14 0 sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17
xcrn14 rn14 0 sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17
xc14 holdp holdn rp14 rn14 clk q14 qb14 vdd 0 comparator
xl14 q14 vdd 0 dload
vrp15 srp15 0 {vcm+(15-8)*lsb/2}
vrn15 srn15 0 {vcm-(15-8)*lsb/2}
rrp15 srp15 rp15 50
rrn15 srn15 rn15 50
xcrp15 rp15 0 sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17
xcrn15 rn15 0 sky130_fd_pr__cap_mim_m3_1 w=6.17 l=6.17
xc15 holdp holdn rp15 rn15 clk q15 qb15 vdd 0 comparator
xl15 q15 vdd 0 dload

.control
set num_threads=1
save q vdd

* bisect the input difference
set lo = -0.032
set hi = 0.032
set failed = 0
let step = 0
while step < 10
  let mid = ($lo + $hi) / 2
  let vp = 1.0 + mid / 2
  let vn = 1.0 - mid / 2
  alter vinp dc = $&vp
  alter vinn dc = $&vn
  set midval = "$&mid"
  tran 20p 2.6n

  * count a transient that stopped early
  let last = length(time) - 1
  if time[last] < 2.59e-9
    let count = $failed + 1
    set failed = "$&count"
  end

  * Q high means the input was above the threshold
  if v(q)[last] > v(vdd)[last] / 2
    set hi = "$midval"
  else
    set lo = "$midval"
  end
  destroy all
  let step = step + 1
end

let offset = 1000 * ($lo + $hi) / 2
echo "offset_mv = $&offset"
echo "search_failures = $failed"
.endc
.end
