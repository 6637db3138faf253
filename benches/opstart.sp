* ----------------------------------------------------------------------------
* opstart.sp  Operating-point start for the small-signal benches
* ----------------------------------------------------------------------------
* Newton starts from the nodesets below, so noopiter, which the sign-off
* configuration sets for every run, is turned off here. With it ngspice goes
* straight to gmin stepping, which failed in most runs even from these
* nodesets and left sample 16 of the aggressor bench at tt to the transient
* fallback (schematic). The sense nodes start at 0.65 V. From 0.61 V, their
* level at tt, Newton failed at ss, -20 C and 1.08 V (schematic).

.options noopiter=0

* ---------------------------------------------------------------- top cell
.nodeset v(in_lit)=0.235           v(in_dark)=0.235
.nodeset v(xdut.tia_lit)=0.236     v(xdut.tia_dark)=0.236
.nodeset v(xdut.sum_p)=0.306       v(xdut.sum_n)=0.306
.nodeset v(out_p)=0.445            v(out_n)=0.445
.nodeset v(xdut.ctl)=0.36          v(xdut.pgate)={vdd-0.35}

* ---------------------------------------------------------------- core, FDA
* The core's inner nets go by their extracted names (xinv_lit_head), because
* the chain is simulated with the drawn core.
.nodeset v(xdut.xchain.xcore.xinv_lit_head)=0.63
.nodeset v(xdut.xchain.xcore.xinv_dark_head)=0.63
.nodeset v(xdut.xchain.tail)=0.69  v(xdut.xchain.d_p)=0.32   v(xdut.xchain.d_n)=0.32

* ---------------------------------------------------------------- CMFB
.nodeset v(xdut.xchain.xcmfb.cm)=0.445   v(xdut.xchain.xcmfb.tcm)=0.87
.nodeset v(xdut.xchain.xcmfb.sa)=0.82    v(xdut.xchain.xcmfb.sb)=0.82
.nodeset v(xdut.xchain.xcmfb.rdio)=0.355

* ---------------------------------------------------------------- bias
.nodeset v(xdut.xchain.pbias)={vdd-0.49} v(xdut.xchain.nbias)=0.40
.nodeset v(xdut.xchain.xbias.src)=0.10   v(xdut.xchain.xbias.sense)=0.0

* ---------------------------------------------------------------- reference
.nodeset v(xdut.xchain.vref)=0.45
.nodeset v(xdut.xchain.sense_a)=0.65     v(xdut.xchain.sense_b)=0.65
.nodeset v(xdut.xchain.xref.emit)=0.56   v(xdut.xchain.xref.copy)=0.25
.nodeset v(xdut.xchain.xref.kick)=0.02
.nodeset v(xdut.xchain.xamp.mirror)={vdd-0.35} v(xdut.xchain.xamp.tail)=0.37

* ---------------------------------------------------------------- ambient DAC
.nodeset v(xdut.xchain.xamb.line)={vdd-0.68}  v(xdut.xchain.xamb.mir)=0.30
.nodeset v(xdut.xchain.xamb.cas)=0.20         v(xdut.xchain.xamb.vcas)=0.45
.nodeset v(xdut.xchain.xamb.vcd)={vdd-0.9}    v(xdut.xchain.xamb.vcasp)={vdd-0.9}
.nodeset v(xdut.xchain.xamb.hold)=0           v(xdut.xchain.xamb.win)=0
.nodeset v(xdut.xchain.xamb.dump)=0.25
.nodeset v(xdut.xchain.xamb.g0)={vdd-0.43} v(xdut.xchain.xamb.t0)={vdd-0.43}
.nodeset v(xdut.xchain.xamb.g1)={vdd-0.43} v(xdut.xchain.xamb.t1)={vdd-0.43}
.nodeset v(xdut.xchain.xamb.g2)={vdd-0.43} v(xdut.xchain.xamb.t2)={vdd-0.43}
.nodeset v(xdut.xchain.xamb.g3)={vdd-0.43} v(xdut.xchain.xamb.t3)={vdd-0.43}
.nodeset v(xdut.xchain.xamb.g4)={vdd-0.43} v(xdut.xchain.xamb.t4)={vdd-0.43}
