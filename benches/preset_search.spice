* gazflash_searchpreset
* Written by tools/trim_preset.py; select inputs of comparators 1,15 brought out, the others tied to the rails.
* trim codes 0,0,0,0,0,0,0,0,0,0,0,0,0,0,0
.subckt gazflash_searchpreset VPWR VGND VINP VINN REFP REFN CLK RANGE_SYNC D0 D1 D2 D3 D4 D5 D6 D7 D8
+ D9 D10 D11 D12 D13 D14 CAL_EN CAL_TRACK CAL_FIRE CALSEL1 CALSEL2 CALSEL3 CALSEL4 CALSEL5 CALSEL6
+ CALSEL7 CALSEL8 CALSEL9 CALSEL10 CALSEL11 CALSEL12 CALSEL13 CALSEL14 CALSEL15 CALSELB1 CALSELB2
+ CALSELB3 CALSELB4 CALSELB5 CALSELB6 CALSELB7 CALSELB8 CALSELB9 CALSELB10 CALSELB11 CALSELB12
+ CALSELB13 CALSELB14 CALSELB15 SELP_1_0 SELP_1_1 SELP_1_2 SELP_1_3 SELP_1_4 SELP_1_5 SELP_1_6
+ SELP_1_7 SELP_1_8 SELP_1_9 SELP_1_10 SELP_15_0 SELP_15_1 SELP_15_2 SELP_15_3 SELP_15_4 SELP_15_5
+ SELP_15_6 SELP_15_7 SELP_15_8 SELP_15_9 SELP_15_10 SELPB_1_0 SELPB_1_1 SELPB_1_2 SELPB_1_3
+ SELPB_1_4 SELPB_1_5 SELPB_1_6 SELPB_1_7 SELPB_1_8 SELPB_1_9 SELPB_1_10 SELPB_15_0 SELPB_15_1
+ SELPB_15_2 SELPB_15_3 SELPB_15_4 SELPB_15_5 SELPB_15_6 SELPB_15_7 SELPB_15_8 SELPB_15_9 SELPB_15_10
+ SELN_1_0 SELN_1_1 SELN_1_2 SELN_1_3 SELN_1_4 SELN_1_5 SELN_1_6 SELN_1_7 SELN_1_8 SELN_1_9 SELN_1_10
+ SELN_15_0 SELN_15_1 SELN_15_2 SELN_15_3 SELN_15_4 SELN_15_5 SELN_15_6 SELN_15_7 SELN_15_8 SELN_15_9
+ SELN_15_10 SELNB_1_0 SELNB_1_1 SELNB_1_2 SELNB_1_3 SELNB_1_4 SELNB_1_5 SELNB_1_6 SELNB_1_7
+ SELNB_1_8 SELNB_1_9 SELNB_1_10 SELNB_15_0 SELNB_15_1 SELNB_15_2 SELNB_15_3 SELNB_15_4 SELNB_15_5
+ SELNB_15_6 SELNB_15_7 SELNB_15_8 SELNB_15_9 SELNB_15_10
XANA VPWR VGND VINP VINN REFP REFN CLK RANGE_SYNC D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14
+ CAL_EN CAL_TRACK CAL_FIRE CALSEL1 CALSEL2 CALSEL3 CALSEL4 CALSEL5 CALSEL6 CALSEL7 CALSEL8 CALSEL9
+ CALSEL10 CALSEL11 CALSEL12 CALSEL13 CALSEL14 CALSEL15 CALSELB1 CALSELB2 CALSELB3 CALSELB4 CALSELB5
+ CALSELB6 CALSELB7 CALSELB8 CALSELB9 CALSELB10 CALSELB11 CALSELB12 CALSELB13 CALSELB14 CALSELB15
+ SELP_1_0 SELP_1_1 SELP_1_2 SELP_1_3 SELP_1_4 SELP_1_5 SELP_1_6 SELP_1_7 SELP_1_8 SELP_1_9 SELP_1_10
+ VGND VGND VGND VGND VGND VPWR VGND VGND VGND VGND VGND VGND VGND VGND VGND VGND VPWR VGND VGND VGND
+ VGND VGND VGND VGND VGND VGND VGND VPWR VGND VGND VGND VGND VGND VGND VGND VGND VGND VGND VPWR VGND
+ VGND VGND VGND VGND VGND VGND VGND VGND VGND VPWR VGND VGND VGND VGND VGND VGND VGND VGND VGND VGND
+ VPWR VGND VGND VGND VGND VGND VGND VGND VGND VGND VGND VPWR VGND VGND VGND VGND VGND VGND VGND VGND
+ VGND VGND VPWR VGND VGND VGND VGND VGND VGND VGND VGND VGND VGND VPWR VGND VGND VGND VGND VGND VGND
+ VGND VGND VGND VGND VPWR VGND VGND VGND VGND VGND VGND VGND VGND VGND VGND VPWR VGND VGND VGND VGND
+ VGND VGND VGND VGND VGND VGND VPWR VGND VGND VGND VGND VGND VGND VGND VGND VGND VGND VPWR VGND VGND
+ VGND VGND VGND SELP_15_0 SELP_15_1 SELP_15_2 SELP_15_3 SELP_15_4 SELP_15_5 SELP_15_6 SELP_15_7
+ SELP_15_8 SELP_15_9 SELP_15_10 SELPB_1_0 SELPB_1_1 SELPB_1_2 SELPB_1_3 SELPB_1_4 SELPB_1_5
+ SELPB_1_6 SELPB_1_7 SELPB_1_8 SELPB_1_9 SELPB_1_10 VPWR VPWR VPWR VPWR VPWR VGND VPWR VPWR VPWR
+ VPWR VPWR VPWR VPWR VPWR VPWR VPWR VGND VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VGND VPWR
+ VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VGND VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR
+ VGND VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VGND VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR
+ VPWR VPWR VGND VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VGND VPWR VPWR VPWR VPWR VPWR VPWR
+ VPWR VPWR VPWR VPWR VGND VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VGND VPWR VPWR VPWR VPWR
+ VPWR VPWR VPWR VPWR VPWR VPWR VGND VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VGND VPWR VPWR
+ VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VGND VPWR VPWR VPWR VPWR VPWR SELPB_15_0 SELPB_15_1
+ SELPB_15_2 SELPB_15_3 SELPB_15_4 SELPB_15_5 SELPB_15_6 SELPB_15_7 SELPB_15_8 SELPB_15_9 SELPB_15_10
+ SELN_1_0 SELN_1_1 SELN_1_2 SELN_1_3 SELN_1_4 SELN_1_5 SELN_1_6 SELN_1_7 SELN_1_8 SELN_1_9 SELN_1_10
+ VGND VGND VGND VGND VGND VPWR VGND VGND VGND VGND VGND VGND VGND VGND VGND VGND VPWR VGND VGND VGND
+ VGND VGND VGND VGND VGND VGND VGND VPWR VGND VGND VGND VGND VGND VGND VGND VGND VGND VGND VPWR VGND
+ VGND VGND VGND VGND VGND VGND VGND VGND VGND VPWR VGND VGND VGND VGND VGND VGND VGND VGND VGND VGND
+ VPWR VGND VGND VGND VGND VGND VGND VGND VGND VGND VGND VPWR VGND VGND VGND VGND VGND VGND VGND VGND
+ VGND VGND VPWR VGND VGND VGND VGND VGND VGND VGND VGND VGND VGND VPWR VGND VGND VGND VGND VGND VGND
+ VGND VGND VGND VGND VPWR VGND VGND VGND VGND VGND VGND VGND VGND VGND VGND VPWR VGND VGND VGND VGND
+ VGND VGND VGND VGND VGND VGND VPWR VGND VGND VGND VGND VGND VGND VGND VGND VGND VGND VPWR VGND VGND
+ VGND VGND VGND SELN_15_0 SELN_15_1 SELN_15_2 SELN_15_3 SELN_15_4 SELN_15_5 SELN_15_6 SELN_15_7
+ SELN_15_8 SELN_15_9 SELN_15_10 SELNB_1_0 SELNB_1_1 SELNB_1_2 SELNB_1_3 SELNB_1_4 SELNB_1_5
+ SELNB_1_6 SELNB_1_7 SELNB_1_8 SELNB_1_9 SELNB_1_10 VPWR VPWR VPWR VPWR VPWR VGND VPWR VPWR VPWR
+ VPWR VPWR VPWR VPWR VPWR VPWR VPWR VGND VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VGND VPWR
+ VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VGND VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR
+ VGND VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VGND VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR
+ VPWR VPWR VGND VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VGND VPWR VPWR VPWR VPWR VPWR VPWR
+ VPWR VPWR VPWR VPWR VGND VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VGND VPWR VPWR VPWR VPWR
+ VPWR VPWR VPWR VPWR VPWR VPWR VGND VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VGND VPWR VPWR
+ VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VGND VPWR VPWR VPWR VPWR VPWR SELNB_15_0 SELNB_15_1
+ SELNB_15_2 SELNB_15_3 SELNB_15_4 SELNB_15_5 SELNB_15_6 SELNB_15_7 SELNB_15_8 SELNB_15_9 SELNB_15_10
+ gazflash_analog
.ends gazflash_searchpreset
