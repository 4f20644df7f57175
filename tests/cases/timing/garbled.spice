* calibration timing with a garbled count
.param n_settle=1O tracking_cycles=6
