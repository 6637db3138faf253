# ----------------------------------------------------------------------------
# budget.py: error budget tables from the model runs
# ----------------------------------------------------------------------------
"""Prints the datasheet's error budget as reStructuredText tables.

    build/venv/bin/python doc/budget.py build/records/spec/model

The folder is the model bench's part of a `make records` run: one folder a
corner (model.json with both ranges), one a corner and temperature
(CORNER_temp_T) and one a mismatch sample (tt_sample_N, whose command.log
holds the printed shares). Every figure comes from the model, with its
parameters from the block runs of that folder. A missing corner,
temperature, sample figure or key fails.
"""

import json
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from pipnirsfront import model  # noqa: E402

CORNERS      = ("tt", "slow", "fast", "ss_cold_low_bcs")
TEMPERATURES = (-20, 0, 27, 50, 85)
CALIBRATION  = 27
SPOT         = 1e3                  # Hz, gain read here
NOMINAL      = 2e6                  # Ohm, the specification's main figure
RANGE_RATIO  = 8                    # range 1 over range 2, RF over RF parallel RF2
SHARES       = ("offset", "offset_tia", "offset_fda", "supply_gain", "supply_tia", "supply_fda")
GROUPS       = (("rf", "Feedback resistors RF"), ("inverters", "Inverters"), ("fda", "FDA transistors"),
                ("gain_res", "FDA gain resistors"), ("cm_bias", "CMFB, bias and reference"))


class BudgetError(Exception):
    pass


# ---------------------------------------------------------------- inputs
def load(folder, section=None):
    """Range 1's parameters, or those of a section of model.json (range2)."""
    path = folder / "model.json"
    try:
        run = json.loads(path.read_text())
        return model.Parameters.from_dict((run[section] if section else run)["parameters"])
    except (OSError, ValueError, KeyError, TypeError, model.ModelError) as error:
        raise BudgetError(f"{path}: {error}") from None


def samples(folder):
    found = sorted(folder.glob("tt_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not found:
        raise BudgetError(f"{folder}: no mismatch sample runs (tt_sample_N)")
    table = {name: [] for name in SHARES}
    for run in found:
        try:
            log = (run / "command.log").read_text()
        except OSError as error:
            raise BudgetError(f"{run}: {error}") from None
        for name in SHARES:
            value = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", log)
            try:
                table[name].append(float(value[-1]))
            except (IndexError, ValueError):
                raise BudgetError(f"{run}/command.log: no number printed as {name}") from None
    return {name: np.array(values) for name, values in table.items()}


# ---------------------------------------------------------------- gain
def gain_factors(p):
    """|Z_t(1 kHz)| as 2 R_F times the loop, FDA-ratio and dark-share factors."""
    lit = abs(model.lit_transimpedance(p, SPOT))
    return {
        "rf": 2 * p.r_f,
        "loop": lit / p.r_f,
        "ratio": abs(model.fda_gain(p, SPOT)) / 2,
        "dark": abs(1 - model.dark_share(p, SPOT)),
        "zt": abs(model.transimpedance(p, SPOT)),
    }


def percent(value):
    return f"{100 * (value - 1):+.2f}"


def table(title, header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [title, "", rule, "  ".join(f"{cell:<{width}}" for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(f"{cell:<{width}}" for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule, ""])


def gain_tables(corners):
    factors = {corner: gain_factors(p) for corner, p in corners.items()}
    rows = [
        ["2 R_F (Mohm)"] + [f"{factors[c]['rf'] / 1e6:.4f}" for c in CORNERS],
        ["Loop gain A/(1+A) (%)"] + [percent(factors[c]["loop"]) for c in CORNERS],
        ["FDA ratio H/2 (%)"] + [percent(factors[c]["ratio"]) for c in CORNERS],
        ["Dark share 1-delta (%)"] + [percent(factors[c]["dark"]) for c in CORNERS],
        ["Z_t at 1 kHz (Mohm)"] + [f"{factors[c]['zt'] / 1e6:.4f}" for c in CORNERS],
        ["Z_t against 2 Mohm (%)"] + [percent(factors[c]["zt"] / NOMINAL) for c in CORNERS],
    ]
    absolute = table("Gain at 1 kHz, factor by factor", ["Factor"] + list(CORNERS), rows)
    spread = []
    for key, label in (("rf", "R_F"), ("loop", "Loop gain"), ("ratio", "FDA ratio"), ("dark", "Dark share"),
                       ("zt", "Z_t")):
        spread.append([label] + [percent(factors[c][key] / factors["tt"][key]) for c in CORNERS[1:]])
    return absolute, table("Gain spread against tt (%)", ["Factor"] + list(CORNERS[1:]), spread)


def drift_table(runs):
    rows = []
    for corner in CORNERS:
        reference = gain_factors(runs[corner, CALIBRATION])
        worst = {key: 0.0 for key in ("rf", "loop", "ratio", "dark", "zt")}
        for temperature in TEMPERATURES:
            factors = gain_factors(runs[corner, temperature])
            for key in worst:
                change = factors[key] / reference[key] - 1
                if abs(change) > abs(worst[key]):
                    worst[key] = change
        rows.append([corner] + [f"{100 * worst[key]:+.2f}" for key in ("rf", "loop", "ratio", "dark", "zt")])
    return table(f"Largest gain change over -20 to 85 C after calibration at {CALIBRATION} C (%)",
                 ["Process and supply", "R_F", "Loop gain", "FDA ratio", "Dark share", "Z_t"], rows)


def range_table(corners, seconds):
    first = {c: abs(model.transimpedance(corners[c], SPOT)) for c in CORNERS}
    second = {c: abs(model.transimpedance(seconds[c], SPOT)) for c in CORNERS}
    ratio = {c: first[c] / second[c] for c in CORNERS}
    rows = [
        ["Z_t, range 1 (Mohm)"] + [f"{first[c] / 1e6:.4f}" for c in CORNERS],
        ["Z_t, range 2 (Mohm)"] + [f"{second[c] / 1e6:.4f}" for c in CORNERS],
        ["Range ratio"] + [f"{ratio[c]:.4f}" for c in CORNERS],
        [f"Ratio against {RANGE_RATIO} (%)"] + [percent(ratio[c] / RANGE_RATIO) for c in CORNERS],
        ["Ratio against tt (%)"] + [percent(ratio[c] / ratio["tt"]) for c in CORNERS],
    ]
    return table("Range ratio at 1 kHz, range 1 over range 2", ["Figure"] + list(CORNERS), rows)


# ---------------------------------------------------------------- offset, supply
def rms(values):
    return float(np.sqrt(np.mean(np.square(values))))


def offset_table(shares, zt):
    count = len(shares["offset"])
    rows = []
    for name, label in (("offset_tia", "TIA pair (inverter and RF mismatch)"),
                        ("offset_fda", "FDA (pair, loads, gain network, CMFB)"), ("offset", "Total")):
        sigma = float(np.std(shares[name], ddof=1)) if count > 1 else float("nan")
        rows.append([label, f"{np.mean(shares[name]):+.2f}", f"{sigma:.2f}", f"{sigma / (zt / 1e6):.2f}"])
    return table(f"Output offset at tt, {count} mismatch samples",
                 ["Share", "Mean (mV)", "Sigma (mV)", "Sigma at the input (nA)"], rows)


def supply_table(shares):
    count = len(shares["supply_gain"])
    rows = []
    for name, label in (("supply_tia", "TIA pair mismatch"), ("supply_fda", "FDA"), ("supply_gain", "Total")):
        value = rms(shares[name])
        worst = float(np.max(shares[name]))
        rows.append([label, f"{value:.3f}", f"{worst:.3f}", f"{-20 * math.log10(value / 1e3):.1f}"])
    return table(f"Supply gain at 100 kHz at tt, {count} mismatch samples",
                 ["Share", "Rms (mV/V)", "Worst (mV/V)", "Rejection of the rms (dB)"], rows)


# ---------------------------------------------------------------- noise
def noise_tables(corners):
    spot, whole = [], []
    grid = np.geomspace(1.0, model.BAND[1], 400)
    for key, label in GROUPS:
        spot_row, whole_row = [label], [label]
        for corner in CORNERS:
            p = corners[corner]
            density = model.noise_groups(p, model.NOISE_SPOT)[key]
            total = model.input_noise(p, model.NOISE_SPOT)
            spot_row.append(f"{float(density) * 1e12:.3f} ({100 * float(density / total) ** 2:.0f})")
            part = math.sqrt(np.trapezoid(model.noise_groups(p, grid)[key] ** 2, grid))
            whole_row.append(f"{part * 1e12:.1f} ({100 * (part / model.integrated_noise(p, 1.0, model.BAND[1])) ** 2:.0f})")
        spot.append(spot_row)
        whole.append(whole_row)
    spot.append(["Total"] + [f"{float(model.input_noise(corners[c], model.NOISE_SPOT)) * 1e12:.3f}" for c in CORNERS])
    whole.append(["Total"] + [f"{model.integrated_noise(corners[c], 1.0, model.BAND[1]) * 1e12:.1f}" for c in CORNERS])
    return (table("Input noise at 10 kHz, pA/rtHz (share of the power, %)", ["Group"] + list(CORNERS), spot),
            table("Input noise from 1 Hz to 150 kHz, pA rms (share of the power, %)", ["Group"] + list(CORNERS), whole))


# ---------------------------------------------------------------- main
def main(argv):
    if len(argv) != 1:
        print("usage: budget.py RUN/spec/model", file=sys.stderr)
        return 2
    folder = Path(argv[0])
    try:
        corners = {corner: load(folder / corner) for corner in CORNERS}
        seconds = {corner: load(folder / corner, "range2") for corner in CORNERS}
        runs = {(corner, temperature): load(folder / f"{corner}_temp_{temperature}")
                for corner in CORNERS for temperature in TEMPERATURES}
        shares = samples(folder)
        parts = [*gain_tables(corners), range_table(corners, seconds), drift_table(runs),
                 offset_table(shares, gain_factors(corners["tt"])["zt"]), *noise_tables(corners),
                 supply_table(shares)]
    except (BudgetError, model.ModelError) as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    print(f"Printed by doc/budget.py from {folder}; every figure comes from the model.\n")
    print("\n".join(parts))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
