# ----------------------------------------------------------------------------
# test_ambtrim.py: ambient DAC trim search and its readers
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np
import pytest

from pipnirsfront import ambtrim, measure, modeldecks
from pipnirsfront.measure import MeasureError
from pipnirsfront.modelread import BenchError

LSB        = 50e-9       # A
ZT         = 2e6         # Ohm
SATURATION = 0.3         # V


# ---------------------------------------------------------------- search

@pytest.mark.parametrize("answer", range(32))
def test_search_finds_every_code(answer):
    asked = []

    def vod_of(code):
        asked.append(code)
        return 1e-3 * (answer - code) + 1e-4

    assert ambtrim.binary_search(vod_of) == answer
    assert len(asked) == ambtrim.BITS and asked[0] == 16


def test_search_keeps_a_code_that_cancels_exactly():
    assert ambtrim.binary_search(lambda code: 0.0 if code == 9 else 9 - code) == 9


def test_search_over_cancelling_at_every_code_gives_zero():
    assert ambtrim.binary_search(lambda code: -0.3) == 0


def test_search_never_over_cancelling_gives_full_scale():
    assert ambtrim.binary_search(lambda code: 0.3) == 31


# ---------------------------------------------------------------- residual

def test_residual_from_the_dc_curve():
    ambient = 1.0e-6
    currents = ambient + np.arange(20e-9, -100.1e-9, -5e-9)
    offset = 0.4e-3
    vod = ZT * (currents - 0.97e-6) + offset
    assert ambtrim.residual(ambient, currents, vod, offset) == pytest.approx(30e-9, abs=1e-12)


@pytest.mark.parametrize("kind", ["outside", "flat", "short"])
def test_residual_refuses(kind):
    ambient = 1.0e-6
    currents = ambient + np.arange(20e-9, -100.1e-9, -5e-9)
    vod = ZT * (currents - 0.97e-6)
    if kind == "outside":
        vod = vod + 1.0
    elif kind == "flat":
        vod = np.minimum(vod, 0.01)
    else:
        currents, vod = currents[:2], vod[:2]
    with pytest.raises(BenchError):
        ambtrim.residual(ambient, currents, vod, 0.0)


# ---------------------------------------------------------------- runs

class FakeBench(ambtrim.TrimBench):
    """A chain whose DAC gives code * LSB and whose v_od is ZT times the
    residual, saturated at SATURATION with its sign kept. A deck named in
    faults gets that log instead."""

    def __init__(self, folder, faults=None, lsb=LSB):
        self.folder = Path(folder)
        self.rng = 0
        self.rest = {"out_p": 0.445, "out_n": 0.445}
        self.rest_op = {"out_p": 0.445, "out_n": 0.445}
        self.nets = set()
        self.faults = faults or {}
        self.lsb = lsb
        self.names = []

    def vod(self, code, ambient):
        return float(np.clip(ZT * (ambient - code * self.lsb), -SATURATION, SATURATION))

    def simulate(self, name, body, control, rename, outputs, supply_ac, from_rest):
        self.names.append(name)
        code = int(re.search(r"\.param code=(\d+)", body)[1])
        ambient = float(re.search(r"iamb in_lit 0 dc (\S+)", body)[1])
        log = self.faults.get(name, f"vod = {self.vod(code, ambient):.9e}\n")
        sweep = re.search(r"dc iamb (\S+) (\S+) (\S+)\nwrdata (\S+)", control)
        if sweep and name not in self.faults:
            first, last, step = (float(value) for value in sweep.groups()[:3])
            currents = np.arange(first, last + step / 2, step)
            rows = [f" {current:.9e}  {self.vod(code, current):.9e}" for current in currents]
            (self.folder / sweep[4]).write_text("\n".join(rows) + "\n")
        (self.folder / f"{name}.log").write_text(log)
        return log, 0


@pytest.mark.parametrize("ambient", [1.01e-6, 1.23e-6, 0.52e-6])
def test_trim_gives_the_code_and_its_residual(tmp_path, ambient):
    bench = FakeBench(tmp_path)
    code, current, vod = ambtrim.trim(bench, "case", ambient)
    expected = int(ambient / LSB + 1e-9)
    assert code == expected
    assert current == pytest.approx(ambient - expected * LSB, abs=0.1e-9)
    assert vod == pytest.approx(ZT * current, rel=1e-6)
    assert bench.names[-1] == "trim_case"


def test_trim_refuses_an_ambient_beyond_full_scale(tmp_path):
    with pytest.raises(BenchError):
        ambtrim.trim(FakeBench(tmp_path), "case", 2.0e-6)


def test_trim_refuses_over_cancelling_at_code_zero(tmp_path):
    with pytest.raises(BenchError):
        ambtrim.trim(FakeBench(tmp_path), "case", -0.1e-6)


def test_search_steps_may_fall_back(tmp_path):
    fallback = "Note: Transient op started\nNote: Transient op finished successfully\nvod = 0.3\n"
    bench = FakeBench(tmp_path, {"search_case_16": fallback})
    assert ambtrim.search(bench, "case", 1.01e-6) == 20


@pytest.mark.parametrize("log", [
    "Note: Transient op started\nNote: Transient op finished successfully\nvod = 1e-3\n",
    "Warning: operating point could not be simulated\nvod = 1e-3\n",
])
def test_trimmed_operating_point_must_not_fall_back(tmp_path, log):
    with pytest.raises(BenchError):
        ambtrim.trim(FakeBench(tmp_path, {"trim_case": log}), "case", 1.01e-6)


@pytest.mark.parametrize("deck", ["search_case_16", "trim_case"])
@pytest.mark.parametrize("log", [
    "",
    "vod = 1.2.3e-3\n",
    "vod = 1e-3\nError: no such vector vod\n",
    "Timestep too small\nvod = 1e-3\n",
])
def test_garbled_or_missing_output_fails(tmp_path, deck, log):
    with pytest.raises(BenchError):
        ambtrim.trim(FakeBench(tmp_path, {deck: log}), "case", 1.01e-6)


def test_missing_sweep_file_fails(tmp_path):
    # a log that reads well, but no residual sweep beside it
    with pytest.raises(BenchError):
        ambtrim.trim(FakeBench(tmp_path, {"trim_case": "vod = 1e-3\n"}), "case", 1.01e-6)


def test_garbled_sweep_file_fails(tmp_path):
    class Garbled(FakeBench):
        def simulate(self, name, *args, **options):
            found = super().simulate(name, *args, **options)
            if name == "trim_case":
                (self.folder / "trim_case.txt").write_text(" 1.0e-6 garbled\n" * 20)
            return found
    with pytest.raises(BenchError):
        ambtrim.trim(Garbled(tmp_path), "case", 1.01e-6)


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert ambtrim.main() == 1
    assert "signoff" in capsys.readouterr().err


# ---------------------------------------------------------------- settling

def settle_record(tau, before=0.9, final=0.06, ripple=0.0):
    time = np.linspace(0, 60e-6, 6001)
    vod = np.full_like(time, before)
    after = time >= ambtrim.CODE_STEP_AT
    elapsed = time[after] - ambtrim.CODE_STEP_AT
    vod[after] = final + (before - final) * np.exp(-elapsed / tau) + ripple * np.cos(2 * np.pi * 5e6 * elapsed)
    return time, vod


@pytest.mark.parametrize("tau", [0.5e-6, 2e-6])
def test_settling_to_3_mv(tau):
    value, before, final = ambtrim.settling(*settle_record(tau))
    assert value == pytest.approx(tau * np.log((0.9 - 0.06) / ambtrim.SETTLE_BAND), rel=1e-3)
    assert before == pytest.approx(0.9) and final == pytest.approx(0.06, abs=1e-6)


def test_settling_needs_a_saturated_start():
    with pytest.raises(MeasureError):
        ambtrim.settling(*settle_record(1e-6, before=0.1))


def test_settling_not_reached_gives_none():
    value, _, _ = ambtrim.settling(*settle_record(1e-6, ripple=0.01))
    assert value is None


# ---------------------------------------------------------------- nodesets

NETLIST = """* two levels
.subckt divider top bottom vss
xr1 top mid vss rhigh w=0.5u l=50u
xr2 mid bottom vss rhigh w=0.5u l=50u
.ends
.subckt leaf a vdd vss
xn a a vss vss sg13_lv_nmos w=1u l=1u
xdiv vdd tap vss divider
xm tap tap vss vss sg13_lv_nmos w=1u
+ l=1u
xload far x vss rppd w=0.5u l=10u $ far end open
c1 x vss 1f
.ends
.subckt pipnirsfront_loops in vdd vss
xhead in vdd vss leaf
.ends
"""


def test_held_nets_leave_out_resistor_only_nets():
    nets = ambtrim.held_nets(NETLIST)
    assert nets == {"xdut.xhead.tap", "xdut.xhead.x"}


def test_known_net_maps_an_extracted_name():
    nets = {"xdut.xcore.xinv_lit.head", "xdut.tail"}
    assert ambtrim.known_net("xdut.xcore.xinv_lit_head", nets) == "xdut.xcore.xinv_lit.head"
    assert ambtrim.known_net("xdut.tail", nets) == "xdut.tail"
    assert ambtrim.known_net("in_lit", nets) == "in_lit"
    assert ambtrim.known_net("xdut.xamb.rf1", nets) is None
    assert ambtrim.known_net(None, nets) is None


def test_wake_pulse_lies_beyond_every_record_by_default():
    text = modeldecks.PARTS.read_text()
    assert re.search(r"(?m)^\.param twake=1 ", text)
    assert re.search(r"(?m)^vrngw\s+rng_wake\s+0\s+dc 0 pulse\(0 \{vdd\} \{twake\}", text)


def test_figure_names_and_units(capsys):
    ambtrim.figure("t_settle", 5.0123, 3)
    ambtrim.note("thd not printed, v = 1")
    out, err = capsys.readouterr()
    assert out == "t_settle = 5.012\n"
    assert "=" not in err


def test_noise_group_of_the_dac_in_both_views():
    gain = 2e6
    parts = {"onoise_n.xdut.xamb.xdio.nsg13_lv_nmos": 0.3e-12,
             "onoise_n.xdut.xamb.x12.nsg13_lv_pmos": 0.2e-12,
             "onoise_n.xdut.xcore.xrf.xhl1.nr1": 0.18e-12}
    total = np.sqrt(sum(value ** 2 for value in parts.values()))
    values = {"inoise_spectrum": total, "onoise_spectrum": total * gain}
    values |= {name: value * gain for name, value in parts.items()}
    shares = measure.noise_shares(values, {".xamb.x12.": "noise_ambdac"})
    assert shares["noise_ambdac"] == pytest.approx(np.hypot(0.3e-12, 0.2e-12), rel=1e-9)
    assert shares["noise_bench"] == 0


EXTRACTED_DAC = """* extracted
.subckt ambdac amb0 amb1 amb2 amb3 amb4 in_lit in_dark pgate pbias nbias pd_on pd_off vdd vss
X0 g0 lgate vdd vdd sg13_lv_pmos w=0.3u l=36u
X1 line rf1 vss rhigh l=90u w=0.5u b=0
X2 vcasp vdd cap_cmim w=40u l=40u
C0 line vss 2f
.ends
"""


def test_extracted_dac_grouped():
    assert measure.extracted_groups(EXTRACTED_DAC) == {
        ".xamb.x0.": "noise_ambdac", ".xamb.x1.": "noise_ambdac", ".xamb.x2.": "noise_ambdac"}
    with pytest.raises(MeasureError):
        measure.extracted_groups(EXTRACTED_DAC.replace("sg13_lv_pmos", "npn13G2"))
