# ----------------------------------------------------------------------------
# plots.py  Datasheet curves, model over transistors
# ----------------------------------------------------------------------------
"""Generator of doc/zt.png, doc/noise.png and doc/step.png.

Usage: build/venv/bin/python doc/plots.py --out doc MODEL_JSON...

Each MODEL_JSON is the model.json of one corner's run of the model bench
(signoff sim signoff/pipnirsfront.toml model --corner NAME), with both
ranges. The tt corner is required. The cells.spice beside each model.json
says which cells were extracted, and the figures state it.
"""
import argparse
import json
import math
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import FixedLocator, FormatStrFormatter, NullFormatter  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from pipnirsfront import model  # noqa: E402

SIZE        = (5.0, 3.5)        # in
DPI         = 100
LIMIT_DB    = 0.5               # model_agreement row
MODEL_BAND  = (1e3, 1e6)        # Hz, model curve of zt.png
ZT_RANGE    = (0.02, 5.0)       # Mohm, both ranges on a log axis
ZT_TICKS    = (0.05, 0.1, 0.2, 0.5, 1, 2)
NOISE_BAND  = (1.0, 150e3)      # Hz
NOISE_CORNER = "tt"
STEP_POINTS = 60

STYLES = {"tt": ("C0", "o"), "slow": ("C3", "s"), "fast": ("C2", "^")}
RANGES = (("", "-", "range 1"), ("_2", "-.", "range 2"))     # key suffix, line, name
SPARE_STYLES = [("C4", "D"), ("C1", "v"), ("C5", "P")]
GROUPS = [
    ("rf",        "feedback resistors"),
    ("inverters", "inverters"),
    ("fda",       "FDA"),
    ("gain_res",  "gain resistors"),
    ("cm_bias",   "CM and bias"),
]
KEYS = {
    "chain":       ("f", "re", "im"),
    "chain_noise": ("f", "in"),
    "chain_step":  ("step", "t", "vod"),
}


class PlotError(Exception):
    """An input that cannot be drawn."""


# ---------------------------------------------------------------- input
def vector(path, group, key, values):
    try:
        result = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise PlotError(f"{path}: {group}.{key} is not a list of numbers ({error})") from None
    if result.ndim != 1 or result.size < 2 or not np.all(np.isfinite(result)):
        raise PlotError(f"{path}: {group}.{key} is not a list of finite numbers")
    return result


def extracted_cells(path):
    """Cells drawn from layout, read from the headings of cells.spice."""
    listing = path.parent / "cells.spice"
    try:
        lines = listing.read_text().splitlines()
    except OSError as error:
        raise PlotError(f"{listing}: cannot read the cell list ({error.strerror})") from None
    extracted, schematic = [], []
    for line in lines:
        if line.startswith("* ") and not line.startswith("* The cells"):
            heading = line[2:].strip()
            if ", extracted" in heading:
                extracted.append(heading.split(",")[0])
            elif heading and " " not in heading:
                schematic.append(heading)
    if not extracted and not schematic:
        raise PlotError(f"{listing}: no cell headings")
    return tuple(extracted), tuple(schematic)


def run_name(path):
    """The --out folder of the run, from .../RUN/spec/model/CORNER/model.json."""
    parts = path.parent.parts
    if len(parts) >= 4 and parts[-3] == "spec":
        return str(Path(*parts[:-3]))
    return str(path.parent)


def load(name):
    path = Path(name)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise PlotError(f"{path}: cannot read ({error.strerror})") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise PlotError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise PlotError(f"{path}: not a JSON object")

    for key in ("corner", "temp", "vdd", "parameters", *KEYS):
        if key not in data:
            raise PlotError(f"{path}: key {key} missing")
    for group, keys in KEYS.items():
        if not isinstance(data[group], dict):
            raise PlotError(f"{path}: {group} is not an object")
        for key in keys:
            if key not in data[group]:
                raise PlotError(f"{path}: key {group}.{key} missing")

    try:
        parameters = model.Parameters.from_dict(data["parameters"])
    except (model.ModelError, TypeError, AttributeError) as error:
        raise PlotError(f"{path}: parameters: {error}") from None

    try:
        temp, vdd = float(data["temp"]), float(data["vdd"])
    except (TypeError, ValueError):
        raise PlotError(f"{path}: temp {data['temp']!r} or vdd {data['vdd']!r} is not a number") from None

    second = data.get("range2")
    if not isinstance(second, dict) or "parameters" not in second or not isinstance(second.get("chain"), dict):
        raise PlotError(f"{path}: no range2 section with parameters and chain")
    for key in KEYS["chain"]:
        if key not in second["chain"]:
            raise PlotError(f"{path}: key range2.chain.{key} missing")
    try:
        second_parameters = model.Parameters.from_dict(second["parameters"])
    except (model.ModelError, TypeError, AttributeError) as error:
        raise PlotError(f"{path}: range2.parameters: {error}") from None

    chain, noise, step = data["chain"], data["chain_noise"], data["chain_step"]
    second_chain = second["chain"]
    corner = {
        "path":       path,
        "name":       str(data["corner"]),
        "temp":       temp,
        "vdd":        vdd,
        "parameters": parameters,
        "run":        run_name(path),
        "cells":      extracted_cells(path),
        "zt_f":       vector(path, "chain", "f", chain["f"]),
        "zt":         vector(path, "chain", "re", chain["re"]) + 1j * vector(path, "chain", "im", chain["im"]),
        "parameters_2": second_parameters,
        "zt_f_2":     vector(path, "range2.chain", "f", second_chain["f"]),
        "zt_2":       vector(path, "range2.chain", "re", second_chain["re"])
                      + 1j * vector(path, "range2.chain", "im", second_chain["im"]),
        "noise_f":    vector(path, "chain_noise", "f", noise["f"]),
        "noise":      vector(path, "chain_noise", "in", noise["in"]),
        "step_t":     vector(path, "chain_step", "t", step["t"]),
        "step_vod":   vector(path, "chain_step", "vod", step["vod"]),
    }
    try:
        corner["step"] = float(step["step"])
    except (TypeError, ValueError):
        corner["step"] = math.nan
    if not math.isfinite(corner["step"]) or corner["step"] == 0:
        raise PlotError(f"{path}: chain_step.step is {step['step']!r}, not a nonzero number")
    for first, other in (("zt_f", "zt"), ("zt_f_2", "zt_2"), ("noise_f", "noise"),
                         ("step_t", "step_vod")):
        if corner[first].size != corner[other].size:
            raise PlotError(f"{path}: {first} and {other} differ in length")
    return corner


# ---------------------------------------------------------------- labels
def label(corner):
    return f"{corner['name']}, {corner['temp']:g} °C, {corner['vdd']:.2f} V"


def style(corner, index):
    return STYLES.get(corner["name"], SPARE_STYLES[index % len(SPARE_STYLES)])


def names(corners):
    return ", ".join(corner["name"] for corner in corners)


def source(corners):
    """Footnote naming the runs and where the transistors came from."""
    extracted, schematic = corners[0]["cells"]
    for corner in corners[1:]:
        if corner["cells"] != corners[0]["cells"]:
            raise PlotError(f"{corner['path']}: its cells differ from those of {corners[0]['path']}")
    folders = list(dict.fromkeys(corner["run"] for corner in corners))
    made = corners[0].get("target") or "the model bench"
    runs = f"{made} (folder {', '.join(folders)}), corners {names(corners)}"
    cells = []
    if extracted:
        cells.append(f"{', '.join(extracted)} from extracted layout")
    if schematic:
        cells.append(f"{', '.join(schematic)} from schematic")
    return f"Model bench of {runs}. Transistors: {'; '.join(cells)}."


def finish(figure, corners, target):
    figure.text(0.01, 0.005, source(corners), fontsize=5.5, color="0.35", ha="left", va="bottom", wrap=True)
    figure.savefig(target, dpi=DPI)
    plt.close(figure)


# ---------------------------------------------------------------- zt.png
def draw_zt(corners, target):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True,
                                          gridspec_kw={"height_ratios": [3, 1.3]})
    grid = np.geomspace(*MODEL_BAND, 400)
    for index, corner in enumerate(corners):
        colour, marker = style(corner, index)
        for suffix, line, _ in RANGES:
            parameters, frequency, measured = (corner[f"parameters{suffix}"], corner[f"zt_f{suffix}"],
                                               corner[f"zt{suffix}"])
            predicted = model.transimpedance(parameters, grid)
            upper.plot(grid, np.abs(predicted) / 1e6, color=colour, ls=line, lw=1.3,
                       label=None if suffix else label(corner))
            upper.plot(frequency, np.abs(measured) / 1e6, ls="none", marker=marker, ms=3,
                       mfc="none", mew=0.7, color=colour)
            at_points = model.transimpedance(parameters, frequency)
            difference = 20 * np.log10(np.abs(at_points) / np.abs(measured))
            lower.plot(frequency, difference, color=colour, ls=line, lw=1.0, marker=marker, ms=2,
                       mfc="none", mew=0.5)
    for _, line, name in RANGES:
        upper.plot([], [], color="0.3", ls=line, lw=1.3, label=name)

    upper.set_xscale("log")
    upper.set_yscale("log")
    upper.set_xlim(*MODEL_BAND)
    upper.set_ylim(*ZT_RANGE)
    upper.yaxis.set_major_locator(FixedLocator(ZT_TICKS))
    upper.yaxis.set_major_formatter(FormatStrFormatter("%g"))
    upper.yaxis.set_minor_formatter(NullFormatter())
    upper.set_ylabel("|Zt| (Mohm)", fontsize=8)
    upper.set_title(f"Transimpedance at {names(corners)}, both ranges\n"
                    "model (lines) over transistors (markers)", fontsize=9)
    upper.legend(fontsize=6, loc="lower left", ncol=2)
    upper.grid(True, which="both", lw=0.3, alpha=0.5)

    for sign in (1, -1):
        lower.axhline(sign * LIMIT_DB, color="0.3", ls="--", lw=0.8,
                      label=f"±{LIMIT_DB:g} dB limit" if sign > 0 else None)
    lower.axhline(0, color="0.6", lw=0.5)
    lower.set_ylim(-1.5 * LIMIT_DB, 1.5 * LIMIT_DB)
    lower.set_xlabel("Frequency (Hz)", fontsize=8)
    lower.set_ylabel("Model − tr.\n(dB)", fontsize=8)
    lower.legend(fontsize=6.5, loc="upper right")
    lower.grid(True, which="both", lw=0.3, alpha=0.5)
    for axes in (upper, lower):
        axes.tick_params(labelsize=7)

    figure.tight_layout(rect=(0, 0.04, 1, 1))
    finish(figure, corners, target)


# ---------------------------------------------------------------- noise.png
def draw_noise(corners, target):
    (corner,) = [corner for corner in corners if corner["name"] == NOISE_CORNER]
    parameters = corner["parameters"]

    figure, axes = plt.subplots(figsize=SIZE)
    grid = np.geomspace(*NOISE_BAND, 400)
    groups = model.noise_groups(parameters, grid)
    axes.plot(grid, model.input_noise(parameters, grid) * 1e12, color="k", lw=1.6, label="model total")
    for index, (key, text) in enumerate(GROUPS):
        axes.plot(grid, groups[key] * 1e12, color=f"C{index}", lw=1.0, label=text)
    inside = (corner["noise_f"] >= NOISE_BAND[0] * 0.999) & (corner["noise_f"] <= NOISE_BAND[1] * 1.001)
    axes.plot(corner["noise_f"][inside], corner["noise"][inside] * 1e12, ls="none", marker="o", ms=3.5,
              mfc="none", mew=0.8, color="k", label="transistors")

    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xlim(*NOISE_BAND)
    axes.set_xlabel("Frequency (Hz)", fontsize=8)
    axes.set_ylabel("Input noise (pA/rtHz)", fontsize=8)
    axes.set_title(f"Input-referred noise at {label(corner)}\nmodel (lines) over transistors (markers)", fontsize=9)
    axes.legend(fontsize=6.5, ncol=2, loc="lower left", bbox_to_anchor=(0.0, 0.1))
    axes.grid(True, which="both", lw=0.3, alpha=0.5)
    axes.tick_params(labelsize=7)

    figure.tight_layout(rect=(0, 0.04, 1, 1))
    finish(figure, [corner], target)


# ---------------------------------------------------------------- step.png
def thinned(times, count):
    """Indices of about count points spread evenly in time."""
    wanted = np.linspace(times[0], times[-1], count)
    return np.unique(np.clip(np.searchsorted(times, wanted), 0, times.size - 1))


def draw_step(corners, target):
    figure, axes = plt.subplots(figsize=SIZE)
    for index, corner in enumerate(corners):
        colour, marker = style(corner, index)
        times, step = corner["step_t"], corner["step"]

        # the model is at rest before the edge
        after = np.linspace(0, times.max(), 1000)
        response = model.step_response(corner["parameters"], step, after)
        line_t = np.concatenate([[min(times.min(), 0.0), 0.0], after])
        line_v = np.concatenate([[0.0, 0.0], response])
        axes.plot(line_t * 1e6, line_v / step / 1e6, color=colour, lw=1.3,
                  label=f"{label(corner)}")

        chosen = thinned(times, STEP_POINTS)
        axes.plot(times[chosen] * 1e6, corner["step_vod"][chosen] / step / 1e6, ls="none", marker=marker,
                  ms=3, mfc="none", mew=0.7, color=colour)

    steps = sorted({corner["step"] for corner in corners})
    amount = " or ".join(f"{value * 1e9:g} nA" for value in steps)
    axes.set_xlabel("Time from the step (us)", fontsize=8)
    axes.set_ylabel("vod / step (Mohm)", fontsize=8)
    axes.set_title(f"Response to a {amount} photocurrent step at {names(corners)}\n"
                   "model (lines) over transistors (markers)", fontsize=9)
    axes.legend(fontsize=7, loc="lower right")
    axes.grid(True, lw=0.3, alpha=0.5)
    axes.tick_params(labelsize=7)

    figure.tight_layout(rect=(0, 0.04, 1, 1))
    finish(figure, corners, target)


# ---------------------------------------------------------------- main
def main(arguments=None):
    parser = argparse.ArgumentParser(description="Draw zt.png, noise.png and step.png from model.json files.")
    parser.add_argument("--out", required=True, help="folder of the PNG files")
    parser.add_argument("--run", default="", help="what made the runs, for the footnote (make records)")
    parser.add_argument("model_json", nargs="+", help="model.json of each corner, tt among them")
    options = parser.parse_args(arguments)

    try:
        corners = [load(name) for name in options.model_json]
        for corner in corners:
            corner["target"] = options.run
        seen = [corner["name"] for corner in corners]
        for name in seen:
            if seen.count(name) > 1:
                raise PlotError(f"corner {name} given {seen.count(name)} times")
        if NOISE_CORNER not in seen:
            raise PlotError(f"no model.json of corner {NOISE_CORNER} given")
        out = Path(options.out)
        if not out.is_dir():
            raise PlotError(f"{out}: no such folder")
        draw_zt(corners, out / "zt.png")
        draw_noise(corners, out / "noise.png")
        draw_step(corners, out / "step.png")
    except (PlotError, model.ModelError, OSError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
