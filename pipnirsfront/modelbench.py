# ----------------------------------------------------------------------------
# modelbench.py: model parameters from block runs, model against the chain
# ----------------------------------------------------------------------------
"""Command bench of the model.

Runs from the project's root as ``python -m pipnirsfront.modelbench``, once
for each corner and mismatch sample, with $SIGNOFF_HEADER, $SIGNOFF_NETLIST
and $SIGNOFF_DIR set by the sign-off tool. Each block is simulated in its own
deck, written and run in $SIGNOFF_DIR, and the decks include the header and
the netlist as given, so that the blocks are this corner's and this layout's.
The decks are written and run in modeldecks.py, and their output is read
and fitted in modelread.py.

    deck        blocks and drive                          parameters
    rest        whole chain at rest                       levels, nodesets for the others
    input       in_lit driven, rf_lit and tia_lit held    R_F, tau_F, C_in + C_gd, g_m, RF curve
    rf_noise    as input, rf_lit held through 1 kOhm      i_F
    inverter    in_lit driven, RF and Rin in place        A(s), C_gd, e_inv, DC curve
    tia_out     core, bias and ctrl, current into tia_dark   Z_o(s)
    fda         whole chain, current into tia_lit         H(s), k(s), e_fda, e_gain, e_cm
    fda_dc      whole chain, tia_lit driven               FDA DC curve
    gain_net    one Rin unit alone                        R_in
    chain       whole chain, photocurrent at in_lit       Z_t and input noise of the transistors
    step        whole chain, photocurrent step            step response of the transistors
    ambdac_lsb  DAC, bias, reference, refamp and ctrl,    I_31, I_0, so the LSB and the code
                output into in_lit held at rest
    ambdac_noise  as ambdac_lsb, at the code              i_dac

Every deck includes the benches' own parts (benches/parts.sp): the supply
resistance, the photodiodes, the output loads, and the range and power-down
pins driven from 1 kOhm, range low for range 1 and power-down low. Range 2
(rng high) runs again, small-signal only, the blocks that the range switch
reaches:

    rest_range2       whole chain at rest                 levels, nodesets
    input_range2      as input                            Y_F2 - Y_F as R_F2, tau_F2; C_in, C_gd, g_m
    inverter_range2   as inverter, RF2 in the load        A(s), C_gd
    tia_out_range2    as tia_out                          Z_o(s)
    chain_range2      as chain, no noise                  Z_t of the transistors

R_in, k(s) and H(s) are those of range 1. Run again in range 2 at the four
corners, H_0 moved by under 0.002 %, k_0 by under 0.2 % and the pole of k
(2 to 4 MHz) by up to 17 %, which moved the model's Z_t by under 0.001 dB
from 1 to 150 kHz. Range 1's A(s) or Z_o(s) would put it up to 0.18 or
0.47 dB off. Range 2's noise tables are range 1's, with the RF2 branch's
thermal noise at the header's temperature added to i_F.

A mismatch sample ($SIGNOFF_SEED set) runs in range 1 only: the rest deck
and two spot decks (current into tia_lit, and the supply). It prints the
offset and supply-gain shares of the TIA pair and the FDA. Figures go to
standard output as "name = value", diagnostics to standard error, and the
parameters to model.json in $SIGNOFF_DIR, range 2's in its range2 section.
Any failed run, missing file or missing parameter ends the bench with exit
status 1, and so does an FDA response that no second-order section fits.
"""

import json
import os
import re
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from pipnirsfront import measure, model
from pipnirsfront.modeldecks import (STEP, Bench, chain_run, dac_lsb_run, dac_noise_run, fda_dc_run, fda_run,
                                     gain_network_run, input_run, inverter_run, netlist_cells, range_net, rest,
                                     rf_noise, spot_run, step_run, tia_out_run)
from pipnirsfront.modelread import BenchError, branch_fit

CELLS = ("core", "fda", "cmfb", "bias", "reference", "refamp", "ctrl", "ambdac")


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"modelbench: {error.args[0]} is not set; the bench runs under signoff", file=sys.stderr)
        return 1
    try:
        celsius = check_header(Path(header))
        bench = Bench(folder, header, netlist)
        check_cells(bench.netlist_text)
        if os.environ.get("SIGNOFF_SEED"):
            figures = mismatch(bench)
        else:
            figures = nominal(bench, celsius + 273.15)
    except (BenchError, model.ModelError, measure.MeasureError) as error:
        print(f"modelbench: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


def check_header(path):
    """The header must load this corner's models at this corner's
    temperature, which it returns in degrees Celsius."""
    text = path.read_text()
    process, temp = os.environ.get("SIGNOFF_PROCESS", ""), os.environ.get("SIGNOFF_TEMP", "")
    if process and f"mos_{process}" not in text:
        raise BenchError(f"the header loads no mos_{process} models")
    found = re.search(r"(?m)^\.temp\s+(\S+)", text)
    if not found or (temp and abs(float(found[1]) - float(temp)) > 0.01):
        raise BenchError("the header sets no temperature, or not the corner's")
    return float(found[1])


def check_cells(text):
    """Every block is in the netlist, as transistors."""
    given = netlist_cells(text)
    missing = [cell for cell in CELLS if cell not in given]
    if missing:
        raise BenchError(f"the netlist holds no {', '.join(missing)}")
    core = "\n".join(hierarchy(text, "core"))
    if "sg13_lv_nmos" not in core or "sg13_lv_pmos" not in core:
        raise BenchError("the netlist's core holds no sg13_lv transistors")
    if "sg13_lv_pmos" not in "\n".join(hierarchy(text, "ambdac")):
        raise BenchError("the netlist's ambdac holds no sg13_lv units")


def hierarchy(text, cell):
    """Text of a cell and of every cell below it that the netlist defines.
    A schematic core holds its transistors one level down, in the inverters
    and the FDA pair."""
    cells = {found[1]: found[0] for found in re.finditer(r"(?ms)^\.subckt\s+(\S+).*?^\.ends", text)}
    found, waiting = [], [cell]
    while waiting:
        name = waiting.pop()
        if name not in cells or cells[name] in found:
            continue
        found.append(cells[name])
        for line in cells[name].splitlines()[1:]:
            nets = [word for word in line.split() if "=" not in word]
            if nets and nets[0][:1].lower() == "x":
                waiting.append(nets[-1])
    return found


def feedback_of(values):
    """Y_F(f) of a parameter dict, with range 2's branch when it holds one."""
    resistors = SimpleNamespace(**({"r_f2": 0.0, "tau_f2": 0.0} | values))
    return lambda frequency: model.feedback_resistors(resistors, frequency)


def nominal(bench, kelvin):
    core_groups = measure.extracted_groups(bench.netlist_text)
    rest(bench)
    values, static = {}, {"rest_out": bench.rest["tia_lit"]}
    found, rf_curve, input_response = input_run(bench)
    values |= found
    static |= rf_curve
    found, dc_curve, noise_f, e_inv, inverter_response = inverter_run(bench, core_groups, values,
                                                                      feedback_of(values))
    values |= found
    static |= dc_curve
    found, output_response = tia_out_run(bench)
    values |= found
    found, fda_f, e_fda, e_gain, e_cm, fda_response = fda_run(bench, core_groups)
    values |= found
    static |= fda_dc_run(bench)
    values |= gain_network_run(bench)

    rf_f, i_rf = rf_noise(bench, core_groups, feedback_of(values))
    ambient, dac_f, i_dac = ambient_run(bench)
    for other in (rf_f, fda_f, dac_f):
        if other.shape != noise_f.shape or np.any(np.abs(other / noise_f - 1) > 1e-6):
            raise BenchError("the noise runs do not share their frequencies")
    values |= {"noise_f": list(noise_f), "i_rf": list(i_rf), "e_inv": list(e_inv),
               "e_fda": list(e_fda), "e_gain": list(e_gain), "e_cm": list(e_cm),
               "i_dac": list(i_dac)}
    parameters = model.Parameters.from_dict(values)
    curves = model.StaticCurves(**static)

    frequency, transistors, noise_f, chain_noise = chain_run(bench)
    predicted = model.transimpedance(parameters, frequency)
    error, signed, index = model.zt_error(predicted, transistors)
    step_t, step_v = step_run(bench)
    after = step_t >= 0
    step_model = model.step_response(parameters, STEP, step_t[after])
    step_error = float(np.max(np.abs(step_model - step_v[after])) / abs(step_model[-1]) * 100)
    inside = (noise_f >= 10 * 0.999) & (noise_f <= model.BAND[1] * 1.001)
    noise_error, _, _ = model.zt_error(model.input_noise(parameters, noise_f[inside]), chain_noise[inside])

    second, second_f, second_zt = range_two(bench, values, input_response, kelvin)
    second_error, second_signed, _ = model.zt_error(model.transimpedance(second, second_f), second_zt)

    (bench.folder / "model.json").write_text(json.dumps({
        "generated_by": "pipnirsfront/modelbench.py under signoff, bench model",
        "corner": os.environ.get("SIGNOFF_CORNER", ""), "temp": os.environ.get("SIGNOFF_TEMP", ""),
        "vdd": os.environ.get("SIGNOFF_VDD", ""), "parameters": parameters.to_dict(),
        "static": curves.__dict__, "chain": {"f": list(frequency), "re": list(transistors.real),
                                            "im": list(transistors.imag)},
        "chain_noise": {"f": list(noise_f), "in": list(chain_noise)},
        "chain_step": {"step": STEP, "t": list(step_t), "vod": list(step_v)},
        "ambient": ambient,
        "range2": {"parameters": second.to_dict(),
                   "chain": {"f": list(second_f), "re": list(second_zt.real), "im": list(second_zt.imag)}},
    }, indent=1))

    zt_1k = abs(model.transimpedance(parameters, 1e3))
    rows, slope = model.linearity(curves)
    return [
        ("zt_error", error),
        ("zt_error_signed", signed),
        ("zt_error_at", frequency[index] / 1e3),
        ("zt_1k", zt_1k / 1e6),
        ("bw", model.bandwidth(parameters) / 1e3),
        ("peaking", model.peaking(parameters)),
        ("in_10k", float(model.input_noise(parameters, model.NOISE_SPOT)) * 1e12),
        ("in_rms", model.integrated_noise(parameters, 1.0, 150e3) * 1e12),
        ("in_error", noise_error),
        ("step_error", step_error),
        ("linearity_error", max(abs(row[2]) for row in rows if row[0] <= model.FULL_SCALE * 1.000001)),
        ("r_f", values["r_f"] / 1e6),
        ("c_in", values["c_in"] * 1e12),
        ("c_gd", values["c_gd"] * 1e15),
        ("a_0", values["a_0"]),
        ("r_o", values["r_o"] / 1e3),
        ("r_in", values["r_in"] / 1e3),
        ("k_0", values["k_0"]),
        ("h_0", values["h_0"]),
        ("f_h", values["f_h"] / 1e6),
        ("q_h", values["q_h"]),
        ("zt_error_range2", second_error),
        ("zt_error_range2_signed", second_signed),
        ("zt_1k_range2", abs(model.transimpedance(second, 1e3)) / 1e6),
        ("bw_range2", model.bandwidth(second) / 1e3),
        ("peaking_range2", model.peaking(second)),
        ("in_10k_range2", float(model.input_noise(second, model.NOISE_SPOT)) * 1e12),
        ("r_f2", second.r_f2 / 1e6),
        ("amb_code", ambient["code"]),
        ("amb_noise", float(model.dac_noise(parameters, model.NOISE_SPOT)) * 1e12),
        ("in_10k_ambient", float(model.ambient_noise(parameters, model.NOISE_SPOT)) * 1e12),
    ]


def ambient_run(bench):
    """The LSB from codes 31 and 0, the code that cancels model.AMBIENT, and
    the DAC's noise density at that code. The current at the code must lie within
    half an LSB of code times LSB, so that the code pins took the code."""
    top, bottom = dac_lsb_run(bench)
    lsb = (top - bottom) / model.DAC_TOP
    code = model.ambient_code(lsb)
    current, frequency, density = dac_noise_run(bench, code)
    if abs(current - bottom - code * lsb) > 0.5 * lsb:
        raise BenchError(f"ambdac_noise: {current * 1e9:.2f} nA at code {code}, "
                         f"{(bottom + code * lsb) * 1e9:.2f} nA expected from the LSB")
    print(f"modelbench: ambient DAC LSB {lsb * 1e9:.3f} nA, code {code}, {current * 1e9:.1f} nA",
          file=sys.stderr)
    summary = {"ambient": model.AMBIENT, "top": top, "bottom": bottom, "lsb": lsb, "code": code,
               "current": current}
    return summary, frequency, density


def range_two(bench, values, input_response, kelvin):
    """Range 2's parameters and the chain's Z_t in range 2.

    Range 1's set, with the branch from a second input run, and C_in, C_gd,
    A(s) and Z_o(s) from runs with rng high. Its noise tables are range 1's,
    with the branch's thermal noise at kelvin added to i_F.
    """
    bench.rng = 1
    # Range 1's rest would start the range buffer on its other side.
    bench.rest_op = {net: level for net, level in bench.rest_op.items() if not range_net(net)}
    rest(bench)
    found, _, response = input_run(bench, sweep=False)
    second = values | {name: found[name] for name in ("c_in", "c_gd", "g_m")} | branch_fit(input_response, response)
    second |= inverter_run(bench, None, second, feedback_of(second), full=False)[0]
    second |= tia_out_run(bench)[0]
    frequency, transistors, _, _ = chain_run(bench, noise=False)
    return model.with_branch_noise(model.Parameters.from_dict(second), kelvin), frequency, transistors


def mismatch(bench):
    """One mismatch sample: the output offset and the supply gain at 100 kHz,
    each split into the TIA pair's share (the FDA's gain times the pair's
    difference) and the FDA's share (the rest)."""
    level = rest(bench)
    (lit, dark, out), (lit_hi, dark_hi, out_hi) = spot_run(bench, "spot_gain", "iinj 0 tia_lit dc 0 ac 1\n")
    gain_low, gain_high = out / (lit - dark), out_hi / (lit_hi - dark_hi)
    _, (lit, dark, out) = spot_run(bench, "spot_supply", "", supply_ac=True)
    offset = level["out_p"] - level["out_n"]
    offset_tia = gain_low.real * (level["tia_lit"] - level["tia_dark"])
    supply_tia = gain_high * (lit - dark)
    return [
        ("offset", offset * 1e3),
        ("offset_tia", offset_tia * 1e3),
        ("offset_fda", (offset - offset_tia) * 1e3),
        ("supply_gain", abs(out) * 1e3),
        ("supply_tia", abs(supply_tia) * 1e3),
        ("supply_fda", abs(out - supply_tia) * 1e3),
    ]


if __name__ == "__main__":
    sys.exit(main())
