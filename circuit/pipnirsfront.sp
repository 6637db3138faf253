* ----------------------------------------------------------------------------
* pipnirsfront.sp  Top cell of the photodiode front end
* ----------------------------------------------------------------------------
.include core.sp
.include fda.sp
.include cmfb.sp
.include bias.sp
.include reference.sp
.include refamp.sp
.include ctrl.sp
.include ambdac.sp

* ---------------------------------------------------------------- chain
* The whole chain with every loop brought out as a pair of nets: the
* driving side and the receiving side. The top cell joins each pair, and
* the stability bench puts its probe between them.
.subckt pipnirsfront_loops in_lit in_dark out_p out_n rng pd amb0 amb1 amb2 amb3
+ amb4 vdd vss
+ tia_lit rf_lit tia_dark rf_dark sum_p gate_p sum_n gate_n ctl ctl_load
+ pgate pgate_ref
xcore in_lit in_dark tia_lit tia_dark rf_lit rf_dark pbias gate_p gate_n
+ tail d_p d_n rng_on vdd vss core
xfda  tia_lit tia_dark sum_p sum_n tail d_p d_n out_p out_n ctl_load pbias
+ nbias pd_on vdd vss fda
xcmfb out_p out_n vref ctl pbias nbias vdd vss cmfb
xbias pbias nbias pd_on pd_off vdd vss bias
xref  vref pgate_ref sense_a sense_b pbias pd_on pd_off vdd vss reference
xamp  sense_a sense_b pgate nbias vdd vss refamp
xctrl rng pd rng_on pd_on pd_off vdd vss ctrl
xamb  amb0 amb1 amb2 amb3 amb4 in_lit in_dark pgate_ref nbias pd_off vdd vss
+ ambdac
xw1 tia_lit  vss cparasitic c=10f
xw2 tia_dark vss cparasitic c=10f
xw3 pbias    vss cparasitic c=20f
xw4 nbias    vss cparasitic c=10f
xw5 vref     vss cparasitic c=10f
xw6 rng_on   vss cparasitic c=10f
xw7 pd_on    vss cparasitic c=20f
xw8 pd_off   vss cparasitic c=20f
.ends pipnirsfront_loops

* ---------------------------------------------------------------- top
.subckt pipnirsfront in_lit in_dark out_p out_n rng pd amb0 amb1 amb2 amb3 amb4
+ vdd vss
xchain in_lit in_dark out_p out_n rng pd amb0 amb1 amb2 amb3 amb4 vdd vss
+ tia_lit tia_lit tia_dark tia_dark sum_p sum_p sum_n sum_n ctl ctl pgate pgate pipnirsfront_loops
.ends pipnirsfront
