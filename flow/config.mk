# gazflash calibration logic

export DESIGN_NAME = gazflash_cal
export DESIGN_NICKNAME = gazflash_cal
export PLATFORM = sky130hd

export VERILOG_FILES = $(GAZFLASH_ROOT)/rtl/gazflash_cal.sv
export VERILOG_INCLUDE_DIRS = $(GAZFLASH_ROOT)/rtl
export SDC_FILE = $(GAZFLASH_ROOT)/flow/constraint.sdc

# Repair at both ends, not at the platform's typical corner alone. The kit has no slow library
# at the lowest supply of 1.71 V; the 1.76 V one is the nearest, and the derate stands for the
# difference. The 1.60 V library leaves the half-cycle outputs about 1.5 ns short.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v76.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

export SYNTH_ARGS = -noabc

# no adders worth mapping, and their extraction takes most of synthesis
export ADDER_MAP_FILE :=

# The die is sized by its 714 pins, not by its cells.
export DIE_AREA = 0 0 260 260
export CORE_AREA = 10 10 250 250
export PLACE_DENSITY = 0.50

# The select lines leave the decoder straight for the analog macro, a buffer less on each.
export DONT_BUFFER_PORTS = 1

# Leave the free-running flops on a short branch. Balanced against the gated tree, they drive
# the clock gate's enable a whole gate delay late, and the enable has only the low half of CLK.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay
export TNS_END_PERCENT = 100
