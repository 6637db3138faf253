pipnirsfront reference start-up bench
* ----------------------------------------------------------------------------
* refstart.sp  Bias and reference start-up against an OTA offset
* ----------------------------------------------------------------------------
.include ../circuit/bias.sp
.include ../circuit/reference.sp
.include ../circuit/refamp.sp

* corner for hand runs; the sign-off tool replaces these lines
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.lib cornerDIO.lib dio_tt
.temp 27

.param vdd=1.2 vos=0
.param tramp=10u

* supply ramp through the rail resistance
vsup   vsrc  0     dc 0 pwl(0 0 {tramp} {vdd})
rsup   vsrc  vdd   1

* chip blocks; vos is a test offset in front of the OTA
xbias  pbias nbias vdd 0 bias
xref   vref  pgate sense_a sense_b pbias vdd 0 reference
vos    amp_b sense_b {vos}
xamp   sense_a amp_b pgate nbias vdd 0 refamp
cload  vref  0     50f

.options method=gear reltol=1e-4
.save v(vref) i(vsup)

.control
set num_threads=1

* 10 us ramp, settled by 60 us
tran 20n 70u
let vref_fast = -1
let isup_fast = 1
meas tran vref_fast avg v(vref) from=65u to=70u
meas tran isup_fast avg i(vsup) from=65u to=70u
if vref_fast > -1
  print vref_fast
end
if isup_fast < 1
  let isupply_fast = -1e6*isup_fast
  print isupply_fast
end

* 1 ms ramp
alterparam tramp=1m
reset
tran 100n 1.07m
let vref_slow = -1
let isup_slow = 1
meas tran vref_slow avg v(vref) from=1.065m to=1.07m
meas tran isup_slow avg i(vsup) from=1.065m to=1.07m
if vref_slow > -1
  print vref_slow
end
if isup_slow < 1
  let isupply_slow = -1e6*isup_slow
  print isupply_slow
end
.endc
.end
