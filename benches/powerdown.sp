pipnirsfront power-down bench
* ----------------------------------------------------------------------------
* powerdown.sp  Supply current in power-down and wake-up, three cycles
* ----------------------------------------------------------------------------
.include fixture.sp

* 75 nA from 20 us, so the chain is settled and live when pd first rises at
* 150 us. pd is high for 50 us and low for 50 us, three times, and the
* record ends 50 us after the last release.
.param tpd=150u tpd_width=50u tpd_period=100u iphoto=75n
vsup     vsrc   0 dc 0 pwl(0 0 10u {vdd})
iph      in_lit 0 dc 0 pwl(0 0 20u 0 21u {iphoto})
xdut     in_lit in_dark out_p out_n rng pd amb0 amb1 amb2 amb3 amb4 vdd 0 pipnirsfront
.options method=gear reltol=1e-4
.save v(out_p) v(out_n) v(pd) i(vsup) v(xdut.xchain.vref)

.control
set num_threads=1
set numdgt=12
tran 0.05u 450u 0 0.05u

set wr_singlescale
set wr_vecnames
let isupply = -i(vsup)
wrdata powerdown.txt v(out_p) v(out_n) v(pd) isupply v(xdut.xchain.vref)
.endc
.end
