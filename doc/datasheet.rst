.. ---------------------------------------------------------------------------
.. datasheet.rst  pipnirsfront datasheet
.. ---------------------------------------------------------------------------

======================
pipnirsfront datasheet
======================

1. Description
--------------

pipnirsfront is a pseudo-differential photodiode transimpedance front end in
IHP SG13G2 for the near-infrared spectroscopy channel of a wearable
tissue-oximetry sensor. Two matched complementary-inverter TIAs with rhigh
feedback resistors of about 1 Mohm take the lit photodiode and a covered dark
twin. A fully differential amplifier closed at a gain of 2 by rppd resistors
takes the difference of the two TIA outputs, so that supply and common-mode
disturbance cancel on chip, and gives a differential transimpedance of about
2 Mohm with an input noise near 0.2 pA/rtHz. Common-mode feedback holds the
outputs at 0.45 V against a current-mode bandgap reference, and a
self-biased beta multiplier biases every block. Gain and offset are
untrimmed, so the system calibrates absolute gain. A second range, chosen
by the logic-level pin rng, closes a branch of RF/7 beside each RF through
an NMOS switch at the TIA input. It divides the transimpedance by 8, to
about 0.24 Mohm for photocurrents up to 1.2 uA, with the same output swing.
A power-down pin, pd, turns every current source off between measurements
and holds the outputs at vss, and the chain is back within 20 us of its
release. A 5-bit current DAC set by the pins amb0 to amb4 cancels up to
1.39 uA of ambient photocurrent at the lit input, so that range 1's 150 nA
are left to the signal.
Every device is an sg13_lv transistor or a kit passive. The core (both
TIAs, their feedback resistors and range branches, and the FDA input pair),
the FDA and the CMFB are drawn and extracted.

2. Block diagram
----------------

The signal path runs from the two photodiode inputs through the TIAs and the
FDA's resistive gain network to the differential output.

::

               vdd (1.08 to 1.32 V, shared with logic)
                |
      +---------+---------------------------------------------+
      |  bias (beta multiplier) ---pbias, nbias---> all blocks |
      |  reference + refamp ------vref 0.45 V----> cmfb        |
      |  rng --[ctrl]--rng_on--> range switches, RF2 = RF/7    |
      |  pd  --[ctrl]--pd_on, pd_off--> power-down switches    |
      |                                                        |
      |  in_lit --+--[inverter]--tia_lit---Rin--+              |
      |           +----[RF 1 Mohm]----+         |  +-------+   |
      |                                         +--|  FDA  |---+-- out_p
      |  in_dark -+--[inverter]--tia_dark--Rin--+  | Rfb = |---+-- out_n
      |           +----[RF 1 Mohm]----+            | 2 Rin |   |
      |                                            +---+---+   |
      |                          cmfb <--- out_p, out_n | ctl  |
      +--------------------------------------------------------+
                |
               vss

3. Pins
-------

The top cell is the subcircuit pipnirsfront in circuit/pipnirsfront.sp. Its
pins are listed below in the order of the subcircuit's ports.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - in_lit
     - input
     - Cathode of the lit photodiode, whose anode is on vss. The photocurrent
       drawn from this pin raises v_od = out_p - out_n.
   * - in_dark
     - input
     - Cathode of the covered dark photodiode, matched to the lit one
   * - out_p, out_n
     - output
     - Differential output, common mode 0.45 V, for a load of up to 2 pF on
       each pin
   * - rng
     - input
     - Range select, a CMOS level from logic on the same rail. Low selects
       range 1 (about 2 Mohm), high selects range 2 (about 0.24 Mohm). It
       drives two small inverters (ctrl), whose second drives both range
       switches.
   * - pd
     - input
     - Power-down, a CMOS level from logic on the same rail. High turns off
       every current source and holds out_p and out_n at vss. The inputs
       are not held and drift toward vss. Low runs the chain, which is back
       within 1 % of its output within the wake-up time of section 5.
   * - amb0 to amb4
     - input
     - Code of the ambient DAC, amb4 the most significant bit, CMOS levels
       from logic on the same rail, static between measurements. The DAC
       sources the code times one LSB into in_lit (section 9). Low on every
       pin leaves in_lit as it is without the DAC.
   * - vdd
     - supply
     - 1.08 to 1.32 V, may be shared with digital logic
   * - vss
     - supply
     - Ground and substrate

4. Operating conditions
-----------------------

Every figure of this datasheet holds under the conditions below. The
photodiode is the bench model of benches/parts.sp (the kit's junction
diode made up to 10 pF with a shunt of 1 Gohm).

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage vdd
     - 1.08
     - 1.20
     - 1.32
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - Photocurrent, full scale, range 1
     - 0
     -
     - 150
     - nA
   * - Photocurrent, full scale, range 2
     - 0
     -
     - 1.2
     - uA
   * - Photodiode capacitance, each input
     -
     - 10
     -
     - pF
   * - Photodiode dark current, each input
     -
     - 1
     -
     - nA
   * - Load capacitance, each output
     -
     -
     - 2
     - pF

5. Electrical characteristics
-----------------------------

The figures come from two runs. Run S is the sign-off run of
signoff/pipnirsfront.toml (``make signoff`` in ``.ci/run`` on a clean clone,
folder build/signoff/pipnirsfront). It simulates the whole chain as
transistors, with all eight blocks extracted from their layouts, the ambient
DAC at code 0 for every row of this section, so its view reads "extracted". Run R is the
records run (``make records``, folder build/records). It fits the
error-and-noise model of pipnirsfront/model.py to transistor-level block
runs at each corner, and its view reads "model" where the figure comes from
the model and "extracted" where the model bench simulated the whole chain
itself. Run R was made before the bias, the reference, the refamp and ctrl
were drawn, with the core, the FDA and the CMFB extracted and those four
blocks as schematics. In run S the model rows that run R also gives moved
by at most one in their last printed digit. Min and
max are over the corners tt (1.20 V, 27 C), slow (ss, 1.08 V, -20 C, wcs
passives), fast (ff, 1.32 V, 85 C, bcs passives) and ss_cold_low_bcs (ss,
1.08 V, -20 C, bcs passives), and typ is tt. Rows marked "20 samples" are
over 20 fixed-seed mismatch samples at tt.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Run, view
   * - Transimpedance
     - 1 kHz
     - 1.409
     - 1.929
     - 2.502
     - Mohm
     - S ac, extracted
   * - Step transimpedance
     - 150 nA step
     - 1.418
     - 1.934
     - 2.510
     - Mohm
     - S func, extracted
   * - Step transimpedance, 20 samples
     - 150 nA step
     - 1.924
     - 1.945
     - 1.959
     - Mohm
     - S func, extracted
   * - -3 dB bandwidth
     -
     - 190.2
     - 234.4
     - 286.0
     - kHz
     - S ac, extracted
   * - Peaking
     - above the 1 kHz level
     -
     - 0.0
     - 0.0
     - dB
     - S ac, extracted
   * - Rise time, 10 to 90 %
     - 15 nA step
     - 1.20
     - 1.48
     - 1.82
     - us
     - R step, extracted
   * - Settling to 1 %
     - 15 nA step
     - 2.59
     - 3.18
     - 3.91
     - us
     - R step, extracted
   * - Input noise density
     - 10 kHz
     - 0.170
     - 0.217
     - 0.288
     - pA/rtHz
     - S noise, extracted
   * - Input noise
     - 1 Hz to 150 kHz
     - 71.4
     - 88.1
     - 114.1
     - pA rms
     - R, model
   * - THD
     - 150 nA peak, 10 kHz
     - -62.9
     - -59.6
     - -57.7
     - dBc
     - S thd, extracted
   * - Static linearity error
     - 0 to 150 nA, % of full-scale output
     -
     - 0.039
     - 0.061
     - %
     - R, model
   * - Static linearity error
     - 0 to 300 nA, % of full-scale output
     -
     - 0.392
     - 0.430
     - %
     - R, model
   * - Gain change after a calibration at 27 C
     - -20 to 85 C, worst of each corner
     - -9.02
     -
     - -8.06
     - %
     - R, model
   * - Output common mode
     -
     - 0.441
     - 0.444
     - 0.446
     - V
     - S op, extracted
   * - Output common mode, 20 samples
     -
     - 0.434
     - 0.443
     - 0.464
     - V
     - S op, extracted
   * - Differential output offset, 20 samples
     - sigma 2.37 mV
     - -3.46
     - 0.02
     - 3.87
     - mV
     - S op, extracted
   * - Supply rejection, 20 samples
     - 100 kHz
     - 56.0
     - 61.4
     - 71.2
     - dB
     - S psrr, extracted
   * - Supply rejection, 20 samples
     - 1 MHz
     - 53.7
     - 60.2
     - 68.6
     - dB
     - S psrr, extracted
   * - Output spur, 20 samples
     - 20 MHz square-wave aggressor on vdd
     - -98.3
     - -97.1
     - -94.8
     - dBV
     - S aggressor, extracted
   * - Power
     - tt
     -
     - 130.1
     -
     - uW
     - S op, extracted
   * - Start-up after a supply ramp
     - 10 us and 1 ms ramps
     - 0.0
     - 4.9
     - 6.4
     - us
     - S startup, extracted
   * - Phase margin, TIA loop
     -
     - 91.3
     - 91.6
     - 92.0
     - deg
     - S stb, extracted
   * - Phase margin, FDA loop
     -
     - 70.5
     - 76.5
     - 78.0
     - deg
     - S stb, extracted
   * - Phase margin, CMFB loop
     -
     - 65.4
     - 70.4
     - 72.0
     - deg
     - S stb, extracted
   * - Phase margin, reference loop
     -
     - 64.4
     - 64.4
     - 65.7
     - deg
     - S stb, extracted
   * - Model against transistors
     - transimpedance, 1 kHz to 150 kHz
     -
     - 0.015
     - 0.026
     - dB
     - R model bench, model and extracted

The typical values of the rows with 20 samples are their means. The static
linearity error is the distance from the least-squares line over 0 to
150 nA, in % of the full-scale output. Over both spans it is worst at fast.
The records run gives every figure of the model at each corner and
temperature in doc/model_records.rst. At the four crossings of
records/crossings.toml (``make crossings``, extracted) the model agrees
with the transistors within 0.028 dB in range 1 and 0.0018 dB in range 2,
and its range-1 bandwidth is 186.6 kHz at worst (ff, 1.32 V, 85 C, wcs
passives). Every range-2 row is met at those crossings too
(doc/crossings.rst).

In range 2 (rng high) the characteristics below hold, from the same run S
and corners. The range change time runs from the edge of rng until v_od
stays within 1 % of its new level, the worse of the two edges at each
corner. Range 2 has no supply rejection row, because it lowers each TIA's
output impedance and leaves the FDA's paths as in range 1.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Run, view
   * - Transimpedance
     - 1 kHz
     - 0.1739
     - 0.2380
     - 0.3092
     - Mohm
     - S ac, extracted
   * - -3 dB bandwidth
     -
     - 993
     - 1252
     - 1560
     - kHz
     - S ac, extracted
   * - Peaking
     - above the 1 kHz level
     -
     - 0.0
     - 0.0
     - dB
     - S ac, extracted
   * - Input noise density
     - 10 kHz
     - 0.82
     - 1.10
     - 1.55
     - pA/rtHz
     - S noise, extracted
   * - THD
     - 0.6 uA (1 - cos), 10 kHz
     - -76.9
     - -68.0
     - -63.0
     - dBc
     - S thd, extracted
   * - Phase margin, TIA loop
     -
     - 88.6
     - 89.2
     - 90.0
     - deg
     - S stb, extracted
   * - Phase margin, FDA loop
     -
     - 77.8
     - 82.5
     - 85.3
     - deg
     - S stb, extracted
   * - Range change time
     - rng either way, 75 nA, to 1 % of the new level
     - 2.44
     - 3.01
     - 3.69
     - us
     - S rangechange, extracted
   * - RF2 branch, switch included
     - RF over R_F2
     - 6.947
     - 6.974
     - 6.976
     -
     - S model bench, extracted
   * - Model against transistors, range 2
     - transimpedance, 1 kHz to 150 kHz
     -
     - 0.0012
     - 0.0014
     - dB
     - S model bench, model and extracted

With pd high every current source is off and the outputs sit at vss. The
characteristics below come from the same run S and corners. The power-down
bench settles the chain with 75 nA on in_lit, then holds pd high for 50 us
and low for 50 us, three times. The current is the mean supply current over
10 us that end 1 us before each release, and the wake-up time runs from the
falling edge of pd until v_od stays within 1 % of its level before the
first power-down. Both are the worst of the three cycles. The start-up
after pd is timed from the release of pd, 50 us after a supply ramp of
10 us or 1 ms with pd high, until the supply current and vref stay within
1 % of their final values, the worse of the two ramps.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Run, view
   * - Supply current in power-down
     - pd high, 75 nA on in_lit
     - 0.90
     - 7.2
     - 195
     - nA
     - S powerdown, extracted
   * - Wake-up time
     - pd released, 75 nA, to 1 % of v_od
     - 4.68
     - 7.45
     - 10.96
     - us
     - S powerdown, extracted
   * - vref after each wake-up
     - 50 us after the release of pd
     - 0.4482
     - 0.4495
     - 0.4512
     - V
     - S powerdown, extracted
   * - Start-up after pd
     - ramp with pd high, then pd released
     - 6.56
     - 9.14
     - 9.80
     - us
     - S startup_pd, extracted

The photodiode inputs are not held in power-down. The photocurrent and the
dark current pull them toward vss, and on wake-up each inverter recharges
its input through RF before the loop settles, which is most of the wake-up
time at slow (figure below). A hold would draw supply current in power-down
and would put a switch on the two nodes whose noise and matching set the
transimpedance rows. With 150 nA the wake-up at slow is 12.37 us (hand run
of the power-down bench, ``signoff sim`` with iphoto=150n, extracted).

6. Typical characteristics
--------------------------

The curves below are drawn by doc/plots.py and doc/wakeup.py from run R at
tt, slow and fast. The model is drawn as lines over the transistors of the
same run as markers.

.. figure:: zt.png

   Transimpedance against frequency in range 1 (solid) and range 2
   (dash-dot), and the model's error in dB against the 0.5 dB agreement
   limit of the specification (run R, model over the extracted chain).

.. figure:: noise.png

   Input-referred noise density at tt, the model's total and each group's
   share over the whole chain's .noise (run R, model over the extracted chain).
   The FDA's flicker noise dominates below 2.4 kHz and the feedback resistors
   above it.

.. figure:: step.png

   Response to a 15 nA photocurrent step from rest (run R, model over the
   extracted chain). The step settles with no overshoot.

.. figure:: wakeup.png

   Wake-up from power-down with 75 nA on in_lit, the first of the three
   cycles of the power-down bench (run R, extracted). The output stays
   at vss until the bias and the reference are up, overshoots while each
   inverter recharges its input through RF, and then settles.

7. Error budget
---------------

The tables below are printed by doc/budget.py from run R and come from the
model, with its parameters from the transistor-level block runs of each
corner. The offset and supply rows use the model bench's 20 mismatch samples
at tt, which split each figure into the TIA pair's share and the FDA's.

7.1 Gain error and drift
~~~~~~~~~~~~~~~~~~~~~~~~

The transimpedance at 1 kHz is the product of 2 R_F, the lit TIA's loop
factor A/(1 + A), the FDA's ratio H/2 and the dark share 1 - delta, by which
the summing nodes move the dark TIA's output. The loop gain of about 19 costs
5 %, and the FDA ratio and the dark share cost about 1 % each. Each factor is
given below as its error from the ideal value.

.. list-table::
   :header-rows: 1

   * - Factor
     - tt
     - slow
     - fast
     - ss_cold_low_bcs
   * - 2 R_F (Mohm)
     - 2.0651
     - 2.6694
     - 1.5231
     - 1.7644
   * - Loop gain A/(1+A) (%)
     - -5.01
     - -4.69
     - -5.71
     - -4.74
   * - FDA ratio H/2 (%)
     - -0.91
     - -0.82
     - -1.14
     - -0.83
   * - Dark share 1 - delta (%)
     - -0.78
     - -0.84
     - -0.74
     - -0.84
   * - Z_t at 1 kHz (Mohm)
     - 1.9286
     - 2.5021
     - 1.4092
     - 1.6528
   * - Z_t against 2 Mohm (%)
     - -3.57
     - +25.10
     - -29.54
     - -17.36

The spread over the corners is almost all the rhigh sheet resistance and its
temperature coefficient, as the factors' changes against tt show below.

.. list-table::
   :header-rows: 1

   * - Factor
     - slow (%)
     - fast (%)
     - ss_cold_low_bcs (%)
   * - R_F
     - +29.27
     - -26.25
     - -14.56
   * - Loop gain
     - +0.34
     - -0.74
     - +0.29
   * - FDA ratio
     - +0.08
     - -0.23
     - +0.07
   * - Dark share
     - -0.06
     - +0.04
     - -0.06
   * - Z_t
     - +29.73
     - -26.93
     - -14.30

After a one-point gain calibration at 27 C, the gain still moves with
temperature, by the largest changes over -20 to 85 C listed below for each
process and supply. R_F drifts by about -0.15 %/C and sets the drift, so a
system that needs better than about 9 % over the range must calibrate near
its working temperature or correct for it.

.. list-table::
   :header-rows: 1

   * - Process and supply
     - R_F (%)
     - Loop gain (%)
     - FDA ratio (%)
     - Dark share (%)
     - Z_t (%)
   * - tt
     - -8.17
     - -0.52
     - -0.12
     - +0.00
     - -8.75
   * - slow
     - -8.51
     - -0.47
     - -0.09
     - +0.01
     - -9.02
   * - fast
     - -7.75
     - -0.76
     - -0.20
     - +0.01
     - -8.65
   * - ss_cold_low_bcs
     - -7.57
     - -0.44
     - -0.10
     - +0.01
     - -8.06

7.2 Range ratio
~~~~~~~~~~~~~~~

RF2 is a seventh of RF in each material, so the ratio of the two ranges
rests on strip lengths and not on sheet resistance. The model's ratio of
the transimpedances at 1 kHz is listed below at each corner. It lies 1.2 to
1.3 % above 8, because the switch's on-resistance adds to RF2 and the loop
gain of range 2 is lower, and it moves by at most 0.13 % over the corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - ss_cold_low_bcs
   * - Z_t, range 1 (Mohm)
     - 1.9286
     - 2.5021
     - 1.4092
     - 1.6528
   * - Z_t, range 2 (Mohm)
     - 0.2380
     - 0.3091
     - 0.1739
     - 0.2040
   * - Range ratio
     - 8.1047
     - 8.0942
     - 8.1024
     - 8.1027
   * - Ratio against 8 (%)
     - +1.31
     - +1.18
     - +1.28
     - +1.28
   * - Ratio against tt (%)
     - +0.00
     - -0.13
     - -0.03
     - -0.03

A gain calibrated in one range at 27 C therefore holds in the other to
about 0.1 % over -20 to 85 C. The change of the ratio from its 27 C value is
listed below for each process and supply, from the temperature runs of run
R (folders CORNER_temp_T, zt_1k over zt_1k_range2 of the model bench).

.. list-table::
   :header-rows: 1

   * - Process and supply
     - -20 C (%)
     - 0 C (%)
     - 50 C (%)
     - 85 C (%)
   * - tt
     - -0.07
     - -0.04
     - +0.03
     - +0.05
   * - slow
     - -0.06
     - -0.03
     - +0.03
     - +0.06
   * - fast
     - -0.08
     - -0.04
     - +0.02
     - -0.09
   * - ss_cold_low_bcs
     - -0.04
     - -0.02
     - +0.02
     - +0.03

7.3 Offset
~~~~~~~~~~

The differential output offset at rest is split into the TIA pair's share,
the FDA's gain times the difference of the two TIA outputs (inverter
threshold and RF mismatch with the 1 nA dark current), and the FDA's share,
the rest (input pair, loads, gain network and common-mode loop). The FDA
holds about three quarters of the offset power.

.. list-table::
   :header-rows: 1

   * - Share
     - Mean (mV)
     - Sigma (mV)
     - Sigma at the input (nA)
   * - TIA pair
     - -0.01
     - 1.22
     - 0.63
   * - FDA
     - +0.03
     - 2.17
     - 1.12
   * - Total
     - +0.02
     - 2.37
     - 1.23

7.4 Noise
~~~~~~~~~

Each group's input-referred noise and its share of the noise power are
listed below, at 10 kHz and integrated from 1 Hz to 150 kHz. The two
feedback resistors dominate everywhere. The FDA's flicker noise and the
inverters add most of the rest of the integrated noise, and the common-mode
loop, bias and reference add nothing that the differential output sees.

.. list-table::
   :header-rows: 1

   * - Group
     - tt
     - slow
     - fast
     - ss_cold_low_bcs
   * - Feedback resistors RF (pA/rtHz at 10 kHz)
     - 0.179 (69 %)
     - 0.145 (72 %)
     - 0.228 (63 %)
     - 0.178 (66 %)
   * - Inverters
     - 0.036 (3 %)
     - 0.028 (3 %)
     - 0.051 (3 %)
     - 0.037 (3 %)
   * - FDA transistors
     - 0.092 (18 %)
     - 0.066 (15 %)
     - 0.133 (22 %)
     - 0.100 (21 %)
   * - FDA gain resistors
     - 0.071 (11 %)
     - 0.052 (9 %)
     - 0.101 (12 %)
     - 0.072 (11 %)
   * - CMFB, bias and reference
     - 0.000 (0 %)
     - 0.000 (0 %)
     - 0.000 (0 %)
     - 0.000 (0 %)
   * - Total (pA/rtHz at 10 kHz)
     - 0.216
     - 0.170
     - 0.287
     - 0.219
   * - Feedback resistors RF (pA rms, 1 Hz to 150 kHz)
     - 69.4 (62 %)
     - 56.1 (62 %)
     - 88.3 (60 %)
     - 69.0 (62 %)
   * - Inverters
     - 33.1 (14 %)
     - 30.6 (18 %)
     - 37.7 (11 %)
     - 30.1 (12 %)
   * - FDA transistors
     - 32.3 (13 %)
     - 23.6 (11 %)
     - 46.9 (17 %)
     - 35.1 (16 %)
   * - FDA gain resistors
     - 28.5 (10 %)
     - 21.4 (9 %)
     - 40.2 (12 %)
     - 28.4 (11 %)
   * - CMFB, bias and reference
     - 0.1 (0 %)
     - 0.0 (0 %)
     - 0.1 (0 %)
     - 0.1 (0 %)
   * - Total (pA rms, 1 Hz to 150 kHz)
     - 88.1
     - 71.4
     - 114.1
     - 87.7

7.5 Supply rejection
~~~~~~~~~~~~~~~~~~~~

A matched chain rejects the supply by its symmetry, so the supply gain at
100 kHz is set by mismatch. It is split below into the TIA pair's share, the
FDA's gain times the difference of the two TIA outputs' supply gains, and
the FDA's share. The TIA pair's mismatch sets the rejection. The worst
sample, 1.795 mV/V, matched the 54.9 dB that the psrr bench of the sign-off
run gave for the same seed before the ambient DAC was added (56.0 dB at
worst in run S).

.. list-table::
   :header-rows: 1

   * - Share
     - Rms (mV/V)
     - Worst (mV/V)
     - Rejection of the rms (dB)
   * - TIA pair mismatch
     - 1.001
     - 1.738
     - 60.0
   * - FDA
     - 0.267
     - 0.580
     - 71.5
   * - Total
     - 1.121
     - 1.795
     - 59.0


8. Layout
---------

Every block is drawn from the kit's PCells, and the reference's diodes
from the kit's fixed npn13G2 cell, by one gdstk script each in layout/.
Each block passes the kit's KLayout DRC with no error and LVS with a match,
and has a sign-off configuration in signoff/ with one row on the block
alone at tt, slow and fast, on its extracted netlist (run S's ``make
signoff``). The refamp shares the reference's configuration and row. The table below gives each block's row, its area, the
wiring capacitance that the extraction adds (sign-off's CELL.wiring_fF)
against the estimated wire loads that it replaced, and LU.b, the largest
distance from N+ active outside an n-well to a substrate tie, measured on
every point by pipnirsfront/latchup.py (limit 20 um).

.. list-table::
   :header-rows: 1

   * - Block
     - Row
     - tt
     - slow
     - fast
     - Area (um2)
     - Wiring (fF)
     - Wire loads before (fF)
     - LU.b (um)
   * - core
     - lit TIA alone at 1 kHz, one Rin unit as load, 0.65 to 1.35 Mohm
     - 0.973
     - 1.261
     - 0.713
     - 13,773
     - 454
     - 10
     - 11.63
   * - fda
     - gain at 1 kHz from its inputs, TIAs as 2.26 kOhm sources, 1.96 to
       2.01
     - 1.9819
     - 1.9835
     - 1.9773
     - 13,994
     - 388
     - 30
     - 3.54
   * - cmfb
     - output common mode less vref at rest, -10 to 10 mV
     - -5.52
     - -5.15
     - -8.10
     - 2,334
     - 126
     - 15
     - 2.29
   * - bias
     - current of one pbias copy after a 10 us ramp, one copy on each
       line, 3.2 to 8.0 uA
     - 5.02
     - 3.36
     - 7.63
     - 4,402
     - 78
     - 14
     - 3.04
   * - reference
     - vref after a 10 us ramp, bias and ctrl as schematics, 0.438 to
       0.462 V
     - 0.4495
     - 0.4512
     - 0.4495
     - 23,999
     - 1,100
     - 19
     - 6.13
   * - refamp
     - none of its own, extracted in the reference's row
     -
     -
     -
     - 1,380
     - 80
     - 4
     - 8.06
   * - ctrl
     - rng pin to rng_on at half the supply, both range switches as
       load, worse edge, at most 1000 ps
     - 274
     - 439
     - 187
     - 85
     - 6
     - 2
     - 1.76

The FDA's and the CMFB's rows come from benches/fda_loop.sp. One core
inverter with its input on its output sets the TIA's rest level at each
corner, and each FDA input is driven from it through 2.26 kOhm, the TIA's
closed-loop output impedance at 1 kHz at tt (2.0 to 2.7 kOhm over the
corners, from a hand run of the ac deck with a test current into tia_lit,
core extracted and the other blocks as schematics). The core's input pair, the bias block and the other of the two
blocks run as schematics, with 2 pF loads and an ideal 0.45 V in place of
vref. The gain error of 0.8 to 1.1 % is the FDA's loop gain of about
40 dB.

The bias row holds the beta multiplier's current, which follows rppd and
the NMOS threshold over the corners, to a window about 5 % wider at each
end than the corners give. The reference row holds vref to the 12 mV that
the output common-mode budget gives the reference. The ctrl row shows that
rng_on is driven, with the right sense, by the second inverter; a line
taken from the wrong inverter reads about 30 ns.

Every matched group is drawn common centroid or interdigitated with end
dummies, and a dummy's every terminal is on one net. In the FDA the 24
strips of the six gain units lie in one rppd row, both halves interleaved
and each unit symmetric about the row's centre, with every net of the
array on a Metal2 track of its own in a channel above or below the row.
The load pair (six fingers a side), the second-stage pair and the row of
PMOS sources (the tail between the two second-stage sources) follow, and
the Miller and lead capacitors are mirror-image pairs. In the CMFB the
averaging strips lie A B B A A B B A, and the error pair and the ctl and
rdio diodes A B B A. The gain unit and the averaging resistor have four
strips, the loads and diodes fingers of 1.25 um and the second stage two
fingers of 3 um a side, so that every group has an even count.

In the bias the K = 4 device and its unit are one row of equal 2 um
fingers, D F F L F F D, and the pbias diode and its copy a pair in one
n-well. The reference's 200 npn13G2 cells form an array of 10 by 20 with
the eight unit cells inside it, point-symmetric about its centre, and both
capacitors over it. The array is written as eight devices of Nx=24, so that
the extraction keeps the unit's eight cells as eight devices. Its four
resistors are 60 rppd strips of one 46 um unit (R1 4, R2a 25, R2b 22, R3 9)
in one row between two dummies, each resistor's centroid within 0.06 strip
of the row's centre, and the three branch PMOS are two-finger cells
A B C C B A A B C C B A with a dummy finger at each end. The refamp's input
pair is D A B B A D in fingers of 4 um and its mirror D M O O M M O O M D.
The ctrl buffers are four inverters in a row. The diode array has no ring
of dummy cells. The extraction keeps a dummy npn13G2 as a device with
self-heating on and every terminal on vss, and 64 such dummies kept
ngspice's Newton from converging from the nodesets of the model's decks,
so the array's outer cells surround the unit cells instead.

The channel tracks put about 77 fF on the inner nodes of the gain units,
which lagged the FDA's feedback factor near its crossover and took 2.4 to
2.9 deg of its phase margin. The lead capacitor across each Rfb went from
97 to 150 fF to take that lag up, and the FDA's margin is 70.5 deg at worst
(section 5).

The kit draws every device's mismatch on its own and models no gradient,
so a mismatch run compares the spread of the drawn FDA's devices with the
schematic's and does not judge the common-centroid placement. Over 20
samples at tt the gain's sigma is 0.0042 (0.21 %) on the drawn FDA (stretch
row fda_gain_sigma of signoff/fda.toml) and 0.0031 (0.16 %) with the FDA as
schematic (``signoff sim signoff/fda.toml fda_loop --corner tt
--schematic``). The drawn FDA holds its devices as single fingers and
strips in another order, so the two runs draw differently, and a sigma
from 20 samples is known to about 16 %. The two differ by about two such
errors.

.. figure:: core_layout.png

   Layout of the core: both inverter TIAs, their common-centroid feedback
   resistors with the range-2 strips in the same rows, the two range
   switches and the interdigitated FDA input pair (build/gds/core.gds, drawn
   by layout/core.py, picture by layout/plot.py).

.. figure:: fda_layout.png

   Layout of the FDA: from the top, the gain row of 24 rppd strips with its
   two track channels, the Cf pair, the PMOS sources, the second stage with
   the power-down switches at its ends, the loads, and the Miller pair with
   the zero resistors between them (build/gds/fda.gds, drawn by
   layout/fda.py, picture by layout/plot.py).

.. figure:: cmfb_layout.png

   Layout of the CMFB: the averaging strips and the degeneration pair on
   top, the error pair and the tail below them, the ptap row and the
   diodes along the bottom (build/gds/cmfb.gds, drawn by layout/cmfb.py,
   picture by layout/plot.py).

.. figure:: bias_layout.png

   Layout of the bias: the PMOS pair in its n-well, the NMOS row with the
   start-up and power-down devices at its end, the rppd source resistor and
   both decoupling capacitors (build/gds/bias.gds, drawn by layout/bias.py,
   picture by layout/plot.py).

.. figure:: reference_layout.png

   Layout of the reference: the diode array of 200 npn13G2 cells at the
   bottom with both capacitors over it, the row of 62 rppd strips, the
   branch PMOS on top and the start-up devices at the right
   (build/gds/reference.gds, drawn by layout/reference.py, picture by
   layout/plot.py).

.. figure:: refamp_layout.png

   Layout of the refamp: the PMOS mirror row on top, the interdigitated
   input pair below it and the tail at the bottom (build/gds/refamp.gds,
   drawn by layout/refamp.py, picture by layout/plot.py).

.. figure:: ctrl_layout.png

   Layout of ctrl: the range and power-down buffers, one inverter a
   column (build/gds/ctrl.gds, drawn by layout/ctrl.py, picture by
   layout/plot.py).

.. figure:: ambdac_layout.png

   Layout of the ambient DAC: the column of 104 unit-width fingers (lit
   and twin units and the line diode, between dummies) with the steering
   pairs and code buffers beside it, the vcasp ladder in its n-well, the
   bias row and the two capacitors (build/gds/ambdac.gds, drawn by
   layout/ambdac.py, picture by layout/plot.py).

9. Ambient-light cancellation
-----------------------------

The ambient DAC (ambdac) sources a current into in_lit that cancels the DC
photocurrent of ambient light and of LED light returned unmodulated, so that
range 1's 150 nA of full scale is left to the signal. A PMOS copy of the
reference's branch current (pgate) feeds an NMOS mirror and a cascoded sink,
which sets the line, a PMOS diode of 40 unit widths. The 31 unit PMOS of
0.3 um by 36 um sit on the line in binary groups of 1, 2, 4, 8 and 16, each
unit its own device, and run whenever the chain is up. A PMOS pair steers
each group's current to in_lit or to a dump diode, so the line never moves
with the code, and the pair's on level, vcasp, follows vdd through a filter
so that the units' drains follow their sources. A twin array of 31 units
with the same pairs sits on in_dark, always steered to the dump, so both
inputs carry the same junctions and leakage. The code pins enter through a
NAND with pd_off, so in power-down every group is steered to the dump, and
the line is pulled to vdd. A timer on nbias holds vcasp's filter shorted
after a supply ramp or a release of pd, for about 7 us at tt once the bias
is up.

The currents of a few codes are given below, from the ambdac bench of the
sign-off run (``make signoff``, every block extracted), the DAC with its
bias, reference, refamp and ctrl and its outputs at the TIA input's rest
level.

.. list-table::
   :header-rows: 1

   * - Code
     - tt (nA)
     - slow (nA)
     - fast (nA)
     - ss_cold_low_bcs (nA)
   * - 1
     - 50.2
     - 45.0
     - 56.5
     - 54.8
   * - 8
     - 401.0
     - 359.1
     - 450.5
     - 438.1
   * - 15
     - 752.2
     - 673.7
     - 844.9
     - 821.8
   * - 16
     - 801.1
     - 717.2
     - 899.6
     - 874.9
   * - 24
     - 1202.0
     - 1076.3
     - 1349.9
     - 1313.0
   * - 31
     - 1553.2
     - 1390.9
     - 1744.0
     - 1696.8

The characteristics of the DAC and of the chain with ambient cancelled are
listed below. The chain's rows run on the ambtrim bench, which finds by a
binary search on the sign of v_od, one operating point a bit, the largest
code that does not over-cancel the ambient, and then runs the chain at that
code (codes 19, 22, 17 and 18 for 1.0 uA at tt, slow, fast and
ss_cold_low_bcs in run S, leaving 48, 13, 44 and 15 nA). The residual left
by the search lies between 0 and one LSB.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Limit
     - Unit
   * - LSB, largest step
     - every corner
     - 44.99
     - 50.28
     - 56.60
     - at most 75
     - nA
   * - LSB, largest step
     - tt, 20 samples
     - 47.37
     -
     - 55.47
     - at most 75
     - nA
   * - DNL, worst of 31 steps
     - every corner; 20 samples at tt
     -
     - 0.025
     - 0.104
     - at most 0.5
     - LSB
   * - Full scale, code 31
     - DAC configuration, tt, slow, fast
     - 1.391
     - 1.553
     - 1.744
     - at least 1.2
     - uA
   * - Supply sensitivity of the DAC current at 100 kHz
     - code 31, tt, slow, fast
     - 3.66
     - 4.37
     - 5.75
     -
     - %/V
   * - DAC's share of input noise at 10 kHz
     - 1.2 uA cancelled
     - 1.47
     - 1.58
     - 1.72
     - at most 0.35, not met
     - pA/rtHz
   * - THD of 37.5 nA (1 - cos 2 pi 10 kHz t)
     - 1.0 uA cancelled
     -
     - -65.7
     - -63.1
     - at most -40
     - dBc
   * - Supply rejection at 100 kHz
     - 1.0 uA cancelled
     - 18.6
     - 23.5
     -
     - at least 34, not met
     - dB
   * - Settling after a code step from 0, v_od within 3 mV
     - 1.0 uA cancelled
     -
     - 4.98
     - 10.18
     - at most 20
     - us
   * - Wake-up, v_od within 1 %
     - 1.0 uA cancelled, 75 nA on top, rng high for 4 us
     -
     - 6.34
     - 7.16
     - at most 20
     - us
   * - Supply current in power-down
     - 1.0 uA of ambient
     -
     - 7.3
     - 195.5
     - at most 1000
     - nA

The wake-up with ambient present must follow one sequence. In power-down
the ambient current still flows and pulls in_lit to the photodiode's forward
clamp, so pd is released with rng high, and rng is returned low 4 us after
the release. The input then recharges through RF/8, and v_od is within 1 %
of its settled value 5.5 to 7.2 us after the release.

The DAC's noise with 1.2 uA cancelled is 2.4 to 2.8 times the shot noise of
the current that it cancels (0.62 pA/rtHz), so it is the largest input noise
whenever ambient is cancelled. Its units alone give about 0.42 pA/rtHz at
fast, and the current of any copy of pgate carries the reference's own
noise, a relative 1.06e-6 /rtHz at 10 kHz, which no mirror removes. A
filter that removes it at 10 kHz needs hundreds of Mohm against the
gates' leakage. The model's figure, which counts the reference's share
too, is 1.91 pA/rtHz at tt and 1.83 at fast. The supply rejection with
ambient cancelled is set by pgate, which does not follow vdd at 100 kHz.
Both rows are listed as unmet in signoff/pending, with three recorded
attempts each in the design failures, sections 45 to 47.
