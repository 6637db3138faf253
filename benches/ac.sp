pipnirsfront ac bench
* ----------------------------------------------------------------------------
* ac.sp  Differential transimpedance, bandwidth and peaking
* ----------------------------------------------------------------------------
.include fixture.sp
.include opstart.sp

vsup     vsrc   0 dc {vdd}
iph      in_lit 0 dc 0 ac 1
xdut     in_lit in_dark out_p out_n rng pd amb0 amb1 amb2 amb3 amb4 vdd 0 pipnirsfront
.options method=gear reltol=1e-4

.control
set num_threads=1
ac dec 40 100 100meg
let zt = mag(v(out_p)-v(out_n))
let zt_db = db(zt)
let zt1k = -1
let zmax = -1
meas ac zt1k find zt at=1k
meas ac zmax max zt_db
meas ac z1k_db find zt_db at=1k
let edge = z1k_db - 3
let f3db = -1
meas ac f3db when zt_db=edge fall=1

if zt1k gt 0
  let zt_1k = zt1k/1e6
  print zt_1k
  let peaking = zmax - z1k_db
  print peaking
end
if f3db gt 0
  let bw = f3db/1e3
  print bw
end
.endc
.end
