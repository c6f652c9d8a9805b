raw file case: ramp into an RC
* raw_ramp.raw is this deck's output: ngspice -b -r raw_ramp.raw raw_ramp.sp
V1 a 0 pwl(0 0 1n 1)
R1 a b 1k
C1 b 0 1p
.options method=trap
.save v(a) @c1[i]
.tran 0.1n 1n 0 0.1n
.end
