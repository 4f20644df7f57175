* calibration timing
.param n_settle=10 tracking_cycles=6
