* ----------------------------------------------------------------------------
* refamp.sp  Reference OTA with NMOS input pair
* ----------------------------------------------------------------------------

.subckt refamp sense_a sense_b pgate nbias vdd vss

* input pair, 1 uA a side; sense_a rising pulls pgate down. Each side is
* two 4 um fingers, so that the drawn pair interleaves A B B A.
xmn_b mirror sense_b tail vss sg13_lv_nmos w=8u l=4u ng=2   $ gm/ID 22.2, Vgs 0.27 V at slow leaves Vds 0.27 V; 1.0 mV pair sigma
xmn_a pgate  sense_a tail vss sg13_lv_nmos w=8u l=4u ng=2   $ as xmn_b

* mirror load at the density of the reference branches, so pgate rests where the mirror does
xmp_m mirror mirror vdd vdd sg13_lv_pmos w=40u l=4u ng=4   $ gm/ID 23.4, 0.025 uA/um as in the branches
xmp_o pgate  mirror vdd vdd sg13_lv_pmos w=40u l=4u ng=4   $ as xmp_m

* tail, 2 uA from nbias
xmn_t tail nbias vss vss sg13_lv_nmos w=0.8u l=2u   $ 0.4 of an nbias unit, gm/ID 10.5
.ends refamp
