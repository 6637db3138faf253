* ----------------------------------------------------------------------------
* ctrl.sp  Input buffers of the range and power-down pins
* ----------------------------------------------------------------------------

* pd_on is high in power-down and pd_off is its complement, so that PMOS
* switches take pd_off and NMOS switches take pd_on
.subckt ctrl rng pd rng_on pd_on pd_off vdd vss

* range: first inverter, a light load for the logic that drives rng
xpi    rng_b  rng    vdd  vdd sg13_lv_pmos w=1u l=0.13u
xni    rng_b  rng    vss  vss sg13_lv_nmos w=0.5u l=0.13u

* range: second inverter, drives both range switches, about 70 fF with the line
xpo    rng_on rng_b  vdd  vdd sg13_lv_pmos w=2u l=0.13u
xno    rng_on rng_b  vss  vss sg13_lv_nmos w=1u l=0.13u

* power-down: first inverter, drives the PMOS switches and the second inverter
xpdi   pd_off pd     vdd  vdd sg13_lv_pmos w=1u l=0.13u
xndi   pd_off pd     vss  vss sg13_lv_nmos w=0.5u l=0.13u

* power-down: second inverter, drives the NMOS switches and the bias pull-up
xpdo   pd_on  pd_off vdd  vdd sg13_lv_pmos w=1u l=0.13u
xndo   pd_on  pd_off vss  vss sg13_lv_nmos w=0.5u l=0.13u
.ends ctrl
