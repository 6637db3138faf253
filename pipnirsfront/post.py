# ----------------------------------------------------------------------------
# post.py: bench post scripts for THD, spur, start-up and power-down
# ----------------------------------------------------------------------------
"""Post scripts of the ngspice benches.

A post runs from the project's root as ``python -m pipnirsfront.post NAME``
after its deck, with $SIGNOFF_DIR naming the run folder (``--dir`` overrides
it). It reads the files that the deck wrote there and prints its figures on
standard output. Diagnostics go to standard error.

The deck writes each file with ``set wr_singlescale``, ``set wr_vecnames`` and
``wrdata FILE`` followed by the vectors below, spelled exactly so, because
ngspice heads each column with the vector's name as written. The supply current
is a positive current drawn from the rail, made in the deck with
``let isupply = -i(vdd)`` for a source named vdd. ``set numdgt=12`` is advised,
because the default nine digits can print two close time steps alike, and a
repeated time stamp fails the file.

The posts read the following files and print the following figures.

    post       file                vectors after time              figure
    thd        thd.txt             v(out_p) v(out_n)               thd (dBc)
    aggressor  aggressor.txt       v(out_p) v(out_n)               spur, spur_single (dBV)
    overload   overload.txt        v(out_p) v(out_n)               full_scale (V), t_recover (us)
    range      rangechange.txt     v(out_p) v(out_n) v(rng)        t_change_up, t_change_down,
                                                                   t_change (us)
    powerdown  powerdown.txt       v(out_p) v(out_n) v(pd)         i_pd_N, i_pd (nA),
                                   isupply v(xdut.vref)            t_wake_N, t_wake (us),
                                                                   vref_wake_N (V)
    noise      noise_parts.raw     (ASCII raw file, one point)     noise_* (pA/rtHz)
               cells.spice         (the run's cells, when present)
    startup    startup_fast.txt    v(vdd) isupply v(xdut.vref)     t_start (us)
               startup_slow.txt    v(vdd) isupply v(xdut.vref)     t_start (us)
    startup_pd startup_pd_fast.txt v(vdd) isupply v(xdut.vref)     t_start (us)
               startup_pd_slow.txt v(pd)                           t_start (us)
    opcheck    run.log             (the deck's own log)            none

The opcheck, noise and aggressor posts fail a run whose operating point
converged only by ngspice's transient fallback, or whose log shows a nodeset
on a net that does not exist.

THD is taken on v(out_p) - v(out_n) over the last four periods of 10 kHz,
so the record must end with 400 us of steady state, at a transient step of
1 us or finer. The spur is the 20 MHz component of the same difference over
the last 1 us. Overload recovery is the time from the end of the overload
until v(out_p) - v(out_n) stays within 1 % of full scale of its level before
the overload, full scale being the step that 150 nA gave earlier in the same
record. A range change is timed from each edge of v(rng) (half the final
high level) until v(out_p) - v(out_n) stays within 1 % of its new level,
the mean of the 20 us before the next edge or the end of the record; the
record must hold one rising and one falling edge, and the two levels must
differ by the range ratio within a factor of two.

The power-down record must hold three pd pulses, entered from a live
chain. Every span below ends 1 us before the pd edge that follows it. The
settled output is the mean of v(out_p) - v(out_n) over 20 us before the
first rising edge of v(pd). In each cycle the power-down current is the mean
supply current over 10 us before pd falls, the wake-up time runs from that
falling edge until the output stays within 1 % of the settled output, up to
the next rising edge or the end of the record, and vref is the mean over the
last 10 us of that span. The worst cycle gives i_pd and t_wake. The
power-down start-up is timed as a start-up, from the falling edge of v(pd)
instead of the end of the ramp, and only when pd held the supply current
under 2 uA over the 10 us before that edge. A start-up file whose final vref
or supply current lies outside its live window gets no t_start line, and the
reason goes to standard error.
A missing, truncated or garbled file, or a missing column, ends the post with
exit status 1.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from pipnirsfront import measure

THD_FREQUENCY     = 10e3     # Hz
THD_PERIODS       = 4
MIN_FUNDAMENTAL   = 0.1      # V peak, differential
SPUR_FREQUENCY    = 20e6     # Hz
VREF_WINDOW       = (0.42, 0.48)       # V
CURRENT_WINDOW    = (40e-6, 250e-6)    # A
OUTPUTS           = ("v(out_p)", "v(out_n)")
STARTUP_FILES     = ("startup_fast.txt", "startup_slow.txt")

# overload record, s
FULL_SCALE_SPAN   = (230e-6, 250e-6)   # 150 nA applied
REST_SPAN         = (380e-6, 400e-6)   # dark, before the overload
OVERLOAD_END      = 461e-6
RECOVERY_BAND     = 0.01               # of full scale
MIN_FULL_SCALE    = 0.1                # V, below it the chain is not live

# range change record
RANGE_LEVEL_SPAN  = 20e-6              # s, settled level before the next edge
RANGE_BAND        = 0.01               # of the new level
RANGE_RATIO       = 8.0                # range 1 over range 2

# power-down record
PD_CYCLES         = 3
PD_LEVEL_SPAN     = 20e-6              # s, settled output before the first entry
PD_CURRENT_SPAN   = 10e-6              # s, end of each power-down
PD_GUARD          = 1e-6               # s, between a span and the pd edge after it
PD_VREF_SPAN      = 10e-6              # s, end of each live span
WAKE_BAND         = 0.01               # of the settled output
MIN_SETTLED       = 0.05               # V, 75 nA gives 0.1 V or more when live
HELD_CURRENT      = 2e-6               # A, most that pd may leave on before release
STARTUP_PD_FILES  = ("startup_pd_fast.txt", "startup_pd_slow.txt")

# ambient DAC record
DAC_PINS          = tuple(f"v(amb{bit})" for bit in range(5))
DAC_CODES         = 32
RIPPLE_END        = 250e-6             # s, end of the supply ripple, code 31 throughout
RIPPLE_FREQUENCY  = 100e3              # Hz
RIPPLE_PERIODS    = 4                  # judged, after six that let the filters settle
MIN_RIPPLE        = 1e-3               # V peak, the deck applies 10 mV


def _note(text):
    # the sign-off tool takes any "word = value" line as a figure
    print(text.replace("=", ":"), file=sys.stderr, flush=True)


def _figure(name, value, digits):
    print(f"{name} = {value:.{digits}f}", flush=True)


# ---------------------------------------------------------------- benches

def _check_operating_point(folder):
    # After ngspice's transient fallback the node voltages are right, but the
    # kit's r3_cmc resistors then give small-signal values up to 40 % off
    # (ac bench at slow: 1.16 to 1.80 Mohm against 2.50), so such a run has
    # no valid small-signal figure.
    log = folder / "run.log"
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise measure.MeasureError(f"{log}: cannot be read ({error})") from None
    if "Transient op started" in text:
        raise measure.MeasureError("the operating point converged only by ngspice's "
                                   "transient fallback, so its small-signal figures are void")

    # ngspice drops a nodeset on a net that is not there with only a warning,
    # and the start that opstart.sp gives is then incomplete
    if "Nodeset on non-existent node" in text:
        raise measure.MeasureError("a nodeset names a net that the deck does not have")


def post_opcheck(folder, args):
    _check_operating_point(folder)


def post_thd(folder, args):
    time, positive, negative = measure.read_wrdata(folder / "thd.txt", ("time",) + OUTPUTS)
    output = positive - negative
    # A dead output is linear too, so THD is judged only above half of the
    # 0.195 V peak that 150 nA gives at the lowest transimpedance.
    peak = measure.fundamental_peak(time, output, THD_FREQUENCY, THD_PERIODS)
    if peak < args.min_fundamental:
        _note(f"thd not printed, the fundamental is {peak:.4g} V peak, "
              f"below {args.min_fundamental:g} V")
        return
    value = measure.thd_dbc(time, output, THD_FREQUENCY, THD_PERIODS)
    if not math.isfinite(value):
        _note("thd not printed, no harmonic content at all")
        return
    _figure("thd", value, 2)


def post_noise(folder, args):
    _check_operating_point(folder)
    netlist = folder / "cells.spice"
    try:
        groups = measure.extracted_groups(netlist.read_text()) if netlist.exists() else {}
    except (OSError, UnicodeDecodeError) as error:
        raise measure.MeasureError(f"{netlist}: cannot be read ({error})") from None
    shares = measure.noise_shares(measure.read_raw_ascii(folder / "noise_parts.raw"), groups)
    for name, value in shares.items():
        _figure(name, value * 1e12, 4)


def post_aggressor(folder, args):
    _check_operating_point(folder)
    time, positive, negative = measure.read_wrdata(folder / "aggressor.txt",
                                                   ("time",) + OUTPUTS)
    value = measure.tone_dbv(time, positive - negative, SPUR_FREQUENCY)
    if not math.isfinite(value):
        _note("spur not printed, the output holds no 20 MHz component at all")
        return
    _figure("spur", value, 2)

    # the larger of the two single-ended spurs shows that the aggressor got in
    single = measure.worst_tone_dbv(time, (positive, negative), SPUR_FREQUENCY)
    if math.isfinite(single):
        _figure("spur_single", single, 2)


def post_overload(folder, args):
    time, positive, negative = measure.read_wrdata(folder / "overload.txt",
                                                   ("time",) + OUTPUTS)
    output = positive - negative
    rest = measure.mean_between(time, output, *REST_SPAN)
    full_scale = measure.mean_between(time, output, *FULL_SCALE_SPAN) - rest
    if full_scale < MIN_FULL_SCALE:
        raise measure.MeasureError(f"full scale is {full_scale:.4g} V, below "
                                   f"{MIN_FULL_SCALE:g} V, so the chain is not live")
    _figure("full_scale", full_scale, 4)

    value = measure.recovery_time(time, output, OVERLOAD_END, rest,
                                  RECOVERY_BAND * full_scale)
    if value is None:
        _note("t_recover not printed, the output is still outside the band at the end")
        return
    _figure("t_recover", value * 1e6, 3)


def post_range(folder, args):
    time, positive, negative, pin = measure.read_wrdata(
        folder / "rangechange.txt", ("time",) + OUTPUTS + ("v(rng)",))
    output = positive - negative
    rising, falling = measure.edges(time, pin)
    if len(rising) != 1 or len(falling) != 1 or not rising[0] < falling[0]:
        raise measure.MeasureError(f"v(rng) has {len(rising)} rising and {len(falling)} falling "
                                   "edges, one of each expected, rising first")
    up, down = rising[0], falling[0]
    range2 = measure.mean_between(time, output, down - RANGE_LEVEL_SPAN, down)
    range1 = measure.mean_between(time, output, time[-1] - RANGE_LEVEL_SPAN, time[-1])
    before = measure.mean_between(time, output, up - RANGE_LEVEL_SPAN, up)
    # a range that does not change settles at once, so it gets no figure
    for first, second, what in ((before, range2, "rising"), (range1, range2, "falling")):
        if not (first > 0 and second > 0 and RANGE_RATIO / 2 < first / second < RANGE_RATIO * 2):
            raise measure.MeasureError(
                f"at the {what} edge the output goes from {first * 1e3:.4g} mV to "
                f"{second * 1e3:.4g} mV, not a change of range")

    times = {}
    for name, start, end, level in (("t_change_up", up, down, range2),
                                    ("t_change_down", down, time[-1], range1)):
        inside = time <= end
        value = measure.recovery_time(time[inside], output[inside], start, level,
                                      RANGE_BAND * abs(level))
        if value is None:
            _note(f"{name} not printed, the output is still outside the band at the next edge")
            return
        times[name] = value * 1e6
        _figure(name, times[name], 3)
    _figure("t_change", max(times.values()), 3)


def _mean_before(time, signal, edge, span):
    """Mean over span, ending PD_GUARD before a pd edge."""
    return measure.mean_between(time, signal, edge - PD_GUARD - span, edge - PD_GUARD)


def _print_startup(name, time, vdd, current, vref, args, begin=None):
    value, reason = measure.startup(time, vdd, current, vref,
                                    vref_window=tuple(args.vref_window),
                                    current_window=tuple(args.current_window),
                                    begin=begin)
    if value is None:
        _note(f"{name}: no t_start, {reason}")
        return
    _figure("t_start", value, 3)


def post_powerdown(folder, args):
    columns = ("time",) + OUTPUTS + ("v(pd)", "isupply", args.vref)
    time, positive, negative, pin, current, vref = measure.read_wrdata(folder / "powerdown.txt",
                                                                       columns)
    output = positive - negative
    rising, falling = measure.edges(time, pin)
    alternate = all(enter < release for enter, release in zip(rising, falling)) and \
        all(release < enter for release, enter in zip(falling, rising[1:]))
    if len(rising) != PD_CYCLES or len(falling) != PD_CYCLES or not alternate:
        raise measure.MeasureError(f"v(pd) has {len(rising)} rising and {len(falling)} falling "
                                   f"edges, {PD_CYCLES} pulses expected")
    settled = _mean_before(time, output, rising[0], PD_LEVEL_SPAN)
    if settled < MIN_SETTLED:
        raise measure.MeasureError(f"the output is {settled * 1e3:.4g} mV before power-down, "
                                   f"below {MIN_SETTLED * 1e3:g} mV, so the chain is not live")

    currents, wakes = [], []
    for cycle, release in enumerate(falling, start=1):
        end = rising[cycle] if cycle < PD_CYCLES else time[-1]
        currents.append(_mean_before(time, current, release, PD_CURRENT_SPAN) * 1e9)
        _figure(f"i_pd_{cycle}", currents[-1], 4)

        inside = time <= end
        wake = measure.recovery_time(time[inside], output[inside], release, settled,
                                     WAKE_BAND * settled)
        if wake is None:
            _note(f"t_wake_{cycle} not printed, the output is still outside the band at "
                  f"{end * 1e6:.4g} us")
        else:
            wakes.append(wake * 1e6)
            _figure(f"t_wake_{cycle}", wakes[-1], 3)
        _figure(f"vref_wake_{cycle}", _mean_before(time, vref, end, PD_VREF_SPAN), 4)

    _figure("i_pd", max(currents), 4)
    if len(wakes) == PD_CYCLES:
        _figure("t_wake", max(wakes), 3)
    else:
        _note("t_wake not printed, a cycle did not settle")


def post_startup_pd(folder, args):
    columns = ("time", "v(vdd)", "isupply", args.vref, "v(pd)")
    for name in STARTUP_PD_FILES:
        time, vdd, current, vref, pin = measure.read_wrdata(folder / name, columns)
        rising, falling = measure.edges(time, pin)
        if rising or len(falling) != 1:
            raise measure.MeasureError(f"{name}: v(pd) has {len(rising)} rising and "
                                       f"{len(falling)} falling edges, one release expected")
        release = falling[0]
        if not release > measure.start_time(time, vdd):
            raise measure.MeasureError(f"{name}: pd falls before the end of the supply ramp")
        held = _mean_before(time, current, release, PD_CURRENT_SPAN)
        if held > HELD_CURRENT:
            _note(f"{name}: no t_start, pd left {held * 1e6:.4g} uA on before its release")
            continue
        _print_startup(name, time, vdd, current, vref, args, begin=release)


def post_startup(folder, args):
    columns = ("time", "v(vdd)", "isupply", args.vref)
    for name in STARTUP_FILES:
        time, vdd, current, vref = measure.read_wrdata(folder / name, columns)
        _print_startup(name, time, vdd, current, vref, args)


def post_ambdac(folder, args):
    columns = ("time", "v(vdd)") + DAC_PINS + ("ilit", "idark")
    time, vdd, *pins, lit, dark = measure.read_wrdata(folder / "ambdac.txt", columns)
    code = measure.pin_codes(pins, vdd)
    levels = measure.code_levels(time, code, lit, DAC_CODES)
    largest, dnl, steps = measure.dac_linearity(levels)
    for value, level in enumerate(levels):
        _figure(f"i_code_{value:02d}", level * 1e9, 2)
    for value, step in enumerate(steps, 1):
        _figure(f"step_{value:02d}", step * 1e9, 2)
    _figure("full_scale", levels[-1] * 1e6, 4)
    _figure("lsb", largest * 1e9, 2)
    _figure("dnl", dnl, 4)
    _figure("i_dark_max", np.max(np.abs(dark)) * 1e9, 3)

    # supply sensitivity at code 31, over whole periods of the ripple
    begin = RIPPLE_END - (RIPPLE_PERIODS + 0.5) / RIPPLE_FREQUENCY
    inside = (time >= begin) & (time <= RIPPLE_END)
    if np.any(code[inside] != DAC_CODES - 1):
        raise measure.MeasureError("the code is not 31 throughout the ripple span")
    ripple = measure.fundamental_peak(time[inside], vdd[inside], RIPPLE_FREQUENCY, RIPPLE_PERIODS)
    if ripple < MIN_RIPPLE:
        raise measure.MeasureError(f"the supply ripple is {ripple:.3g} V peak, "
                                   f"below {MIN_RIPPLE:g} V")
    swing = measure.fundamental_peak(time[inside], lit[inside], RIPPLE_FREQUENCY, RIPPLE_PERIODS)
    held = measure.mean_between(time, lit, RIPPLE_END - RIPPLE_PERIODS / RIPPLE_FREQUENCY,
                                RIPPLE_END)
    _figure("supply_sensitivity", 100 * swing / ripple / held, 4)


# ---------------------------------------------------------------- command line

def _parser():
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--dir", type=Path, default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")

    parser = argparse.ArgumentParser(prog="python -m pipnirsfront.post",
                                     description="Figures from the bench data files.")
    benches = parser.add_subparsers(dest="bench", required=True)

    thd = benches.add_parser("thd", parents=[common], help="thd in dBc from thd.txt")
    thd.add_argument("--min-fundamental", type=float, default=MIN_FUNDAMENTAL,
                     metavar="VOLTS", help="smallest fundamental judged, V peak")
    thd.set_defaults(run=post_thd)

    for name, run, text in (
            ("opcheck", post_opcheck, "fail a small-signal run whose operating point fell back to a transient"),
            ("noise", post_noise, "input-referred noise of each device group, pA/rtHz"),
            ("aggressor", post_aggressor, "spur in dBV from aggressor.txt"),
            ("overload", post_overload, "recovery in us from overload.txt"),
            ("range", post_range, "range change settling in us from rangechange.txt"),
            ("ambdac", post_ambdac, "DAC levels, LSB, DNL and supply sensitivity from ambdac.txt")):
        benches.add_parser(name, parents=[common], help=text).set_defaults(run=run)

    reference = argparse.ArgumentParser(add_help=False)
    reference.add_argument("--vref", default="v(xdut.vref)", metavar="VECTOR",
                           help="column of the reference voltage")
    for name, run, text in (
            ("startup", post_startup, "t_start in us from the fast and slow ramps"),
            ("startup_pd", post_startup_pd, "t_start in us from the release of pd after each ramp")):
        startup = benches.add_parser(name, parents=[common, reference], help=text)
        startup.add_argument("--vref-window", type=float, nargs=2, default=VREF_WINDOW,
                             metavar=("LOW", "HIGH"), help="live final vref, V")
        startup.add_argument("--current-window", type=float, nargs=2, default=CURRENT_WINDOW,
                             metavar=("LOW", "HIGH"), help="live final supply current, A")
        startup.set_defaults(run=run)

    powerdown = benches.add_parser("powerdown", parents=[common, reference],
                                   help="power-down current in nA and wake-up in us from powerdown.txt")
    powerdown.set_defaults(run=post_powerdown)
    return parser


def main(argv=None):
    args = _parser().parse_args(argv)
    if args.dir is None:
        _note(f"post {args.bench}: SIGNOFF_DIR is not set and no --dir was given")
        return 1
    try:
        args.run(Path(args.dir), args)
    except measure.MeasureError as error:
        _note(f"post {args.bench}: {error}")
        return 1
    except Exception as error:
        # a traceback quotes source lines, which could read as figures
        _note(f"post {args.bench}: {type(error).__name__}: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
