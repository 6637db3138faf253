pipnirsfront op bench
* ----------------------------------------------------------------------------
* op.sp  Settled levels and power after a supply ramp
* ----------------------------------------------------------------------------
.include fixture.sp

vsup     vsrc 0 dc 0 pwl(0 0 10u {vdd})
xdut     in_lit in_dark out_p out_n rng pd amb0 amb1 amb2 amb3 amb4 vdd 0 pipnirsfront
.options method=gear reltol=1e-4
.save v(vdd) v(out_p) v(out_n) i(vsup) v(in_lit) v(xdut.tia_lit) v(xdut.tia_dark)
+ v(xdut.xchain.xcore.xinv_lit_head) v(xdut.xchain.tail) v(xdut.xchain.vref)
+ v(xdut.xchain.sense_a) v(xdut.xchain.sense_b) v(xdut.pgate)

.control
set num_threads=1
tran 20n 200u 0 1u

let out_cm = (v(out_p)+v(out_n))/2
let out_dm = v(out_p)-v(out_n)
let isupply = -i(vsup)
let head_drop = v(vdd)-v(xdut.xchain.xcore.xinv_lit_head)
let tail_drop = v(vdd)-v(xdut.xchain.tail)

* sentinels: a failed measure keeps the value it had
let vocm_avg = -1
let vod_avg = -1e9
let vref_avg = -1
let isup_avg = -1
meas tran vocm_avg avg out_cm from=180u to=200u
meas tran vod_avg avg out_dm from=180u to=200u
meas tran vref_avg avg v(xdut.xchain.vref) from=180u to=200u
meas tran isup_avg avg isupply from=180u to=200u
meas tran vdd_end avg v(vdd) from=180u to=200u
meas tran head_vsd avg head_drop from=180u to=200u
meas tran tail_vsd avg tail_drop from=180u to=200u
meas tran tia_rest avg v(xdut.tia_lit) from=180u to=200u
meas tran sense_a avg v(xdut.xchain.sense_a) from=180u to=200u
meas tran pgate avg v(xdut.pgate) from=180u to=200u

* figures only from a chain that draws current
if isup_avg gt 0
  let power = isup_avg*vdd_end*1e6
  print power
  if vocm_avg gt -1
    let vocm = vocm_avg
    print vocm
  end
  if vod_avg gt -1e8
    let vod_offset = vod_avg*1e3
    print vod_offset
  end
  if vref_avg gt -1
    let vref = vref_avg
    print vref
  end
end
.endc
.end
