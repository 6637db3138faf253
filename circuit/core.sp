* ----------------------------------------------------------------------------
* core.sp  Matched inverter TIAs, feedback pair, FDA input pair
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- inverter
.subckt inverter in out pbias vdd vss
xhead  head pbias vdd  vdd  sg13_lv_pmos w=40u l=2u ng=4    $ 4 pbias units, 20 uA, gm/ID 11.3
xp     out  in    head head sg13_lv_pmos w=60u l=0.5u ng=6  $ |Vgs| 0.39 V at gm/ID 20, leaves 0.35 V on the head at slow
xn     out  in    vss  vss  sg13_lv_nmos w=60u l=2u ng=6    $ gm/ID 20.4, gm/gds 25, rests at 0.24 V
.ends inverter

* ---------------------------------------------------------------- rfeed_pair
* Each RF is 65 % rhigh and 35 % rppd in series, so that the corner spread
* of 2 RF fits the transimpedance window. Units are equal segments drawn
* common centroid, lit and dark interleaved A B B A, with one dummy strip at
* each row end whose both ends sit on vss. RF2 (range 2) runs from the range
* switch at sw_lit to rf_lit, so that RF parallel RF2 is RF/8.
.subckt rfeed_pair in_lit rf_lit sw_lit in_dark rf_dark sw_dark vss
xhl1  in_lit  hl1    vss rhigh w=0.5u l=53.5u
xhl2  hl1     hl2    vss rhigh w=0.5u l=53.5u
xhl3  hl2     hl3    vss rhigh w=0.5u l=53.5u
xhl4  hl3     ml     vss rhigh w=0.5u l=53.5u
xpl1  ml      pl1    vss rppd  w=0.5u l=83u
xpl2  pl1     pl2    vss rppd  w=0.5u l=83u
xpl3  pl2     pl3    vss rppd  w=0.5u l=83u
xpl4  pl3     pl4    vss rppd  w=0.5u l=83u
xpl5  pl4     pl5    vss rppd  w=0.5u l=83u
xpl6  pl5     pl6    vss rppd  w=0.5u l=83u
xpl7  pl6     pl7    vss rppd  w=0.5u l=83u
xpl8  pl7     rf_lit vss rppd  w=0.5u l=83u

xhd1  in_dark hd1     vss rhigh w=0.5u l=53.5u
xhd2  hd1     hd2     vss rhigh w=0.5u l=53.5u
xhd3  hd2     hd3     vss rhigh w=0.5u l=53.5u
xhd4  hd3     md      vss rhigh w=0.5u l=53.5u
xpd1  md      pd1     vss rppd  w=0.5u l=83u
xpd2  pd1     pd2     vss rppd  w=0.5u l=83u
xpd3  pd2     pd3     vss rppd  w=0.5u l=83u
xpd4  pd3     pd4     vss rppd  w=0.5u l=83u
xpd5  pd4     pd5     vss rppd  w=0.5u l=83u
xpd6  pd5     pd6     vss rppd  w=0.5u l=83u
xpd7  pd6     pd7     vss rppd  w=0.5u l=83u
xpd8  pd7     rf_dark vss rppd  w=0.5u l=83u

* RF2 = RF/7 with RF's rhigh:rppd share. Each material's strips are cut to
* a seventh of its RF resistance, contact ends included (rhigh 3238 Ohm/um
* and 321 Ohm a strip, rppd 508 Ohm/um and 140 Ohm a strip at typical), so
* RF/RF2 stays within 0.05 % of 7 over both passive corners and -20 to 85 C.
xgl1  sw_lit  gl1     vss rhigh w=0.5u l=30.53u   $ a seventh of RF's four rhigh strips
xgl2  gl1     gl2     vss rppd  w=0.5u l=47.31u   $ two strips: 8 x 83u of rppd over 7 fits no row
xgl3  gl2     rf_lit  vss rppd  w=0.5u l=47.31u   $ as xgl2

xgd1  sw_dark gd1     vss rhigh w=0.5u l=30.53u   $ as xgl1
xgd2  gd1     gd2     vss rppd  w=0.5u l=47.31u   $ as xgl2
xgd3  gd2     rf_dark vss rppd  w=0.5u l=47.31u   $ as xgl2

xhx1  vss     vss     vss rhigh w=0.5u l=53.5u   $ row-end dummies
xhx2  vss     vss     vss rhigh w=0.5u l=53.5u
xpx1  vss     vss     vss rppd  w=0.5u l=83u
xpx2  vss     vss     vss rppd  w=0.5u l=83u
.ends rfeed_pair

* ---------------------------------------------------------------- fda_pair
* PMOS input pair, 7.5 uA a side. The gate at sum_p drives d_n, so that the
* path from sum_n to out_n inverts. N-well on the common source. Each side
* is drawn as four single fingers, A B B A A B B A, between two dummies
* whose every terminal is on tail.
.subckt fda_pair sum_p sum_n tail d_p d_n
xa  d_n sum_p tail tail sg13_lv_pmos w=40u l=1u ng=4   $ gm/ID 19.9; |Vgs| 0.459 V at ss and -20 C
xb  d_p sum_n tail tail sg13_lv_pmos w=40u l=1u ng=4   $ as xa
xx1 tail tail tail tail sg13_lv_pmos w=10u l=1u        $ row-end dummies
xx2 tail tail tail tail sg13_lv_pmos w=10u l=1u
.ends fda_pair

* ---------------------------------------------------------------- core
.subckt core in_lit in_dark tia_lit tia_dark rf_lit rf_dark pbias sum_p sum_n
+ tail d_p d_n rng_on vdd vss
xinv_lit  in_lit  tia_lit  pbias vdd vss inverter
xinv_dark in_dark tia_dark pbias vdd vss inverter
xrf       in_lit  rf_lit   sw_lit in_dark rf_dark sw_dark vss rfeed_pair

* range switches at the input end, where the node moves only by the output
* swing over the inverter's gain, so the on-resistance does not follow the
* signal. Off, the gate at vss holds a negative gate-source voltage.
xsw_lit   sw_lit  rng_on in_lit  vss sg13_lv_nmos w=4u l=0.5u   $ 0.89 kOhm at ss, -20 C, 0.36 V: 0.5 % of RF2 at slow, 1 % at ss, 85 C, bcs
xsw_dark  sw_dark rng_on in_dark vss sg13_lv_nmos w=4u l=0.5u   $ as xsw_lit
xpair     sum_p   sum_n    tail d_p d_n fda_pair
.ends core
