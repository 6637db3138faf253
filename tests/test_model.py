# ----------------------------------------------------------------------------
# test_model.py: error-and-noise model tests
# ----------------------------------------------------------------------------

import json
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from pipnirsfront import model, modelbench
from pipnirsfront.model import ModelError
from pipnirsfront.modelbench import BenchError

CASES = Path(__file__).parent / "cases"
RUN   = json.loads((CASES / "model_tt.json").read_text())


def run_parameters():
    return model.Parameters.from_dict(RUN["parameters"])


def run_chain():
    chain = RUN["chain"]
    return np.array(chain["f"]), np.array(chain["re"]) + 1j * np.array(chain["im"])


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


def test_resistor_noise_alone():
    p = replace(first_order_tia(), noise_f=[1.0, 1e6], i_rf=[1e-13, 1e-13], e_inv=[0.0, 0.0],
                e_fda=[0.0, 0.0], e_gain=[0.0, 0.0], e_cm=[0.0, 0.0])
    assert model.input_noise(p, 10e3) == pytest.approx(math.sqrt(2) * 1e-13, rel=1e-9)
    assert model.integrated_noise(p, 1.0, 1e5) == pytest.approx(math.sqrt(2) * 1e-13 * math.sqrt(1e5 - 1), rel=1e-3)
    assert model.resistor_noise(760e3, 300.15) == pytest.approx(0.1477e-12, rel=1e-3)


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
        modelbench.read_complex(tmp_path / "chain.txt", 1)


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
        modelbench.read_complex(path, 1)


def test_truncated_raw_file_fails(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text("Title: t\nNo. Variables: 2\nNo. Points: 3\nVariables:\n"
                    "\t0\tfrequency\tfrequency\n\t1\tonoise_spectrum\tvoltage\nValues:\n"
                    " 0\t1.0\n\t2e-9\n 1\t10.0\n\t1e-9\n")
    with pytest.raises(BenchError):
        modelbench.read_raw_table(path)


def test_figure_not_printed_fails():
    log = "v(tia_lit) = 0.2368\nv(tia_dark) = nan-ish\n"
    assert modelbench.printed(log, ["v(tia_lit)"], "rest") == {"v(tia_lit)": 0.2368}
    with pytest.raises(BenchError):
        modelbench.printed(log, ["v(out_p)"], "rest")
    with pytest.raises(BenchError):
        modelbench.printed(log, ["v(tia_dark)"], "rest")


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert modelbench.main() == 1
    assert "signoff" in capsys.readouterr().err
