pipnirsfront bias line bench
* ----------------------------------------------------------------------------
* bias_line.sp  Bias line currents after a supply ramp
* ----------------------------------------------------------------------------
.include ../circuit/bias.sp
.include ../circuit/ctrl.sp

* supply ramp through the rail resistance
vsup     vsrc     0      dc 0 pwl(0 0 10u {vdd})
rsup     vsrc     vdd    1

* pd held low from 1 kOhm, as the chip's logic would, through its buffer
vpd      pd_drive 0      dc 0
rpd      pd_drive pd     1k
xctrl    0        pd     rng_on pd_on pd_off vdd 0 ctrl
xbias    pbias    nbias  pd_on  pd_off vdd 0 bias

* One pbias unit and one nbias unit as the blocks use them. Their drains are
* held at half the supply, near the level of the heads and tails that they
* stand for, and follow the ramp so that no junction is forward biased.
xcopy_p  drain_p  pbias  vdd    vdd sg13_lv_pmos w=10u l=2u
xcopy_n  drain_n  nbias  0      0   sg13_lv_nmos w=2u  l=2u
vmeas_p  drain_p  half   dc 0
vmeas_n  half     drain_n dc 0
ehalf    half     0      vdd    0   0.5

.options method=gear reltol=1e-4
.save v(vdd) v(pbias) v(nbias) i(vmeas_p) i(vmeas_n) i(vsup)

.control
set num_threads=1
tran 20n 100u

* sentinels: a failed measure keeps the value it had
let ip_avg = -1
let in_avg = -1
meas tran ip_avg avg i(vmeas_p) from=90u to=100u
meas tran in_avg avg i(vmeas_n) from=90u to=100u
meas tran vdd_end avg v(vdd) from=90u to=100u
meas tran pbias_end avg v(pbias) from=90u to=100u
meas tran nbias_end avg v(nbias) from=90u to=100u

* figures only from a run that reached its end
if time[length(time)-1] gt 99.9u
  if ip_avg gt 0
    let i_pbias = ip_avg*1e6
    print i_pbias
  end
  if in_avg gt 0
    let i_nbias = in_avg*1e6
    print i_nbias
  end
  let vsg_line = vdd_end - pbias_end
  print vsg_line nbias_end
end
.endc
.end
