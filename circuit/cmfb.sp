* ----------------------------------------------------------------------------
* cmfb.sp  Output common-mode sense and error amplifier
* ----------------------------------------------------------------------------

.subckt cmfb out_p out_n vref ctl pbias nbias vdd vss

* averaging pair, 100 kOhm each, matched rppd
xra1 out_p ma1 vss rppd w=0.5u l=64u
xra2 ma1   ma2 vss rppd w=0.5u l=64u
xra3 ma2   cm  vss rppd w=0.5u l=64u
xrb1 out_n mb1 vss rppd w=0.5u l=64u
xrb2 mb1   mb2 vss rppd w=0.5u l=64u
xrb3 mb2   cm  vss rppd w=0.5u l=64u

* error amplifier
xtail  tcm   pbias vdd  vdd  sg13_lv_pmos w=10u l=2u   $ one pbias unit, 5 uA

* cm rising starves the ctl diode
xsa    ctl   cm    sa   tcm  sg13_lv_pmos w=20u l=1u ng=2   $ gm/ID 22.2 at 2.5 uA, |Vgs| 0.37 V
xsb    rdio  vref  sb   tcm  sg13_lv_pmos w=20u l=1u ng=2   $ as xsa

* degeneration halves the pair's gm, so that the common-mode loop, which
* has the ctl pole more than the differential loop, crosses over lower
xdga   sa    tcm   vss  rppd w=0.5u l=38u   $ 20 kOhm, 50 mV
xdgb   sb    tcm   vss  rppd w=0.5u l=38u   $ as xdga

* ctl diode: one finger of an FDA load, so the FDA tail (3 units) and this
* tail (1 unit) balance at exactly a 3:1 mirror
xdc    ctl   ctl   vss  vss  sg13_lv_nmos w=2.5u l=4u   $ one finger of an FDA load
xdr    rdio  rdio  vss  vss  sg13_lv_nmos w=2.5u l=4u   $ as xdc, keeps the pair symmetric

xw1 cm  vss cparasitic c=5f
xw2 ctl vss cparasitic c=10f
.ends cmfb
