* gazflash_calpreset
* Written by tools/trim_preset.py; select inputs tied to the rails.
* trim codes 0,0,0,0,0,0,0,0,0,0,0,0,0,0,0
.subckt gazflash_calpreset VPWR VGND VINP VINN REFP REFN CLK RANGE_SYNC D0 D1 D2 D3 D4 D5 D6 D7 D8 D9
+ D10 D11 D12 D13 D14 CAL_EN CAL_TRACK CAL_FIRE CALSEL1 CALSEL2 CALSEL3 CALSEL4 CALSEL5 CALSEL6
+ CALSEL7 CALSEL8 CALSEL9 CALSEL10 CALSEL11 CALSEL12 CALSEL13 CALSEL14 CALSEL15 CALSELB1 CALSELB2
+ CALSELB3 CALSELB4 CALSELB5 CALSELB6 CALSELB7 CALSELB8 CALSELB9 CALSELB10 CALSELB11 CALSELB12
+ CALSELB13 CALSELB14 CALSELB15
XANA VPWR VGND VINP VINN REFP REFN CLK RANGE_SYNC D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14
+ CAL_EN CAL_TRACK CAL_FIRE CALSEL1 CALSEL2 CALSEL3 CALSEL4 CALSEL5 CALSEL6 CALSEL7 CALSEL8 CALSEL9
+ CALSEL10 CALSEL11 CALSEL12 CALSEL13 CALSEL14 CALSEL15 CALSELB1 CALSELB2 CALSELB3 CALSELB4 CALSELB5
+ CALSELB6 CALSELB7 CALSELB8 CALSELB9 CALSELB10 CALSELB11 CALSELB12 CALSELB13 CALSELB14 CALSELB15
+ VGND VGND VGND VGND VGND VPWR VGND VGND VGND VGND VGND VGND VGND VGND VGND VGND VPWR VGND VGND VGND
+ VGND VGND VGND VGND VGND VGND VGND VPWR VGND VGND VGND VGND VGND VGND VGND VGND VGND VGND VPWR VGND
+ VGND VGND VGND VGND VGND VGND VGND VGND VGND VPWR VGND VGND VGND VGND VGND VGND VGND VGND VGND VGND
+ VPWR VGND VGND VGND VGND VGND VGND VGND VGND VGND VGND VPWR VGND VGND VGND VGND VGND VGND VGND VGND
+ VGND VGND VPWR VGND VGND VGND VGND VGND VGND VGND VGND VGND VGND VPWR VGND VGND VGND VGND VGND VGND
+ VGND VGND VGND VGND VPWR VGND VGND VGND VGND VGND VGND VGND VGND VGND VGND VPWR VGND VGND VGND VGND
+ VGND VGND VGND VGND VGND VGND VPWR VGND VGND VGND VGND VGND VGND VGND VGND VGND VGND VPWR VGND VGND
+ VGND VGND VGND VGND VGND VGND VGND VGND VPWR VGND VGND VGND VGND VGND VGND VGND VGND VGND VGND VPWR
+ VGND VGND VGND VGND VGND VPWR VPWR VPWR VPWR VPWR VGND VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR
+ VPWR VGND VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VGND VPWR VPWR VPWR VPWR VPWR VPWR VPWR
+ VPWR VPWR VPWR VGND VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VGND VPWR VPWR VPWR VPWR VPWR
+ VPWR VPWR VPWR VPWR VPWR VGND VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VGND VPWR VPWR VPWR
+ VPWR VPWR VPWR VPWR VPWR VPWR VPWR VGND VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VGND VPWR
+ VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VGND VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR
+ VGND VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VGND VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR
+ VPWR VPWR VGND VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VGND VPWR VPWR VPWR VPWR VPWR VPWR
+ VPWR VPWR VPWR VPWR VGND VPWR VPWR VPWR VPWR VPWR VGND VGND VGND VGND VGND VPWR VGND VGND VGND VGND
+ VGND VGND VGND VGND VGND VGND VPWR VGND VGND VGND VGND VGND VGND VGND VGND VGND VGND VPWR VGND VGND
+ VGND VGND VGND VGND VGND VGND VGND VGND VPWR VGND VGND VGND VGND VGND VGND VGND VGND VGND VGND VPWR
+ VGND VGND VGND VGND VGND VGND VGND VGND VGND VGND VPWR VGND VGND VGND VGND VGND VGND VGND VGND VGND
+ VGND VPWR VGND VGND VGND VGND VGND VGND VGND VGND VGND VGND VPWR VGND VGND VGND VGND VGND VGND VGND
+ VGND VGND VGND VPWR VGND VGND VGND VGND VGND VGND VGND VGND VGND VGND VPWR VGND VGND VGND VGND VGND
+ VGND VGND VGND VGND VGND VPWR VGND VGND VGND VGND VGND VGND VGND VGND VGND VGND VPWR VGND VGND VGND
+ VGND VGND VGND VGND VGND VGND VGND VPWR VGND VGND VGND VGND VGND VGND VGND VGND VGND VGND VPWR VGND
+ VGND VGND VGND VGND VGND VGND VGND VGND VGND VPWR VGND VGND VGND VGND VGND VPWR VPWR VPWR VPWR VPWR
+ VGND VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VGND VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR
+ VPWR VPWR VGND VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VGND VPWR VPWR VPWR VPWR VPWR VPWR
+ VPWR VPWR VPWR VPWR VGND VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VGND VPWR VPWR VPWR VPWR
+ VPWR VPWR VPWR VPWR VPWR VPWR VGND VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VGND VPWR VPWR
+ VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VGND VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VGND
+ VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VGND VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR
+ VPWR VGND VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VGND VPWR VPWR VPWR VPWR VPWR VPWR VPWR
+ VPWR VPWR VPWR VGND VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VGND VPWR VPWR VPWR VPWR VPWR
+ gazflash_analog
.ends gazflash_calpreset
