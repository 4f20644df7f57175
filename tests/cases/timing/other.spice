* calibration timing with other numbers
.param vdd=1.8
.param tracking_cycles=7 n_settle=12
