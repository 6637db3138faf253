* ----------------------------------------------------------------------------
* bias.sp  Beta-multiplier bias generator with static start-up
* ----------------------------------------------------------------------------

.subckt bias pbias nbias pd_on pd_off vdd vss

* bias lines, 5 uA each at tt
xmp_line pbias pbias vdd  vdd sg13_lv_pmos w=10u l=2u   $ pbias diode, gm/ID 11.3, |Vgs| 0.49 V
xmp_copy nbias pbias vdd  vdd sg13_lv_pmos w=10u l=2u   $ mirrors the pbias branch into nbias
xmn_line nbias nbias vss  vss sg13_lv_nmos w=2u  l=2u   $ nbias diode, gm/ID 10.5, Vgs 0.37 V

* beta multiplier: four nbias fingers over 20 kOhm
xmn_four pbias nbias src  vss sg13_lv_nmos w=8u  l=2u ng=4   $ K = 4, gm/ID 17.3, 0.10 V below nbias
xrs      src   vss   vss  rppd w=0.5u l=38.8u b=0            $ 20 kOhm sets 5 uA at tt

* start-up
xms_pull sense pd_on vdd  vdd sg13_lv_pmos w=0.15u l=30u   $ pull-up while up, 0.19 uA at tt
xms_sens sense nbias vss  vss sg13_lv_nmos w=2u    l=1u    $ sinks the pull-up once nbias is live
xms_kick pbias sense vss  vss sg13_lv_nmos w=1u    l=1u    $ pulls pbias low while sense is high

* power-down: both lines to their off rails, and the start-up held off so
* that its kick does not fight the pbias switch
xpd_p    pbias pd_off vdd vdd sg13_lv_pmos w=2u   l=0.5u   $ L above minimum for less leakage into pbias
xpd_n    nbias pd_on  vss vss sg13_lv_nmos w=1u   l=0.5u   $ as xpd_p
xpd_s    sense pd_on  vss vss sg13_lv_nmos w=0.5u l=1u     $ leaks far below the 0.19 uA pull-up while up

* decoupling
xcp      pbias vdd   cap_cmim w=36u l=36u   $ 1.9 pF to vdd
xcn      nbias vss   cap_cmim w=36u l=36u   $ 1.9 pF to vss
.ends bias
