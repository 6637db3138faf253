# pipnirsfront

pipnirsfront is a pseudo-differential photodiode transimpedance front end in
IHP SG13G2 for the near-infrared spectroscopy channel of a wearable
tissue-oximetry sensor. Two matched inverter TIAs take the lit photodiode and
a covered dark twin, and a fully differential amplifier (FDA) with a
resistive gain of 2 takes their difference, so supply and common-mode
disturbance cancel on chip. A common-mode feedback loop holds the outputs at
0.45 V, and a beta-multiplier bias and a 0.45 V current-mode bandgap supply
every block. Every device is an sg13_lv transistor or a kit passive (npn13G2
only as the reference's diodes). The supply is 1.08 to 1.32 V over -20 to
85 C. A logic-level range pin, rng, closes a second feedback branch of
RF/7 beside each RF through an NMOS switch at the TIA input, which divides
the transimpedance by 8 for photocurrents up to 1.2 uA. A second pin, pd,
powers the chain down to a supply current under 1 uA. Five code pins,
amb0 to amb4, set a current DAC that cancels up to 1.39 uA of ambient
photocurrent at in_lit in steps of at most 57 nA.

```
            vdd (1.2 V, shared with logic)
             |
   +---------+-----------------------------------------+
   |  bias (beta multiplier) --pbias/nbias--> all      |
   |  reference + refamp ------vref (0.45 V)--> cmfb   |
   |  rng --[ctrl]--rng_on--> switches to RF2 = RF/7   |
   |  pd  --[ctrl]--pd_on/off--> power-down switches   |
   |  amb0..4 --[ambdac]--> current into in_lit        |
   |                                                   |
   |  in_lit --[inverter]--tia_lit--Rin--+             |
   |     +-----[RF 1 MOhm]-----+          |  +-----+   |
   |                                     +--| FDA |--+-- out_p
   |  in_dark -[inverter]--tia_dark--Rin-+  | x2  |--+-- out_n
   |     +-----[RF 1 MOhm]-----+            +--+--+   |
   |                                           | ctl  |
   |                           cmfb <--out_p/out_n    |
   +---------------------------------------------------+
```

## 1. Results

The tables below give the figures of the sign-off run of
`signoff/pipnirsfront.toml` (`make signoff`). Every bench of that run
simulates the whole chain with all eight blocks (core, FDA, CMFB, bias,
reference, refamp and ctrl) extracted from their layouts (capacitance only,
Magic through `signoff`), so the column View reads "extracted" for each
figure. The corners are tt
(1.20 V, 27 C), slow (ss, 1.08 V, -20 C, wcs) and fast (ff, 1.32 V, 85 C,
bcs), and the project's own corner ss_cold_low_bcs (ss, 1.08 V, -20 C,
bcs), a crossing of the ranges that is kept in sign-off because its
operating point once failed to converge. The specification's rows run in
range 1 (rng low).

| Row | Limit | tt | slow | fast | ss_cold_low_bcs | View |
|---|---|---|---|---|---|---|
| Transimpedance at 1 kHz (ac) | 1.3 to 2.7 Mohm | 1.929 | 2.502 | 1.409 | 1.653 | extracted |
| Step transimpedance, whole chain (func) | 1.3 to 2.7 Mohm | 1.934 | 2.510 | 1.418 | 1.656 | extracted |
| -3 dB bandwidth (ac) | >= 150 kHz | 234.2 | 190.1 | 284.0 | 285.8 | extracted |
| Peaking (ac) | <= 1 dB | 0.0 | 0.0 | 0.0 | 0.0 | extracted |
| Input noise at 10 kHz (noise) | <= 0.35 pA/rtHz | 0.217 | 0.170 | 0.288 | 0.220 | extracted |
| Input noise at 10 kHz, own bound (noise, stretch) | <= 0.25 pA/rtHz | 0.217 | 0.170 | 0.288, unmet | 0.220 | extracted |
| THD, 150 nA peak at 10 kHz (thd) | <= -40 dBc | -59.6 | -57.8 | -57.7 | -62.9 | extracted |
| Output common mode (op) | 0.42 to 0.48 V | 0.444 | 0.446 | 0.441 | 0.441 | extracted |
| Power (op) | <= 180 uW at tt | 130.1 | | | | extracted |
| Start-up after 10 us and 1 ms ramps (startup) | <= 20 us | 4.9 | 6.4 | 3.6 | 3.1 | extracted |
| Phase margin, TIA loop (stb) | >= 45 deg | 91.6 | 91.6 | 92.0 | 91.3 | extracted |
| Phase margin, FDA loop (stb) | >= 45 deg, own row >= 60 deg | 76.5 | 78.0 | 74.1 | 70.5 | extracted |
| Phase margin, CMFB loop (stb) | >= 45 deg | 70.4 | 72.0 | 67.3 | 65.4 | extracted |
| Phase margin, reference loop (stb) | >= 45 deg | 64.4 | 65.7 | 64.5 | 64.5 | extracted |
| Model against transistors, 1 to 150 kHz (model) | <= 0.5 dB | 0.015 | 0.025 | 0.010 | 0.008 | model over extracted |
| Transimpedance at 1 kHz (model) | 1.3 to 2.7 Mohm | 1.929 | 2.502 | 1.409 | 1.653 | model |
| -3 dB bandwidth (model) | >= 150 kHz | 232.3 | 188.4 | 281.5 | 283.5 | model |
| Input noise at 10 kHz (model) | <= 0.35 pA/rtHz | 0.216 | 0.170 | 0.287 | 0.219 | model |

Range 2 (rng high) adds a feedback branch of RF/7 in parallel with each RF,
so the transimpedance falls to about 0.24 Mohm and full scale rises to
1.2 uA. Its rows are the project's own, at range 1's limits divided by 8
where they scale, and run the same benches with rng high in the same run.
The range change is timed from each edge of rng, with 75 nA present, until
v_od stays within 1 % of its new level.

| Row | Limit | tt | slow | fast | ss_cold_low_bcs | View |
|---|---|---|---|---|---|---|
| Range-2 transimpedance at 1 kHz (ac) | 0.1625 to 0.3375 Mohm | 0.2380 | 0.3092 | 0.1739 | 0.2040 | extracted |
| Range-2 -3 dB bandwidth (ac) | >= 150 kHz | 1251 | 993 | 1559 | 1511 | extracted |
| Range-2 peaking (ac) | <= 1 dB | 0.0 | 0.0 | 0.0 | 0.0 | extracted |
| Range-2 input noise at 10 kHz (noise) | <= 2.0 pA/rtHz | 1.10 | 0.82 | 1.55 | 1.15 | extracted |
| Range-2 THD, 0.6 uA (1 - cos) at 10 kHz (thd) | <= -40 dBc | -68.0 | -73.3 | -63.0 | -76.9 | extracted |
| Range-2 phase margin, TIA loop (stb) | >= 45 deg | 89.2 | 88.8 | 90.0 | 88.6 | extracted |
| Range-2 phase margin, FDA loop (stb) | >= 60 deg | 82.5 | 85.3 | 78.9 | 77.8 | extracted |
| Range change, worse edge (rangechange) | <= 10 us | 3.01 | 3.69 | 2.44 | 2.48 | extracted |
| Range-2 model against transistors, 1 to 150 kHz (model) | <= 0.5 dB | 0.0012 | 0.0014 | 0.0007 | 0.0013 | model over extracted |
| Range-2 input noise at 10 kHz (model) | <= 2.0 pA/rtHz | 1.09 | 0.81 | 1.54 | 1.14 | model |

A second logic-level pin, pd, powers the chain down. High, it pulls pbias to
vdd, nbias to vss and the reference's pgate to vdd through switches of their
own, holds both start-up branches off and the outputs at vss, and leaves the
photodiode inputs free. Low, the start-up branches restart the bias and the
reference as after a supply ramp. The power-down bench settles the chain
with 75 nA present and then enters power-down three times for 50 us, with
50 us between; its rows are the worst cycle. The start-up row with pd is
timed from the release of pd, 50 us after 10 us and 1 ms supply ramps with
pd high. Every other row runs with pd low.

| Row | Limit | tt | slow | fast | ss_cold_low_bcs | View |
|---|---|---|---|---|---|---|
| Supply current in power-down, nA (powerdown) | <= 1000 nA | 7.18 | 0.94 | 194.5 | 0.90 | extracted |
| Wake-up to 1 % of v_od, 75 nA (powerdown) | <= 20 us | 7.45 | 10.96 | 4.68 | 7.32 | extracted |
| Start-up after pd, 10 us and 1 ms ramps (startup_pd) | <= 20 us | 9.14 | 9.80 | 7.66 | 6.56 | extracted |

The planted fault `pgate_switch_missing` leaves the reference's pgate switch
out and must fail the power-down current row, which it does at every corner
by drawing 7.55 to 11.75 uA, the ambient DAC's copy of pgate included.

With the ambient DAC in the chain, at code 0, the power at tt rose from
119.8 to 130.1 uW, the supply current in power-down at fast from 140.6 to
194.5 nA, the reference loop's margin by about 2 deg, and the start-up
rows from at most 5.08 to at most 9.80 us (startup_pd at slow). The cause
of the slower start-up was not traced further. The bandwidths fell by
0.1 to 0.2 kHz in range 1 and by up to 1 kHz in range 2, and the other
rows of the tables above are as before within their last printed digit.

Five logic-level pins, amb0 to amb4 (amb4 the most significant), set the
code of an ambient-light DAC (ambdac) that sources a current into in_lit
and so cancels the DC photocurrent of ambient light. Its 31 unit PMOS run
whenever the chain is up, and each binary group is steered at its drains to
in_lit or to a dump, so the DAC's line never moves with the code. A twin
array of the same devices sits on in_dark, always steered to the dump. The
current comes from a copy of the reference's branch current (pgate). With
the code pins low no unit feeds in_lit, and every row above runs so. The
ambient rows run on the ambtrim bench, which finds by a binary search on
the sign of v_od the largest code that does not over-cancel 1.0 or 1.2 uA
of ambient, and runs the chain at that code. In power-down the DAC is off
whatever its pins hold, and the chain wakes with rng held high for 4 us
after pd falls, so that the input recharges through RF/8.

| Row | Limit | tt | slow | fast | ss_cold_low_bcs | View |
|---|---|---|---|---|---|---|
| Largest step between codes (ambdac) | <= 75 nA | 50.28 | 44.99 | 56.60 | 54.89 | extracted |
| Worst DNL (ambdac) | <= 0.5 LSB | 0.025 | 0.031 | 0.028 | 0.030 | extracted |
| Code 31 into the input rest level (ambdac, own configuration) | >= 1.2 uA | 1.553 | 1.391 | 1.744 | | extracted |
| DAC's share of input noise at 10 kHz, 1.2 uA cancelled (ambtrim) | <= 0.35 pA/rtHz | 1.58, unmet | 1.72, unmet | 1.47, unmet | 1.57, unmet | extracted |
| THD, 37.5 nA (1 - cos) on 1.0 uA cancelled (ambtrim) | <= -40 dBc | -65.7 | -63.1 | -65.4 | -68.6 | extracted |
| Supply rejection at 100 kHz, 1.0 uA cancelled (ambtrim) | >= 34 dB | 23.5, unmet | 18.6, unmet | 27.0, unmet | 23.0, unmet | extracted |
| Code stepped from 0 to the trimmed code, v_od within 3 mV (ambtrim) | <= 20 us | 4.98 | 10.18 | 3.28 | 4.39 | extracted |
| Wake-up with 1.0 uA cancelled and 75 nA on top (ambtrim) | <= 20 us | 6.34 | 7.16 | 5.50 | 6.03 | extracted |
| Supply current in power-down, 1.0 uA of ambient (ambtrim) | <= 1000 nA | 7.32 | 0.89 | 195.5 | 0.86 | extracted |

Over the 20 mismatch samples at tt the largest step lies between 47.37 and
55.47 nA and the worst DNL between 0.022 and 0.104 LSB. Two rows are not
met, and both stand in `signoff/pending` with three recorded attempts each
(design failures, sections 45 to 47). The DAC's noise with 1.2 uA cancelled
is two to three times the shot noise of the current that it cancels (0.62
pA/rtHz), because the current of any copy of pgate carries the reference's
own noise (a relative 1.06e-6 /rtHz at 10 kHz) and the units alone give
about 0.42 pA/rtHz at the lowest gm/ID that 1.08 V allows. pgate does not
follow vdd at 100 kHz, so the DAC current moves by 3.7 to 5.8 %/V of supply
there (ambdac bench, extracted). A filter on the DAC line met the supply
row at tt, but the units' gate leakage through its resistor held the DAC
off its current for tens of microseconds after each release of pd, which
broke the wake-up row, so the line is not filtered. The planted fault
`amb_bits_crossed` crosses the code buffers of bits 3 and 4, in the netlist
and the drawn wires alike, and must fail amb_dnl, which it does at every
corner. The model takes the DAC's noise at the code that cancels 1.2 uA
from a block run of the DAC and its feeding blocks (model.amb_noise, 1.91
pA/rtHz at tt and 1.83 at fast, `signoff sim` of the model bench), which
counts the reference's share that the chain's DAC group leaves out.

The stretch row of input noise at 0.25 pA/rtHz is not met at fast. RF, the
inverters and the bench parts alone give 0.2345 pA/rtHz there, and three
attempts on the FDA's gain network, loads and input pair reached at best
0.2811 with every other row held, at a cost in margin on other rows, so
none was kept. The attempts are recorded in the design failures and the row
in `signoff/pending`.

The model rows come from the model bench (`pipnirsfront/modelbench.py`,
with its decks in `modeldecks.py` and its readers and fits in
`modelread.py`) of the same run. At each corner it simulates the blocks alone (RF, the inverter
with its real load, the dark TIA's output impedance, the FDA closed at gain
2, one Rin unit, each group's noise), fits the error-and-noise model of
`pipnirsfront/model.py` to them, and compares the model's transimpedance with
the whole chain's at 88 points from 1 kHz to 150 kHz. For range 2 it runs
the RF input block, the inverter and the dark TIA's output impedance again
with rng high, takes the RF2 branch as the difference of the two feedback
admittances, and compares with a range-2 chain run. Range 2's noise is
modelled from range 1's noise tables with the RF2 branch's thermal noise
added, and lies within 0.6 % of .noise at tt and fast. The model's own rows
are held to the specification's limits of the transistor rows. The planted
fault `fda_feedback_units_parallel` puts each half's two feedback units in
parallel instead of in series, in the FDA's netlist and its layout alike, and
must fail the model's transimpedance row, which it does at every corner
(0.353 to 0.626 Mohm). `range_line_inverted` feeds the range switches from
the inverted range line and must fail the range-2 transimpedance row.

The rows below are judged on 20 fixed-seed mismatch samples at tt in the
same run. The 1 MHz rejection, the spur, the offset and vref are stretch
rows, printed and gating nothing. Drawing the FDA and the CMFB split their
devices into single fingers and strips, the reference's resistors into
equal strips and its diode array into unit cells, and every new device moves the
draws of the devices after it, so the spreads of vref, the offset and the
output common mode are not comparable one for one with earlier runs.

| Row | Limit | Mean | Sigma | Range | View |
|---|---|---|---|---|---|
| Supply rejection at 100 kHz (psrr) | >= 34 dB | 61.4 | 4.9 | 56.0 to 71.2 | extracted |
| Supply rejection at 1 MHz (psrr, stretch) | >= 40 dB | 60.2 | 4.1 | 53.7 to 68.6 | extracted |
| 20 MHz aggressor spur (aggressor, stretch) | none, dBV | -97.1 | 1.0 | -98.3 to -94.8 | extracted |
| Output common mode (op) | 0.42 to 0.48 V | 0.4430 | 0.0071 | 0.4343 to 0.4636 | extracted |
| Step transimpedance (func) | 1.3 to 2.7 Mohm | 1.945 | 0.009 | 1.924 to 1.959 | extracted |
| Differential offset at rest (op, stretch) | none, mV | 0.02 | 2.37 | -3.46 to 3.87 | extracted |
| vref at rest (op, stretch) | 0.42 to 0.48 V | 0.4481 | 0.0042 | 0.4415 to 0.4584 | extracted |
| vref after either ramp (refstart) | 0.40 to 0.50 V | 0.4487 | 0.0040 | 0.4421 to 0.4564 | extracted |

The refstart bench holds the bias, reference, refamp and ctrl blocks alone,
extracted as in the chain. With a 10 mV offset of either sign added in front
of the reference OTA, vref still lands between 0.420 and 0.479 V after both
ramps at every corner (rows reference_start_offset and
reference_start_offset_fast).

Every block is drawn: the core (both TIAs with their RF and RF2 strips
and range switches, and the FDA input pair), the FDA, the CMFB, the bias,
the reference, its amplifier (refamp), the control buffers (ctrl) and the
ambient DAC (ambdac). Each
block but the refamp, which shares the reference's configuration, has a
configuration of its own in `signoff/`, run by the same `make
signoff`, with the three corners and one row on that block alone, and each
passes the kit's KLayout DRC with no error and LVS with a match. The table
below gives each block's row on its extracted netlist at tt, slow and fast,
its area, its extracted wiring capacitance (`signoff`'s CELL.wiring_fF,
beside the estimated wire loads that it replaced) and LU.b, measured on
every point of N+ active by `pipnirsfront/latchup.py` (limit 20 um).

| Block | Row (limit) | tt | slow | fast | Area | Wiring | Wire loads before | LU.b |
|---|---|---|---|---|---|---|---|---|
| core | lit TIA alone at 1 kHz, one Rin unit as load (0.65 to 1.35 Mohm) | 0.973 | 1.261 | 0.713 | 13,773 um2 | 454 fF | 10 fF | 11.63 um |
| fda | gain at 1 kHz from its inputs, TIAs as 2.26 kOhm sources (1.96 to 2.01) | 1.9819 | 1.9835 | 1.9773 | 13,994 um2 | 388 fF | 30 fF | 3.54 um |
| cmfb | output common mode less vref at rest (-10 to 10 mV) | -5.52 | -5.15 | -8.10 | 2,334 um2 | 126 fF | 15 fF | 2.29 um |
| bias | current of one pbias copy after a 10 us ramp (3.2 to 8.0 uA) | 5.02 | 3.36 | 7.63 | 4,402 um2 | 78 fF | 14 fF | 3.04 um |
| reference | vref after a 10 us ramp, bias and ctrl as schematics (0.438 to 0.462 V) | 0.4495 | 0.4512 | 0.4495 | 23,999 um2 | 1,100 fF | 19 fF | 6.13 um |
| refamp | none of its own, extracted in the reference's row | | | | 1,380 um2 | 80 fF | 4 fF | 8.06 um |
| ctrl | rng pin to rng_on, both range switches as load, worse edge (<= 1000 ps) | 274 | 439 | 187 | 85 um2 | 6 fF | 2 fF | 1.76 um |
| ambdac | code 31 into the input rest level, with bias, reference, refamp and ctrl (>= 1.2 uA) | 1.553 | 1.391 | 1.744 | 11,322 um2 | 945 fF | none | 9.44 um |

The FDA's row runs `benches/fda_loop.sp`, which drives the FDA's inputs
from one core inverter with its input on its output (the TIA's rest level
at each corner) through 2.26 kOhm, the TIA's closed-loop output impedance
at 1 kHz at tt, with the core's input pair, the CMFB and the bias block as
schematics and 2 pF loads. The same deck gives the CMFB's row with the FDA
as schematic and an ideal 0.45 V in place of vref. The FDA's gain error of
0.8 to 1.1 % comes from its loop gain of about 40 dB, and the
transimpedance rows absorb it.

In the FDA all 24 strips of the six gain units lie in one rppd row with a
dummy at each end, both halves interleaved and every unit common centroid,
each net of the array on a Metal2 track of its own above or below the row.
The load pair (six fingers a side), the second-stage pair and the PMOS
sources (tail, and both second-stage sources) are common-centroid rows with
end dummies, and the Miller and lead capacitors are mirror-image pairs. In
the CMFB the averaging strips lie A B B A A B B A between dummies, and the
error pair and the diodes are interdigitated A B B A with end dummies. The
gain unit and the averaging resistor went from three strips to four, the
load and diode fingers were halved in width and the second stage has two
3 um fingers a side, so that every matched group has an even count.

In the bias the K = 4 device and its unit are one row of equal 2 um
fingers (D F F L F F D), and the pbias diode and its copy a pair (D A B D)
in one n-well. The reference's 200 npn13G2 cells, each the kit's fixed cell
of one emitter, form an array of 10 by 20 with the eight unit cells inside
it, point-symmetric about its centre, and both capacitors over it. Its
resistors are 60 strips of one 46 um unit (R1 4, R2a 25, R2b 22 and R3 9,
within 0.6 % of the ratios of the earlier single strips) in one row between
two dummies, each resistor's centroid within 0.06 strip of the row's
centre, and the three branch PMOS are two-finger cells in the order
A B C C B A A B C C B A with a dummy finger at each end. The array is
written as eight devices of Nx=24, so that the extraction keeps the eight
unit cells as eight devices. The refamp's input pair is drawn D A B B A D
in fingers of 4 um and its mirror D M O O M M O O M D, and the ctrl buffers
are four inverters in one row. The reference was first drawn with a ring
of 64 dummy npn13G2 cells around the array. The extraction keeps such
dummies as devices, with self-heating on and every terminal on vss, and
they kept Newton from converging from the nodesets (design failures,
section 36), so the array's own outer cells now surround the unit cells.
The extracted npn13G2 devices carry only their emitter count (nx), so they
are simulated with the model's self-heating, while the schematic sets
selft=0. No stall was seen at any corner of the sign-off run.

In the ambient DAC the 62 units (31 lit, 31 twin) and the 40 fingers of
its line diode are one column of 104 fingers of 0.3 um by 36 um between
two dummies, lit and twin in pairs interleaved with pairs of line fingers,
mirror-symmetric about a centre pair of the two bit-0 units, so that the
centroid of every group and of its twin lies on the array's centre (bit 0
half a finger either side). The twin's fingers are drawn as mirror images of
the lit ones, so that in_lit and in_dark see mirrored steering pairs and
wires. The eight rhigh strips that filter the steering level lie in an
n-well on vdd, because their body capacitance to the substrate pulled the
filtered node toward vss (design failures, section 42).

The planted layout faults `rppd_link_crossed` (core), `fda_unit_crossed`
(the n half's second feedback unit started on the p half's middle node)
and `reference_unit_cell_added` (one array cell added to the unit's
coordinate table, so that the unit has nine emitters) must be refused by
LVS, and all three are. The faults `bias_resistor_shorted`,
`range_line_inverted`, `pgate_switch_missing` and `amb_bits_crossed` make
their slip in the block's netlist and its layout alike, because a netlist alone no longer
reaches an extracted block. The layouts are shown in `doc/core_layout.png`,
`doc/fda_layout.png`, `doc/cmfb_layout.png`, `doc/bias_layout.png`,
`doc/reference_layout.png`, `doc/refamp_layout.png` and
`doc/ctrl_layout.png`.

Magic extracts the body of every rhigh and rppd strip (its resistor-body
layers xres and pres, from PolyRes with the strip's implants) as a net of
its own with its capacitance to the substrate, about 10.8 fF for an 83 um
rppd strip, and nothing else connects to it. `signoff` ties each such net
(34 in the core, 28 in the FDA, 14 in the CMFB, 1 in the bias and 62 in
the reference) to ground through
1e15 Ohm. The kit's resistor models already carry that capacitance
(postsim=0, area and perimeter terms of 90 aF/um2 and 25 aF/um, about 8 fF
for the same strip, split between the two ends), so the chain counts it
once, through the model, and only the aF-level coupling from wires to the
strip bodies is lost. This was read from the core configuration's run of
`make signoff` (its extracted netlist, flat.ext and ties) and the kit's
resistors_mod.lib. These floating body nets cost simulation time. A thd
run at tt took 14.9 s with the FDA and the CMFB extracted and 10.5 s with
their body nets' capacitors taken out of the same netlist (ngspice alone on
the deck of a `signoff sim` run, with the FDA's second stage still in
2.5 um fingers). The reference's 62 body nets are coupled to the wires
around them by about 16 aF each, and that coupling gave ngspice's default
solver, Sparse, 2.5 times the fill-in, so every configuration selects KLU
and the noise decks select Sparse again (design failures, section 37).

The datasheet, `doc/datasheet.rst`, gives the electrical characteristics in
both ranges, the main curves and the error budget from the model. The
crossings that the specification's ranges allow and the overload recovery
in both ranges are recorded outside CI in `doc/crossings.rst`, and the
model's static linearity, integrated noise and gain after a calibration at
27 C over -20 to 85 C in `doc/model_records.rst`. What is not met or not
built yet is listed in `signoff/pending`, with its reason.

## 2. Use

The project needs the sign-off tool `signoff`, installed on this machine,
with ngspice and the IHP SG13G2 kit under `PDK_ROOT`. Only a run whose last
line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is listed in `signoff/pending`.

```
make test       # pytest, then the sign-off run
make signoff    # the layouts, signoff run on every configuration in
                # signoff/, then the LU.b measurement of every drawn block
make layout     # build/gds/BLOCK.gds of all eight blocks from the kit's PCells
make pictures   # doc/BLOCK_layout.png of all eight blocks
make crossings  # crossings and overload recovery, outside CI
make records    # the model's records over corners and temperature, outside CI
```

A whole `.ci/run` on a clean clone took 26 min 8 s of wall time on 8 cores
(131 min 50 s of CPU time), most of it the sign-off run of the front end
with its mismatch samples, its range-2 rows, the power-down benches, the
model bench, the ambtrim bench and the faults. On a 2-core machine the same
CPU time gives about 66 minutes, over the 30 minutes that CI aims at. The
model bench at fast is the longest single run, because there Newton needs
gmin stepping from the nodesets in most of its decks.

Both commands set up their own Python environment in `build/venv` (numpy,
scipy, matplotlib, pytest, gdstk from the package registry), sweep the
gm/ID tables into `build/gmid` and draw the blocks before the sign-off run.
The device cells are made by the kit's KLayout PCells through
`$PYTHON_EXE` (default `/opt/eda/bin/python3`, which has the klayout
module). No GDS is kept in the repository. `.ci/run` calls
`make test` with an empty HOME and prints `signoff/pending`.

## 3. Layout of the repository

| Folder | Contents |
|---|---|
| circuit/ | one block a file: core, fda, cmfb, bias, reference, refamp, ctrl (range and power-down pin buffers), ambdac (ambient DAC), and the top cell pipnirsfront |
| benches/ | ngspice decks, their fixture, and the bench parts that the model decks include too |
| pipnirsfront/ | gm/ID sweeper, THD, spur, settling, recovery and noise measurement, bench post scripts, LU.b measurement, error-and-noise model and its bench |
| layout/ | gdstk scripts of the eight blocks with their shared drawing helpers, the PCell device maker, the supply-coupling report and the layout pictures |
| signoff/ | sign-off configurations of the front end and of each drawn block (the reference with its refamp), the specification's limits, the pending list |
| records/ | configurations and writers of the records outside CI (crossings, overload, model over temperature) |
| tests/ | pytest tests, their inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet with its curves and their scripts, design review table, design failure notes, crossings and model records, layout pictures |

Devices are sized from the gm/ID tables (`python -m pipnirsfront.gmid size`
and `at`), which are swept at 10 um fingers because the kit's sg13_lv model
shifts on wider and narrower ones.
