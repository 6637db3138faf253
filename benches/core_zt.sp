pipnirsfront core transimpedance bench
* ----------------------------------------------------------------------------
* core_zt.sp  Lit TIA transimpedance of the core alone
* ----------------------------------------------------------------------------
.include fixture.sp

* The fixture's output loads have no amplifier here, so they are tied down.
rtie_p   out_p   0       1g
rtie_n   out_n   0       1g

* supply, bias and the TIA loops closed at the core's ports; the fixture's
* range drive holds the switches, unbuffered here, in range 1, and its pd
* drive holds the bias up through the pd buffer
vsup     vsrc    0       dc {vdd}
iph      in_lit  0       dc 0 ac 1
xcore    in_lit in_dark tia_lit tia_dark tia_lit tia_dark pbias sum_p sum_n
+        tail d_p d_n rng vdd 0 core
xbias    pbias   nbias   pd_on pd_off vdd 0 bias
xctrl    0       pd      rng_on pd_on pd_off vdd 0 ctrl

* FDA side of the core: tail source and first-stage loads as in the FDA,
* loads diode-connected, summing nodes held at their rest level
xtail    tail    pbias   vdd vdd sg13_lv_pmos w=30u l=2u ng=3
xld_p    d_p     d_p     0   0   sg13_lv_nmos w=7.5u l=4u ng=6
xld_n    d_n     d_n     0   0   sg13_lv_nmos w=7.5u l=4u ng=6
xrin_n   tia_lit  sum_n  0   rin_unit
xrin_p   tia_dark sum_p  0   rin_unit
vsum_n   sum_n   0       dc 0.34
vsum_p   sum_p   0       dc 0.34
.options method=gear reltol=1e-4

.control
set num_threads=1
op
ac dec 20 100 10meg
let zt = mag(v(tia_lit))
let zt1k = -1
meas ac zt1k find zt at=1k
if zt1k gt 0
  let zt_lit = zt1k/1e6
  print zt_lit
end
.endc
.end
