* calibration timing that tracks through the firing
.param n_settle=6 tracking_cycles=6
