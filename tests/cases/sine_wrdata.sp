differential sine for the wrdata reader test
vp p 0 sin(0 0.5 2.4418g)
vn n 0 sin(0 -0.5 2.4418g)
rp p 0 1k
rn n 0 1k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 20n 0 20p
let vdiff = v(p) - v(n)
wrdata sine_wrdata.dat vdiff v(p)
.endc
.end
