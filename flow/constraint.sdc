# gazflash calibration logic constraints

current_design gazflash_cal

set period 5.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# The analog macro reads these while CLK is high. They are launched at the falling edge, must
# settle before the next rising edge and must hold through the high half that follows it.
set launched [get_ports {cal_en cal_track cal_fire range_sync busy cal_err calsel* calselb* selp* selpb* seln* selnb*}]
set_output_delay -clock clk -max 0.0 $launched
set_output_delay -clock clk -min [expr {-$period / 2.0}] $launched

# A comparator fires again only after a slot's tracking, at least five cycles after its code
# changes, and CALSEL changes only as a new comparator starts its 64 cycles of tracking. The
# selectors and reference samplers therefore get one whole cycle more, up to the second rise.
set selects [get_ports {calsel* calselb* selp* selpb* seln* selnb*}]
set_multicycle_path -setup 2 -to $selects
set_multicycle_path -hold 1 -to $selects

# A decision fired at one rise is read at the falling edge after the next rise. The comparators
# decide within 2.0 ns at ss, and 1.0 ns more is left for decisions nearer the flip.
set_input_delay -clock clk -max 3.0 [get_ports d*]
set_input_delay -clock clk -min 0.3 [get_ports d*]
set_multicycle_path -setup 2 -from [get_ports d*]
set_multicycle_path -hold 1 -from [get_ports d*]

# both pass through two-flop synchronisers
set_false_path -from [get_ports {rst_n range_in}]
