pipnirsfront thd bench
* ----------------------------------------------------------------------------
* thd.sp  Distortion of a 150 nA peak, 10 kHz photocurrent
* ----------------------------------------------------------------------------
.include fixture.sp

* The chain starts from a supply ramp, not from an operating point, because
* a transient that starts from ngspice's fallback operating point is not
* to be trusted. The unipolar photocurrent, ipeak/2*(1 - cos(2*pi*10k*t))
* from 0 to ipeak (full scale of the range), starts once everything has
* settled.
.param ipeak=150n
vsup     vsrc   0 dc 0 pwl(0 0 10u {vdd})
iph      in_lit 0 dc 0 sin({ipeak/2} {ipeak/2} 10k 200u 0 -90)
xdut     in_lit in_dark out_p out_n rng pd amb0 amb1 amb2 amb3 amb4 vdd 0 pipnirsfront
.options method=gear reltol=1e-4
.save v(out_p) v(out_n) v(vdd) v(xdut.tia_lit) v(xdut.xchain.tail) v(xdut.sum_p)
+ v(xdut.sum_n)

.control
set num_threads=1
set numdgt=12
tran 0.1u 800u 0 0.2u

* headroom at full scale over the captured periods
let tail_drop = v(vdd)-v(xdut.xchain.tail)
meas tran tail_vsd_min min tail_drop from=400u to=800u
meas tran tia_lit_max max v(xdut.tia_lit) from=400u to=800u
meas tran sum_max max v(xdut.sum_n) from=400u to=800u
meas tran out_p_max max v(out_p) from=400u to=800u
meas tran out_n_min min v(out_n) from=400u to=800u

set wr_singlescale
set wr_vecnames
wrdata thd.txt v(out_p) v(out_n)
.endc
.end
