pipnirsfront startup bench
* ----------------------------------------------------------------------------
* startup.sp  Bias and reference settling after supply ramps
* ----------------------------------------------------------------------------
.include fixture.sp

.param tramp=10u
vsup     vsrc   0 dc 0 pwl(0 0 {tramp} {vdd})
xdut     in_lit in_dark out_p out_n rng pd amb0 amb1 amb2 amb3 amb4 vdd 0 pipnirsfront
.options method=gear reltol=1e-4
.save v(vdd) i(vsup) v(xdut.xchain.vref)

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames

tran 20n 110u
let isupply = -i(vsup)
wrdata startup_fast.txt v(vdd) isupply v(xdut.xchain.vref)

alterparam tramp=1m
reset
tran 100n 1.1m
let isupply = -i(vsup)
wrdata startup_slow.txt v(vdd) isupply v(xdut.xchain.vref)
.endc
.end
