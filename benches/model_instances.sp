gazflash model comparator instances, offset spread, common-mode and code sensitivity, decision time
.csparam vcm=1.0
.csparam lsb=0.03125
.csparam swing=0.01
.csparam period=5e-9
.csparam first_edge=0.2e-9
.csparam read_delay=2.4e-9
.csparam warmup=3
.csparam supply={vdd}
* tap voltages of each instance at codes 0 and +1, ideal until the characterisation sets this run's taps
.csparam refp0_0=0.8906250
.csparam refn0_0=1.1093750
.csparam refp1_0=0.8945312
.csparam refn1_0=1.1054688
.csparam refp0_1=0.8906250
.csparam refn0_1=1.1093750
.csparam refp1_1=0.8945312
.csparam refn1_1=1.1054688
.csparam refp0_2=0.8906250
.csparam refn0_2=1.1093750
.csparam refp1_2=0.8945312
.csparam refn1_2=1.1054688
.csparam refp0_3=0.8906250
.csparam refn0_3=1.1093750
.csparam refp1_3=0.8945312
.csparam refn1_3=1.1054688
.csparam refp0_4=1.0000000
.csparam refn0_4=1.0000000
.csparam refp1_4=1.0039062
.csparam refn1_4=0.9960938
.csparam refp0_5=1.0000000
.csparam refn0_5=1.0000000
.csparam refp1_5=1.0039062
.csparam refn1_5=0.9960938
.csparam refp0_6=1.0000000
.csparam refn0_6=1.0000000
.csparam refp1_6=1.0039062
.csparam refn1_6=0.9960938
.csparam refp0_7=1.0000000
.csparam refn0_7=1.0000000
.csparam refp1_7=1.0039062
.csparam refn1_7=0.9960938
.csparam refp0_8=1.1093750
.csparam refn0_8=0.8906250
.csparam refp1_8=1.1132812
.csparam refn1_8=0.8867188
.csparam refp0_9=1.1093750
.csparam refn0_9=0.8906250
.csparam refp1_9=1.1132812
.csparam refn1_9=0.8867188
.csparam refp0_10=1.1093750
.csparam refn0_10=0.8906250
.csparam refp1_10=1.1132812
.csparam refn1_10=0.8867188
.csparam refp0_11=1.1093750
.csparam refn0_11=0.8906250
.csparam refp1_11=1.1132812
.csparam refn1_11=0.8867188
.csparam refp0_12=0.8906250
.csparam refn0_12=1.1093750
.csparam refp1_12=0.8945312
.csparam refn1_12=1.1054688
.csparam refp0_13=0.9062500
.csparam refn0_13=1.0937500
.csparam refp1_13=0.9101562
.csparam refn1_13=1.0898438
.csparam refp0_14=0.9375000
.csparam refn0_14=1.0625000
.csparam refp1_14=0.9414062
.csparam refn1_14=1.0585938
.csparam refp0_15=0.9687500
.csparam refn0_15=1.0312500
.csparam refp1_15=0.9726562
.csparam refn1_15=1.0273438
.csparam refp0_16=0.9843750
.csparam refn0_16=1.0156250
.csparam refp1_16=0.9882812
.csparam refn1_16=1.0117188
.csparam refp0_17=1.0156250
.csparam refn0_17=0.9843750
.csparam refp1_17=1.0195312
.csparam refn1_17=0.9804688
.csparam refp0_18=1.0312500
.csparam refn0_18=0.9687500
.csparam refp1_18=1.0351562
.csparam refn1_18=0.9648438
.csparam refp0_19=1.0625000
.csparam refn0_19=0.9375000
.csparam refp1_19=1.0664062
.csparam refn1_19=0.9335938
.csparam refp0_20=1.0937500
.csparam refn0_20=0.9062500
.csparam refp1_20=1.0976562
.csparam refn1_20=0.9023438
.csparam refp0_21=1.1093750
.csparam refn0_21=0.8906250
.csparam refp1_21=1.1132812
.csparam refn1_21=0.8867188

* supply, select rail and clock from 50 ohm
* Each clock generator drives up to eight instances, whose 32 sampler gates are about the thirty
* of the converter's PHI_S line. PHI_C carries fewer comparators than fifteen, so its wire load is
* raised by 10 fF, about one comparator's clock gates, for each missing one.
Vdd vdd 0 {vdd}
Vsel vsel 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} 0.2n 50p 50p 2.45n 5n)
Rclk0 clk_src clk0 50
XCLK0 clk0 0 0 0 phi_s0 phi_sb0 phi_m0 phi_mb0 phi_k0 phi_kb0 phi_c0 vdd 0 clock_gen
CW_PHI_C0 phi_c0 0 170f
CW_PHI_S0 phi_s0 0 100f
CW_PHI_SB0 phi_sb0 0 100f
Rclk1 clk_src clk1 50
XCLK1 clk1 0 0 0 phi_s1 phi_sb1 phi_m1 phi_mb1 phi_k1 phi_kb1 phi_c1 vdd 0 clock_gen
CW_PHI_C1 phi_c1 0 170f
CW_PHI_S1 phi_s1 0 100f
CW_PHI_SB1 phi_sb1 0 100f
Rclk2 clk_src clk2 50
XCLK2 clk2 0 0 0 phi_s2 phi_sb2 phi_m2 phi_mb2 phi_k2 phi_kb2 phi_c2 vdd 0 clock_gen
CW_PHI_C2 phi_c2 0 190f
CW_PHI_S2 phi_s2 0 100f
CW_PHI_SB2 phi_sb2 0 100f

* Every instance holds its input on CH/15 through a switch S of its own, and samples its taps on
* CR through the selector's transmission gate and about the ladder's 800 ohm, so that it sees the
* converter's kickback division. Alone it lacks the kick of the other fourteen comparators, which
* calibration removes with the rest of the static offset.
* instance 0, comparator 1, sensitivity case X
Vip0 vip0 0 1.0
Vin0 vin0 0 1.0
Rip0 vip0 ip0 50
Rin0 vin0 in0 50
XSIP0 ip0 hp0 phi_s0 phi_sb0 vdd 0 ref_sampler
XSIN0 in0 hn0 phi_s0 phi_sb0 vdd 0 ref_sampler
CW_HP0 hp0 0 21f
CW_HN0 hn0 0 21f
Vrp0 vrp0 0 1.0
Vrn0 vrn0 0 1.0
Rrp0 vrp0 trp0 800
Rrn0 vrn0 trn0 800
XTRP0 trp0 srp0 vsel 0 vsel 0 tg_switch
XTRN0 trn0 srn0 vsel 0 vsel 0 tg_switch
CW_SRP0 srp0 0 5f
CW_SRN0 srn0 0 5f
XSRP0 srp0 rp0 phi_s0 phi_sb0 vdd 0 ref_sampler
XSRN0 srn0 rn0 phi_s0 phi_sb0 vdd 0 ref_sampler
CW_RP0 rp0 0 25f
CW_RN0 rn0 0 25f
XC0 hp0 hn0 rp0 rn0 phi_c0 q0 qb0 vdd 0 comparator
XL0 q0 0 0 vdd vdd y0 sky130_fd_sc_hd__inv_2
CW_Q0 q0 0 20f
* instance 1, comparator 1, sensitivity case Y
Vip1 vip1 0 1.0
Vin1 vin1 0 1.0
Rip1 vip1 ip1 50
Rin1 vin1 in1 50
XSIP1 ip1 hp1 phi_s0 phi_sb0 vdd 0 ref_sampler
XSIN1 in1 hn1 phi_s0 phi_sb0 vdd 0 ref_sampler
CW_HP1 hp1 0 21f
CW_HN1 hn1 0 21f
Vrp1 vrp1 0 1.0
Vrn1 vrn1 0 1.0
Rrp1 vrp1 trp1 800
Rrn1 vrn1 trn1 800
XTRP1 trp1 srp1 vsel 0 vsel 0 tg_switch
XTRN1 trn1 srn1 vsel 0 vsel 0 tg_switch
CW_SRP1 srp1 0 5f
CW_SRN1 srn1 0 5f
XSRP1 srp1 rp1 phi_s0 phi_sb0 vdd 0 ref_sampler
XSRN1 srn1 rn1 phi_s0 phi_sb0 vdd 0 ref_sampler
CW_RP1 rp1 0 25f
CW_RN1 rn1 0 25f
XC1 hp1 hn1 rp1 rn1 phi_c0 q1 qb1 vdd 0 comparator
XL1 q1 0 0 vdd vdd y1 sky130_fd_sc_hd__inv_2
CW_Q1 q1 0 20f
* instance 2, comparator 1, sensitivity case Z
Vip2 vip2 0 1.0
Vin2 vin2 0 1.0
Rip2 vip2 ip2 50
Rin2 vin2 in2 50
XSIP2 ip2 hp2 phi_s0 phi_sb0 vdd 0 ref_sampler
XSIN2 in2 hn2 phi_s0 phi_sb0 vdd 0 ref_sampler
CW_HP2 hp2 0 21f
CW_HN2 hn2 0 21f
Vrp2 vrp2 0 1.0
Vrn2 vrn2 0 1.0
Rrp2 vrp2 trp2 800
Rrn2 vrn2 trn2 800
XTRP2 trp2 srp2 vsel 0 vsel 0 tg_switch
XTRN2 trn2 srn2 vsel 0 vsel 0 tg_switch
CW_SRP2 srp2 0 5f
CW_SRN2 srn2 0 5f
XSRP2 srp2 rp2 phi_s0 phi_sb0 vdd 0 ref_sampler
XSRN2 srn2 rn2 phi_s0 phi_sb0 vdd 0 ref_sampler
CW_RP2 rp2 0 25f
CW_RN2 rn2 0 25f
XC2 hp2 hn2 rp2 rn2 phi_c0 q2 qb2 vdd 0 comparator
XL2 q2 0 0 vdd vdd y2 sky130_fd_sc_hd__inv_2
CW_Q2 q2 0 20f
* instance 3, comparator 1, sensitivity case W
Vip3 vip3 0 1.0
Vin3 vin3 0 1.0
Rip3 vip3 ip3 50
Rin3 vin3 in3 50
XSIP3 ip3 hp3 phi_s0 phi_sb0 vdd 0 ref_sampler
XSIN3 in3 hn3 phi_s0 phi_sb0 vdd 0 ref_sampler
CW_HP3 hp3 0 21f
CW_HN3 hn3 0 21f
Vrp3 vrp3 0 1.0
Vrn3 vrn3 0 1.0
Rrp3 vrp3 trp3 800
Rrn3 vrn3 trn3 800
XTRP3 trp3 srp3 vsel 0 vsel 0 tg_switch
XTRN3 trn3 srn3 vsel 0 vsel 0 tg_switch
CW_SRP3 srp3 0 5f
CW_SRN3 srn3 0 5f
XSRP3 srp3 rp3 phi_s0 phi_sb0 vdd 0 ref_sampler
XSRN3 srn3 rn3 phi_s0 phi_sb0 vdd 0 ref_sampler
CW_RP3 rp3 0 25f
CW_RN3 rn3 0 25f
XC3 hp3 hn3 rp3 rn3 phi_c0 q3 qb3 vdd 0 comparator
XL3 q3 0 0 vdd vdd y3 sky130_fd_sc_hd__inv_2
CW_Q3 q3 0 20f
* instance 4, comparator 8, sensitivity case X
Vip4 vip4 0 1.0
Vin4 vin4 0 1.0
Rip4 vip4 ip4 50
Rin4 vin4 in4 50
XSIP4 ip4 hp4 phi_s0 phi_sb0 vdd 0 ref_sampler
XSIN4 in4 hn4 phi_s0 phi_sb0 vdd 0 ref_sampler
CW_HP4 hp4 0 21f
CW_HN4 hn4 0 21f
Vrp4 vrp4 0 1.0
Vrn4 vrn4 0 1.0
Rrp4 vrp4 trp4 800
Rrn4 vrn4 trn4 800
XTRP4 trp4 srp4 vsel 0 vsel 0 tg_switch
XTRN4 trn4 srn4 vsel 0 vsel 0 tg_switch
CW_SRP4 srp4 0 5f
CW_SRN4 srn4 0 5f
XSRP4 srp4 rp4 phi_s0 phi_sb0 vdd 0 ref_sampler
XSRN4 srn4 rn4 phi_s0 phi_sb0 vdd 0 ref_sampler
CW_RP4 rp4 0 25f
CW_RN4 rn4 0 25f
XC4 hp4 hn4 rp4 rn4 phi_c0 q4 qb4 vdd 0 comparator
XL4 q4 0 0 vdd vdd y4 sky130_fd_sc_hd__inv_2
CW_Q4 q4 0 20f
* instance 5, comparator 8, sensitivity case Y
Vip5 vip5 0 1.0
Vin5 vin5 0 1.0
Rip5 vip5 ip5 50
Rin5 vin5 in5 50
XSIP5 ip5 hp5 phi_s0 phi_sb0 vdd 0 ref_sampler
XSIN5 in5 hn5 phi_s0 phi_sb0 vdd 0 ref_sampler
CW_HP5 hp5 0 21f
CW_HN5 hn5 0 21f
Vrp5 vrp5 0 1.0
Vrn5 vrn5 0 1.0
Rrp5 vrp5 trp5 800
Rrn5 vrn5 trn5 800
XTRP5 trp5 srp5 vsel 0 vsel 0 tg_switch
XTRN5 trn5 srn5 vsel 0 vsel 0 tg_switch
CW_SRP5 srp5 0 5f
CW_SRN5 srn5 0 5f
XSRP5 srp5 rp5 phi_s0 phi_sb0 vdd 0 ref_sampler
XSRN5 srn5 rn5 phi_s0 phi_sb0 vdd 0 ref_sampler
CW_RP5 rp5 0 25f
CW_RN5 rn5 0 25f
XC5 hp5 hn5 rp5 rn5 phi_c0 q5 qb5 vdd 0 comparator
XL5 q5 0 0 vdd vdd y5 sky130_fd_sc_hd__inv_2
CW_Q5 q5 0 20f
* instance 6, comparator 8, sensitivity case Z
Vip6 vip6 0 1.0
Vin6 vin6 0 1.0
Rip6 vip6 ip6 50
Rin6 vin6 in6 50
XSIP6 ip6 hp6 phi_s0 phi_sb0 vdd 0 ref_sampler
XSIN6 in6 hn6 phi_s0 phi_sb0 vdd 0 ref_sampler
CW_HP6 hp6 0 21f
CW_HN6 hn6 0 21f
Vrp6 vrp6 0 1.0
Vrn6 vrn6 0 1.0
Rrp6 vrp6 trp6 800
Rrn6 vrn6 trn6 800
XTRP6 trp6 srp6 vsel 0 vsel 0 tg_switch
XTRN6 trn6 srn6 vsel 0 vsel 0 tg_switch
CW_SRP6 srp6 0 5f
CW_SRN6 srn6 0 5f
XSRP6 srp6 rp6 phi_s0 phi_sb0 vdd 0 ref_sampler
XSRN6 srn6 rn6 phi_s0 phi_sb0 vdd 0 ref_sampler
CW_RP6 rp6 0 25f
CW_RN6 rn6 0 25f
XC6 hp6 hn6 rp6 rn6 phi_c0 q6 qb6 vdd 0 comparator
XL6 q6 0 0 vdd vdd y6 sky130_fd_sc_hd__inv_2
CW_Q6 q6 0 20f
* instance 7, comparator 8, sensitivity case W
Vip7 vip7 0 1.0
Vin7 vin7 0 1.0
Rip7 vip7 ip7 50
Rin7 vin7 in7 50
XSIP7 ip7 hp7 phi_s0 phi_sb0 vdd 0 ref_sampler
XSIN7 in7 hn7 phi_s0 phi_sb0 vdd 0 ref_sampler
CW_HP7 hp7 0 21f
CW_HN7 hn7 0 21f
Vrp7 vrp7 0 1.0
Vrn7 vrn7 0 1.0
Rrp7 vrp7 trp7 800
Rrn7 vrn7 trn7 800
XTRP7 trp7 srp7 vsel 0 vsel 0 tg_switch
XTRN7 trn7 srn7 vsel 0 vsel 0 tg_switch
CW_SRP7 srp7 0 5f
CW_SRN7 srn7 0 5f
XSRP7 srp7 rp7 phi_s0 phi_sb0 vdd 0 ref_sampler
XSRN7 srn7 rn7 phi_s0 phi_sb0 vdd 0 ref_sampler
CW_RP7 rp7 0 25f
CW_RN7 rn7 0 25f
XC7 hp7 hn7 rp7 rn7 phi_c0 q7 qb7 vdd 0 comparator
XL7 q7 0 0 vdd vdd y7 sky130_fd_sc_hd__inv_2
CW_Q7 q7 0 20f
* instance 8, comparator 15, sensitivity case X
Vip8 vip8 0 1.0
Vin8 vin8 0 1.0
Rip8 vip8 ip8 50
Rin8 vin8 in8 50
XSIP8 ip8 hp8 phi_s1 phi_sb1 vdd 0 ref_sampler
XSIN8 in8 hn8 phi_s1 phi_sb1 vdd 0 ref_sampler
CW_HP8 hp8 0 21f
CW_HN8 hn8 0 21f
Vrp8 vrp8 0 1.0
Vrn8 vrn8 0 1.0
Rrp8 vrp8 trp8 800
Rrn8 vrn8 trn8 800
XTRP8 trp8 srp8 vsel 0 vsel 0 tg_switch
XTRN8 trn8 srn8 vsel 0 vsel 0 tg_switch
CW_SRP8 srp8 0 5f
CW_SRN8 srn8 0 5f
XSRP8 srp8 rp8 phi_s1 phi_sb1 vdd 0 ref_sampler
XSRN8 srn8 rn8 phi_s1 phi_sb1 vdd 0 ref_sampler
CW_RP8 rp8 0 25f
CW_RN8 rn8 0 25f
XC8 hp8 hn8 rp8 rn8 phi_c1 q8 qb8 vdd 0 comparator
XL8 q8 0 0 vdd vdd y8 sky130_fd_sc_hd__inv_2
CW_Q8 q8 0 20f
* instance 9, comparator 15, sensitivity case Y
Vip9 vip9 0 1.0
Vin9 vin9 0 1.0
Rip9 vip9 ip9 50
Rin9 vin9 in9 50
XSIP9 ip9 hp9 phi_s1 phi_sb1 vdd 0 ref_sampler
XSIN9 in9 hn9 phi_s1 phi_sb1 vdd 0 ref_sampler
CW_HP9 hp9 0 21f
CW_HN9 hn9 0 21f
Vrp9 vrp9 0 1.0
Vrn9 vrn9 0 1.0
Rrp9 vrp9 trp9 800
Rrn9 vrn9 trn9 800
XTRP9 trp9 srp9 vsel 0 vsel 0 tg_switch
XTRN9 trn9 srn9 vsel 0 vsel 0 tg_switch
CW_SRP9 srp9 0 5f
CW_SRN9 srn9 0 5f
XSRP9 srp9 rp9 phi_s1 phi_sb1 vdd 0 ref_sampler
XSRN9 srn9 rn9 phi_s1 phi_sb1 vdd 0 ref_sampler
CW_RP9 rp9 0 25f
CW_RN9 rn9 0 25f
XC9 hp9 hn9 rp9 rn9 phi_c1 q9 qb9 vdd 0 comparator
XL9 q9 0 0 vdd vdd y9 sky130_fd_sc_hd__inv_2
CW_Q9 q9 0 20f
* instance 10, comparator 15, sensitivity case Z
Vip10 vip10 0 1.0
Vin10 vin10 0 1.0
Rip10 vip10 ip10 50
Rin10 vin10 in10 50
XSIP10 ip10 hp10 phi_s1 phi_sb1 vdd 0 ref_sampler
XSIN10 in10 hn10 phi_s1 phi_sb1 vdd 0 ref_sampler
CW_HP10 hp10 0 21f
CW_HN10 hn10 0 21f
Vrp10 vrp10 0 1.0
Vrn10 vrn10 0 1.0
Rrp10 vrp10 trp10 800
Rrn10 vrn10 trn10 800
XTRP10 trp10 srp10 vsel 0 vsel 0 tg_switch
XTRN10 trn10 srn10 vsel 0 vsel 0 tg_switch
CW_SRP10 srp10 0 5f
CW_SRN10 srn10 0 5f
XSRP10 srp10 rp10 phi_s1 phi_sb1 vdd 0 ref_sampler
XSRN10 srn10 rn10 phi_s1 phi_sb1 vdd 0 ref_sampler
CW_RP10 rp10 0 25f
CW_RN10 rn10 0 25f
XC10 hp10 hn10 rp10 rn10 phi_c1 q10 qb10 vdd 0 comparator
XL10 q10 0 0 vdd vdd y10 sky130_fd_sc_hd__inv_2
CW_Q10 q10 0 20f
* instance 11, comparator 15, sensitivity case W
Vip11 vip11 0 1.0
Vin11 vin11 0 1.0
Rip11 vip11 ip11 50
Rin11 vin11 in11 50
XSIP11 ip11 hp11 phi_s1 phi_sb1 vdd 0 ref_sampler
XSIN11 in11 hn11 phi_s1 phi_sb1 vdd 0 ref_sampler
CW_HP11 hp11 0 21f
CW_HN11 hn11 0 21f
Vrp11 vrp11 0 1.0
Vrn11 vrn11 0 1.0
Rrp11 vrp11 trp11 800
Rrn11 vrn11 trn11 800
XTRP11 trp11 srp11 vsel 0 vsel 0 tg_switch
XTRN11 trn11 srn11 vsel 0 vsel 0 tg_switch
CW_SRP11 srp11 0 5f
CW_SRN11 srn11 0 5f
XSRP11 srp11 rp11 phi_s1 phi_sb1 vdd 0 ref_sampler
XSRN11 srn11 rn11 phi_s1 phi_sb1 vdd 0 ref_sampler
CW_RP11 rp11 0 25f
CW_RN11 rn11 0 25f
XC11 hp11 hn11 rp11 rn11 phi_c1 q11 qb11 vdd 0 comparator
XL11 q11 0 0 vdd vdd y11 sky130_fd_sc_hd__inv_2
CW_Q11 q11 0 20f
* instance 12, comparator 1
Vip12 vip12 0 1.0
Vin12 vin12 0 1.0
Rip12 vip12 ip12 50
Rin12 vin12 in12 50
XSIP12 ip12 hp12 phi_s1 phi_sb1 vdd 0 ref_sampler
XSIN12 in12 hn12 phi_s1 phi_sb1 vdd 0 ref_sampler
CW_HP12 hp12 0 21f
CW_HN12 hn12 0 21f
Vrp12 vrp12 0 1.0
Vrn12 vrn12 0 1.0
Rrp12 vrp12 trp12 800
Rrn12 vrn12 trn12 800
XTRP12 trp12 srp12 vsel 0 vsel 0 tg_switch
XTRN12 trn12 srn12 vsel 0 vsel 0 tg_switch
CW_SRP12 srp12 0 5f
CW_SRN12 srn12 0 5f
XSRP12 srp12 rp12 phi_s1 phi_sb1 vdd 0 ref_sampler
XSRN12 srn12 rn12 phi_s1 phi_sb1 vdd 0 ref_sampler
CW_RP12 rp12 0 25f
CW_RN12 rn12 0 25f
XC12 hp12 hn12 rp12 rn12 phi_c1 q12 qb12 vdd 0 comparator
XL12 q12 0 0 vdd vdd y12 sky130_fd_sc_hd__inv_2
CW_Q12 q12 0 20f
* instance 13, comparator 2
Vip13 vip13 0 1.0
Vin13 vin13 0 1.0
Rip13 vip13 ip13 50
Rin13 vin13 in13 50
XSIP13 ip13 hp13 phi_s1 phi_sb1 vdd 0 ref_sampler
XSIN13 in13 hn13 phi_s1 phi_sb1 vdd 0 ref_sampler
CW_HP13 hp13 0 21f
CW_HN13 hn13 0 21f
Vrp13 vrp13 0 1.0
Vrn13 vrn13 0 1.0
Rrp13 vrp13 trp13 800
Rrn13 vrn13 trn13 800
XTRP13 trp13 srp13 vsel 0 vsel 0 tg_switch
XTRN13 trn13 srn13 vsel 0 vsel 0 tg_switch
CW_SRP13 srp13 0 5f
CW_SRN13 srn13 0 5f
XSRP13 srp13 rp13 phi_s1 phi_sb1 vdd 0 ref_sampler
XSRN13 srn13 rn13 phi_s1 phi_sb1 vdd 0 ref_sampler
CW_RP13 rp13 0 25f
CW_RN13 rn13 0 25f
XC13 hp13 hn13 rp13 rn13 phi_c1 q13 qb13 vdd 0 comparator
XL13 q13 0 0 vdd vdd y13 sky130_fd_sc_hd__inv_2
CW_Q13 q13 0 20f
* instance 14, comparator 4
Vip14 vip14 0 1.0
Vin14 vin14 0 1.0
Rip14 vip14 ip14 50
Rin14 vin14 in14 50
XSIP14 ip14 hp14 phi_s1 phi_sb1 vdd 0 ref_sampler
XSIN14 in14 hn14 phi_s1 phi_sb1 vdd 0 ref_sampler
CW_HP14 hp14 0 21f
CW_HN14 hn14 0 21f
Vrp14 vrp14 0 1.0
Vrn14 vrn14 0 1.0
Rrp14 vrp14 trp14 800
Rrn14 vrn14 trn14 800
XTRP14 trp14 srp14 vsel 0 vsel 0 tg_switch
XTRN14 trn14 srn14 vsel 0 vsel 0 tg_switch
CW_SRP14 srp14 0 5f
CW_SRN14 srn14 0 5f
XSRP14 srp14 rp14 phi_s1 phi_sb1 vdd 0 ref_sampler
XSRN14 srn14 rn14 phi_s1 phi_sb1 vdd 0 ref_sampler
CW_RP14 rp14 0 25f
CW_RN14 rn14 0 25f
XC14 hp14 hn14 rp14 rn14 phi_c1 q14 qb14 vdd 0 comparator
XL14 q14 0 0 vdd vdd y14 sky130_fd_sc_hd__inv_2
CW_Q14 q14 0 20f
* instance 15, comparator 6
Vip15 vip15 0 1.0
Vin15 vin15 0 1.0
Rip15 vip15 ip15 50
Rin15 vin15 in15 50
XSIP15 ip15 hp15 phi_s1 phi_sb1 vdd 0 ref_sampler
XSIN15 in15 hn15 phi_s1 phi_sb1 vdd 0 ref_sampler
CW_HP15 hp15 0 21f
CW_HN15 hn15 0 21f
Vrp15 vrp15 0 1.0
Vrn15 vrn15 0 1.0
Rrp15 vrp15 trp15 800
Rrn15 vrn15 trn15 800
XTRP15 trp15 srp15 vsel 0 vsel 0 tg_switch
XTRN15 trn15 srn15 vsel 0 vsel 0 tg_switch
CW_SRP15 srp15 0 5f
CW_SRN15 srn15 0 5f
XSRP15 srp15 rp15 phi_s1 phi_sb1 vdd 0 ref_sampler
XSRN15 srn15 rn15 phi_s1 phi_sb1 vdd 0 ref_sampler
CW_RP15 rp15 0 25f
CW_RN15 rn15 0 25f
XC15 hp15 hn15 rp15 rn15 phi_c1 q15 qb15 vdd 0 comparator
XL15 q15 0 0 vdd vdd y15 sky130_fd_sc_hd__inv_2
CW_Q15 q15 0 20f
* instance 16, comparator 7
Vip16 vip16 0 1.0
Vin16 vin16 0 1.0
Rip16 vip16 ip16 50
Rin16 vin16 in16 50
XSIP16 ip16 hp16 phi_s2 phi_sb2 vdd 0 ref_sampler
XSIN16 in16 hn16 phi_s2 phi_sb2 vdd 0 ref_sampler
CW_HP16 hp16 0 21f
CW_HN16 hn16 0 21f
Vrp16 vrp16 0 1.0
Vrn16 vrn16 0 1.0
Rrp16 vrp16 trp16 800
Rrn16 vrn16 trn16 800
XTRP16 trp16 srp16 vsel 0 vsel 0 tg_switch
XTRN16 trn16 srn16 vsel 0 vsel 0 tg_switch
CW_SRP16 srp16 0 5f
CW_SRN16 srn16 0 5f
XSRP16 srp16 rp16 phi_s2 phi_sb2 vdd 0 ref_sampler
XSRN16 srn16 rn16 phi_s2 phi_sb2 vdd 0 ref_sampler
CW_RP16 rp16 0 25f
CW_RN16 rn16 0 25f
XC16 hp16 hn16 rp16 rn16 phi_c2 q16 qb16 vdd 0 comparator
XL16 q16 0 0 vdd vdd y16 sky130_fd_sc_hd__inv_2
CW_Q16 q16 0 20f
* instance 17, comparator 9
Vip17 vip17 0 1.0
Vin17 vin17 0 1.0
Rip17 vip17 ip17 50
Rin17 vin17 in17 50
XSIP17 ip17 hp17 phi_s2 phi_sb2 vdd 0 ref_sampler
XSIN17 in17 hn17 phi_s2 phi_sb2 vdd 0 ref_sampler
CW_HP17 hp17 0 21f
CW_HN17 hn17 0 21f
Vrp17 vrp17 0 1.0
Vrn17 vrn17 0 1.0
Rrp17 vrp17 trp17 800
Rrn17 vrn17 trn17 800
XTRP17 trp17 srp17 vsel 0 vsel 0 tg_switch
XTRN17 trn17 srn17 vsel 0 vsel 0 tg_switch
CW_SRP17 srp17 0 5f
CW_SRN17 srn17 0 5f
XSRP17 srp17 rp17 phi_s2 phi_sb2 vdd 0 ref_sampler
XSRN17 srn17 rn17 phi_s2 phi_sb2 vdd 0 ref_sampler
CW_RP17 rp17 0 25f
CW_RN17 rn17 0 25f
XC17 hp17 hn17 rp17 rn17 phi_c2 q17 qb17 vdd 0 comparator
XL17 q17 0 0 vdd vdd y17 sky130_fd_sc_hd__inv_2
CW_Q17 q17 0 20f
* instance 18, comparator 10
Vip18 vip18 0 1.0
Vin18 vin18 0 1.0
Rip18 vip18 ip18 50
Rin18 vin18 in18 50
XSIP18 ip18 hp18 phi_s2 phi_sb2 vdd 0 ref_sampler
XSIN18 in18 hn18 phi_s2 phi_sb2 vdd 0 ref_sampler
CW_HP18 hp18 0 21f
CW_HN18 hn18 0 21f
Vrp18 vrp18 0 1.0
Vrn18 vrn18 0 1.0
Rrp18 vrp18 trp18 800
Rrn18 vrn18 trn18 800
XTRP18 trp18 srp18 vsel 0 vsel 0 tg_switch
XTRN18 trn18 srn18 vsel 0 vsel 0 tg_switch
CW_SRP18 srp18 0 5f
CW_SRN18 srn18 0 5f
XSRP18 srp18 rp18 phi_s2 phi_sb2 vdd 0 ref_sampler
XSRN18 srn18 rn18 phi_s2 phi_sb2 vdd 0 ref_sampler
CW_RP18 rp18 0 25f
CW_RN18 rn18 0 25f
XC18 hp18 hn18 rp18 rn18 phi_c2 q18 qb18 vdd 0 comparator
XL18 q18 0 0 vdd vdd y18 sky130_fd_sc_hd__inv_2
CW_Q18 q18 0 20f
* instance 19, comparator 12
Vip19 vip19 0 1.0
Vin19 vin19 0 1.0
Rip19 vip19 ip19 50
Rin19 vin19 in19 50
XSIP19 ip19 hp19 phi_s2 phi_sb2 vdd 0 ref_sampler
XSIN19 in19 hn19 phi_s2 phi_sb2 vdd 0 ref_sampler
CW_HP19 hp19 0 21f
CW_HN19 hn19 0 21f
Vrp19 vrp19 0 1.0
Vrn19 vrn19 0 1.0
Rrp19 vrp19 trp19 800
Rrn19 vrn19 trn19 800
XTRP19 trp19 srp19 vsel 0 vsel 0 tg_switch
XTRN19 trn19 srn19 vsel 0 vsel 0 tg_switch
CW_SRP19 srp19 0 5f
CW_SRN19 srn19 0 5f
XSRP19 srp19 rp19 phi_s2 phi_sb2 vdd 0 ref_sampler
XSRN19 srn19 rn19 phi_s2 phi_sb2 vdd 0 ref_sampler
CW_RP19 rp19 0 25f
CW_RN19 rn19 0 25f
XC19 hp19 hn19 rp19 rn19 phi_c2 q19 qb19 vdd 0 comparator
XL19 q19 0 0 vdd vdd y19 sky130_fd_sc_hd__inv_2
CW_Q19 q19 0 20f
* instance 20, comparator 14
Vip20 vip20 0 1.0
Vin20 vin20 0 1.0
Rip20 vip20 ip20 50
Rin20 vin20 in20 50
XSIP20 ip20 hp20 phi_s2 phi_sb2 vdd 0 ref_sampler
XSIN20 in20 hn20 phi_s2 phi_sb2 vdd 0 ref_sampler
CW_HP20 hp20 0 21f
CW_HN20 hn20 0 21f
Vrp20 vrp20 0 1.0
Vrn20 vrn20 0 1.0
Rrp20 vrp20 trp20 800
Rrn20 vrn20 trn20 800
XTRP20 trp20 srp20 vsel 0 vsel 0 tg_switch
XTRN20 trn20 srn20 vsel 0 vsel 0 tg_switch
CW_SRP20 srp20 0 5f
CW_SRN20 srn20 0 5f
XSRP20 srp20 rp20 phi_s2 phi_sb2 vdd 0 ref_sampler
XSRN20 srn20 rn20 phi_s2 phi_sb2 vdd 0 ref_sampler
CW_RP20 rp20 0 25f
CW_RN20 rn20 0 25f
XC20 hp20 hn20 rp20 rn20 phi_c2 q20 qb20 vdd 0 comparator
XL20 q20 0 0 vdd vdd y20 sky130_fd_sc_hd__inv_2
CW_Q20 q20 0 20f
* instance 21, comparator 15
Vip21 vip21 0 1.0
Vin21 vin21 0 1.0
Rip21 vip21 ip21 50
Rin21 vin21 in21 50
XSIP21 ip21 hp21 phi_s2 phi_sb2 vdd 0 ref_sampler
XSIN21 in21 hn21 phi_s2 phi_sb2 vdd 0 ref_sampler
CW_HP21 hp21 0 21f
CW_HN21 hn21 0 21f
Vrp21 vrp21 0 1.0
Vrn21 vrn21 0 1.0
Rrp21 vrp21 trp21 800
Rrn21 vrn21 trn21 800
XTRP21 trp21 srp21 vsel 0 vsel 0 tg_switch
XTRN21 trn21 srn21 vsel 0 vsel 0 tg_switch
CW_SRP21 srp21 0 5f
CW_SRN21 srn21 0 5f
XSRP21 srp21 rp21 phi_s2 phi_sb2 vdd 0 ref_sampler
XSRN21 srn21 rn21 phi_s2 phi_sb2 vdd 0 ref_sampler
CW_RP21 rp21 0 25f
CW_RN21 rn21 0 25f
XC21 hp21 hn21 rp21 rn21 phi_c2 q21 qb21 vdd 0 comparator
XL21 q21 0 0 vdd vdd y21 sky130_fd_sc_hd__inv_2
CW_Q21 q21 0 20f

.control
set num_threads=1
set failed = 0
set us = "_"

* Plans of the instances. The first twelve measure comparators 1, 8 and 15 in pairs of searches
* on one instance, so that their mismatch cancels: at code 0 across the input common mode (X),
* at code +1 across it (Y), and from code 0 to +1 at VCM - 10 mV (Z) and at VCM + 10 mV (W).
* The other ten find their own threshold to 16 uV at VCM, then decide at an overdrive from it
* of alternating sign in each of the last three cycles.
let count = 22
let judged = 15
compose kindex values 1 1 1 1 8 8 8 8 15 15 15 15 1 2 4 6 7 9 10 12 14 15
compose code1 values 0 1 0 0 0 1 0 0 0 1 0 0 0 0 0 0 0 0 0 0 0 0
compose cm1 values (-1) (-1) (-1) 1 (-1) (-1) (-1) 1 (-1) (-1) (-1) 1 0 0 0 0 0 0 0 0 0 0
compose steps1 values 9 9 9 9 9 9 9 9 9 9 9 9 12 12 12 12 12 12 12 12 12 12
compose code2 values 0 1 1 1 0 1 1 1 0 1 1 1 0 0 0 0 0 0 0 0 0 0
compose cm2 values 1 1 (-1) 1 1 1 (-1) 1 1 1 (-1) 1 0 0 0 0 0 0 0 0 0 0
compose steps2 values 6 6 5 5 6 6 5 5 6 6 5 5 0 0 0 0 0 0 0 0 0 0
compose window2 values 0.008 0.008 0.004 0.004 0.008 0.008 0.004 0.004 0.008 0.008 0.004 0.004 0 0 0 0 0 0 0 0 0 0
* expected shift of X and Y over the 20 mV swing, about 0.9 mV/mV at comparator 1 and -0.9 at 15
compose prior values 0.018 0.018 0 0 0 0 0 0 (-0.018) (-0.018) 0 0 0 0 0 0 0 0 0 0 0 0
compose overdrive values 0 0 0 0 0 0 0 0 0 0 0 0 0.0001 0.0002 0.0004 0.0007 0.0012 0.002 0.0035 0.0078125 0.015 0.03
let window1 = 0.032
let nominal0 = 0 * vector(count)
let nominal1 = 0 * vector(count)
let i = 0
while i < count
  set iname = "$&i"
  let nominal0[i] = refp0_$iname - refn0_$iname
  let nominal1[i] = refp1_$iname - refn1_$iname
  let i = i + 1
end

save time q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 clk0 clk1 clk2 vdd

* pause after every judged cycle but the last
let cycles = warmup + judged
let cycle = warmup
while cycle < cycles - 1
  let pause = first_edge + cycle * period + read_delay
  stop when time = $&pause
  let cycle = cycle + 1
end
let finish = first_edge + (cycles - 1) * period + read_delay

let lo = 0 * vector(count)
let hi = 0 * vector(count)
let centre1 = 0 * vector(count)
let centre2 = 0 * vector(count)
let first = 0 * vector(count)
let second = 0 * vector(count)
let state = 0 * vector(count)
let sign = 0 * vector(count)
let applied = 0 * vector(count)
let step = 0
while step < judged

  * set every instance's input for this step
  let i = 0
  while i < count
    set iname = "$&i"
    let common = 0
    let mid = 0
    if step < steps1[i]
      if step = 0
        let centre = nominal0[i]
        let rp = refp0_$iname
        let rn = refn0_$iname
        if code1[i] > 0
          let centre = nominal1[i]
          let rp = refp1_$iname
          let rn = refn1_$iname
        end
        alter vrp$iname dc = $&rp
        alter vrn$iname dc = $&rn
        let centre1[i] = centre
        let lo[i] = centre - window1
        let hi[i] = centre + window1
      end
      let common = cm1[i] * swing
      let mid = (lo[i] + hi[i]) / 2
    else
      if step < steps1[i] + steps2[i]
        if step = steps1[i]
          let first[i] = (lo[i] + hi[i]) / 2
          let centre = first[i] + prior[i]
          if code2[i] > code1[i]
            let centre = first[i] + nominal1[i] - nominal0[i]
            let rv = refp1_$iname
            alter vrp$iname dc = $&rv
            let rv = refn1_$iname
            alter vrn$iname dc = $&rv
          end
          let centre2[i] = centre
          let lo[i] = centre - window2[i]
          let hi[i] = centre + window2[i]
        end
        let common = cm2[i] * swing
        let mid = (lo[i] + hi[i]) / 2
      else
        if steps2[i] = 0
          * decide at an overdrive of the sign opposite to the last decision
          if step = steps1[i]
            let first[i] = (lo[i] + hi[i]) / 2
            let sign[i] = 1 - 2 * state[i]
          else
            let sign[i] = -sign[i]
          end
          let mid = first[i] + sign[i] * overdrive[i]
        else
          let mid = applied[i]
          if step = steps1[i] + steps2[i]
            let second[i] = (lo[i] + hi[i]) / 2
          end
        end
      end
    end
    let applied[i] = mid
    let vp = vcm + common + mid / 2
    let vn = vcm + common - mid / 2
    alter vip$iname dc = $&vp
    alter vin$iname dc = $&vn
    let i = i + 1
  end
  if step = 0
    tran 100p $&finish
  else
    resume
  end

  * judge only a transient that reached this step's pause
  let cycle = warmup + step
  let expected = first_edge + cycle * period + read_delay
  let last = length(time) - 1
  if abs(time[last] - expected) > 1e-12
    echo "instances: transient did not reach step $&step"
    let tally = $failed + 1
    set failed = "$&tally"
  end
  let i = 0
  while i < count
    set iname = "$&i"
    let state[i] = 0
    if v(q$iname)[last] > v(vdd)[last] / 2
      let state[i] = 1
    end
    if step < steps1[i] + steps2[i]
      if state[i] > 0
        let hi[i] = applied[i]
      else
        let lo[i] = applied[i]
      end
    end
    let i = i + 1
  end
  let step = step + 1
end

* close the searches that end with the run
let i = 0
while i < count
  if steps1[i] + steps2[i] = judged
    let second[i] = (lo[i] + hi[i]) / 2
  end
  let i = i + 1
end

* print thresholds, and reject one at an edge of its window
let i = 0
while i < count
  set iname = "$&i"
  let firstmv = 1000 * first[i]
  echo "instance_first_mv_$iname = $&firstmv"
  if abs(first[i] - centre1[i]) > 0.999 * window1
    echo "instances: instance $iname: threshold outside its first window"
    let tally = $failed + 1
    set failed = "$&tally"
  end
  if steps2[i] > 0
    if abs(second[i] - centre2[i]) > 0.999 * window2[i]
      echo "instances: instance $iname: threshold outside its second window"
      let tally = $failed + 1
      set failed = "$&tally"
    end
    let secondmv = 1000 * second[i]
    echo "instance_second_mv_$iname = $&secondmv"
  end
  let nominalmv = 1000 * nominal0[i]
  echo "instance_nominal0_mv_$iname = $&nominalmv"
  let nominalmv = 1000 * nominal1[i]
  echo "instance_nominal1_mv_$iname = $&nominalmv"
  let i = i + 1
end

* time each decision from the CLK rise at its clock generator to the SR latch output
let half = v(vdd)[0] / 2
let i = 0
while i < count
  set iname = "$&i"
  if steps2[i] = 0
    let group = floor(i / 8)
    set gname = "$&group"
    let step = steps1[i]
    while step < judged
      set sname = "$&step"
      let edge = first_edge + (warmup + step) * period
      let early = edge - 0.5e-9
      let clk_rise = -1
      let q_edge = -1
      meas tran clk_rise when v(clk$gname)=$&half rise=1 td=$&early
      meas tran q_edge when v(q$iname)=$&half cross=1 td=$&edge
      let delay = -1
      if clk_rise > 0 and q_edge > clk_rise and q_edge < edge + read_delay
        let delay = 1e9 * (q_edge - clk_rise)
      end
      echo "decision_ns_$iname$us$sname = $&delay"
      let step = step + 1
    end
    let odmv = 1000 * overdrive[i]
    echo "decision_overdrive_mv_$iname = $&odmv"
  end
  let i = i + 1
end
echo "search_failures = $failed"
.endc
.end
