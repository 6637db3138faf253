pipnirsfront stb bench
* ----------------------------------------------------------------------------
* stb.sp  Loop gain of every loop by Tian's two injections
* ----------------------------------------------------------------------------
* Written by make_stb.py; edit that script, not this file.
.include fixture.sp

* Each loop is opened between its driving net and its receiving net by a
* 1 Ohm resistor. A current iv across it is the Norton form of a series
* voltage injection (1 A into 1 Ohm is 1 V), and a current ii injects into
* the receiving side. A series voltage source would be the textbook probe,
* but its branch equation kept the operating point at slow from converging.
* The FDA loop is opened at both summing nodes by a matched pair.
vsup     vsrc   0 dc {vdd}
xdut     in_lit in_dark out_p out_n rng pd amb0 amb1 amb2 amb3 amb4 vdd 0
+        tia_lit rf_lit tia_dark rf_dark sum_p gate_p sum_n gate_n ctl ctl_load
+        pgate pgate_ref pipnirsfront_loops
rtl      rf_lit    tia_lit   1
ivtl     tia_lit   rf_lit    dc 0 ac 0
iitl     0         rf_lit    dc 0 ac 0
rtd      rf_dark   tia_dark  1
ivtd     tia_dark  rf_dark   dc 0 ac 0
iitd     0         rf_dark   dc 0 ac 0
rfp      gate_p    sum_p     1
ivfp     sum_p     gate_p    dc 0 ac 0
iifp     0         gate_p    dc 0 ac 0
rfn      gate_n    sum_n     1
ivfn     sum_n     gate_n    dc 0 ac 0
iifn     0         gate_n    dc 0 ac 0
rcm      ctl_load  ctl       1
ivcm     ctl       ctl_load  dc 0 ac 0
iicm     0         ctl_load  dc 0 ac 0
rrf      pgate_ref pgate     1
ivrf     pgate     pgate_ref dc 0 ac 0
iirf     0         pgate_ref dc 0 ac 0

* operating-point start, renamed from opstart.sp
.options noopiter=0
.nodeset v(in_lit)=0.235
.nodeset v(in_dark)=0.235
.nodeset v(tia_lit)=0.236
.nodeset v(rf_lit)=0.236
.nodeset v(tia_dark)=0.236
.nodeset v(rf_dark)=0.236
.nodeset v(sum_p)=0.306
.nodeset v(gate_p)=0.306
.nodeset v(sum_n)=0.306
.nodeset v(gate_n)=0.306
.nodeset v(out_p)=0.445
.nodeset v(out_n)=0.445
.nodeset v(ctl)=0.36
.nodeset v(ctl_load)=0.36
.nodeset v(pgate)={vdd-0.35}
.nodeset v(pgate_ref)={vdd-0.35}
.nodeset v(xdut.xcore.xinv_lit_head)=0.63
.nodeset v(xdut.xcore.xinv_dark_head)=0.63
.nodeset v(xdut.tail)=0.69
.nodeset v(xdut.d_p)=0.32
.nodeset v(xdut.d_n)=0.32
.nodeset v(xdut.xcmfb.cm)=0.445
.nodeset v(xdut.xcmfb.tcm)=0.87
.nodeset v(xdut.xcmfb.sa)=0.82
.nodeset v(xdut.xcmfb.sb)=0.82
.nodeset v(xdut.xcmfb.rdio)=0.355
.nodeset v(xdut.pbias)={vdd-0.49}
.nodeset v(xdut.nbias)=0.40
.nodeset v(xdut.xbias.src)=0.10
.nodeset v(xdut.xbias.sense)=0.0
.nodeset v(xdut.vref)=0.45
.nodeset v(xdut.sense_a)=0.65
.nodeset v(xdut.sense_b)=0.65
.nodeset v(xdut.xref.emit)=0.56
.nodeset v(xdut.xref.copy)=0.25
.nodeset v(xdut.xref.kick)=0.02
.nodeset v(xdut.xamp.mirror)={vdd-0.35}
.nodeset v(xdut.xamp.tail)=0.37
.nodeset v(xdut.xamb.line)={vdd-0.68}
.nodeset v(xdut.xamb.mir)=0.30
.nodeset v(xdut.xamb.cas)=0.20
.nodeset v(xdut.xamb.vcas)=0.45
.nodeset v(xdut.xamb.vcd)={vdd-0.9}
.nodeset v(xdut.xamb.vcasp)={vdd-0.9}
.nodeset v(xdut.xamb.hold)=0
.nodeset v(xdut.xamb.win)=0
.nodeset v(xdut.xamb.dump)=0.25
.nodeset v(xdut.xamb.g0)={vdd-0.43}
.nodeset v(xdut.xamb.t0)={vdd-0.43}
.nodeset v(xdut.xamb.g1)={vdd-0.43}
.nodeset v(xdut.xamb.t1)={vdd-0.43}
.nodeset v(xdut.xamb.g2)={vdd-0.43}
.nodeset v(xdut.xamb.t2)={vdd-0.43}
.nodeset v(xdut.xamb.g3)={vdd-0.43}
.nodeset v(xdut.xamb.t3)={vdd-0.43}
.nodeset v(xdut.xamb.g4)={vdd-0.43}
.nodeset v(xdut.xamb.t4)={vdd-0.43}
.options method=gear reltol=1e-4

.control
set num_threads=1
op

* ---------------------------------------------------------------- TIA, lit side
alter ivtl acmag = 1
ac dec 20 100 1g
let tip = ((v(rf_lit)-v(tia_lit)-1))/1
let tvx = (v(rf_lit))/1
alter ivtl acmag = 0
alter iitl acmag = 1
ac dec 20 100 1g
let tip = ((v(rf_lit)-v(tia_lit)))/1
let tvx = (v(rf_lit))/1
alter iitl acmag = 0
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
alter ivtd acmag = 1
ac dec 20 100 1g
let tip = ((v(rf_dark)-v(tia_dark)-1))/1
let tvx = (v(rf_dark))/1
alter ivtd acmag = 0
alter iitd acmag = 1
ac dec 20 100 1g
let tip = ((v(rf_dark)-v(tia_dark)))/1
let tvx = (v(rf_dark))/1
alter iitd acmag = 0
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
alter ivfp acmag = 1
alter ivfn acmag = -1
ac dec 20 100 1g
let tip = ((v(gate_p)-v(sum_p)-1)-(v(gate_n)-v(sum_n)+1))/2
let tvx = (v(gate_p)-v(gate_n))/2
alter ivfp acmag = 0
alter ivfn acmag = 0
alter iifp acmag = 1
alter iifn acmag = -1
ac dec 20 100 1g
let tip = ((v(gate_p)-v(sum_p))-(v(gate_n)-v(sum_n)))/2
let tvx = (v(gate_p)-v(gate_n))/2
alter iifp acmag = 0
alter iifn acmag = 0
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
alter ivfp acmag = 1
alter ivfn acmag = 1
ac dec 20 100 1g
let tip = ((v(gate_p)-v(sum_p)-1)+(v(gate_n)-v(sum_n)-1))/2
let tvx = (v(gate_p)+v(gate_n))/2
alter ivfp acmag = 0
alter ivfn acmag = 0
alter iifp acmag = 1
alter iifn acmag = 1
ac dec 20 100 1g
let tip = ((v(gate_p)-v(sum_p))+(v(gate_n)-v(sum_n)))/2
let tvx = (v(gate_p)+v(gate_n))/2
alter iifp acmag = 0
alter iifn acmag = 0
let lg = -1/(1-1/(2*(ac7.tip*tvx-ac7.tvx*tip)+ac7.tvx+tip))
let lg_db = db(lg)
* The common-mode path through the summing nodes passes only the tail's
* output conductance, so it has no crossover; its peak gain is printed.
let peak_fda_cm = -1000
meas ac peak_fda_cm max lg_db
if peak_fda_cm gt -999
  let lgmax_fda_cm = peak_fda_cm
  print lgmax_fda_cm
end

* ---------------------------------------------------------------- common-mode feedback
alter ivcm acmag = 1
ac dec 20 100 1g
let tip = ((v(ctl_load)-v(ctl)-1))/1
let tvx = (v(ctl_load))/1
alter ivcm acmag = 0
alter iicm acmag = 1
ac dec 20 100 1g
let tip = ((v(ctl_load)-v(ctl)))/1
let tvx = (v(ctl_load))/1
alter iicm acmag = 0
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
alter ivrf acmag = 1
ac dec 20 100 1g
let tip = ((v(pgate_ref)-v(pgate)-1))/1
let tvx = (v(pgate_ref))/1
alter ivrf acmag = 0
alter iirf acmag = 1
ac dec 20 100 1g
let tip = ((v(pgate_ref)-v(pgate)))/1
let tvx = (v(pgate_ref))/1
alter iirf acmag = 0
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
