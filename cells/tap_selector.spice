* tap_selector
.subckt tap_selector T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 OUT S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 SB0 SB1 SB2 SB3 SB4 SB5 SB6 SB7 SB8 SB9 SB10 VDD VSS
* bit i selects trim code i-5
X0 T0 OUT S0 SB0 VDD VSS tg_switch
X1 T1 OUT S1 SB1 VDD VSS tg_switch
X2 T2 OUT S2 SB2 VDD VSS tg_switch
X3 T3 OUT S3 SB3 VDD VSS tg_switch
X4 T4 OUT S4 SB4 VDD VSS tg_switch
X5 T5 OUT S5 SB5 VDD VSS tg_switch
X6 T6 OUT S6 SB6 VDD VSS tg_switch
X7 T7 OUT S7 SB7 VDD VSS tg_switch
X8 T8 OUT S8 SB8 VDD VSS tg_switch
X9 T9 OUT S9 SB9 VDD VSS tg_switch
X10 T10 OUT S10 SB10 VDD VSS tg_switch
.ends tap_selector
