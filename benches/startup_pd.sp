pipnirsfront power-down start-up bench
* ----------------------------------------------------------------------------
* startup_pd.sp  Start-up on the release of pd after a supply ramp
* ----------------------------------------------------------------------------
.include fixture.sp

* pd is high from the start and falls 50 us after the end of each ramp. It
* holds its full level from time 0, where the chip's logic would follow the
* rail, and the buffer reads it as high either way.
.param pd=1 tramp=10u tpd=60u
vsup     vsrc   0 dc 0 pwl(0 0 {tramp} {vdd})
xdut     in_lit in_dark out_p out_n rng pd amb0 amb1 amb2 amb3 amb4 vdd 0 pipnirsfront
.options method=gear reltol=1e-4
.save v(vdd) i(vsup) v(xdut.xchain.vref) v(pd)

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames

tran 20n 160u
let isupply = -i(vsup)
wrdata startup_pd_fast.txt v(vdd) isupply v(xdut.xchain.vref) v(pd)

alterparam tramp=1m
alterparam tpd=1.05m
reset
tran 100n 1.15m
let isupply = -i(vsup)
wrdata startup_pd_slow.txt v(vdd) isupply v(xdut.xchain.vref) v(pd)
.endc
.end
