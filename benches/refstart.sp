pipnirsfront reference start-up bench
* ----------------------------------------------------------------------------
* refstart.sp  Bias and reference start-up against an OTA offset
* ----------------------------------------------------------------------------
.include ../circuit/bias.sp
.include ../circuit/reference.sp
.include ../circuit/refamp.sp
.include ../circuit/ctrl.sp

* corner for hand runs; the sign-off tool replaces these lines
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt

.param vdd=1.2 vos=0
.param tramp=10u

* supply ramp through the rail resistance
vsup   vsrc  0     dc 0 pwl(0 0 {tramp} {vdd})
rsup   vsrc  vdd   1

* pd held low from 1 kOhm, as the chip's logic would, through its buffer
vpd    pd_drive 0  dc 0
rpd    pd_drive pd 1k
xctrl  0     pd    rng_on pd_on pd_off vdd 0 ctrl

* chip blocks; vos is a test offset in front of the OTA
xbias  pbias nbias pd_on pd_off vdd 0 bias
xref   vref  pgate sense_a sense_b pbias pd_on pd_off vdd 0 reference
vos    amp_b sense_b {vos}
xamp   sense_a amp_b pgate nbias vdd 0 refamp
cload  vref  0     50f

.options method=gear reltol=1e-4
.save v(vref) i(vsup)

.control
set num_threads=1

* 10 us ramp; figures only from a run that reached its end
tran 20n 70u 0 0.2u
let vref_avg = -1
let isup_avg = 1
meas tran vref_avg avg v(vref) from=65u to=70u
meas tran isup_avg avg i(vsup) from=65u to=70u
if time[length(time)-1] gt 69.9u
  if vref_avg gt -1
    let vref_fast = vref_avg
    print vref_fast
  end
  if isup_avg lt 1
    let isupply_fast = -1e6*isup_avg
    print isupply_fast
  end
end

* 1 ms ramp
alterparam tramp=1m
reset
tran 100n 1.07m 0 1u
let vref_avg = -1
let isup_avg = 1
meas tran vref_avg avg v(vref) from=1.065m to=1.07m
meas tran isup_avg avg i(vsup) from=1.065m to=1.07m
if time[length(time)-1] gt 1.0699m
  if vref_avg gt -1
    let vref_slow = vref_avg
    print vref_slow
  end
  if isup_avg lt 1
    let isupply_slow = -1e6*isup_avg
    print isupply_slow
  end
end
.endc
.end
