// Written by tools/make_timing.py from benches/calibration_timing.spice
localparam int N_SETTLE = 10;
localparam int TRACKING_CYCLES = 6;
