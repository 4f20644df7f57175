wrdata test case, a PWL source and a divider
V1 a 0 PWL(0 0 1n 1 2n 1 3n -0.5)
R1 a b 1k
R2 b 0 1k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n 3n 0 0.5n
let vid = v(a) - v(b)
wrdata wrdata_pwl.dat v(a) b vid
.endc
.end
