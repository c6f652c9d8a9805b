wrdata layouts of two ramps
Va a 0 pwl(0 0 0.5n 1 1n 0)
Vb b 0 pwl(0 0.2 1n 0.6)
.control
set num_threads=1
tran 50p 1n
wrdata ramp_pairs.txt v(a) v(b)
set wr_vecnames
wrdata ramp_pairs_names.txt v(a) v(b)
set wr_singlescale
wrdata ramp_single_names.txt v(a) v(b)
unset wr_vecnames
wrdata ramp_single.txt v(a) v(b)
.endc
.end
