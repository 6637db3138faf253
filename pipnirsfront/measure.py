# ----------------------------------------------------------------------------
# measure.py: THD, tone and settling from ngspice waveforms
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np

MIN_ROWS          = 10       # rows a waveform must hold
FINAL_FRACTION    = 0.02     # tail of the span that gives the final value
FINAL_POINTS      = 5        # fewest samples in that tail
SUPPLY_TOLERANCE  = 1e-3     # ramp end, relative to the final supply
TONE_WINDOW       = 1e-6     # s, default span of a tone measurement

# Linear interpolation onto 1024 points a period keeps the harmonic bins exact
# for content below the 512th harmonic. What remains is the interpolation
# between the simulator's own steps, at most (2 pi f dt)^2 / 8 of the amplitude,
# which is below -60 dBc when the step is a hundredth of a period or finer.
THD_POINTS        = 1024     # per fundamental period
TONE_POINTS       = 1000     # per tone period, 20 points on a 1 ns edge at 20 MHz


class MeasureError(Exception):
    """A data file or a waveform that cannot be measured."""


# ---------------------------------------------------------------- wrdata files

def read_wrdata(path, columns):
    """Return the named columns of an ngspice wrdata file as numpy arrays.

    The file must come from ``set wr_singlescale``, ``set wr_vecnames`` and
    ``wrdata``: one header line of vector names starting with ``time``, then
    rows of numbers with a strictly increasing time.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None

    # header
    lines = text.splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty file")
    names = lines[0].split()
    if not names or names[0] != "time":
        raise MeasureError(f"{path}: the header must begin with time "
                           f"(wr_singlescale and wr_vecnames), found {lines[0][:60]!r}")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated names in the header {' '.join(names)}")
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} "
                           f"in the header {' '.join(names)}")

    # ngspice ends every row with a newline, so a file without one was cut short
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: truncated, the last row has no line end")

    # rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path} line {number}: {len(fields)} fields "
                               f"under a header of {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a number "
                               f"in {line.strip()[:60]!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path} line {number}: NaN or infinity")
        rows.append(values)
    if len(rows) < MIN_ROWS:
        raise MeasureError(f"{path}: {len(rows)} rows, at least {MIN_ROWS} are needed")

    # time order
    data = np.array(rows)
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        number = int(np.flatnonzero(steps <= 0)[0]) + 3
        raise MeasureError(f"{path} line {number}: time does not increase "
                           f"(repeated stamps call for a larger numdgt in the deck)")

    return tuple(data[:, names.index(name)] for name in columns)


# ---------------------------------------------------------------- spectra

def _waveform(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise MeasureError("time and signal must be vectors of one length")
    if time.size < MIN_ROWS:
        raise MeasureError(f"{time.size} samples, at least {MIN_ROWS} are needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("waveform holds NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return time, signal


def _amplitudes(time, signal, frequency, periods, points, orders):
    """Peak amplitudes of the given harmonic orders over the last whole periods."""
    time, signal = _waveform(time, signal)
    if periods != int(periods) or periods < 1:
        raise MeasureError(f"periods must be a whole number, not {periods}")
    periods = int(periods)

    span = periods / frequency
    begin = time[-1] - span
    if begin < time[0] - 1e-9 * span:
        raise MeasureError(f"record of {time[-1] - time[0]:.4g} s holds fewer than "
                           f"{periods} periods of {frequency:.6g} Hz")

    # uniform grid without its end point, so the window is exactly periodic
    count = periods * points
    grid = begin + span * np.arange(count) / count
    samples = np.interp(grid, time, signal)
    samples -= samples.mean()

    bins = [periods * order for order in orders]
    if min(bins) < 1 or max(bins) >= count // 2:
        raise MeasureError(f"harmonic orders {orders} do not fit the resampled spectrum")
    spectrum = np.fft.rfft(samples)
    return [2 * abs(spectrum[index]) / count for index in bins]


def thd_dbc(time, signal, fundamental_hz, periods=4, harmonics=range(2, 11)):
    """Total harmonic distortion of the last whole periods, in dBc."""
    orders = [1] + [int(order) for order in harmonics]
    fundamental, *distortion = _amplitudes(time, signal, fundamental_hz, periods,
                                           THD_POINTS, orders)
    if fundamental == 0:
        raise MeasureError(f"no component at {fundamental_hz:.6g} Hz")
    total = math.sqrt(sum(amplitude ** 2 for amplitude in distortion))
    if total == 0:
        return -math.inf
    return 20 * math.log10(total / fundamental)


def fundamental_peak(time, signal, fundamental_hz, periods=4):
    """Peak amplitude of the fundamental over the last whole periods."""
    return _amplitudes(time, signal, fundamental_hz, periods, THD_POINTS, [1])[0]


def tone_dbv(time, signal, tone_hz, periods=None):
    """RMS of the tone_hz component over the last whole periods, in dBV.

    By default the window is the last whole number of periods in 1 us.
    """
    if periods is None:
        periods = max(1, math.floor(TONE_WINDOW * tone_hz * (1 + 1e-9)))
    amplitude, = _amplitudes(time, signal, tone_hz, periods, TONE_POINTS, [1])
    rms = amplitude / math.sqrt(2)
    if rms == 0:
        return -math.inf
    return 20 * math.log10(rms)


def worst_tone_dbv(time, signals, tone_hz, periods=None):
    """The largest of tone_dbv over several signals, such as the two outputs."""
    if not signals:
        raise MeasureError("no signal to measure")
    return max(tone_dbv(time, signal, tone_hz, periods) for signal in signals)


# ---------------------------------------------------------------- settling

def final_value(time, signal):
    """Time-weighted mean of the last 2 % of the span, widened to five samples."""
    time, signal = _waveform(time, signal)
    first = int(np.searchsorted(time, time[-1] - FINAL_FRACTION * (time[-1] - time[0])))
    first = min(first, time.size - FINAL_POINTS)
    tail_time = time[first:]
    tail = signal[first:]
    area = np.sum(0.5 * (tail[1:] + tail[:-1]) * np.diff(tail_time))
    return float(area / (tail_time[-1] - tail_time[0]))


def _crossing(time, deviation, outside, inside, edge):
    """Linear interpolation of the time where deviation passes edge."""
    fraction = (deviation[outside] - edge) / (deviation[outside] - deviation[inside])
    return float(time[outside] + fraction * (time[inside] - time[outside]))


def settle_time(time, signal, start, band=0.01):
    """Time after start from which the signal stays within band of its final value.

    Returns 0 when it settled before start, and None when the last sample is
    still outside the band.
    """
    time, signal = _waveform(time, signal)
    final = final_value(time, signal)
    return _entry_time(time, signal - final, band * abs(final), start)


def recovery_time(time, signal, start, target, tolerance):
    """Time after start from which the signal stays within tolerance of target.

    Returns 0 when it was already there at start, and None when the last
    sample is still outside.
    """
    time, signal = _waveform(time, signal)
    if not tolerance > 0:
        raise MeasureError(f"tolerance {tolerance:.4g} must be positive")
    return _entry_time(time, signal - target, tolerance, start)


def _entry_time(time, deviation, tolerance, start):
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start:.4g} s lies outside the record")
    outside = np.flatnonzero(np.abs(deviation) > tolerance)
    if outside.size == 0:
        return 0.0
    last = int(outside[-1])
    if last == time.size - 1:
        return None

    edge = math.copysign(tolerance, deviation[last])
    entry = _crossing(time, deviation, last, last + 1, edge)
    return max(0.0, entry - start)


def edges(time, signal):
    """Times where a logic waveform crosses half its highest level, as (rising, falling)."""
    time, signal = _waveform(time, signal)
    high = float(np.max(signal))
    if not high > 0:
        raise MeasureError("the logic waveform never goes high")
    middle = high / 2
    above = signal > middle
    rising, falling = [], []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        fraction = (middle - signal[index]) / (signal[index + 1] - signal[index])
        crossing = float(time[index] + fraction * (time[index + 1] - time[index]))
        (rising if above[index + 1] else falling).append(crossing)
    return rising, falling


def mean_between(time, signal, begin, end):
    """Time-weighted mean of the signal from begin to end."""
    time, signal = _waveform(time, signal)
    if not time[0] <= begin < end <= time[-1]:
        raise MeasureError(f"span {begin:.4g} s to {end:.4g} s lies outside the record")
    inside = (time > begin) & (time < end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"span {begin:.4g} s to {end:.4g} s holds fewer than two samples")
    span_time = np.concatenate(([begin], time[inside], [end]))
    span = np.interp(span_time, time, signal)
    area = np.sum(0.5 * (span[1:] + span[:-1]) * np.diff(span_time))
    return float(area / (end - begin))


def start_time(time, supply):
    """End of the supply ramp: first time within 0.1 % of the final supply."""
    time, supply = _waveform(time, supply)
    final = final_value(time, supply)
    if final <= 0 or supply[0] > 0.1 * final:
        raise MeasureError(f"supply does not ramp up from zero "
                           f"(from {supply[0]:.4g} V to {final:.4g} V)")

    tolerance = SUPPLY_TOLERANCE * final
    deviation = supply - final
    within = np.flatnonzero(np.abs(deviation) <= tolerance)
    if within.size == 0:
        raise MeasureError("supply never comes within 0.1 % of its final value")
    first = int(within[0])
    edge = math.copysign(tolerance, deviation[first - 1])
    return _crossing(time, deviation, first - 1, first, edge)


def startup(time, vdd, current, vref,
            vref_window=(0.42, 0.48), current_window=(40e-6, 250e-6), begin=None):
    """Start-up time in us after begin, the later of current and vref.

    begin defaults to the end of the supply ramp. Returns (time, None), or
    (None, reason) when the final vref or supply current is outside its live
    window or never settles. A dead bias is flat and so reads as settled,
    which the windows exclude.
    """
    if begin is None:
        begin = start_time(time, vdd)

    # live windows
    reasons = []
    vref_final = final_value(time, vref)
    low, high = vref_window
    if not low <= vref_final <= high:
        reasons.append(f"final vref {vref_final:.4g} V lies outside {low:g} V to {high:g} V")
    current_final = final_value(time, current)
    low, high = current_window
    if not low <= current_final <= high:
        reasons.append(f"final supply current {current_final * 1e6:.4g} uA lies outside "
                       f"{low * 1e6:g} uA to {high * 1e6:g} uA")
    if reasons:
        return None, " and ".join(reasons)

    # worst of both
    settled = {"supply current": settle_time(time, current, begin),
               "vref": settle_time(time, vref, begin)}
    unsettled = [name for name, value in settled.items() if value is None]
    if unsettled:
        return None, f"{' and '.join(unsettled)} still outside the band at the end of the record"
    return max(settled.values()) * 1e6, None


# ---------------------------------------------------------------- noise parts

# The range switches sit in series with RF2, so they count with the feedback.
NOISE_GROUPS = (
    ("noise_rf",        (".xcore.xrf.", ".xcore.xsw_")),
    ("noise_gain_res",  (".xfda.xrin_", ".xfda.xrf1_", ".xfda.xrf2_")),
    ("noise_inverters", (".xcore.xinv_",)),
    ("noise_fda",       (".xcore.xpair.", ".xfda.")),
    ("noise_cmfb",      (".xcmfb.",)),
    ("noise_ambdac",    (".xamb.",)),
    ("noise_bias",      (".xbias.", ".xref.", ".xamp.", ".xctrl.")),
)
OTHER_GROUP = "noise_bench"

# Extracted cells have their devices renumbered X0, X1 and so on, so they
# are grouped by model, gate net and strip width instead of by path. The
# chain holds each cell as the instance given here.
EXTRACTED_CELLS  = {"core": "xcore", "fda": "xfda", "cmfb": "xcmfb", "ambdac": "xamb"}
GAIN_STRIP_WIDTH = "0.5u"

CORE_GATES = (
    ("noise_rf",        {"rng_on"}),
    ("noise_inverters", {"in_lit", "in_dark", "pbias"}),
    ("noise_fda",       {"sum_p", "sum_n", "tail"}),
)
CORE_RESISTORS = {"rhigh", "rppd"}


def read_raw_ascii(path):
    """Return {name: value} of a one-point ngspice ASCII raw file."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None

    header = {}
    for index, line in enumerate(lines):
        if line.startswith("Variables:"):
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    else:
        raise MeasureError(f"{path}: no Variables section")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count in the header") from None
    if points != 1:
        raise MeasureError(f"{path}: {points} points, one is expected")

    names = [line.split("\t")[2] for line in lines[index + 1:index + 1 + count] if line.count("\t") >= 3]
    if len(names) != count or lines[index + 1 + count:index + 2 + count] != ["Values:"]:
        raise MeasureError(f"{path}: the variable list does not hold {count} names")
    fields = [line.split() for line in lines[index + 2 + count:] if line.strip()]
    if len(fields) != count or fields[0][:1] != ["0"]:
        raise MeasureError(f"{path}: {len(fields)} values under {count} variables")
    try:
        values = [float(field[-1]) for field in fields]
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{path}: NaN or infinity among the values")
    return dict(zip(names, values))


def _extracted_group(cell, nets, model, width):
    """Noise group of one numbered device of an extracted cell, or None."""
    if cell == "core":
        if model in CORE_RESISTORS:
            return "noise_rf"
        if "mos" in model and len(nets) == 5:
            return next((name for name, gates in CORE_GATES if nets[1] in gates), None)
        return None
    if cell == "fda":
        # the gain units are the only 0.5 um strips; the zero resistors are 1 um wide
        if model == "rppd":
            return "noise_gain_res" if width == GAIN_STRIP_WIDTH else "noise_fda"
        if "mos" in model or model.startswith("cap_cmim"):
            return "noise_fda"
        return None
    if cell == "ambdac":
        if "mos" in model or model == "rhigh" or model.startswith("cap_cmim"):
            return "noise_ambdac"
        return None
    if "mos" in model or model == "rppd":
        return "noise_cmfb"
    return None


def extracted_groups(netlist_text):
    """{path key: group} for the numbered devices of the extracted cells.

    Covers the cells of EXTRACTED_CELLS that the netlist holds with numbered
    devices; a schematic cell gives none. A numbered device that fits no group
    is refused.
    """
    groups, cell = {}, None
    for line in netlist_text.splitlines():
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            cell = fields[1] if len(fields) > 1 and fields[1] in EXTRACTED_CELLS else None
            continue
        if keyword == ".ends":
            cell = None
            continue
        if not (cell and keyword[:1] == "x" and keyword[1:].isdigit()):
            continue

        nets = [field for field in fields[1:] if "=" not in field]
        model = nets[-1].lower() if nets else ""
        width = next((field[2:].lower() for field in fields[1:] if field.lower().startswith("w=")), "")
        group = _extracted_group(cell, nets, model, width)
        if group is None:
            raise MeasureError(f"extracted device {fields[0]} of {cell} fits no noise group")
        groups[f".{EXTRACTED_CELLS[cell]}.{keyword}."] = group
    return groups


def device_totals(names):
    """The onoise vectors that are a device's total, not one of its generators."""
    parts = sorted(name for name in names if name.startswith("onoise_") and name != "onoise_spectrum")
    return [name for name in parts
            if not any(name.startswith(other) and name[len(other)] in "_ " for other in parts if other != name
                       and len(other) < len(name))]


def device_group(name, core_groups):
    """The noise group of one device's onoise vector."""
    group = next((group for key, group in core_groups.items() if key in name), None)
    if group is None:
        group = next((group for group, keys in NOISE_GROUPS if any(key in name for key in keys)), OTHER_GROUP)
    if group == OTHER_GROUP and re.search(rf"\.({'|'.join(EXTRACTED_CELLS.values())})\.x\d+\.", name):
        raise MeasureError(f"extracted device {name} fits no noise group")
    return group


def noise_shares(values, core_groups=None):
    """Input-referred noise of each device group, in A/rtHz.

    The total of each device is its onoise vector without a generator's
    suffix. Their squares must add up to onoise_spectrum, so that a file
    that lost a device is refused. core_groups maps the devices of the
    extracted cells (extracted_groups), and a numbered device of one of them
    that lands in no group is refused. The sign-off tool's 1e15 Ohm ties on
    floating extracted nets fall to the bench group.
    """
    core_groups = core_groups or {}
    try:
        output, referred = values["onoise_spectrum"], values["inoise_spectrum"]
    except KeyError as error:
        raise MeasureError(f"no {error.args[0]} among the noise vectors") from None
    if output <= 0 or referred <= 0:
        raise MeasureError("the noise spectra are not positive")
    gain = output / referred

    power = {name: 0.0 for name, _ in NOISE_GROUPS} | {OTHER_GROUP: 0.0}
    for name in device_totals(values):
        power[device_group(name, core_groups)] += (values[name] / gain) ** 2

    whole = sum(power.values())
    if abs(whole - referred ** 2) > 0.02 * referred ** 2:
        raise MeasureError(f"the device parts add up to {math.sqrt(whole):.4g} A/rtHz, "
                           f"not the {referred:.4g} A/rtHz of inoise_spectrum")
    return {group: math.sqrt(value) for group, value in power.items()}


# ---------------------------------------------------------------- current DAC

def pin_codes(pins, vdd):
    """Code of each sample from the pin voltages, least significant bit first."""
    vdd = np.asarray(vdd, dtype=float)
    code = np.zeros(vdd.shape, dtype=int)
    for bit, pin in enumerate(pins):
        pin = np.asarray(pin, dtype=float)
        if pin.shape != vdd.shape:
            raise MeasureError("every pin must have one sample for each supply sample")
        code += (pin > 0.5 * vdd).astype(int) << bit
    return code


def code_levels(time, code, current, codes, min_span=1e-6):
    """Mean current over the second half of the last stretch of each code.

    Every code from 0 to codes - 1 must hold for at least min_span.
    """
    time, current = _waveform(time, current)
    code = np.asarray(code)
    if code.shape != time.shape:
        raise MeasureError("code and time must be vectors of one length")
    starts = np.concatenate(([0], np.flatnonzero(np.diff(code)) + 1))
    ends = np.concatenate((starts[1:], [time.size]))
    last = {}
    for start, end in zip(starts, ends):
        last[int(code[start])] = (time[start], time[end - 1])
    levels = []
    for value in range(codes):
        if value not in last:
            raise MeasureError(f"code {value} never appears on the pins")
        begin, finish = last[value]
        if finish - begin < min_span:
            raise MeasureError(f"code {value} holds for {finish - begin:.3g} s only")
        levels.append(mean_between(time, current, 0.5 * (begin + finish), finish))
    return np.array(levels)


def dac_linearity(levels):
    """Largest step, worst |DNL| in LSB and the steps of levels in code order."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size < 3:
        raise MeasureError("a DAC needs at least three levels")
    steps = np.diff(levels)
    lsb = (levels[-1] - levels[0]) / (levels.size - 1)
    if lsb <= 0:
        raise MeasureError("the levels do not rise from the first code to the last")
    dnl = steps / lsb - 1
    return float(steps.max()), float(np.abs(dnl).max()), steps
