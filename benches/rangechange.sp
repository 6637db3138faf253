pipnirsfront range change bench
* ----------------------------------------------------------------------------
* rangechange.sp  Settling after the range pin toggles each way
* ----------------------------------------------------------------------------
.include fixture.sp

* 75 nA from 100 us, rng high at 300 us and low again at 500 us. The post
* takes each edge's settled level from the 20 us before the next edge.
.param rng=1 trng=300u tfall=500u
vsup     vsrc   0 dc 0 pwl(0 0 10u {vdd})
iph      in_lit 0 dc 0 pwl(0 0 100u 0 101u 75n)
xdut     in_lit in_dark out_p out_n rng pd amb0 amb1 amb2 amb3 amb4 vdd 0 pipnirsfront
.options method=gear reltol=1e-4
.save v(out_p) v(out_n) v(rng)

.control
set num_threads=1
set numdgt=12
tran 0.05u 700u 0 0.05u

set wr_singlescale
set wr_vecnames
wrdata rangechange.txt v(out_p) v(out_n) v(rng)
.endc
.end
