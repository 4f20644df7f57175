* calibration timing without the tracking cycles
.param n_settle=10
