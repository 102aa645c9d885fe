rc step response for the measure tests
v1 in 0 pwl(0 0 1u 0 1.000000001u 1 2u 1 2.00001u 0)
r1 in out 1k
c1 out 0 100p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n 3u
wrdata measure_rc.txt v(in) v(out)
.endc
.end
