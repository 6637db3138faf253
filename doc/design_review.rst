.. ---------------------------------------------------------------------------
.. design_review.rst  Findings of the plan reviews and their cover
.. ---------------------------------------------------------------------------

============================
pipnirsfront design review
============================

1. Scope
--------

The plan was reviewed before design work by reviewers who had no part in it
and got only the specification and the plan. They worked concrete cases by
hand and with small simulations, and reported only faults that they could
show. The plan was fixed as given below. A later change of the plan (section
4) got a review of its own on the same terms. Figures named "schematic"
come from the transistor netlists at the corner given; runs are named by
their bench and corner in the sign-off configuration.

2. First review
---------------

The findings of the first review are listed below with their cover in this
first transistor cut.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The TIA outputs are high-impedance at the FDA's unity-gain
       frequency, so the FDA loses 25 to 30 degrees of margin, and a probe at
       one summing node reads a false margin.
     - serious
     - FDA sized against the real TIA source. Its loop is opened by a matched
       probe pair at sum_p and sum_n inside the whole chain, driven in
       differential and common mode.
     - stb.pm_fda (row stability_fda): 57.3 deg at tt, 60.2 at slow, 53.9
       at fast, schematic. With the feedback capacitors across Rfb (design
       failure 23), 71.1, 73.0 and 68.4 deg (make signoff, extracted core).
   * - R2
     - The psrr row passes on a dead operating point.
     - serious
     - The psrr deck prints nothing unless the supply current (50 to 250 uA)
       and the output common mode (0.35 to 0.55 V) show a live chain.
     - Fault bias_resistor_shorted: the patched copy draws 1.24 mA with the
       outputs at 0.17 V, the deck refuses it, and the supply_rejection row
       fails (sign-off check faults). A copy with a dead bias could not be
       made: with the start-up pull-down cut, .op still found the live
       point at tt, and the deck printed its figures as it should.
   * - R3
     - pm_tia cannot be taken from the extracted core, because the TIA loop
       closes inside it.
     - serious
     - The feedback resistors end at core ports rf_lit and rf_dark. The top
       cell joins them to tia_lit and tia_dark through the cell
       pipnirsfront_loops, whose pairs the stb bench opens.
     - stb.pm_tia on the extracted core (sign-off run of the front end):
       91.9 deg at tt, 92.0 at slow, 92.2 at fast.
   * - R4
     - At slow full scale a 20u/1u PMOS pair leaves 0.10 V across the FDA
       tail.
     - serious
     - Pair 40u/1u in four 10 um fingers, Vsg 0.459 V at ss and -20 C and
       7.5 uA (gm/ID table).
     - thd bench prints tail_vsd_min: 0.235 V at slow with 150 nA,
       schematic.
   * - R5
     - The inverter head source leaves saturation at slow.
     - serious
     - Head 40u/2u at gm/ID 11, inverter PMOS 60u/0.5u.
     - op bench prints head_vsd: 0.346 V at slow, schematic.
   * - R6
     - The reference OTA's input pair is near triode at slow.
     - serious
     - Diodes near 1 uA, sense nodes 0.688 V at slow, pgate 0.656 V, OTA
       pair Vds 0.27 V.
     - op bench prints sense_a and pgate at every corner; output_cm
       0.442 to 0.446 V over the corners, schematic.
   * - R7
     - The transimpedance window had 3.4 % of margin at the slow end.
     - serious
     - 35 % rppd in RF, RF set for equal margin with the real loop gain
       (section 4).
     - ac.zt_1k 2.501 Mohm at slow and 1.411 Mohm at fast; func.zt_step
       2.508 and 1.419 Mohm, schematic.
   * - R8
     - Start-up judged on 1 % of a bias voltage passes with currents 10 to
       20 % off.
     - serious
     - t_start is taken on the supply current and vref.
     - startup.t_start for both ramps at every corner (2.4 us worst, slow).
   * - R9
     - FDA transistor noise was referred with the signal gain, not the noise
       gain of 3.
     - minor
     - Budget restated.
     - noise bench prints each group's share: FDA devices 0.092 pA/rtHz at
       tt, 0.133 at fast, schematic.
   * - R10
     - The supply rejection mechanism was misstated.
     - minor
     - Heads are a matched pair on one pbias line.
     - psrr prints each side's supply gain (lit_100k, dark_100k) over 20
       mismatch samples: worst psrr_100k 54.4 dB, schematic.
   * - R11
     - The bench photodiode had no junction, so overload was unphysical.
     - minor
     - The fixture's photodiode holds the kit's dantenna junction.
     - Recovery from 2 and 10 times full scale at every corner and crossing
       (overload bench, make crossings, extracted core), recorded in the
       crossings record.

3. Second review
----------------

A second reading of the plan found two start-up cases. Both held for the
plan as written.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A start-up that needs a fast edge leaves the bias dead on the 1 ms
       ramp, and a dead circuit reads t_start of about 0 us, because its
       signals are flat at leakage level.
     - serious
     - The start-up measurement prints t_start for a ramp only when the
       final vref lies in 0.42 to 0.48 V and the final supply current in 40
       to 250 uA. The bias start-up is static (a weak pull-up senses the
       dead state).
     - startup bench at every corner; tests of the measurement code with a
       dead record, which gives no t_start.
   * - S2
     - Below diode turn-on the bandgap's sense nodes are both I*R, so the
       OTA offset decides the direction, and a start-up that releases early
       lets a chip with the wrong offset sign fall back to zero.
     - serious
     - R2a is 15 % larger than R2b, so sense_a leads by at least 17 mV from
       a tenth of the final current up, and the start-up holds until a third
       of the current flows. Pair sigma is 1.0 mV.
     - Own rows reference_start_offset and reference_start_offset_fast:
       refstart bench with a 10 mV offset of either sign at every corner,
       both ramps; vref 0.421 to 0.478 V, schematic.

4. Review of the first transistor cut
-------------------------------------

The first cut changed the plan in five places: the inverter gain is about
17 instead of at least 40 (C1), the rest level at fast is 0.165 V (C2), every
mirror repeats 10 um fingers of a 5 uA pbias unit (C3), the CMFB error
amplifier is a weak-inversion PMOS pair (C4), and the top cell holds a cell
with the loops brought out (C5). The reviewer found no serious fault.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The common-mode loop has 82 uS of load transconductance against the
       differential loop's 50 uS and an extra pole at ctl near 10 MHz, so
       pm_cmfb can fall to about 38 deg at fast.
     - minor
     - Confirmed at 41.5 deg at fast. The CMFB pair is degenerated by
       20 kOhm of rppd, and the Miller zero resistor was raised to 12 kOhm.
     - stb.pm_cmfb 70.1 deg at tt, 71.8 at slow, 66.9 at fast, schematic.
   * - D2
     - The CMFB static error at fast (-8 mV) breaks the plan's 5 mV line of
       the common-mode budget.
     - minor
     - Budget line restated. The mismatch share is taken by vref, whose
       sigma is 5.1 mV (30 reference samples); the psrr samples show the
       output common mode from 0.426 to 0.455 V.
     - op.vocm at every corner (0.442 to 0.446 V) and the own row
       output_cm_mismatch on 20 samples at tt (0.437 to 0.454 V, extracted
       core). The CMFB's own row cmfb_static_error holds the loop's error
       to 10 mV (-8.10 to -5.15 mV on the drawn CMFB, ``make signoff``).
   * - D3
     - The FDA cannot reach 60 dB of open-loop gain, so its gain error is
       0.6 to 1 %.
     - minor
     - RF was centred on whole-chain runs with the transistor FDA. The model
       will carry the FDA gain.
     - ac.zt_1k at slow and fast with the transistor FDA. The FDA's own row
       fda_gain gives 1.9773 to 1.9835 on the drawn FDA (``make signoff``),
       an error of 0.8 to 1.1 %.
   * - D4
     - The common-mode injection at the FDA probe pair has no crossover.
     - minor
     - pm_fda is taken from the differential injection alone. The common
       mode run prints its peak loop gain (lgmax_fda_cm).
     - stb.lgmax_fda_cm: -35.6 dB at tt, -36.6 dB at fast.

5. Findings of the runs
----------------------

R12. At slow, the operating point of the small-signal benches converged only
by ngspice's transient fallback. The node voltages then agree with a
converged operating point to a few microvolts, but the kit's r3_cmc
resistors give small-signal values up to 40 % off (the ac bench at slow read
1.16 to 1.80 Mohm after the fallback, against 2.50 Mohm after a converged
operating point). The option noopiter brings the ac, noise and psrr benches
to a converged operating point. The stability bench opens each loop with a
1 Ohm resistor and a Norton current injection instead of a series voltage
source, whose branch equation kept its operating point from converging; it
gives the same margins at tt to 0.01 deg. The thd bench starts from a supply
ramp. Every small-signal post, the aggressor's too, fails a run whose log
shows the fallback.

R13. Under mismatch, sample 16 of the aggressor bench still fell back, and
without mismatch the crossing of ss, -20 C and 1.08 V with bcs passives fell
back in the ac and noise benches. With noopiter, ngspice goes straight to
gmin stepping, which failed even from the exact solution. The small-signal
benches now start plain Newton from nodesets near every main net's level
(opstart.sp), and every operating point of the ac, noise, psrr, aggressor
and stb benches converged that way at the three corners and the five
crossings, each without mismatch and on 20 samples (schematic), and in the
sign-off run with the extracted core. The aggressor spur is now measured on
all 20 samples.

R14. With the FDA drawn, the Metal2 tracks and Metal1 stubs that join the
gain units' strips put about 77 fF on the units' inner nodes. That
capacitance lags the FDA's feedback factor near its 3 MHz crossover, and
pm_fda fell by 2.4 to 2.9 deg (62.74 deg at ss_cold_low_bcs, stb bench, core,
FDA and CMFB extracted). The lead capacitor across each Rfb went from 97 to
150 fF, against the plan's "about 0.1 pF". With the second stage's 3 um
fingers (design failures, section 29), pm_fda is 70.55 deg at
ss_cold_low_bcs and 74.12 to 78.05 deg at the other corners (``make
signoff``). The range-2 bandwidth at slow moved from 1037 to 993 kHz
(``make signoff`` before and after).

R15. The common-centroid drawing split the FDA's second stage into two
fingers a side. With 2.5 um fingers the start-up bench's 1 ms ramp stalled
at the crossing ff_hot_low, and with 3 um fingers it runs there and at 24
crossings of process, temperature, supply and passives (design failures,
section 29). The 10 us ramp and the four sign-off corners ran with either.

6. Review of the layout plan
----------------------------

The layout plan was reviewed before it was drawn, by a reviewer who had no
part in it and got the plan, the as-built core netlist, the kit's PCells and
rule decks and the sign-off tool's rules for drawn blocks. The findings and
their cover in the drawn core are listed below. The runs named are the
sign-off runs of the core configuration and of the front end, on the
extracted core.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The inverter PMOS body was drawn on vdd, while the netlist has it on
       head, so LVS fails on both sides.
     - serious
     - Each inverter PMOS sits in its own n-well tied to head, 2.0 um from
       the vdd well, with a 1 um wide ntap 1.6 um from P+ active.
     - LVS of the core matches, and the kit's DRC deck, as the sign-off
       tool runs it, finds no error.
   * - L2
     - Input pair dummies with only the gate tied to the source survive
       LVS and load d_n alone.
     - serious
     - Two separate single-finger dummies, one at each end of the row
       D A B B A A B B A D, with drain, gate, source and well on tail. The
       netlist holds the same two dummies.
     - LVS of the core matches.
   * - L3
     - The specification asks for two of the kit's rules to be measured by
       the project's own script.
     - serious
     - The wide-line spacings (M1.e, M1.f, Mn.e, Mn.f, TM2.bR) are checked
       by the kit's DRC deck as the sign-off tool runs it, which implements
       them as the rule states them, so the project writes no copy of that
       check. LU.b differs, because the deck flags only an N+ area with no
       part within 20 um of a tie, so pipnirsfront/latchup.py measures every
       point of N+ active outside an n-well, under a pending row whose
       reason starts with 'tool:'.
     - DRC of the core (kit deck) finds no error. latchup.py gives 11.26 um
       at worst (limit 20 um), and its tests fail a strip tied at one end
       only. The resistor array holds no active, so its side ties lie 38 um
       apart across the rppd row, which LU.b allows.
   * - L4
     - 1 fF from vdd to an input gives about -64 dB per side at 100 kHz.
     - minor
     - The inputs are kept away from vdd and the wide supply lines, and the
       two sides are mirror images.
     - layout/coupling.py on the extracted core: vdd to in_lit and to
       in_dark 0 fF (Magic extracts no element between them, and its
       smallest element in the netlist is 6 aF), vss 18.118 and 18.161 fF
       (difference 0.043 fF), pbias 0.008 fF to each, tail 0 fF. The whole
       extracted wiring of in_lit and in_dark is 27.00 and 27.03 fF.
   * - L5
     - A B B A is not mirror-symmetric, so the two resistor chains cannot
       be wired alike.
     - minor
     - Each side's link from the rhigh row to the rppd row runs on Metal2,
       and rf_lit and rf_dark leave the array on Metal3, 20 um each.
     - LVS of the core matches. Extracted rf_lit and rf_dark wiring is 1.59
       and 1.63 fF, and the lit TIA alone gives 0.973 Mohm at tt (row
       core_transimpedance, limits 0.65 to 1.35 Mohm, met at every corner).

The layout fault rppd_link_crossed links dark rppd strip 14 to lit strip 13
instead of strip 15, a slip in the array's series links. LVS of the patched
copy finds four rppd resistors where the schematic has two, and the sign-off
run of the core counts the fault as caught.

7. Review of the modes plan
---------------------------

The plan of the two modes (second range and power-down) was reviewed before
either was built, by a reviewer who had no part in it and got the
specification, the plan and the as-built netlists. The findings are listed
below with their cover. M1 and M4 concern power-down and the others range
2. The figures come from the sign-off run of the front end (``make
signoff``), with the core extracted and the other blocks as schematics, at
tt, slow, fast and ss_cold_low_bcs, in that order.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Power-down that acts only on pbias and nbias leaves pgate to hold its
       level on its 5.4 pF once nbias stops the reference OTA, and the three
       reference branches go on drawing about 7 uA. A supply ramp with pd
       already high hides it.
     - serious
     - pgate has its own PMOS switch to vdd, nbias goes to vss and pbias to
       vdd, the start-up kick of the bias and of the reference is held at
       vss, and the bias pull-up is off. The outputs go to vss. On release
       both start-up branches restart from pgate and pbias at vdd.
     - Row pd_current, entered three times from a settled, live chain:
       5.18, 0.38, 142.0 and 0.35 nA. Row startup_pd: 2.87, 5.10, 1.60 and
       3.64 us. The fault pgate_switch_missing leaves the pgate switch out
       and fails pd_current at every corner, at 4.18 to 6.60 uA.
   * - M2
     - A range switch at the output end of RF2 loses half its overdrive at
       range-2 full scale and gives about -45 dBc of second harmonic by
       itself.
     - serious
     - Each branch runs in_lit, switch, RF2, rf_lit, so the switch sees only
       the input's few millivolts. The switch is 4u/0.5u, 0.89 kOhm at ss,
       -20 C and 0.36 V (0.5 % of RF2 at slow, 1 % at ss, 85 C with bcs
       passives).
     - Row range2_thd, 0.6 uA (1 - cos) at 10 kHz: -68.0, -73.4, -62.9 and
       -76.8 dBc. Range-2 recovery from 2 and 10 times full scale is
       recorded by ``make crossings``.
   * - M3
     - The FDA peaks about 1.1 dB near 1.7 MHz at 52.8 deg of margin, and
       range 2's TIA no longer hides it.
     - moderate
     - The FDA's margin goes to 60 deg in both ranges, by a 97 fF cap_cmim
       across each Rfb, rather than a feedback capacitor across each RF2,
       which would cut range 2's band to about 500 kHz and needs two
       matched capacitors in the drawn core.
     - Rows stability_fda_margin (65.7 deg at worst) and
       range2_stability_fda_margin (73.6 deg at worst), range2_peaking
       (0.0 dB at every corner) and range2_bandwidth (1037 kHz at worst).
       Since the FDA was drawn the cap is 150 fF (R14), and the rows give
       70.5 and 77.8 deg, 0.0 dB and 993 kHz with the core, the FDA and
       the CMFB extracted.
   * - M4
     - In power-down the photodiode inputs drift toward vss and on wake-up
       are recharged only through RF, about 7 us plus 5 us to settle at
       slow, which with the bias and reference start-up leaves little of
       20 us.
     - moderate
     - The inputs are not held. A hold would need a level that draws
       supply current in power-down and would source any ambient current
       from vdd, and its switch would add leakage and capacitance at the
       two nodes whose noise and matching set the specification's rows. The
       wake-up is measured with the recharge in it.
     - Row wake_up, three pd cycles with 75 nA: 7.44, 10.94, 4.67 and
       7.30 us, vref back within 0.4479 to 0.4508 V in every cycle. With
       150 nA at slow, 12.36 us (hand run of the powerdown bench at
       iphoto=150n, extracted core).
   * - M5
     - A range-2 supply rejection row cannot fail, because range 2 lowers
       each TIA's output impedance and leaves the FDA's paths as they are.
     - row removed
     - Range 2 has no supply rejection row. RF2 must hold RF/7 within 2 %,
       because range 2's fast end has little margin. RF2 is one rhigh strip
       of 30.53 um and two rppd strips of 47.31 um, each material a seventh
       of RF's, contact ends included.
     - RF/RF2 from the kit's resistor models lies within 6.997 and 7.002
       over typ, wcs and bcs at -20, 27 and 85 C (hand run, schematic). The
       model bench's fitted branch, switch included, gives RF/R_F2 of 6.947
       to 6.976. Row range2_transimpedance: 0.2379, 0.3090, 0.1738 and
       0.2039 Mohm (limits 0.1625 to 0.3375).

8. Review of the ambient-light cancellation plan
------------------------------------------------

The plan of the ambient DAC was reviewed twice before it was built, each
time by a reviewer who had no part in it and got the specification and the
plan. The first review found A1 to A5 in the first draft, which switched
the DAC's groups at their gates and fed it from the beta multiplier. The
plan was then changed in three places before design work: the copy of
pgate without a cascode (design failures, section 38), a filter against the
supply with a fast-settle window, and the noise row expected unmet. The
second review, on that changed plan, found A6 to A10. The figures come from
the sign-off run of the front end (``make signoff``, every block extracted,
the DAC included) at tt, slow, fast and ss_cold_low_bcs, in that order,
unless a run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - The DAC's noise with 1.2 uA cancelled is about twice its bound once
       the chain that sets the line is counted.
     - serious
     - Groups steered at their drains, units at gm/ID 5. The bound is not
       met: the units alone give about 0.42 pA/rtHz at fast, and the
       current of any copy of pgate carries a relative noise of 1.06e-6
       /rtHz at 10 kHz. A filter that removed it failed the wake-up.
     - Row amb_noise, unmet and listed in the pending list: 1.58, 1.72,
       1.47 and 1.57 pA/rtHz. Three attempts in the design failures,
       section 46.
   * - A2
     - With the beta multiplier's current the supply rejection with the
       DAC on falls by 40 dB or more.
     - serious
     - The DAC copies pgate, and the steering level follows vdd through a
       filter. pgate itself moves the copy by 2.9 %/V at 100 kHz, so the
       row is not met with the line unfiltered.
     - Row amb_supply_rejection, unmet and listed: 23.5, 18.6, 27.0 and
       23.0 dB. Attempts in the design failures, sections 45 and 47.
   * - A3
     - The beta multiplier's spread cannot hold the LSB window.
     - serious
     - The reference's branch current, 0.92 to 1.10 of typical.
     - Rows amb_full_scale (DAC configuration, extracted): 1.553, 1.391
       and 1.744 uA. amb_lsb: 50.3, 45.0, 56.6 and 54.9 nA.
   * - A4
     - The DNL row cannot fail, because the corners carry no mismatch.
     - serious
     - amb_lsb and amb_dnl also run on 20 samples, every unit its own
       instance.
     - Rows amb_lsb_mismatch (47.4 to 55.5 nA) and amb_dnl_mismatch (0.022
       to 0.104 LSB). The fault amb_bits_crossed fails amb_dnl.
   * - A5
     - With 1.0 uA of ambient and the DAC off in power-down, in_lit clamps
       and the wake-up overruns 20 us.
     - serious
     - pd is released with rng high, and rng returns low 4 us later.
     - Row amb_wake_up: 6.34, 7.16, 5.50 and 6.03 us. amb_pd_current: at
       most 195.5 nA.
   * - A6
     - The sink and its cascode have too little headroom at slow, and the
       sink's output conductance breaks the supply budget.
     - serious
     - The sink and its cascode run in weak inversion at 4 um length, and
       the cascode gate comes from a quarter of the copy, because pbias
       moved it with the supply. The sink's share is not the largest part
       of what remains (section 47).
     - ambdac bench, supply_sensitivity of the extracted DAC: 4.37, 5.75
       and 3.66 %/V.
   * - A7
     - The fast-settle window does not settle the DAC at slow before it
       closes.
     - serious
     - The window now drives only the steering level's filter, from a full
       logic level, and the line has no filter (design failures, sections
       43 and 45).
     - Row amb_wake_up as A5.
   * - A8
     - The filter resistor adds noise that the plan left out.
     - minor
     - The line filter was taken out. Every stage's share is in the noise
       attempts.
     - Design failures, section 46.
   * - A9
     - A supply ramp with pd low gets no window.
     - minor
     - hold has its capacitor to vdd, so a ramp carries it up.
     - ambdac bench, which starts from a supply ramp with pd low: amb_lsb
       and amb_dnl as A3 and A4.
   * - A10
     - A DNL referred to the largest step cannot fail.
     - minor
     - DNL is referred to the mean step from code 0 to code 31.
     - tests/test_measure.py, a step of 1.9 mean steps reads 0.9 LSB.
