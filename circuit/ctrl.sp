* ----------------------------------------------------------------------------
* ctrl.sp  Input buffer of the range pin
* ----------------------------------------------------------------------------

.subckt ctrl rng rng_on vdd vss

* first inverter: a light load for the logic that drives rng
xpi    rng_b  rng    vdd  vdd sg13_lv_pmos w=1u l=0.13u
xni    rng_b  rng    vss  vss sg13_lv_nmos w=0.5u l=0.13u

* second inverter: drives both range switches, about 70 fF with the line
xpo    rng_on rng_b  vdd  vdd sg13_lv_pmos w=2u l=0.13u
xno    rng_on rng_b  vss  vss sg13_lv_nmos w=1u l=0.13u

* wire loads
xw1 rng_b  vss cparasitic c=2f
.ends ctrl
