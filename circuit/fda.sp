* ----------------------------------------------------------------------------
* fda.sp  Two-stage fully differential amplifier, gain network
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- rin_unit
* 100 kOhm rppd unit; Rin is one unit and Rfb two, so the gain is a ratio.
* Four strips a unit give every unit an even count, so the drawn array can
* be common centroid.
.subckt rin_unit a b vss
xr1 a  m1 vss rppd w=0.5u l=48u
xr2 m1 m2 vss rppd w=0.5u l=48u
xr3 m2 m3 vss rppd w=0.5u l=48u
xr4 m3 b  vss rppd w=0.5u l=48u
.ends rin_unit

* ---------------------------------------------------------------- fda
.subckt fda tia_lit tia_dark sum_p sum_n tail d_p d_n out_p out_n ctl pbias
+ nbias pd_on vdd vss

* tail
xtail  tail  pbias vdd  vdd sg13_lv_pmos w=30u l=2u ng=3   $ 3 pbias units, 15 uA, gm/ID 11.3

* first-stage loads: 7.5 uA each, in six copies of one finger of the
* CMFB's ctl diode. Every mirror here repeats one finger, because
* narrow-width shifts otherwise leave the CMFB with a standing imbalance.
* Six fingers a side let the pair be drawn common centroid.
xld_p  d_p   ctl   vss  vss sg13_lv_nmos w=7.5u l=4u ng=6   $ gm/ID 11.5, gm/gds 35
xld_n  d_n   ctl   vss  vss sg13_lv_nmos w=7.5u l=4u ng=6   $ as xld_p

* second stage
* Two 3 um fingers a side, for a common-centroid pair. With 2.5 um fingers
* the 1 ms supply ramp stalled in ngspice at ff, 1.08 V and 85 C.
xcs_p  out_p d_p   vss  vss sg13_lv_nmos w=6u l=1u ng=2    $ gm/ID 15.5, Vgs 0.29 V (tables, tt), lifts d_p for the loads
xcs_n  out_n d_n   vss  vss sg13_lv_nmos w=6u l=1u ng=2    $ as xcs_p
xsrc_p out_p pbias vdd  vdd sg13_lv_pmos w=20u l=2u ng=2   $ 2 pbias units, 10 uA
xsrc_n out_n pbias vdd  vdd sg13_lv_pmos w=20u l=2u ng=2   $ as xsrc_p

* Miller compensation
xcc_p  out_p zc_p  cap_cmim w=40u l=40u   $ 2.4 pF, crossover 2.6 to 3.8 MHz over corners
xrz_p  zc_p  d_p   vss rppd w=1u l=46u    $ 12 kOhm, (1 + CL/Cc)/gm2 puts the zero on the output pole
xcc_n  out_n zc_n  cap_cmim w=40u l=40u   $ as xcc_p
xrz_n  zc_n  d_n   vss rppd w=1u l=46u    $ as xrz_p

* gain network: Rin from each TIA, Rfb = 2 Rin
xrin_n tia_lit  sum_n vss rin_unit
xrf1_n sum_n    fb_n  vss rin_unit
xrf2_n fb_n     out_n vss rin_unit
xrin_p tia_dark sum_p vss rin_unit
xrf1_p sum_p    fb_p  vss rin_unit
xrf2_p fb_p     out_p vss rin_unit

* feedback lead: above the TIA's band the source behind each Rin rises in
* impedance and the feedback factor lags, and the wiring on the drawn units'
* inner nodes (about 13 fF a unit) adds a lag of its own. A small Cf across
* each Rfb cancels both and leaves the crossover where it was. Bottom plate
* on the output, away from the summing node.
xcf_n  sum_n    out_n cap_cmim w=10u l=10u   $ 150 fF, pm_fda 70.5 deg at the worst corner, drawn FDA
xcf_p  sum_p    out_p cap_cmim w=10u l=10u   $ as xcf_n

* power-down: outputs held at vss, so that the ADC never sees them float
xpd_p  out_p pd_on vss  vss sg13_lv_nmos w=1u l=0.5u   $ matched pair, its leakage common mode
xpd_n  out_n pd_on vss  vss sg13_lv_nmos w=1u l=0.5u   $ as xpd_p
.ends fda
