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
simulates the whole chain with the drawn core extracted (capacitance only)
and every other block as its schematic. The table is written by
``records/table.py`` from that run. Every row is met at all eight corners,
except model_agreement, whose model bench is not built yet. The mismatch
rows run at tt only and are left out of the table.

The crossings move the figures inside the corners' span, with four
exceptions that stay within their limits. THD is worst at ff_hot_high_wcs
(-54.7 dBc), and the bandwidth is lowest there too (188.3 kHz, against the
slow corner's 190.8 kHz). The FDA loop has
its least margin at ss_cold_low_bcs (52.8 deg), and the reference loop at
ff_cold_high (58.4 deg). Start-up after the 10 us ramp takes 0.72 us at
ss_cold_low_bcs, against 2.45 us at slow, and 0 us after the 1 ms ramp
everywhere.

Before the operating-point start of the small-signal benches was added, the
ac and noise benches at ss_cold_low_bcs converged only by ngspice's
transient fallback and gave no figure (design failure 14).

.. include:: crossings_table.rst

3. Overload recovery
--------------------

The overload bench applies 150 nA (full scale) for 100 us, then after a
dark spell a photocurrent of 300 nA or 1.5 uA (2 or 10 times full scale)
for 60 us, with 1 us edges. The recovery time runs from the end of the
overload until v(out_p) - v(out_n) stays within 1 % of full scale of its
level before the overload. The figures below, in us, are
the overload_recovery row of the same run.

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
   * - 300 nA
     - 3.04
     - 3.86
     - 2.36
     - 2.42
     - 3.74
     - 2.43
     - 3.80
     - 2.29
   * - 1.5 uA
     - 8.80
     - 15.42
     - 3.45
     - 5.00
     - 11.25
     - 7.81
     - 8.87
     - 4.69

The slowest recovery is 15.4 us at slow after 10 times full scale. In a
hand run of the same bench at slow with the schematic core, in_lit fell to
-0.67 V during that overload, so the photodiode junction was forward
biased.
