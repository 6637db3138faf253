pipnirsfront func bench
* ----------------------------------------------------------------------------
* func.sp  Whole chain from a supply ramp to a photocurrent step
* ----------------------------------------------------------------------------
.include fixture.sp

vsup     vsrc   0 dc 0 pwl(0 0 10u {vdd})
iph      in_lit 0 dc 0 pwl(0 0 200u 0 201u 150n)
xdut     in_lit in_dark out_p out_n rng pd amb0 amb1 amb2 amb3 amb4 vdd 0 pipnirsfront
.options method=gear reltol=1e-4
.save v(out_p) v(out_n) v(vdd) i(vsup)

.control
set num_threads=1
tran 20n 400u 0 1u

let before = -1e9
let after = -1e9
let vod = v(out_p)-v(out_n)
let isupply = -i(vsup)
meas tran before avg vod from=180u to=200u
meas tran after avg vod from=380u to=400u
meas tran idle avg isupply from=180u to=200u
let zt_step = (after - before)/150n/1e6
if (idle gt 1u) and (before gt -1e8) and (after gt -1e8)
  print zt_step
end
.endc
.end
