* select lines of comparator 15 from the calibration RTL
* Written by benches/selorder_tb.sv (make netlists); edit the RTL or the testbench, not this file.
.csparam rtl_m5_selp_0=1
.csparam rtl_m5_selpb_0=0
.csparam rtl_m5_seln_0=1
.csparam rtl_m5_selnb_0=0
.csparam rtl_m5_selp_1=0
.csparam rtl_m5_selpb_1=1
.csparam rtl_m5_seln_1=0
.csparam rtl_m5_selnb_1=1
.csparam rtl_m5_selp_2=0
.csparam rtl_m5_selpb_2=1
.csparam rtl_m5_seln_2=0
.csparam rtl_m5_selnb_2=1
.csparam rtl_m5_selp_3=0
.csparam rtl_m5_selpb_3=1
.csparam rtl_m5_seln_3=0
.csparam rtl_m5_selnb_3=1
.csparam rtl_m5_selp_4=0
.csparam rtl_m5_selpb_4=1
.csparam rtl_m5_seln_4=0
.csparam rtl_m5_selnb_4=1
.csparam rtl_m5_selp_5=0
.csparam rtl_m5_selpb_5=1
.csparam rtl_m5_seln_5=0
.csparam rtl_m5_selnb_5=1
.csparam rtl_m5_selp_6=0
.csparam rtl_m5_selpb_6=1
.csparam rtl_m5_seln_6=0
.csparam rtl_m5_selnb_6=1
.csparam rtl_m5_selp_7=0
.csparam rtl_m5_selpb_7=1
.csparam rtl_m5_seln_7=0
.csparam rtl_m5_selnb_7=1
.csparam rtl_m5_selp_8=0
.csparam rtl_m5_selpb_8=1
.csparam rtl_m5_seln_8=0
.csparam rtl_m5_selnb_8=1
.csparam rtl_m5_selp_9=0
.csparam rtl_m5_selpb_9=1
.csparam rtl_m5_seln_9=0
.csparam rtl_m5_selnb_9=1
.csparam rtl_m5_selp_10=0
.csparam rtl_m5_selpb_10=1
.csparam rtl_m5_seln_10=0
.csparam rtl_m5_selnb_10=1
.csparam rtl_z0_selp_0=0
.csparam rtl_z0_selpb_0=1
.csparam rtl_z0_seln_0=0
.csparam rtl_z0_selnb_0=1
.csparam rtl_z0_selp_1=0
.csparam rtl_z0_selpb_1=1
.csparam rtl_z0_seln_1=0
.csparam rtl_z0_selnb_1=1
.csparam rtl_z0_selp_2=0
.csparam rtl_z0_selpb_2=1
.csparam rtl_z0_seln_2=0
.csparam rtl_z0_selnb_2=1
.csparam rtl_z0_selp_3=0
.csparam rtl_z0_selpb_3=1
.csparam rtl_z0_seln_3=0
.csparam rtl_z0_selnb_3=1
.csparam rtl_z0_selp_4=0
.csparam rtl_z0_selpb_4=1
.csparam rtl_z0_seln_4=0
.csparam rtl_z0_selnb_4=1
.csparam rtl_z0_selp_5=1
.csparam rtl_z0_selpb_5=0
.csparam rtl_z0_seln_5=1
.csparam rtl_z0_selnb_5=0
.csparam rtl_z0_selp_6=0
.csparam rtl_z0_selpb_6=1
.csparam rtl_z0_seln_6=0
.csparam rtl_z0_selnb_6=1
.csparam rtl_z0_selp_7=0
.csparam rtl_z0_selpb_7=1
.csparam rtl_z0_seln_7=0
.csparam rtl_z0_selnb_7=1
.csparam rtl_z0_selp_8=0
.csparam rtl_z0_selpb_8=1
.csparam rtl_z0_seln_8=0
.csparam rtl_z0_selnb_8=1
.csparam rtl_z0_selp_9=0
.csparam rtl_z0_selpb_9=1
.csparam rtl_z0_seln_9=0
.csparam rtl_z0_selnb_9=1
.csparam rtl_z0_selp_10=0
.csparam rtl_z0_selpb_10=1
.csparam rtl_z0_seln_10=0
.csparam rtl_z0_selnb_10=1
.csparam rtl_p5_selp_0=0
.csparam rtl_p5_selpb_0=1
.csparam rtl_p5_seln_0=0
.csparam rtl_p5_selnb_0=1
.csparam rtl_p5_selp_1=0
.csparam rtl_p5_selpb_1=1
.csparam rtl_p5_seln_1=0
.csparam rtl_p5_selnb_1=1
.csparam rtl_p5_selp_2=0
.csparam rtl_p5_selpb_2=1
.csparam rtl_p5_seln_2=0
.csparam rtl_p5_selnb_2=1
.csparam rtl_p5_selp_3=0
.csparam rtl_p5_selpb_3=1
.csparam rtl_p5_seln_3=0
.csparam rtl_p5_selnb_3=1
.csparam rtl_p5_selp_4=0
.csparam rtl_p5_selpb_4=1
.csparam rtl_p5_seln_4=0
.csparam rtl_p5_selnb_4=1
.csparam rtl_p5_selp_5=0
.csparam rtl_p5_selpb_5=1
.csparam rtl_p5_seln_5=0
.csparam rtl_p5_selnb_5=1
.csparam rtl_p5_selp_6=0
.csparam rtl_p5_selpb_6=1
.csparam rtl_p5_seln_6=0
.csparam rtl_p5_selnb_6=1
.csparam rtl_p5_selp_7=0
.csparam rtl_p5_selpb_7=1
.csparam rtl_p5_seln_7=0
.csparam rtl_p5_selnb_7=1
.csparam rtl_p5_selp_8=0
.csparam rtl_p5_selpb_8=1
.csparam rtl_p5_seln_8=0
.csparam rtl_p5_selnb_8=1
.csparam rtl_p5_selp_9=0
.csparam rtl_p5_selpb_9=1
.csparam rtl_p5_seln_9=0
.csparam rtl_p5_selnb_9=1
.csparam rtl_p5_selp_10=1
.csparam rtl_p5_selpb_10=0
.csparam rtl_p5_seln_10=1
.csparam rtl_p5_selnb_10=0
