* ----------------------------------------------------------------------------
* cmfb.sp  Output common-mode sense and error amplifier
* ----------------------------------------------------------------------------

.subckt cmfb out_p out_n vref ctl pbias nbias vdd vss

* averaging pair, 100 kOhm each, four strips a side for an A B B A array
xra1 out_p ma1 vss rppd w=0.5u l=48u
xra2 ma1   ma2 vss rppd w=0.5u l=48u
xra3 ma2   ma3 vss rppd w=0.5u l=48u
xra4 ma3   cm  vss rppd w=0.5u l=48u
xrb1 out_n mb1 vss rppd w=0.5u l=48u
xrb2 mb1   mb2 vss rppd w=0.5u l=48u
xrb3 mb2   mb3 vss rppd w=0.5u l=48u
xrb4 mb3   cm  vss rppd w=0.5u l=48u

* error amplifier
xtail  tcm   pbias vdd  vdd  sg13_lv_pmos w=10u l=2u   $ one pbias unit, 5 uA

* cm rising starves the ctl diode
xsa    ctl   cm    sa   tcm  sg13_lv_pmos w=20u l=1u ng=2   $ gm/ID 22.2 at 2.5 uA, |Vgs| 0.37 V
xsb    rdio  vref  sb   tcm  sg13_lv_pmos w=20u l=1u ng=2   $ as xsa

* degeneration halves the pair's gm, so that the common-mode loop, which
* has the ctl pole more than the differential loop, crosses over lower
xdga   sa    tcm   vss  rppd w=0.5u l=38u   $ 20 kOhm, 50 mV
xdgb   sb    tcm   vss  rppd w=0.5u l=38u   $ as xdga

* ctl diode: two fingers of an FDA load, so the FDA tail (3 units) and this
* tail (1 unit) balance at exactly a 3:1 mirror
xdc    ctl   ctl   vss  vss  sg13_lv_nmos w=2.5u l=4u ng=2   $ two fingers of an FDA load
xdr    rdio  rdio  vss  vss  sg13_lv_nmos w=2.5u l=4u ng=2   $ as xdc, keeps the pair symmetric
.ends cmfb
