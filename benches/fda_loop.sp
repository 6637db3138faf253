pipnirsfront FDA and common-mode loop bench
* ----------------------------------------------------------------------------
* fda_loop.sp  FDA gain and output common mode, TIAs as sources
* ----------------------------------------------------------------------------
.include ../circuit/pipnirsfront.sp

* supply, bias, and the control buffers with rng and pd low
vsup     vdd     0       dc {vdd}
xbias    pbias   nbias   pd_on pd_off vdd 0 bias
xctrl    0       0       rng_on pd_on pd_off vdd 0 ctrl
vref     vref    0       dc 0.45

* The TIA outputs rest at the inverter's trip level, which moves by 0.16 V
* over the corners, so one core inverter with its input on its output sets
* the drive's level. Each side is driven through 2.26 kOhm, the closed-loop
* output impedance of the TIA at 1 kHz (tt, 2.0 to 2.7 kOhm over corners).
.param rtia=2.26k
xtrip    trip    trip    pbias vdd 0 inverter
etrip    level   0       trip  0   1
vlit     src_lit  level  dc 0 ac 0.5
vdark    src_dark level  dc 0 ac 0.5 180
rlit     src_lit  tia_lit  {rtia}
rdark    src_dark tia_dark {rtia}

* the core's input pair, the FDA, the CMFB and the ADC's loads
xpair    sum_p   sum_n   tail d_p d_n fda_pair
xfda     tia_lit tia_dark sum_p sum_n tail d_p d_n out_p out_n ctl pbias
+        nbias   pd_on   vdd 0 fda
xcmfb    out_p   out_n   vref ctl pbias nbias vdd 0 cmfb
cload_p  out_p   0       2p
cload_n  out_n   0       2p

* start close to rest, so that Newton converges without the transient fallback
.nodeset v(trip)=0.236   v(tia_lit)=0.236  v(tia_dark)=0.236
.nodeset v(sum_p)=0.306  v(sum_n)=0.306    v(out_p)=0.445   v(out_n)=0.445
.nodeset v(ctl)=0.36     v(tail)=0.69      v(d_p)=0.32      v(d_n)=0.32
.nodeset v(pbias)={vdd-0.49} v(nbias)=0.40
.options method=gear reltol=1e-4 noopiter=0

.control
set num_threads=1
op
let cm_out = (v(out_p)+v(out_n))/2
let cmfb_error = (cm_out - v(vref))*1e3
print cmfb_error

ac dec 20 100 10k
let gain = mag((v(out_p)-v(out_n))/(v(tia_lit)-v(tia_dark)))
let g1k = -1
meas ac g1k find gain at=1k
if g1k gt 0
  let fda_gain = g1k
  print fda_gain
end
.endc
.end
