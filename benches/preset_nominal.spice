* gazflash_preset
* Written by tools/trim_preset.py; select and calibration inputs tied to the rails.
* trim codes 0,0,0,0,0,0,0,0,0,0,0,0,0,0,0
.subckt gazflash_preset VPWR VGND VINP VINN REFP REFN CLK RANGE_SYNC D0 D1 D2 D3 D4 D5 D6 D7 D8 D9
+ D10 D11 D12 D13 D14
XANA VPWR VGND VINP VINN REFP REFN CLK RANGE_SYNC D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14
+ VGND VGND VGND VGND VGND VGND VGND VGND VGND VGND VGND VGND VGND VGND VGND VGND VGND VGND VPWR VPWR
+ VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VGND VGND VGND VGND VGND VPWR VGND
+ VGND VGND VGND VGND VGND VGND VGND VGND VGND VPWR VGND VGND VGND VGND VGND VGND VGND VGND VGND VGND
+ VPWR VGND VGND VGND VGND VGND VGND VGND VGND VGND VGND VPWR VGND VGND VGND VGND VGND VGND VGND VGND
+ VGND VGND VPWR VGND VGND VGND VGND VGND VGND VGND VGND VGND VGND VPWR VGND VGND VGND VGND VGND VGND
+ VGND VGND VGND VGND VPWR VGND VGND VGND VGND VGND VGND VGND VGND VGND VGND VPWR VGND VGND VGND VGND
+ VGND VGND VGND VGND VGND VGND VPWR VGND VGND VGND VGND VGND VGND VGND VGND VGND VGND VPWR VGND VGND
+ VGND VGND VGND VGND VGND VGND VGND VGND VPWR VGND VGND VGND VGND VGND VGND VGND VGND VGND VGND VPWR
+ VGND VGND VGND VGND VGND VGND VGND VGND VGND VGND VPWR VGND VGND VGND VGND VGND VGND VGND VGND VGND
+ VGND VPWR VGND VGND VGND VGND VGND VGND VGND VGND VGND VGND VPWR VGND VGND VGND VGND VGND VPWR VPWR
+ VPWR VPWR VPWR VGND VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VGND VPWR VPWR VPWR VPWR VPWR
+ VPWR VPWR VPWR VPWR VPWR VGND VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VGND VPWR VPWR VPWR
+ VPWR VPWR VPWR VPWR VPWR VPWR VPWR VGND VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VGND VPWR
+ VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VGND VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR
+ VGND VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VGND VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR
+ VPWR VPWR VGND VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VGND VPWR VPWR VPWR VPWR VPWR VPWR
+ VPWR VPWR VPWR VPWR VGND VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VGND VPWR VPWR VPWR VPWR
+ VPWR VPWR VPWR VPWR VPWR VPWR VGND VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VGND VPWR VPWR
+ VPWR VPWR VPWR VGND VGND VGND VGND VGND VPWR VGND VGND VGND VGND VGND VGND VGND VGND VGND VGND VPWR
+ VGND VGND VGND VGND VGND VGND VGND VGND VGND VGND VPWR VGND VGND VGND VGND VGND VGND VGND VGND VGND
+ VGND VPWR VGND VGND VGND VGND VGND VGND VGND VGND VGND VGND VPWR VGND VGND VGND VGND VGND VGND VGND
+ VGND VGND VGND VPWR VGND VGND VGND VGND VGND VGND VGND VGND VGND VGND VPWR VGND VGND VGND VGND VGND
+ VGND VGND VGND VGND VGND VPWR VGND VGND VGND VGND VGND VGND VGND VGND VGND VGND VPWR VGND VGND VGND
+ VGND VGND VGND VGND VGND VGND VGND VPWR VGND VGND VGND VGND VGND VGND VGND VGND VGND VGND VPWR VGND
+ VGND VGND VGND VGND VGND VGND VGND VGND VGND VPWR VGND VGND VGND VGND VGND VGND VGND VGND VGND VGND
+ VPWR VGND VGND VGND VGND VGND VGND VGND VGND VGND VGND VPWR VGND VGND VGND VGND VGND VGND VGND VGND
+ VGND VGND VPWR VGND VGND VGND VGND VGND VPWR VPWR VPWR VPWR VPWR VGND VPWR VPWR VPWR VPWR VPWR VPWR
+ VPWR VPWR VPWR VPWR VGND VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VGND VPWR VPWR VPWR VPWR
+ VPWR VPWR VPWR VPWR VPWR VPWR VGND VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VGND VPWR VPWR
+ VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VGND VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VGND
+ VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VGND VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR
+ VPWR VGND VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VGND VPWR VPWR VPWR VPWR VPWR VPWR VPWR
+ VPWR VPWR VPWR VGND VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VGND VPWR VPWR VPWR VPWR VPWR
+ VPWR VPWR VPWR VPWR VPWR VGND VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VPWR VGND VPWR VPWR VPWR
+ VPWR VPWR VPWR VPWR VPWR VPWR VPWR VGND VPWR VPWR VPWR VPWR VPWR gazflash_analog
.ends gazflash_preset
