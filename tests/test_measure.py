# ----------------------------------------------------------------------------
# test_measure.py: measurement and post script tests
# ----------------------------------------------------------------------------

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pipnirsfront import measure, post
from pipnirsfront.measure import MeasureError

CASES             = Path(__file__).parent / "cases"
RC_DECK           = CASES / "measure_rc.sp"
RC_DATA           = CASES / "measure_rc.txt"
RC_COLUMNS        = ("time", "v(vdd)", "isupply", "v(xdut.vref)")


# ---------------------------------------------------------------- helpers

def uneven_time(stop, step, seed=1):
    """Simulator-like time axis with steps between half and 1.5 times step."""
    steps = step * np.random.default_rng(seed).uniform(0.5, 1.5, int(stop / step) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def write_wrdata(path, names, columns):
    """Write columns the way ngspice wrdata does."""
    lines = [" " + "".join(f"{name:<15} " for name in names)]
    for row in zip(*columns):
        lines.append("".join(f"{value: .8e} " for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def ramp_record(stop, ramp, current, vref, step=20e-9):
    """Supply ramp from 0 to 1.2 V with the given current and vref waveforms."""
    time = uneven_time(stop, step)
    vdd = 1.2 * np.clip(time / ramp, 0, 1)
    return time, vdd, current(time), vref(time)


def rise(final, begin, tau):
    return lambda time: final * np.where(time > begin, 1 - np.exp(-(time - begin) / tau), 0)


# ---------------------------------------------------------------- THD and tones

def test_thd_reads_second_harmonic_and_pure_sine():
    omega = 2 * math.pi * 10e3
    time = uneven_time(5e-4, 5e-8)
    sine = np.sin(omega * time + 0.3)
    distorted = sine + 0.01 * np.sin(2 * omega * time + 1.1)
    assert measure.thd_dbc(time, distorted, 10e3) == pytest.approx(-40, abs=0.2)
    assert measure.thd_dbc(time, 0.7 + sine, 10e3) < -100


def test_thd_needs_the_periods_asked():
    time = uneven_time(3.5e-4, 5e-8)
    with pytest.raises(MeasureError):
        measure.thd_dbc(time, np.sin(2 * math.pi * 10e3 * time), 10e3)


def test_tone_rms_scale_and_frequency():
    time = uneven_time(2e-6, 1.25e-10)
    tone = 0.1 * np.sin(2 * math.pi * 20e6 * time + 0.4)
    level = measure.tone_dbv(time, tone, 20e6)
    assert level == pytest.approx(20 * math.log10(0.1 / math.sqrt(2)), abs=0.1)
    assert measure.tone_dbv(time, 2 * tone, 20e6) - level == pytest.approx(6.02, abs=0.05)

    neighbour = 0.1 * np.sin(2 * math.pi * 21e6 * time + 0.4)
    assert measure.tone_dbv(time, neighbour, 20e6) < level - 60


@pytest.mark.parametrize("order", [1, -1])
def test_worst_tone_takes_the_larger_output(order):
    time = uneven_time(2e-6, 1.25e-10)
    small = 0.01 * np.sin(2 * math.pi * 20e6 * time)
    large = 0.03 * np.sin(2 * math.pi * 20e6 * time + 1.0)
    worst = measure.worst_tone_dbv(time, (small, large)[::order], 20e6)
    assert worst == pytest.approx(20 * math.log10(0.03 / math.sqrt(2)), abs=0.1)


def test_tone_of_square_wave_with_1ns_edges():
    period, edge, height = 50e-9, 1e-9, 0.1
    corners = np.arange(0, 2e-6 + period, period)[:, None] + [0, edge, period / 2, period / 2 + edge]
    corners = corners.ravel()
    levels = np.tile([-height, height, height, -height], corners.size // 4)
    time = np.union1d(corners[corners <= 2e-6], uneven_time(2e-6, 5e-9))
    square = np.interp(time, corners, levels)

    # fundamental of a trapezoid, sinc-weighted by its edge
    x = math.pi * edge / period
    expected = 4 * height / math.pi * math.sin(x) / x / math.sqrt(2)
    assert measure.tone_dbv(time, square, 20e6) == pytest.approx(20 * math.log10(expected), abs=0.02)


# ---------------------------------------------------------------- settling

@pytest.mark.parametrize("side", [1, -1])
def test_settling_from_above_and_below(side):
    time = uneven_time(1e-4, 5e-8)
    start, tau = 1e-5, 2e-6
    signal = np.where(time < start, 0, 1 + side * 0.5 * np.exp(-(time - start) / tau))
    assert measure.settle_time(time, signal, start) == pytest.approx(tau * math.log(50), abs=2e-8)
    assert measure.settle_time(time, signal, 5e-5) == 0


def test_settling_judged_at_last_entry():
    time = uneven_time(1e-4, 5e-8)
    start = 1e-5
    bump = 0.05 * np.interp(time, [3e-5, 3.1e-5, 3.3e-5], [0, 1, 0])
    signal = np.where(time < start, 0, 1 + 0.5 * np.exp(-(time - start) / 2e-6)) + bump
    assert measure.settle_time(time, signal, start) == pytest.approx(3.26e-5 - start, abs=1e-8)


@pytest.mark.parametrize("side", [1, -1])
def test_recovery_to_a_target_band(side):
    time = uneven_time(2e-4, 5e-8)
    start, tau, target = 5e-5, 4e-6, 0.02
    signal = target + np.where(time < start, 0.9, side * 0.9 * np.exp(-(time - start) / tau))
    value = measure.recovery_time(time, signal, start, target, 0.003)
    assert value == pytest.approx(tau * math.log(300), abs=2e-8)
    assert measure.recovery_time(time, signal, start, target, 0.006) == pytest.approx(
        value - tau * math.log(2), abs=2e-8)
    assert measure.recovery_time(time, signal, start, target + 0.5, 0.003) is None
    with pytest.raises(MeasureError):
        measure.recovery_time(time, signal, start, target, 0)


def test_mean_between_weights_time():
    time = np.array([0, 1, 2, 10, 11, 12, 13, 14, 15, 20], dtype=float)
    signal = np.where(time < 10, 0.0, 1.0)
    assert measure.mean_between(time, signal, 12, 15) == pytest.approx(1.0)
    assert measure.mean_between(time, 2 * time, 11, 15) == pytest.approx(26.0)
    with pytest.raises(MeasureError):
        measure.mean_between(time, signal, 15, 25)


def test_falling_ramp_gives_no_start():
    time = uneven_time(2e-3, 1e-6)
    falling = 1.2 * np.clip(1 - time / 1e-3, 0, 1)
    with pytest.raises(MeasureError):
        measure.start_time(time, falling)
    with pytest.raises(MeasureError):
        measure.startup(time, falling, np.full_like(time, 1e-4), np.full_like(time, 0.45))


@pytest.mark.parametrize("tau_current, tau_vref", [(3e-6, 1e-6), (1e-6, 3e-6)])
def test_startup_takes_the_later(tau_current, tau_vref):
    record = ramp_record(1e-4, 1e-5, rise(100e-6, 1e-5, tau_current), rise(0.45, 1e-5, tau_vref))
    assert measure.start_time(record[0], record[1]) == pytest.approx(9.99e-6, abs=1e-9)

    value, reason = measure.startup(*record)
    assert reason is None
    assert value == pytest.approx(3 * math.log(100) + 0.01, abs=0.02)


def test_dead_bias_gives_no_start():
    record = ramp_record(2e-3, 1e-3, lambda t: np.full_like(t, 1e-9),
                         lambda t: np.full_like(t, 1e-3), step=1e-6)
    value, reason = measure.startup(*record)
    assert value is None
    assert "vref" in reason and "current" in reason


# ---------------------------------------------------------------- files

def garble(text, kind):
    lines = text.splitlines(keepends=True)
    if kind == "truncated":
        return text[: text.index(lines[60]) + 30]
    if kind == "garbled":
        lines[60] = lines[60].replace("e-0", "e-O", 1)
    if kind == "nan":
        fields = lines[60].split()
        lines[60] = " ".join(fields[:2] + ["nan"] + fields[3:]) + "\n"
    if kind == "short row":
        lines[60] = " ".join(lines[60].split()[:-1]) + "\n"
    if kind == "time order":
        lines[60], lines[61] = lines[61], lines[60]
    if kind == "few rows":
        lines = lines[:4]
    if kind == "no header":
        lines = lines[1:]
    return "".join(lines)


@pytest.mark.parametrize("kind", ["missing", "truncated", "garbled", "nan", "short row",
                                  "time order", "few rows", "no header", "column"])
def test_bad_file_fails(tmp_path, kind):
    path = tmp_path / "data.txt"
    columns = RC_COLUMNS + ("v(out_p)",) if kind == "column" else RC_COLUMNS
    if kind != "missing":
        path.write_text(garble(RC_DATA.read_text(), kind))
    with pytest.raises(MeasureError):
        measure.read_wrdata(path, columns)


def test_post_fails_on_missing_file(tmp_path, capsys):
    assert post.main(["thd", "--dir", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


# ---------------------------------------------------------------- posts

def test_post_thd_and_spur(tmp_path, capsys):
    omega = 2 * math.pi * 10e3
    time = uneven_time(6e-4, 2e-7)
    half = 0.2 * np.sin(omega * time) + 0.002 * np.sin(2 * omega * time)
    write_wrdata(tmp_path / "thd.txt", ("time",) + post.OUTPUTS, (time, 0.45 + half, 0.45 - half))
    assert post.main(["thd", "--dir", str(tmp_path)]) == 0

    time = uneven_time(3e-6, 1e-10)
    half = 0.005 * np.sin(2 * math.pi * 20e6 * time)
    write_wrdata(tmp_path / "aggressor.txt", ("time",) + post.OUTPUTS, (time, 0.45 + half, 0.45 - half))
    (tmp_path / "run.log").write_text("Note: Dynamic gmin stepping completed\n")
    assert post.main(["aggressor", "--dir", str(tmp_path)]) == 0

    thd, spur, single = capsys.readouterr().out.splitlines()
    assert thd.startswith("thd = ") and float(thd[6:]) == pytest.approx(-40, abs=0.2)
    assert spur.startswith("spur = ") and float(spur[7:]) == pytest.approx(20 * math.log10(0.01 / math.sqrt(2)), abs=0.1)
    assert single.startswith("spur_single = ")
    assert float(single[14:]) == pytest.approx(20 * math.log10(0.005 / math.sqrt(2)), abs=0.1)


def test_post_startup_skips_a_dead_ramp(tmp_path, capsys):
    shutil.copy(RC_DATA, tmp_path / "startup_fast.txt")
    dead = ramp_record(2e-3, 1e-3, lambda t: np.full_like(t, 1e-9),
                       lambda t: np.full_like(t, 1e-3), step=1e-6)
    write_wrdata(tmp_path / "startup_slow.txt", RC_COLUMNS, dead)
    assert post.main(["startup", "--dir", str(tmp_path)]) == 0

    captured = capsys.readouterr()
    assert len(captured.out.splitlines()) == 1 and captured.out.startswith("t_start = ")
    assert "startup_slow.txt: no t_start" in captured.err
    assert " = " not in captured.err


def overload_record(tau, level, swap=False):
    """Full scale of 0.3 V, then an overload that decays with tau after 461 us."""
    time = uneven_time(7e-4, 1e-7)
    full = np.where((time > 151e-6) & (time < 251e-6), 0.3, 0.0)
    held = (time > 401e-6) & (time <= 461e-6)
    tail = np.where(time > 461e-6, level * np.exp(-(time - 461e-6) / tau), 0.0)
    half = (0.01 + full + np.where(held, level, 0.0) + tail) / 2
    outputs = (0.45 - half, 0.45 + half) if swap else (0.45 + half, 0.45 - half)
    return (time,) + outputs


@pytest.mark.parametrize("tau", [3e-6, 6e-6])
def test_post_overload(tmp_path, capsys, tau):
    write_wrdata(tmp_path / "overload.txt", ("time",) + post.OUTPUTS, overload_record(tau, 1.0))
    assert post.main(["overload", "--dir", str(tmp_path)]) == 0
    full_scale, recover = capsys.readouterr().out.splitlines()
    assert full_scale.startswith("full_scale = ") and float(full_scale[13:]) == pytest.approx(0.3, abs=1e-3)
    assert recover.startswith("t_recover = ")
    assert float(recover[12:]) == pytest.approx(tau * 1e6 * math.log(1.0 / 0.003), rel=0.01)


@pytest.mark.parametrize("kind", ["swapped", "missing", "stuck"])
def test_post_overload_refuses(tmp_path, capsys, kind):
    if kind == "swapped":
        write_wrdata(tmp_path / "overload.txt", ("time",) + post.OUTPUTS,
                     overload_record(3e-6, 1.0, swap=True))
        assert post.main(["overload", "--dir", str(tmp_path)]) == 1
    elif kind == "stuck":
        write_wrdata(tmp_path / "overload.txt", ("time",) + post.OUTPUTS,
                     overload_record(1e-3, 1.0))
        assert post.main(["overload", "--dir", str(tmp_path)]) == 0
    else:
        assert post.main(["overload", "--dir", str(tmp_path)]) == 1
    assert "t_recover" not in capsys.readouterr().out


def range_record(tau_up, tau_down, swap=False, edges=("up", "down"), ratio=8.0):
    """75 nA-like levels: 0.144 V in range 1 and 0.144/ratio in range 2 from
    300 to 500 us, each edge settling exponentially with its own tau."""
    time = uneven_time(7e-4, 5e-8)
    high, low = 0.144, 0.144 / ratio
    pin = np.zeros_like(time)
    if "up" in edges:
        pin = np.where(time >= 300e-6, 1.2, pin)
    if "down" in edges:
        pin = np.where(time >= 500e-6, 0.0, pin)
    level = np.full_like(time, high)
    after_up = (time >= 300e-6) & (time < 500e-6)
    level[after_up] = low + (high - low) * np.exp(-(time[after_up] - 300e-6) / tau_up)
    after_down = time >= 500e-6
    level[after_down] = high + (low - high) * np.exp(-(time[after_down] - 500e-6) / tau_down)
    outputs = (0.45 - level / 2, 0.45 + level / 2) if swap else (0.45 + level / 2, 0.45 - level / 2)
    return (time,) + outputs + (pin,)


RANGE_COLUMNS = ("time",) + post.OUTPUTS + ("v(rng)",)


def test_edges_of_a_logic_pulse():
    time = np.linspace(0, 10e-6, 1001)
    pin = np.where((time > 2e-6) & (time < 7e-6), 1.08, 0.0)
    rising, falling = measure.edges(time, pin)
    assert rising == [pytest.approx(2e-6, abs=1e-8)]
    assert falling == [pytest.approx(7e-6, abs=1e-8)]


@pytest.mark.parametrize("taus", [(0.2e-6, 0.6e-6), (0.6e-6, 0.2e-6)])
def test_post_range_takes_the_worse_edge(tmp_path, capsys, taus):
    tau_up, tau_down = taus
    write_wrdata(tmp_path / "rangechange.txt", RANGE_COLUMNS, range_record(tau_up, tau_down))
    assert post.main(["range", "--dir", str(tmp_path)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # From range 1 the output falls by 7/8 of its level and must come within
    # 1 % of the range-2 level, tau ln(7 / 0.01); the other way it takes
    # tau ln((7/8) / 0.01). The edge is read between two samples 50 ns apart.
    up = tau_up * 1e6 * math.log(7 / 0.01)
    down = tau_down * 1e6 * math.log(7 / 8 / 0.01)
    assert float(lines["t_change_up"]) == pytest.approx(up, abs=0.05)
    assert float(lines["t_change_down"]) == pytest.approx(down, abs=0.05)
    assert float(lines["t_change"]) == pytest.approx(max(up, down), abs=0.05)


@pytest.mark.parametrize("kind", ["swapped", "one_edge", "no_change", "missing", "garbled"])
def test_post_range_refuses(tmp_path, capsys, kind):
    path = tmp_path / "rangechange.txt"
    if kind == "swapped":
        write_wrdata(path, RANGE_COLUMNS, range_record(0.2e-6, 0.2e-6, swap=True))
    elif kind == "one_edge":
        write_wrdata(path, RANGE_COLUMNS, range_record(0.2e-6, 0.2e-6, edges=("up",)))
    elif kind == "no_change":
        write_wrdata(path, RANGE_COLUMNS, range_record(0.2e-6, 0.2e-6, ratio=1.0))
    elif kind == "garbled":
        write_wrdata(path, RANGE_COLUMNS, range_record(0.2e-6, 0.2e-6))
        path.write_text(path.read_text()[:2000] + "x\n")
    assert post.main(["range", "--dir", str(tmp_path)]) == 1
    assert "t_change" not in capsys.readouterr().out


# ---------------------------------------------------------------- ngspice

def rc_expected_us():
    """Start-up of the RC divider deck: vref settles last, tau after the ramp."""
    ratio, tau, slope = 0.375, 375e-9, 1.2e6
    lag = ratio * slope * tau * (1 - math.exp(-1e-6 / tau))
    return (tau * math.log(lag / (0.01 * ratio * 1.2)) + 1e-9) * 1e6


def test_ngspice_wrdata_reads_back(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the PATH"
    shutil.copy(RC_DECK, tmp_path)
    run = subprocess.run([ngspice, "-b", RC_DECK.name], cwd=tmp_path, capture_output=True,
                         text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr

    fresh = measure.read_wrdata(tmp_path / "measure_rc.txt", RC_COLUMNS)
    stored = measure.read_wrdata(RC_DATA, RC_COLUMNS)
    for new, old in zip(fresh, stored):
        np.testing.assert_allclose(new, old, rtol=1e-6, atol=1e-12)

    value, reason = measure.startup(*fresh)
    assert reason is None
    assert value == pytest.approx(rc_expected_us(), rel=0.01)


# ---------------------------------------------------------------- noise parts

def write_raw(path, values):
    lines = ["Title: noise parts", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(values) + 1}", "No. Points: 1", "Variables:",
             "\t0\tfrequency\tfrequency"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(values, start=1)]
    lines += ["Values:", " 0\t1.000000000000000e+04"] + [f"\t{value:.15e}" for value in values.values()]
    path.write_text("\n".join(lines) + "\n")


def noise_case(gain=2e6):
    # input-referred parts: RF 0.18, gain resistors 0.07, FDA 0.05 pA/rtHz
    parts = {"onoise_n.xdut.xchain.xcore.xrf.xhl1.nr1": 0.18e-12,
             "onoise_n.xdut.xchain.xfda.xrin_n.xr1.nr1": 0.07e-12,
             "onoise_n.xdut.xchain.xcore.xpair.xa.nsg13_lv_pmos": 0.05e-12}
    total = math.sqrt(sum(value ** 2 for value in parts.values()))
    values = {"inoise_spectrum": total, "onoise_spectrum": total * gain}
    values |= {name: value * gain for name, value in parts.items()}
    # a generator inside a device is not counted twice
    values["onoise_n.xdut.xchain.xcore.xrf.xhl1.nr1_body thermal noise"] = 0.18e-12 * gain
    return values


def test_noise_shares_known_parts(tmp_path):
    write_raw(tmp_path / "noise_parts.raw", noise_case())
    shares = measure.noise_shares(measure.read_raw_ascii(tmp_path / "noise_parts.raw"))
    assert shares["noise_rf"] == pytest.approx(0.18e-12, rel=1e-6)
    assert shares["noise_gain_res"] == pytest.approx(0.07e-12, rel=1e-6)
    assert shares["noise_fda"] == pytest.approx(0.05e-12, rel=1e-6)


def test_noise_shares_refuse_a_lost_device(tmp_path):
    values = noise_case()
    del values["onoise_n.xdut.xchain.xfda.xrin_n.xr1.nr1"]
    write_raw(tmp_path / "noise_parts.raw", values)
    with pytest.raises(MeasureError):
        measure.noise_shares(measure.read_raw_ascii(tmp_path / "noise_parts.raw"))

EXTRACTED_CORE = """* extracted
.subckt core in_lit in_dark tia_lit tia_dark rf_lit rf_dark pbias sum_p sum_n tail d_p d_n rng_on vdd vss
X0 xinv_lit_head in_lit tia_lit xinv_lit_head sg13_lv_pmos ad=1.9p w=10u l=0.5u
X1 tia_lit in_lit vss vss sg13_lv_nmos w=10u l=2u
X2 in_lit net_7 vss rhigh l=53.5u w=0.5u b=0
X3 d_n sum_p tail tail sg13_lv_pmos w=10u l=1u
X4 vdd pbias xinv_lit_head vdd sg13_lv_pmos w=10u l=2u
X5 xrf_sw_lit rng_on in_lit vss sg13_lv_nmos w=4u l=0.5u
C0 in_lit vss 1f
.ends
.subckt fda a b
X9 a b c d sg13_lv_nmos w=1u l=1u
.ends
"""


def test_extracted_core_grouped_by_gate():
    groups = measure.extracted_groups(EXTRACTED_CORE)
    assert groups == {".xcore.x0.": "noise_inverters", ".xcore.x1.": "noise_inverters",
                      ".xcore.x2.": "noise_rf", ".xcore.x3.": "noise_fda",
                      ".xcore.x4.": "noise_inverters", ".xcore.x5.": "noise_rf",
                      ".xfda.x9.": "noise_fda"}
    assert measure.extracted_groups(EXTRACTED_CORE.replace("core", "other")) == {".xfda.x9.": "noise_fda"}
    with pytest.raises(MeasureError):
        measure.extracted_groups(EXTRACTED_CORE.replace("d_n sum_p", "d_n d_p"))


EXTRACTED_FDA_CMFB = """* extracted
.subckt fda tia_lit tia_dark sum_p sum_n tail d_p d_n out_p out_n ctl pbias nbias pd_on vdd vss
X0 tia_lit net_1 vss rppd l=48u w=0.5u b=0
X1 zc_p d_p vss rppd l=46u w=1u b=0
X2 out_p zc_p cap_cmim w=40u l=40u
X3 d_p ctl vss vss sg13_lv_nmos w=1.25u l=4u
.ends
.subckt cmfb out_p out_n vref ctl pbias nbias vdd vss
X0 out_p net_2 vss rppd l=48u w=0.5u b=0
X1 ctl cm sa tcm sg13_lv_pmos w=10u l=1u
.ends
"""


def test_extracted_fda_and_cmfb_grouped():
    groups = measure.extracted_groups(EXTRACTED_FDA_CMFB)
    assert groups == {".xfda.x0.": "noise_gain_res", ".xfda.x1.": "noise_fda",
                      ".xfda.x2.": "noise_fda", ".xfda.x3.": "noise_fda",
                      ".xcmfb.x0.": "noise_cmfb", ".xcmfb.x1.": "noise_cmfb"}
    with pytest.raises(MeasureError):
        measure.extracted_groups(EXTRACTED_FDA_CMFB.replace("rppd l=46u", "rhigh l=46u"))
    with pytest.raises(MeasureError):
        measure.extracted_groups(EXTRACTED_FDA_CMFB.replace("sa tcm sg13_lv_pmos", "sa tcm npn13G2"))


def test_noise_shares_of_an_extracted_core():
    gain = 2e6
    parts = {"onoise_n.xdut.xchain.xcore.x2.nr1": 0.18e-12,
             "onoise_n.xdut.xchain.xcore.x1.nsg13_lv_nmos": 0.03e-12,
             "onoise_n.xdut.xchain.xcore.x10.nsg13_lv_nmos": 0.04e-12}
    total = math.sqrt(sum(value ** 2 for value in parts.values()))
    values = {"inoise_spectrum": total, "onoise_spectrum": total * gain}
    values.update({name: value * gain for name, value in parts.items()})
    groups = {".xcore.x2.": "noise_rf", ".xcore.x1.": "noise_inverters", ".xcore.x10.": "noise_fda"}
    shares = measure.noise_shares(values, groups)
    assert shares["noise_rf"] == pytest.approx(0.18e-12, rel=1e-6)
    assert shares["noise_inverters"] == pytest.approx(0.03e-12, rel=1e-6)
    assert shares["noise_fda"] == pytest.approx(0.04e-12, rel=1e-6)
    with pytest.raises(MeasureError):
        measure.noise_shares(values)



@pytest.mark.parametrize("kind", ["missing", "truncated", "garbled"])
def test_noise_raw_bad_file_fails(tmp_path, kind):
    path = tmp_path / "noise_parts.raw"
    write_raw(path, noise_case())
    text = path.read_text()
    if kind == "missing":
        path.unlink()
    elif kind == "truncated":
        path.write_text(text[: len(text) // 2])
    else:
        head, _, tail = text.rpartition("e-")
        path.write_text(head + "x-" + tail)
    with pytest.raises(MeasureError):
        measure.read_raw_ascii(path)


# ---------------------------------------------------------------- operating point

@pytest.mark.parametrize("log, status", [
    ("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n", 0),
    ("Warning: source stepping failed\nNote: Transient op started\n"
     "Note: Transient op finished successfully\n", 1),
    ("Warning : Nodeset on non-existent node - xdut.xchain.pbias, ignored\n", 1),
    (None, 1),
])
def test_opcheck_refuses_fallback_and_lost_nodeset(tmp_path, log, status):
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    assert post.main(["opcheck", "--dir", str(tmp_path)]) == status


# ---------------------------------------------------------------- power-down

POWERDOWN_COLUMNS = ("time",) + post.OUTPUTS + ("v(pd)", "isupply", "v(xdut.vref)")
PD_RELEASES       = (200e-6, 300e-6, 400e-6)


def powerdown_record(taus, currents, swap=False, pulses=3, settled=0.144):
    """Three pd pulses of 50 us from 150 us. In power-down the outputs sit at
    vss and the supply draws currents[k]; after each release the output
    returns to its settled level with taus[k]."""
    time = uneven_time(4.5e-4, 5e-8)
    pin = np.zeros_like(time)
    level = np.full_like(time, settled)
    supply = np.full_like(time, 100e-6)
    vref = np.full_like(time, 0.45)
    for cycle in range(pulses):
        release = PD_RELEASES[cycle]
        held = (time >= release - 50e-6) & (time < release)
        pin[held] = 1.2
        level[held] = 0.0
        supply[held] = currents[cycle]
        vref[held] = 0.0
        after = (time >= release) & (time < release + 50e-6)
        level[after] = settled * (1 - np.exp(-(time[after] - release) / taus[cycle]))
    outputs = (0.45 - level / 2, 0.45 + level / 2) if swap else (0.45 + level / 2, 0.45 - level / 2)
    return (time,) + outputs + (pin, supply, vref)


@pytest.mark.parametrize("taus, currents", [((1e-6, 2e-6, 1.5e-6), (5e-9, 7e-9, 6e-9)),
                                            ((2e-6, 1e-6, 1.5e-6), (7e-9, 5e-9, 6e-9))])
def test_post_powerdown_takes_the_worst_cycle(tmp_path, capsys, taus, currents):
    write_wrdata(tmp_path / "powerdown.txt", POWERDOWN_COLUMNS, powerdown_record(taus, currents))
    assert post.main(["powerdown", "--dir", str(tmp_path)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())

    # each release comes back from 0 to within 1 % of the settled level
    for cycle, (tau, current) in enumerate(zip(taus, currents), start=1):
        assert float(lines[f"t_wake_{cycle}"]) == pytest.approx(tau * 1e6 * math.log(100), abs=0.05)
        assert float(lines[f"i_pd_{cycle}"]) == pytest.approx(current * 1e9, abs=1e-3)
        assert float(lines[f"vref_wake_{cycle}"]) == pytest.approx(0.45, abs=1e-4)
    assert float(lines["t_wake"]) == pytest.approx(2 * math.log(100), abs=0.05)
    assert float(lines["i_pd"]) == pytest.approx(7.0, abs=1e-3)


def test_post_powerdown_leaves_out_a_cycle_that_does_not_settle(tmp_path, capsys):
    write_wrdata(tmp_path / "powerdown.txt", POWERDOWN_COLUMNS,
                 powerdown_record((1e-6, 30e-6, 1e-6), (5e-9, 5e-9, 5e-9)))
    assert post.main(["powerdown", "--dir", str(tmp_path)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert "t_wake_2" not in lines and "t_wake" not in lines
    assert "t_wake_1" in lines and "t_wake_3" in lines and "i_pd" in lines


@pytest.mark.parametrize("kind", ["swapped", "two_pulses", "dead", "missing", "garbled"])
def test_post_powerdown_refuses(tmp_path, capsys, kind):
    path = tmp_path / "powerdown.txt"
    record = powerdown_record((1e-6,) * 3, (5e-9,) * 3)
    if kind == "swapped":
        write_wrdata(path, POWERDOWN_COLUMNS, powerdown_record((1e-6,) * 3, (5e-9,) * 3, swap=True))
    elif kind == "two_pulses":
        write_wrdata(path, POWERDOWN_COLUMNS, powerdown_record((1e-6,) * 3, (5e-9,) * 3, pulses=2))
    elif kind == "dead":
        write_wrdata(path, POWERDOWN_COLUMNS, powerdown_record((1e-6,) * 3, (5e-9,) * 3, settled=1e-3))
    elif kind == "garbled":
        write_wrdata(path, POWERDOWN_COLUMNS, record)
        path.write_text(path.read_text()[:3000] + "x\n")
    assert post.main(["powerdown", "--dir", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "t_wake" not in out and "i_pd" not in out


def startup_pd_record(tau_current, tau_vref, held=1e-9, release=60e-6):
    """10 us ramp with pd high, released at 60 us; current and vref rise after it."""
    time = uneven_time(1.6e-4, 2e-8)
    vdd = 1.2 * np.clip(time / 1e-5, 0, 1)
    pin = np.where(time < release, 1.2, 0.0)
    current = held + rise(100e-6, release, tau_current)(time)
    return time, vdd, current, rise(0.45, release, tau_vref)(time), pin


STARTUP_PD_COLUMNS = RC_COLUMNS + ("v(pd)",)


@pytest.mark.parametrize("tau_current, tau_vref", [(3e-6, 1e-6), (1e-6, 3e-6)])
def test_post_startup_pd_times_from_the_release(tmp_path, capsys, tau_current, tau_vref):
    for name in post.STARTUP_PD_FILES:
        write_wrdata(tmp_path / name, STARTUP_PD_COLUMNS, startup_pd_record(tau_current, tau_vref))
    assert post.main(["startup_pd", "--dir", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 2
    for line in lines:
        assert line.startswith("t_start = ")
        assert float(line[10:]) == pytest.approx(3 * math.log(100), abs=0.02)


def test_post_startup_pd_needs_pd_to_hold_the_chain_off(tmp_path, capsys):
    write_wrdata(tmp_path / "startup_pd_fast.txt", STARTUP_PD_COLUMNS, startup_pd_record(1e-6, 1e-6))
    write_wrdata(tmp_path / "startup_pd_slow.txt", STARTUP_PD_COLUMNS,
                 startup_pd_record(1e-6, 1e-6, held=50e-6))
    assert post.main(["startup_pd", "--dir", str(tmp_path)]) == 0
    captured = capsys.readouterr()
    assert len(captured.out.splitlines()) == 1
    assert "startup_pd_slow.txt: no t_start" in captured.err


@pytest.mark.parametrize("kind", ["no_release", "early_release", "missing"])
def test_post_startup_pd_refuses(tmp_path, capsys, kind):
    for name in post.STARTUP_PD_FILES:
        if kind == "no_release":
            write_wrdata(tmp_path / name, STARTUP_PD_COLUMNS, startup_pd_record(1e-6, 1e-6, release=1.0))
        elif kind == "early_release":
            write_wrdata(tmp_path / name, STARTUP_PD_COLUMNS, startup_pd_record(1e-6, 1e-6, release=5e-6))
    assert post.main(["startup_pd", "--dir", str(tmp_path)]) == 1
    assert "t_start" not in capsys.readouterr().out


# ---------------------------------------------------------------- current DAC

DAC_COLUMNS       = ("time", "v(vdd)", "v(amb0)", "v(amb1)", "v(amb2)", "v(amb3)", "v(amb4)",
                     "ilit", "idark")
DAC_LSB           = 50e-9


def dac_record(levels, ripple_percent=0.0, order=None, vdd=1.2):
    """Code 31 with a supply ripple until 260 us, then every code for 4 us."""
    time = uneven_time(390e-6, 0.1e-6)
    order = list(range(32)) if order is None else order
    code = np.full(time.shape, 31)
    for step, value in enumerate(order):
        code[time >= 260e-6 + 4e-6 * step] = value
    supply = np.full_like(time, vdd)
    current = np.asarray(levels, dtype=float)[code]
    rippled = (time >= 150e-6) & (time < 250e-6)
    tone = 0.01 * np.sin(2 * np.pi * 100e3 * (time[rippled] - 150e-6))
    supply[rippled] += tone
    current[rippled] *= 1 + ripple_percent / 100 * tone
    pins = [np.where((code >> bit) & 1, supply, 0.0) for bit in range(5)]
    return (time, supply, *pins, current, np.zeros_like(time))


def dac_figures(tmp_path, capsys, record):
    write_wrdata(tmp_path / "ambdac.txt", DAC_COLUMNS, record)
    status = post.main(["ambdac", "--dir", str(tmp_path)])
    output = capsys.readouterr()
    return status, dict(line.split(" = ") for line in output.out.splitlines()), output.err


def test_dac_linearity_of_an_ideal_dac():
    largest, dnl, steps = measure.dac_linearity(DAC_LSB * np.arange(32))
    assert largest == pytest.approx(DAC_LSB)
    assert dnl == pytest.approx(0, abs=1e-9)
    assert steps.size == 31


@pytest.mark.parametrize("wide", [1, 15, 30])
def test_dac_linearity_refers_dnl_to_the_mean_step(wide):
    # one step of 1.9 mean steps, the rest shrunk to keep the end points
    steps = np.full(31, (31 - 1.9) / 30)
    steps[wide - 1] = 1.9
    levels = DAC_LSB * np.concatenate(([0.0], np.cumsum(steps)))
    largest, dnl, _ = measure.dac_linearity(levels)
    assert largest == pytest.approx(1.9 * DAC_LSB)
    assert dnl == pytest.approx(0.9)


def test_dac_linearity_finds_a_missing_code_either_way():
    up = DAC_LSB * np.arange(32.0)
    up[16:] -= 0.6 * DAC_LSB
    down = DAC_LSB * np.arange(32.0)
    down[16:] += 0.6 * DAC_LSB
    assert measure.dac_linearity(up)[1] > 0.5
    assert measure.dac_linearity(down)[1] > 0.5


def test_dac_linearity_refuses_a_falling_or_short_dac():
    with pytest.raises(MeasureError):
        measure.dac_linearity(DAC_LSB * np.arange(32.0)[::-1])
    with pytest.raises(MeasureError):
        measure.dac_linearity([0.0, DAC_LSB])


def test_pin_codes_weighs_bit_zero_least():
    vdd = np.full(3, 1.2)
    pins = [np.array([1.2, 0, 0]), np.array([0, 0, 0]), np.array([0, 1.2, 0]),
            np.array([0, 0, 0]), np.array([0, 0, 1.2])]
    assert list(measure.pin_codes(pins, vdd)) == [1, 4, 16]


def test_code_levels_needs_every_code():
    time = np.linspace(0, 10e-6, 101)
    code = np.where(time < 5e-6, 0, 1)
    current = code * DAC_LSB
    assert measure.code_levels(time, code, current, 2) == pytest.approx([0, DAC_LSB])
    with pytest.raises(MeasureError):
        measure.code_levels(time, code, current, 3)


@pytest.mark.parametrize("order", [None, list(range(31, -1, -1))])
def test_post_ambdac_reads_levels_lsb_and_sensitivity(tmp_path, capsys, order):
    levels = DAC_LSB * np.arange(32.0)
    levels[16:] += 0.2 * DAC_LSB
    status, lines, _ = dac_figures(tmp_path, capsys, dac_record(levels, 0.4, order))
    assert status == 0
    assert float(lines["i_code_16"]) == pytest.approx(16.2 * DAC_LSB * 1e9, abs=0.05)
    assert float(lines["lsb"]) == pytest.approx(1.2 * DAC_LSB * 1e9, abs=0.05)
    assert float(lines["full_scale"]) == pytest.approx(31.2 * DAC_LSB * 1e6, abs=1e-3)
    assert float(lines["dnl"]) == pytest.approx(1.2 / (31.2 / 31) - 1, abs=1e-3)
    assert float(lines["supply_sensitivity"]) == pytest.approx(0.4, rel=0.02)


def test_post_ambdac_refuses_a_missing_code(tmp_path, capsys):
    order = [value for value in range(32) if value != 9] + [10]
    status, _, error = dac_figures(tmp_path, capsys, dac_record(DAC_LSB * np.arange(32.0), 0, order))
    assert status == 1 and "code 9" in error


def test_post_ambdac_refuses_a_missing_ripple(tmp_path, capsys):
    record = list(dac_record(DAC_LSB * np.arange(32.0), 0.4))
    record[1] = np.full_like(record[0], 1.2)
    status, _, error = dac_figures(tmp_path, capsys, tuple(record))
    assert status == 1 and "ripple" in error


def test_post_ambdac_refuses_a_garbled_file(tmp_path, capsys):
    (tmp_path / "ambdac.txt").write_text("time v(vdd)\n0 1.2\n1e-6 oops\n")
    assert post.main(["ambdac", "--dir", str(tmp_path)]) == 1
