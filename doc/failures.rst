.. ---------------------------------------------------------------------------
.. failures.rst  Design failures met and their fixes
.. ---------------------------------------------------------------------------

==========================
pipnirsfront design failures
==========================

Each entry gives what failed, the cause, and the fix. Figures name the run
that showed them.

1. Wide single fingers lose current
-----------------------------------

A 36u/2u PMOS head source with one finger carried 3.7 uA beside a 10u/2u
diode at 5 uA, where 18 uA was meant (hand run at tt, schematic). The kit's
sg13_lv model loses current on fingers wider than about 10 um and shifts its
threshold on narrow ones. Every mirror now repeats 10 um fingers of its
reference (or the reference's own finger), and the gm/ID tables are swept at
10 um fingers.

2. Standing common-mode error from unmatched mirror fingers
-----------------------------------------------------------

The output common mode sat 18 mV above vref at tt with an ideal reference
(hand run, schematic). The CMFB's 3u/4u ctl diode and the FDA's 8u/4u loads
had different finger widths, so the narrow-width shift gave a 3.3:1 mirror
instead of 2.67:1, and the error amplifier had to unbalance by a third to
make up for it. The loads are now three fingers of the ctl diode and the
two tails are 3 and 1 pbias units, so the loop balances at an exact ratio.
The error fell to 3.5 mV at tt.

3. Inverter open-loop gain below the planned 40
-----------------------------------------------

The plan asked for an inverter gain of at least 40. The sg13_lv NMOS reaches
a gm/gds of only 25 to 30 at the inverter's Vds of 0.15 to 0.3 V, and it
barely improves from L = 1 um to 4 um (gm/ID table, tt, 27 C), so with
Rin = 100 kOhm on the output the gain is about 17. A cascode does not fit
under an output that rests at 0.24 V. RF is set so that the slow and fast
ends of the transimpedance window keep equal margin with the real loop gain,
and the model carries the loop-gain term.

4. ngspice comparisons in a control block
-----------------------------------------

``let live = idle > 50u`` in the psrr bench wrote a file named ``50u``
instead of comparing, because ``>`` redirects output in the control
language, so the live check was silently undefined. Every comparison in the
benches now uses ``gt``, ``lt`` and ``eq``.

5. Expressions in transient measures
------------------------------------

``meas tran vocm avg '(v(out_p)+v(out_n))/2'`` failed with "no such vector"
in the op bench. Measures in a control block take vectors only, so every
expression is first made a vector with ``let``.
