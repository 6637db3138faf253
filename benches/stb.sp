pipnirsfront stb bench
* ----------------------------------------------------------------------------
* stb.sp  Loop gain of every loop by Tian's two injections
* ----------------------------------------------------------------------------
.include fixture.sp

* Each loop is opened between its driving net and its receiving net: a
* probe voltage in series, plus at the receiving side, and a probe current
* into the receiving side. The FDA loop is opened at both summing nodes
* by a matched pair, driven in differential and in common mode.
vsup     vsrc   0 dc {vdd}
xdut     in_lit in_dark out_p out_n vdd 0
+        tia_lit rf_lit tia_dark rf_dark sum_p gate_p sum_n gate_n ctl ctl_load
+        pgate pgate_ref pipnirsfront_loops
vtl      rf_lit    tia_lit  dc 0 ac 0
itl      0         rf_lit   dc 0 ac 0
vtd      rf_dark   tia_dark dc 0 ac 0
itd      0         rf_dark  dc 0 ac 0
vfp      gate_p    sum_p    dc 0 ac 0
ifp      0         gate_p   dc 0 ac 0
vfn      gate_n    sum_n    dc 0 ac 0
ifn      0         gate_n   dc 0 ac 0
vcm      ctl_load  ctl      dc 0 ac 0
icm      0         ctl_load dc 0 ac 0
vrf      pgate_ref pgate    dc 0 ac 0
irf      0         pgate_ref dc 0 ac 0
.options method=gear reltol=1e-4

.control
set num_threads=1
op

* ---------------------------------------------------------------- TIA, lit side
alter vtl acmag = 1
ac dec 20 100 1g
let tip = i(vtl)
let tvx = v(rf_lit)
alter vtl acmag = 0
alter itl acmag = 0
alter itl acmag = 1
ac dec 20 100 1g
let tip = i(vtl)
let tvx = v(rf_lit)
alter vtl acmag = 0
alter itl acmag = 0
let lg = -1/(1-1/(2*(ac1.tip*tvx-ac1.tvx*tip)+ac1.tvx+tip))
let lg_db = db(lg)
let lg_deg = 180/pi*cph(lg)
let ph_tia = -1000
meas ac lg0_tia find lg_db at=100
meas ac ph_tia find lg_deg when lg_db=0 fall=last
if ph_tia gt -999
  let pm_tia = 180 + ph_tia
  print pm_tia lg0_tia
end

* ---------------------------------------------------------------- TIA, dark side
alter vtd acmag = 1
ac dec 20 100 1g
let tip = i(vtd)
let tvx = v(rf_dark)
alter vtd acmag = 0
alter itd acmag = 0
alter itd acmag = 1
ac dec 20 100 1g
let tip = i(vtd)
let tvx = v(rf_dark)
alter vtd acmag = 0
alter itd acmag = 0
let lg = -1/(1-1/(2*(ac3.tip*tvx-ac3.tvx*tip)+ac3.tvx+tip))
let lg_db = db(lg)
let lg_deg = 180/pi*cph(lg)
let ph_tia = -1000
meas ac lg0_tia find lg_db at=100
meas ac ph_tia find lg_deg when lg_db=0 fall=last
if ph_tia gt -999
  let pm_tia = 180 + ph_tia
  print pm_tia lg0_tia
end

* ---------------------------------------------------------------- FDA, differential
alter vfp acmag = 1
alter vfn acmag = -1
ac dec 20 100 1g
let tip = (i(vfp)-i(vfn))/2
let tvx = (v(gate_p)-v(gate_n))/2
alter vfp acmag = 0
alter vfn acmag = 0
alter ifp acmag = 0
alter ifn acmag = 0
alter ifp acmag = 1
alter ifn acmag = -1
ac dec 20 100 1g
let tip = (i(vfp)-i(vfn))/2
let tvx = (v(gate_p)-v(gate_n))/2
alter vfp acmag = 0
alter vfn acmag = 0
alter ifp acmag = 0
alter ifn acmag = 0
let lg = -1/(1-1/(2*(ac5.tip*tvx-ac5.tvx*tip)+ac5.tvx+tip))
let lg_db = db(lg)
let lg_deg = 180/pi*cph(lg)
let ph_fda = -1000
meas ac lg0_fda find lg_db at=100
meas ac ph_fda find lg_deg when lg_db=0 fall=last
if ph_fda gt -999
  let pm_fda = 180 + ph_fda
  print pm_fda lg0_fda
end

* ---------------------------------------------------------------- FDA, common mode
alter vfp acmag = 1
alter vfn acmag = 1
ac dec 20 100 1g
let tip = (i(vfp)+i(vfn))/2
let tvx = (v(gate_p)+v(gate_n))/2
alter vfp acmag = 0
alter vfn acmag = 0
alter ifp acmag = 0
alter ifn acmag = 0
alter ifp acmag = 1
alter ifn acmag = 1
ac dec 20 100 1g
let tip = (i(vfp)+i(vfn))/2
let tvx = (v(gate_p)+v(gate_n))/2
alter vfp acmag = 0
alter vfn acmag = 0
alter ifp acmag = 0
alter ifn acmag = 0
let lg = -1/(1-1/(2*(ac7.tip*tvx-ac7.tvx*tip)+ac7.tvx+tip))
let lg_db = db(lg)
* The common-mode path through the summing nodes passes only the tail's
* output conductance, so it has no crossover; its peak gain is printed.
let cm_peak = -1000
meas ac cm_peak max lg_db
if cm_peak gt -999
  let lgmax_fda_cm = cm_peak
  print lgmax_fda_cm
end

* ---------------------------------------------------------------- common-mode feedback
alter vcm acmag = 1
ac dec 20 100 1g
let tip = i(vcm)
let tvx = v(ctl_load)
alter vcm acmag = 0
alter icm acmag = 0
alter icm acmag = 1
ac dec 20 100 1g
let tip = i(vcm)
let tvx = v(ctl_load)
alter vcm acmag = 0
alter icm acmag = 0
let lg = -1/(1-1/(2*(ac9.tip*tvx-ac9.tvx*tip)+ac9.tvx+tip))
let lg_db = db(lg)
let lg_deg = 180/pi*cph(lg)
let ph_cmfb = -1000
meas ac lg0_cmfb find lg_db at=100
meas ac ph_cmfb find lg_deg when lg_db=0 fall=last
if ph_cmfb gt -999
  let pm_cmfb = 180 + ph_cmfb
  print pm_cmfb lg0_cmfb
end

* ---------------------------------------------------------------- reference
alter vrf acmag = 1
ac dec 20 100 1g
let tip = i(vrf)
let tvx = v(pgate_ref)
alter vrf acmag = 0
alter irf acmag = 0
alter irf acmag = 1
ac dec 20 100 1g
let tip = i(vrf)
let tvx = v(pgate_ref)
alter vrf acmag = 0
alter irf acmag = 0
let lg = -1/(1-1/(2*(ac11.tip*tvx-ac11.tvx*tip)+ac11.tvx+tip))
let lg_db = db(lg)
let lg_deg = 180/pi*cph(lg)
let ph_ref = -1000
meas ac lg0_ref find lg_db at=100
meas ac ph_ref find lg_deg when lg_db=0 fall=last
if ph_ref gt -999
  let pm_ref = 180 + ph_ref
  print pm_ref lg0_ref
end
.endc
.end
