.. ---------------------------------------------------------------------------
.. crossings.rst  Crossings of the ranges and overload recovery
.. ---------------------------------------------------------------------------

=========================================
pipnirsfront crossings and overload record
=========================================

1. Crossings
------------

The sign-off corners pair slow process with low supply, cold and wcs
passives, and fast process with high supply, hot and bcs passives. The
specification's ranges also allow the crossings below, which are run
outside CI by ``make crossings`` (the sign-off run of
``records/crossings.toml``, spec rows only). That configuration includes the
front end's own, so every row, bench and post is the same, and adds the
crossings below and the overload bench. The crossing ss_cold_low_bcs left
the ac and noise benches without a converged operating point until they
started from nodesets (design failure 14), so it has since become a corner
of the front end's sign-off configuration, and CI runs every row there.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - Temperature
     - res, cap, hbt
   * - ff_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - ss_hot_low
     - ss
     - 1.08 V
     - 85 C
     - wcs
   * - ss_cold_low_bcs
     - ss
     - 1.08 V
     - -20 C
     - bcs
   * - ff_hot_high_wcs
     - ff
     - 1.32 V
     - 85 C
     - wcs
   * - ff_cold_high
     - ff
     - 1.32 V
     - -20 C
     - bcs

2. Results
----------

Every figure below comes from one run of ``make crossings``, which
simulates the whole chain with the drawn core, FDA and CMFB extracted
(capacitance only) and every other block as its schematic. The table is written by
``records/table.py`` from that run. Every row, range 2's and power-down's
included, is met at all eight corners. The stretch row input_noise_margin
is missed at fast (0.2880 pA/rtHz) and ff_hot_low (0.2883 pA/rtHz) against
0.25. The mismatch rows run at tt only and are left out of the table.

The crossings move the figures inside the corners' span, with a few
exceptions that stay within their limits. THD is worst at ff_hot_high_wcs
(-53.8 dBc in range 1, -61.0 dBc in range 2), and the range-1 bandwidth is
lowest there too (188.4 kHz, against the slow corner's 190.2 kHz). The
reference loop has its least margin at ff_cold_high (58.4 deg), and the
range-2 TIA loop there too (88.4 deg). The range-2 transimpedance is lowest
at ff_hot_low (0.1736 Mohm, limit 0.1625). Start-up after the 10 us ramp
takes 0.77 us at ss_cold_low_bcs, against 2.51 us at slow, and 0 us after
the 1 ms ramp everywhere. The range change takes 3.69 us at worst (slow).
The supply current in power-down is set by leakage at 85 C with fast
devices, 141.7 nA at fast and 141.2 nA at ff_hot_high_wcs, and stays under
14 nA wherever the devices are slow or cold. The wake-up is slowest at slow
(10.95 us) and the start-up after pd too (5.10 us).

Before the operating-point start of the small-signal benches was added, the
ac and noise benches at ss_cold_low_bcs converged only by ngspice's
transient fallback and gave no figure (design failure 14). With the FDA's
second stage first drawn in 2.5 um fingers, the 1 ms ramp of the start-up
bench did not finish at ff_hot_low (design failure 29).

.. include:: crossings_table.rst

3. Overload recovery
--------------------

The overload bench applies full scale for 100 us, then after a dark spell a
photocurrent of 2 or 10 times full scale for 60 us, with 1 us edges. Full
scale is 150 nA in range 1 and 1.2 uA in range 2 (rng high). The recovery
time runs from the end of the overload until v(out_p) - v(out_n) stays
within 1 % of full scale of its level before the overload. The figures
below, in us, are the overload_recovery and range2_overload_recovery rows
of the same run.

.. list-table::
   :header-rows: 1

   * - Overload
     - tt
     - slow
     - fast
     - ff_hot_low
     - ss_hot_low
     - ss_cold_low_bcs
     - ff_hot_high_wcs
     - ff_cold_high
   * - 300 nA, range 1
     - 3.06
     - 3.89
     - 2.38
     - 2.44
     - 3.77
     - 2.45
     - 3.82
     - 2.33
   * - 1.5 uA, range 1
     - 7.09
     - 11.35
     - 3.46
     - 4.53
     - 8.64
     - 7.36
     - 6.47
     - 4.71
   * - 2.4 uA, range 2
     - 0.40
     - 0.57
     - 0.29
     - 0.31
     - 0.53
     - 0.34
     - 0.49
     - 0.29
   * - 12 uA, range 2
     - 1.06
     - 2.25
     - 0.45
     - 0.52
     - 1.53
     - 0.98
     - 1.07
     - 0.51

The slowest recovery is 11.3 us at slow after 10 times range 1's full
scale. An earlier run of the same bench, before the FDA gained its feedback
capacitors (design failure 23), gave 15.4 us there. In a hand run at slow
with the schematic core, in_lit fell to -0.67 V during that overload, so
the photodiode junction was forward biased. Range 2 recovers within 2.3 us,
because its feedback holds the input far closer to its rest level at the
same multiple of full scale.
