wrdata layout case: Q lags I by 84 degrees at 5.5 GHz
vi i 0 sin(0 0.4 5.5e9 0 0 0)
vq q 0 sin(0 0.36 5.5e9 0 0 -84)
ri i 0 1k
rq q 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p 2n
wrdata wrdata_pair.out v(i) v(q)
.endc
.end
