deck body for the characterisation tests
.include ../../../cells/comparator.spice
.include ../../../cells/tap_selector.spice
.csparam window=0.032
.param under_test=15
Vdd vdd 0 {vdd}
XL0 d0 0 0 vdd vdd y0 sky130_fd_sc_hd__inv_2
.control
echo "figure = 1"
.endc
.end
