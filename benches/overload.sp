pipnirsfront overload bench
* ----------------------------------------------------------------------------
* overload.sp  Recovery from a photocurrent overload
* ----------------------------------------------------------------------------
.include fixture.sp

* Full scale first (ifull from 150 to 250 us), then the overload iover for
* 60 us from 400 us. Edges are 1 us.
.param ifull=150n iover=300n
vsup     vsrc   0 dc 0 pwl(0 0 10u {vdd})
iph      in_lit 0 dc 0 pwl(0 0 150u 0 151u {ifull} 250u {ifull} 251u 0
+        400u 0 401u {iover} 460u {iover} 461u 0)
xdut     in_lit in_dark out_p out_n rng pd amb0 amb1 amb2 amb3 amb4 vdd 0 pipnirsfront
.options method=gear reltol=1e-4
.save v(out_p) v(out_n) v(in_lit)

.control
set num_threads=1
set numdgt=12
tran 50n 700u 0 0.2u

meas tran in_lit_min min v(in_lit) from=400u to=461u

set wr_singlescale
set wr_vecnames
wrdata overload.txt v(out_p) v(out_n)
.endc
.end
