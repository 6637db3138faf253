* ----------------------------------------------------------------------------
* refamp.sp  Reference OTA with NMOS input pair
* ----------------------------------------------------------------------------

.subckt refamp sense_a sense_b pgate nbias vdd vss

* input pair, 1 uA a side; sense_a rising pulls pgate down
xmn_b mirror sense_b tail vss sg13_lv_nmos w=8u l=4u   $ gm/ID 18.5, Vgs 0.30 V at slow leaves 0.2 V on the pair
xmn_a pgate  sense_a tail vss sg13_lv_nmos w=8u l=4u   $ as xmn_b

* mirror load at the density of the reference branches, so pgate rests where the mirror does
xmp_m mirror mirror vdd vdd sg13_lv_pmos w=20u l=2u ng=2   $ gm/ID 23.6, 0.05 uA/um
xmp_o pgate  mirror vdd vdd sg13_lv_pmos w=20u l=2u ng=2   $ as xmp_m

* tail, 2 uA from nbias
xmn_t tail nbias vss vss sg13_lv_nmos w=0.8u l=2u   $ 0.4 of an nbias unit

* wire loads
xw1 tail   vss cparasitic c=2f
xw2 mirror vss cparasitic c=2f
.ends refamp
