pipnirsfront psrr bench
* ----------------------------------------------------------------------------
* psrr.sp  Supply rejection to the differential output
* ----------------------------------------------------------------------------
.include fixture.sp
.include opstart.sp

vsup     vsrc   0 dc {vdd} ac 1
xdut     in_lit in_dark out_p out_n rng pd amb0 amb1 amb2 amb3 amb4 vdd 0 pipnirsfront
.options method=gear reltol=1e-4

.control
set num_threads=1
op

* A dead operating point couples the supply only through leakage and
* would read as a high rejection, so nothing is printed unless the
* supply current and the output common mode show a live chain.
let idle = -i(vsup)
let vocm_op = (v(out_p)+v(out_n))/2
let live = (idle gt 50u) and (idle lt 250u) and (vocm_op gt 0.35) and (vocm_op lt 0.55)
print idle vocm_op
if live eq 0
  echo "psrr not printed, the operating point is not live"
end

ac dec 20 1k 10meg
let gain = (v(out_p)-v(out_n))/v(vdd)
let side_lit = db(v(xdut.tia_lit)/v(vdd))
let side_dark = db(v(xdut.tia_dark)/v(vdd))
meas ac g100k find vdb(gain) at=100k
meas ac g1m find vdb(gain) at=1meg
meas ac lit_100k find side_lit at=100k
meas ac dark_100k find side_dark at=100k
if op1.live
  let psrr_100k = -g100k
  let psrr_1m = -g1m
  print psrr_100k psrr_1m lit_100k dark_100k
end
.endc
.end
