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
85 C.

```
            vdd (1.2 V, shared with logic)
             |
   +---------+-----------------------------------------+
   |  bias (beta multiplier) --pbias/nbias--> all      |
   |  reference + refamp ------vref (0.45 V)--> cmfb   |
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

The table below gives the first transistor cut's figures from the
sign-off run of `signoff/pipnirsfront.toml` (`make signoff`), every figure
simulated on the schematic netlists (no layout exists yet). The corners are
tt (1.20 V, 27 C), slow (ss, 1.08 V, -20 C, wcs) and fast (ff, 1.32 V, 85 C,
bcs).

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Transimpedance at 1 kHz (ac) | 1.3 to 2.7 Mohm | 1.928 | 2.501 | 1.411 |
| Step transimpedance, whole chain (func) | 1.3 to 2.7 Mohm | 1.933 | 2.508 | 1.419 |
| -3 dB bandwidth (ac) | >= 150 kHz | 235.7 | 191.4 | 285.0 |
| Peaking (ac) | <= 1 dB | 0.0 | 0.0 | 0.0 |
| Input noise at 10 kHz (noise) | <= 0.35 pA/rtHz | 0.217 | 0.170 | 0.288 |
| THD, 150 nA peak at 10 kHz (thd) | <= -40 dBc | -59.6 | -57.8 | -58.6 |
| Output common mode (op) | 0.42 to 0.48 V | 0.444 | 0.446 | 0.442 |
| Power (op) | <= 180 uW at tt | 119.8 | | |
| Start-up after 10 us and 1 ms ramps (startup) | <= 20 us | 0.0 | 2.4 | 0.0 |
| Phase margin, TIA loop (stb) | >= 45 deg | 92.2 | 92.2 | 92.4 |
| Phase margin, FDA loop (stb) | >= 45 deg | 57.3 | 60.2 | 53.9 |
| Phase margin, CMFB loop (stb) | >= 45 deg | 70.1 | 71.8 | 66.9 |
| Phase margin, reference loop (stb) | >= 45 deg | 64.3 | 65.7 | 64.2 |

Supply rejection at tt over 20 fixed-seed mismatch samples (psrr,
schematic) is 54.4 dB at worst at 100 kHz (limit 34 dB) and 53.7 dB at worst
at 1 MHz (stretch limit 40 dB). The 20 MHz aggressor spur is printed beside
these rows at tt and fast and gates nothing; at slow it is not measured yet.
Without mismatch the schematic is exactly symmetric, so the differential
spur sits at the numerical floor (-230 dBV at tt); each output alone carries
-72 dBV. The project's own rows hold vref between
0.421 and 0.478 V after both ramps with a 10 mV offset of either sign in
the reference OTA, at every corner (refstart, schematic). What is not met or
not built yet is listed in `signoff/pending`, with its reason.

## 2. Use

The project needs the sign-off tool `signoff`, installed on this machine,
with ngspice and the IHP SG13G2 kit under `PDK_ROOT`. Only a run whose last
line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is listed in `signoff/pending`.

```
make test       # pytest, then the sign-off run
make signoff    # signoff run on every configuration in signoff/
```

A whole `.ci/run` on a clean clone took 1 min 22 s of wall time on 8 cores
(6 min 43 s of CPU time), most of it the sign-off run. On a 2-core machine
the same CPU time gives about 4 minutes.

Both commands set up their own Python environment in `build/venv` (numpy,
scipy, matplotlib, pytest, gdstk from the package registry) and sweep the
gm/ID tables into `build/gmid` before the sign-off run. `.ci/run` calls
`make test` with an empty HOME and prints `signoff/pending`.

## 3. Layout of the repository

| Folder | Contents |
|---|---|
| circuit/ | one block a file: core, fda, cmfb, bias, reference, refamp, and the top cell pipnirsfront |
| benches/ | ngspice decks and the shared fixture |
| pipnirsfront/ | gm/ID sweeper, THD, spur, settling and noise measurement, bench post scripts |
| signoff/ | sign-off configuration, the specification's limits, the pending list |
| tests/ | pytest tests, their inputs in tests/cases/, planted faults in tests/faults/ |
| doc/ | design review table and design failure notes |

Devices are sized from the gm/ID tables (`python -m pipnirsfront.gmid size`
and `at`), which are swept at 10 um fingers because the kit's sg13_lv model
shifts on wider and narrower ones.
