# ----------------------------------------------------------------------------
# test_model.py: error-and-noise model tests
# ----------------------------------------------------------------------------

import json
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from pipnirsfront import model, modelbench, modeldecks, modelread
from pipnirsfront.model import ModelError
from pipnirsfront.modelread import BenchError

CASES = Path(__file__).parent / "cases"
RUN   = json.loads((CASES / "model_tt.json").read_text())


def run_parameters():
    return model.Parameters.from_dict(RUN["parameters"])


def run_chain(section=RUN):
    chain = section["chain"]
    return np.array(chain["f"]), np.array(chain["re"]) + 1j * np.array(chain["im"])


def range2_parameters():
    return model.Parameters.from_dict(RUN["range2"]["parameters"])


def first_order_tia(r_f=1e6, c_in=10e-12, a_0=20.0, r_o=2e3, r_in=100e3, k_0=1 / 3, h_0=2.0):
    """A TIA with a flat inverter gain, a plain RF, no C_gd, a resistive
    dark TIA and an FDA far faster than the band."""
    return model.Parameters(
        r_f=r_f, tau_f=0.0, c_in=c_in, c_gd=0.0, g_m=1e-3, a_0=a_0, f_az=0.0, f_ap=0.0,
        r_o=r_o, f_oz=0.0, f_op=0.0, r_in=r_in, k_0=k_0, f_k=0.0, h_0=h_0, f_h=1e18, q_h=0.5)


# ---------------------------------------------------------------- known answer

def test_first_order_tia_closed_form():
    p = first_order_tia()
    z = p.r_o / (p.r_o + p.r_in)
    delta = z * p.k_0 / (1 - z * p.k_0)
    dc = p.h_0 * p.r_f * p.a_0 / (1 + p.a_0) * (1 - delta)
    tau = p.r_f * p.c_in / (1 + p.a_0)
    frequency = np.array([1.0, 1e3, 10e3, 100e3, 1e6])
    expected = dc / (1 + 2j * math.pi * frequency * tau)
    assert np.allclose(model.transimpedance(p, frequency), expected, rtol=1e-9)
    assert model.bandwidth(p) == pytest.approx(math.sqrt(10 ** 0.3 - 1) / (2 * math.pi * tau), rel=1e-4)
    assert model.peaking(p) == pytest.approx(0.0, abs=1e-6)


def test_range2_branch_closed_form():
    """RF parallel RF/7 is RF/8, less the loop-gain error 1/(1 + A_0)."""
    r, a_0 = 1e6, 100.0
    p = replace(first_order_tia(r_f=r, a_0=a_0, r_o=1.0), r_f2=r / 7)
    z = p.r_o / (p.r_o + p.r_in)
    delta = z * p.k_0 / (1 - z * p.k_0)
    dc = 2 * (r / 8) * a_0 / (1 + a_0) * (1 - delta)
    tau = (r / 8) * p.c_in / (1 + a_0)
    frequency = np.array([1.0, 1e3, 100e3, 1e6])
    assert np.allclose(model.transimpedance(p, frequency), dc / (1 + 2j * math.pi * frequency * tau), rtol=1e-9)
    assert abs(model.transimpedance(p, 1.0)) == pytest.approx(2 * r / 8 * (1 - 1 / 101), rel=1e-4)
    assert abs(model.transimpedance(first_order_tia(r_f=r, a_0=a_0, r_o=1.0), 1.0)) / \
        abs(model.transimpedance(p, 1.0)) == pytest.approx(8, rel=1e-9)
    assert model.bandwidth(p) == pytest.approx(math.sqrt(10 ** 0.3 - 1) / (2 * math.pi * tau), rel=1e-4)


def test_branch_time_constant():
    p = replace(first_order_tia(), r_f2=1e6 / 7, tau_f2=1e-8)
    s = 2j * math.pi * np.array([1e3, 1e6])
    expected = 1 / (p.r_f * (1 + s * p.tau_f)) + 1 / (p.r_f2 * (1 + s * p.tau_f2))
    assert np.allclose(model.feedback_resistors(p, [1e3, 1e6]), expected, rtol=1e-12)


def test_resistor_noise_alone():
    p = replace(first_order_tia(), noise_f=[1.0, 1e6], i_rf=[1e-13, 1e-13], e_inv=[0.0, 0.0],
                e_fda=[0.0, 0.0], e_gain=[0.0, 0.0], e_cm=[0.0, 0.0])
    assert model.input_noise(p, 10e3) == pytest.approx(math.sqrt(2) * 1e-13, rel=1e-9)
    assert model.integrated_noise(p, 1.0, 1e5) == pytest.approx(math.sqrt(2) * 1e-13 * math.sqrt(1e5 - 1), rel=1e-3)
    assert model.resistor_noise(760e3, 300.15) == pytest.approx(0.1477e-12, rel=1e-3)


def test_range2_noise_closed_form():
    """RF parallel RF/7 is RF/8 of thermal noise on each side, and a flat FDA
    noise is divided by range 2's own transimpedance."""
    r, a_0, kelvin, e_fda = 1e6, 100.0, 300.15, 20e-9
    thermal = model.resistor_noise(r, kelvin)
    p = replace(first_order_tia(r_f=r, a_0=a_0, r_o=1.0), r_f2=r / 7, noise_f=[1.0, 1e6],
                i_rf=[thermal, thermal], e_inv=[0.0, 0.0], e_fda=[e_fda, e_fda], e_gain=[0.0, 0.0],
                e_cm=[0.0, 0.0])
    second = model.with_branch_noise(p, kelvin)
    assert second.i_rf == pytest.approx([model.resistor_noise(r / 8, kelvin)] * 2, rel=1e-9)
    assert model.branch_noise(first_order_tia(), [1e3, 1e6], kelvin) == pytest.approx([0.0, 0.0])

    z = p.r_o / (p.r_o + p.r_in)
    delta = z * p.k_0 / (1 - z * p.k_0)
    tau = (r / 8) * p.c_in / (1 + a_0)
    lit = (r / 8) * a_0 / (1 + a_0) / abs(1 + 2j * math.pi * 10e3 * tau)
    expected = math.sqrt(2 * 4 * model.BOLTZMANN * kelvin * 8 / r + (e_fda / (lit * (1 - delta))) ** 2)
    assert model.input_noise(second, 10e3) == pytest.approx(expected, rel=1e-9)


def flat_tables(p, i_rf, i_dac):
    return replace(p, noise_f=[1.0, 1e6], i_rf=[i_rf, i_rf], e_inv=[0.0, 0.0], e_fda=[0.0, 0.0],
                   e_gain=[0.0, 0.0], e_cm=[0.0, 0.0], i_dac=i_dac)


def test_ambient_noise_adds_the_dac_in_quadrature():
    """i_F alone gives sqrt(2) i_F; a DAC falling as 1/f^(1/6) from 1 pA at
    1 Hz has 1/sqrt(10) pA at 1 kHz."""
    p = flat_tables(first_order_tia(), 1e-13, [1e-12, 1e-13])
    assert model.dac_noise(p, 1e3) == pytest.approx(1e-12 / math.sqrt(10), rel=1e-9)
    assert model.ambient_noise(p, 1e3) == pytest.approx(math.sqrt(2e-26 + 1e-25), rel=1e-9)
    flat = flat_tables(first_order_tia(), 1e-13, [1e-13, 1e-13])
    assert model.ambient_noise(flat, [10.0, 10e3]) == pytest.approx([math.sqrt(3) * 1e-13] * 2, rel=1e-9)
    assert model.input_noise(flat, 10e3) == model.input_noise(replace(flat, i_dac=[]), 10e3)


def test_ambient_noise_needs_the_dac_table():
    p = flat_tables(first_order_tia(), 1e-13, [])
    with pytest.raises(ModelError, match="DAC"):
        model.ambient_noise(p, 10e3)
    with pytest.raises(ModelError):
        flat_tables(first_order_tia(), 1e-13, [1e-13])


@pytest.mark.parametrize("lsb, ambient, code", [
    (50e-9, 1.2e-6, 24),                # on a boundary, 24.000000000000004
    (40e-9, 1.2e-6, 30),                # on a boundary, 29.999999999999996
    (48.762e-9, 1.2e-6, 24),            # tt
    (1.2e-6 / 23.9, 1.2e-6, 23),        # just short of a boundary
    (1.2e-6 / 31, 1.2e-6, 31),          # full scale exactly
    (30e-9, 1.2e-6, 31),                # above full scale
    (44e-9, 0.0, 0),
])
def test_ambient_code(lsb, ambient, code):
    assert model.ambient_code(lsb, ambient) == code


def test_ambient_code_of_the_specified_ambient():
    assert model.ambient_code(54e-9) == 22
    assert model.ambient_code(44e-9) == 27


@pytest.mark.parametrize("lsb", [0.0, -49e-9, float("nan"), float("inf")])
def test_unusable_lsb_fails(lsb):
    with pytest.raises(ModelError):
        model.ambient_code(lsb)


def test_step_settles_to_transimpedance():
    p = first_order_tia()
    tau = p.r_f * p.c_in / (1 + p.a_0)
    times = np.array([tau, 3 * tau, 20 * tau])
    output = model.step_response(p, 1e-9, times)
    final = abs(model.transimpedance(p, 0.0)) * 1e-9
    assert output / final == pytest.approx(1 - np.exp(-times / tau), abs=2e-3)


def test_fit_recovers_first_and_second_order():
    frequency = np.geomspace(1e3, 1e6, 61)
    s = 2j * math.pi * frequency
    numerator, denominator = model.fit_rational(frequency, 19 * (1 + s / 4e6) / (1 + s / 3e6), 1, 1)
    assert model.first_order_terms(numerator, denominator) == pytest.approx((19, 2e6 / math.pi, 1.5e6 / math.pi), rel=1e-6)
    w = 2 * math.pi * 4e6
    numerator, denominator = model.fit_rational(frequency, 2 / (1 + s / (0.6 * w) + (s / w) ** 2), 0, 2)
    assert model.second_order_terms(numerator, denominator) == pytest.approx((2, 4e6, 0.6), rel=1e-6)


# ---------------------------------------------------------------- against the transistors

def test_run_agrees_with_its_chain():
    frequency, chain = run_chain()
    worst, _, _ = model.zt_error(model.transimpedance(run_parameters(), frequency), chain)
    assert worst < 0.3


def test_range2_run_agrees_with_its_chain():
    frequency, chain = run_chain(RUN["range2"])
    worst, _, _ = model.zt_error(model.transimpedance(range2_parameters(), frequency), chain)
    assert worst < 0.3
    ratio = abs(model.transimpedance(run_parameters(), 1e3) / model.transimpedance(range2_parameters(), 1e3))
    assert 7 < ratio < 9


@pytest.mark.parametrize("name, factor", [("r_f2", 2.0), ("r_f2", 0.5), ("r_f2", 0.0), ("a_0", 4 / 3),
                                          ("f_oz", 1 / 8)])
def test_wrong_range2_parameter_is_caught(name, factor):
    """A branch off by 2, a missing branch, range 1's A_0 or range 1's Z_o zero."""
    frequency, chain = run_chain(RUN["range2"])
    bad = replace(range2_parameters(), **{name: getattr(range2_parameters(), name) * factor})
    worst, _, _ = model.zt_error(model.transimpedance(bad, frequency), chain)
    assert worst > 0.1


def test_range2_noise_of_the_run():
    """Range 1's tables with the branch's thermal noise, through range 2's loop."""
    kelvin = float(RUN["temp"]) + 273.15
    tables = {name: getattr(run_parameters(), name) for name in model.NOISE_TABLES}
    second = model.with_branch_noise(replace(range2_parameters(), **tables), kelvin)
    parallel = second.r_f * second.r_f2 / (second.r_f + second.r_f2)
    groups = model.noise_groups(second, model.NOISE_SPOT)
    assert groups["rf"] == pytest.approx(math.sqrt(2) * model.resistor_noise(parallel, kelvin), rel=0.01)
    assert 4 * model.input_noise(run_parameters(), model.NOISE_SPOT) < model.input_noise(second, model.NOISE_SPOT) < 2e-12


@pytest.mark.parametrize("name, factor", [("r_f", 2.0), ("r_f", 0.5), ("c_in", 2.0), ("h_0", 0.5),
                                          ("a_0", 0.05), ("c_gd", -1.0), ("k_0", -1.0)])
def test_wrong_parameter_is_caught(name, factor):
    frequency, chain = run_chain()
    good = run_parameters()
    try:
        bad = replace(good, **{name: getattr(good, name) * factor})
        worst, _, _ = model.zt_error(model.transimpedance(bad, frequency), chain)
    except ModelError:
        return
    assert worst > 0.5


@pytest.mark.parametrize("name", ["a_0", "h_0", "q_h", "r_in", "r_f"])
def test_negative_parameter_is_refused(name):
    good = run_parameters()
    with pytest.raises(ModelError):
        replace(good, **{name: -getattr(good, name)})


@pytest.mark.parametrize("name", ["r_f2", "tau_f2"])
def test_negative_branch_is_refused(name):
    good = range2_parameters()
    with pytest.raises(ModelError):
        replace(good, **{name: -getattr(good, name)})


# ---------------------------------------------------------------- worst error

@pytest.mark.parametrize("reverse", [False, True])
def test_worst_of_unequal_errors(reverse):
    circuit = np.ones(5)
    model_zt = 10 ** (np.array([0.0, 0.3, 0.0, -0.8, 0.1]) / 20)
    if reverse:
        circuit, model_zt = circuit[::-1], model_zt[::-1]
    worst, signed, index = model.zt_error(model_zt, circuit)
    assert worst == pytest.approx(0.8)
    assert signed == pytest.approx(-0.8)
    assert index == (1 if reverse else 3)


def test_worst_error_with_the_larger_above():
    worst, signed, index = model.zt_error(10 ** (np.array([-0.2, 0.6]) / 20), np.ones(2))
    assert (worst, signed, index) == (pytest.approx(0.6), pytest.approx(0.6), 1)


@pytest.mark.parametrize("model_zt, circuit", [
    ([1.0, 2.0], [1.0]),
    ([], []),
    ([1.0, float("nan")], [1.0, 1.0]),
    ([1.0, 0.0], [1.0, 1.0]),
])
def test_unusable_responses_fail(model_zt, circuit):
    with pytest.raises(ModelError):
        model.zt_error(np.array(model_zt), np.array(circuit))


# ---------------------------------------------------------------- missing or garbled input

def test_set_without_branch_is_range1():
    """A set written before range 2 loads, with no branch."""
    values = {key: value for key, value in RUN["parameters"].items() if key not in model.BRANCH}
    p = model.Parameters.from_dict(values)
    assert (p.r_f2, p.tau_f2) == (0.0, 0.0)
    assert model.transimpedance(p, 1e3) == model.transimpedance(run_parameters(), 1e3)


def test_missing_parameter_fails():
    values = dict(RUN["parameters"])
    del values["c_gd"]
    with pytest.raises(ModelError, match="c_gd"):
        model.Parameters.from_dict(values)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "1e6", None])
def test_garbled_parameter_fails(value):
    with pytest.raises(ModelError):
        model.Parameters.from_dict(dict(RUN["parameters"]) | {"r_f": value})


def test_uneven_noise_tables_fail():
    values = dict(RUN["parameters"])
    values["e_fda"] = values["e_fda"][:-1]
    with pytest.raises(ModelError):
        model.Parameters.from_dict(values)


def test_noise_outside_its_tables_fails():
    with pytest.raises(ModelError):
        model.input_noise(run_parameters(), [0.1, 10.0])


def test_missing_wrdata_file_fails(tmp_path):
    with pytest.raises(BenchError):
        modelread.read_complex(tmp_path / "chain.txt", 1)


@pytest.mark.parametrize("text", [
    "",
    "1e3 1 0\n" * 20,
    "1e3 1 0 2\n" * 20,
    "".join(f"{1e3 * (1 + k)} 1 nan\n" for k in range(20)),
    "".join(f"{1e3 * (20 - k)} 1 0\n" for k in range(20)),
    "frequency v(out)\n1e3 garbled 0\n",
])
def test_garbled_wrdata_file_fails(tmp_path, text):
    path = tmp_path / "chain.txt"
    path.write_text(text)
    with pytest.raises(BenchError):
        modelread.read_complex(path, 1)


def test_truncated_raw_file_fails(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text("Title: t\nNo. Variables: 2\nNo. Points: 3\nVariables:\n"
                    "\t0\tfrequency\tfrequency\n\t1\tonoise_spectrum\tvoltage\nValues:\n"
                    " 0\t1.0\n\t2e-9\n 1\t10.0\n\t1e-9\n")
    with pytest.raises(BenchError):
        modelread.read_raw_table(path)


def test_figure_not_printed_fails():
    log = "v(tia_lit) = 0.2368\nv(tia_dark) = nan-ish\n"
    assert modelread.printed(log, ["v(tia_lit)"], "rest") == {"v(tia_lit)": 0.2368}
    with pytest.raises(BenchError):
        modelread.printed(log, ["v(out_p)"], "rest")
    with pytest.raises(BenchError):
        modelread.printed(log, ["v(tia_dark)"], "rest")


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert modelbench.main() == 1
    assert "signoff" in capsys.readouterr().err


# ---------------------------------------------------------------- range pin and branch fit

def test_chain_takes_the_control_pins():
    ports = modeldecks.chain().split()
    assert ports[1:15] == ["in_lit", "in_dark", "out_p", "out_n", "rng", "pd", "amb0", "amb1", "amb2", "amb3",
                           "amb4", "vdd", "0", "tia_lit"]
    assert ports[-1] == "pipnirsfront_loops"


@pytest.mark.parametrize("rng", [0, 1])
def test_deck_takes_the_benches_parts_and_sets_the_range_after_them(rng):
    text = modeldecks.deck_text("rest", "header.spice", "cells.spice", modeldecks.chain(), "op", rng=rng)
    lines = [line.split() for line in text.splitlines()]
    parts = lines.index([".include", f'"{modeldecks.PARTS}"'])
    assert lines.index([".param", f"rng={rng}"]) > parts
    assert "set num_threads=1" in text


def test_only_noise_decks_select_sparse():
    noise = modeldecks.deck_text("fda", "header.spice", "cells.spice", modeldecks.chain(),
                                 "op\nnoise v(out_p,out_n) iinj dec 10 1 1meg 1\nsetplot noise1\n")
    plain = modeldecks.deck_text("fda_dc", "header.spice", "cells.spice", modeldecks.chain(),
                                 "op\nsetplot noise1\n")
    assert ".options sparse" in noise.splitlines()
    assert ".options sparse" not in plain.splitlines()


def test_dac_deck_holds_its_code_and_selects_sparse():
    text = modeldecks.deck_text("ambdac_noise", "header.spice", "cells.spice", modeldecks.dac_body(24),
                                "op\nnoise v(dac_out) vlit dec 10 1 1meg\nsetplot noise1\n")
    lines = [line.split() for line in text.splitlines()]
    parts = lines.index([".include", f'"{modeldecks.PARTS}"'])
    assert lines.index([".param", "code=24"]) > parts
    assert ["hout", "dac_out", "0", "vlit", "1"] in lines
    assert ["xrest", "in_lit", "in_lit", "pbias", "vdd", "0", "inverter"] in lines
    assert [".options", "sparse"] in lines
    assert "set num_threads=1" in text


def test_dac_nets():
    assert modeldecks.dac_net("xdut.xamb.lgate") == "xamb.lgate"
    assert modeldecks.dac_net("xdut.xref.emit") == "xref.emit"
    assert modeldecks.dac_net("xdut.pbias") == "pbias"
    assert modeldecks.dac_net("xdut.pgate") == "pgate"
    assert modeldecks.dac_net("in_lit") == "in_lit"
    assert modeldecks.dac_net("in_dark") is None
    assert modeldecks.dac_net("xdut.xcore.xinv_lit.head") is None
    assert modeldecks.dac_net("tia_lit") is None


def test_parts_drive_the_control_pins_through_1k():
    lines = [line.split() for line in modeldecks.PARTS.read_text().splitlines()]
    assert ["rrng", "rng_drive", "rng", "1k"] in lines
    assert ["rpd", "pd_drive", "pd", "1k"] in lines
    assert [".param", "rng=0", "trng=10u", "tfall=1"] in lines
    assert any(line[:2] == [".param", "pd=0"] for line in lines)


@pytest.mark.parametrize("core, expected", [
    (".subckt core in_lit\nxinv_lit in_lit tia_lit pbias vdd vss inverter\n.ends core\n", "xdut.xcore.xinv_lit.head"),
    (".subckt core in_lit\nX12 xinv_lit_head pbias vdd vdd sg13_lv_pmos\n.ends core\n", "xdut.xcore.xinv_lit_head"),
])
def test_opstart_heads_follow_the_core(tmp_path, core, expected):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(core)
    bench = modeldecks.Bench(tmp_path, tmp_path / "header.spice", netlist)
    lines = bench.starts(modeldecks.chain_net).splitlines()
    assert f".nodeset v({expected})=0.63" in lines
    assert ".nodeset v(xdut.xcore.xinv_dark" in "\n".join(lines)


def test_nets_between_strips_take_no_nodeset():
    text = (".subckt ladder a b vdd\nx1 a m1 vdd rhigh w=0.5u l=90u $ first strip\nx2 m1 m2 vdd rhigh w=0.5u l=90u\n"
            "x3 m2 b vdd rhigh w=0.5u l=90u\nc1 m2 vdd 1p\n.ends ladder\n"
            ".subckt pipnirsfront_loops a b\n+ vdd\nxl a mid vdd ladder\nxk mid b vdd ladder\n.ends pipnirsfront_loops\n")
    assert modeldecks.strip_nodes(text) == {"xdut.xl.m1", "xdut.xk.m1", "xdut.mid"}


def test_range_nets_are_released():
    assert all(modeldecks.range_net(net) for net in ("rng", "rng_drive", "xdut.rng_on", "xdut.xctrl.rng_b"))
    assert not any(modeldecks.range_net(net) for net in ("tia_lit", "xdut.xcore.sw_lit", "xdut.pbias"))
    assert modeldecks.core_net("xdut.rng_on") == "rng_on"
    assert modeldecks.core_net("xdut.xctrl.rng_b") == "xctrl.rng_b"
    assert modeldecks.core_net("xdut.xfda.tail") is None


def admittance(frequency, resistance, tau):
    return 1 / (resistance * (1 + 2j * math.pi * frequency * tau))


def test_branch_fit_recovers_the_branch():
    frequency = np.geomspace(100, 10e6, 101)
    alone = admittance(frequency, 1e6, 12e-9)
    both = alone + admittance(frequency, 1e6 / 7, 2e-10)
    assert modelread.resistor_fit(frequency, alone) == pytest.approx((1e6, 12e-9), rel=1e-6)
    found = modelread.branch_fit((frequency, alone), (frequency, both))
    assert (found["r_f2"], found["tau_f2"]) == pytest.approx((1e6 / 7, 2e-10), rel=1e-6)


@pytest.mark.parametrize("case", ["shifted", "shorter", "lower", "high only"])
def test_unusable_branch_fails(case):
    frequency = np.geomspace(100, 10e6, 101)
    alone = admittance(frequency, 1e6, 12e-9)
    both = alone + admittance(frequency, 1e6 / 7, 2e-10)
    again = frequency
    if case == "shifted":
        again = frequency * 1.01
    elif case == "shorter":
        again, both = frequency[:-1], both[:-1]
    elif case == "lower":
        both = alone - admittance(frequency, 1e6 / 7, 2e-10)
    else:
        frequency = again = frequency + 2e3
    with pytest.raises(BenchError):
        modelread.branch_fit((frequency, alone), (again, both))


# ---------------------------------------------------------------- cells

SCHEMATIC = """
.subckt inverter in out pbias vdd vss
xp out in head head sg13_lv_pmos w=60u l=0.5u ng=6
xn out in vss vss sg13_lv_nmos w=60u l=2u ng=6
.ends inverter
.subckt core in_lit tia_lit rng_on vdd vss
xinv_lit in_lit tia_lit pbias vdd vss inverter
xsw_lit sw_lit rng_on in_lit vss sg13_lv_nmos w=4u l=0.5u
.ends core
"""
OTHERS = "".join(f".subckt {cell} a b\nr1 a b 1k\n.ends {cell}\n"
                 for cell in ("fda", "cmfb", "bias", "reference", "refamp", "ctrl"))
DAC = ".subckt ambdac amb0 in_lit lgate vdd\nxu0_00 g0 lgate vdd vdd sg13_lv_pmos w=0.3u l=36u\n.ends ambdac\n"


def test_schematic_core_has_its_transistors_below():
    modelbench.check_cells(SCHEMATIC + OTHERS + DAC)


@pytest.mark.parametrize("change, named", [("no ctrl", "ctrl"), ("no pmos", "core"), ("no ambdac", "ambdac"),
                                           ("behavioral ambdac", "ambdac")])
def test_cells_without_transistors_or_a_block_fail(change, named):
    text = SCHEMATIC + OTHERS + DAC
    if change == "no ctrl":
        text = text.replace(".subckt ctrl", ".subckt ctrl_old")
    elif change == "no pmos":
        text = text.replace("sg13_lv_pmos", "behavioral_pmos")
    elif change == "no ambdac":
        text = SCHEMATIC + OTHERS
    else:
        text = SCHEMATIC + OTHERS + DAC.replace("xu0_00 g0 lgate vdd vdd sg13_lv_pmos w=0.3u l=36u", "gdac in_lit 0 lgate 0 1u")
    with pytest.raises(BenchError, match=named):
        modelbench.check_cells(text)
