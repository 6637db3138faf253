# ----------------------------------------------------------------------------
# model.py  Model records over corners and temperature
# ----------------------------------------------------------------------------
"""Write the model's records of a model bench run as reStructuredText.

    python records/model.py RUN_FOLDER OUTPUT.rst [--config records/model.toml]

RUN_FOLDER is the --out folder of

    signoff sim records/model.toml model --out RUN_FOLDER

which leaves one model.json in spec/model/CORNER for each corner at its own
temperature, and one in spec/model/CORNER_temp_T for each temperature of
the configuration's model.zt_1k row. The corners and temperatures expected
are read from the configuration, and every one of them must be there.
"""

import argparse
import json
import re
import sys
import math
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from pipnirsfront import model  # noqa: E402

CONFIG = ROOT / "records" / "model.toml"
CALIBRATION = 27                    # C, the one-point calibration
NOISE_BANDS = ((1.0, 150e3), (10.0, 150e3), (1e3, 150e3))   # Hz
SPOT = 1e3                          # Hz, the gain's frequency


class RecordError(Exception):
    """A run, file or configuration that the records cannot be made from."""


# ---------------------------------------------------------------- configuration
def read_config(path, seen=None):
    """(corners, spec rows) of a configuration and every file it includes."""
    path = Path(path).resolve()
    seen = set() if seen is None else seen
    if path in seen:
        return [], []
    seen.add(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"{path}: cannot be read ({error})") from None
    includes = data.get("include", [])
    corners, rows = [], []
    for include in [includes] if isinstance(includes, str) else includes:
        more_corners, more_rows = read_config(ROOT / include, seen)
        corners += more_corners
        rows += more_rows
    return corners + data.get("corner", []), rows + data.get("spec", [])


def expected_runs(config):
    """The corners, as configured, and the temperatures of the model.zt_1k row."""
    corners, rows = read_config(config)
    swept = [row for row in rows
             if row.get("figure") == "model.zt_1k" and "temp" in row.get("at", {})]
    if len(swept) != 1:
        raise RecordError(f"{config}: {len(swept)} rows of model.zt_1k with at = {{temp = ...}}, one expected")
    temps = swept[0]["at"]["temp"]
    temps = temps if isinstance(temps, list) else [temps]
    if CALIBRATION not in temps:
        raise RecordError(f"{config}: the temperatures {temps} leave out {CALIBRATION} C")
    if not corners:
        raise RecordError(f"{config}: no corners")
    return corners, temps


def temp_folder(corner, temp):
    return f"{corner}_temp_{temp:g}" if isinstance(temp, float) else f"{corner}_temp_{temp}"


# ---------------------------------------------------------------- runs
class Run:
    def __init__(self, folder, corner, temp):
        path = folder / "model.json"
        if not folder.is_dir():
            raise RecordError(f"{folder}: no such run")
        try:
            data = json.loads(path.read_text())
            if data["corner"] != corner["name"]:
                raise RecordError(f"{path}: holds corner {data['corner']!r}, not {corner['name']!r}")
            if abs(float(data["temp"]) - temp) > 0.01 or abs(float(data["vdd"]) - corner["vdd"]) > 1e-6:
                raise RecordError(f"{path}: holds {data['temp']} C and {data['vdd']} V, "
                                  f"not {temp} C and {corner['vdd']} V")
            self.parameters = model.Parameters.from_dict(data["parameters"])
            self.curves = model.StaticCurves(**data["static"])
        except (OSError, UnicodeDecodeError, ValueError, KeyError, TypeError) as error:
            raise RecordError(f"{path}: cannot be read ({type(error).__name__}: {error})") from None
        except model.ModelError as error:
            raise RecordError(f"{path}: {error}") from None
        self.views = netlist_views(folder / "cells.spice")


def netlist_views(path):
    """{cell: 'extracted' or 'schematic'} of the netlist a run was given."""
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: cannot be read, so the netlist is unknown ({error})") from None
    views = {}
    for found in re.finditer(r"(?ms)^\.subckt\s+(\S+).*?^\.ends", text):
        views[found[1]] = "extracted" if "pre_layout=0" in found[0] else "schematic"
    if not views:
        raise RecordError(f"{path}: holds no subcircuit")
    return views


def read_runs(run_folder, config):
    """{corner name: Run at its own temperature}, {(corner name, temp): Run}."""
    corners, temps = expected_runs(config)
    base = Path(run_folder) / "spec" / "model"
    if not base.is_dir():
        raise RecordError(f"{base}: no such folder; the model bench did not run there")
    own, swept = {}, {}
    for corner in corners:
        name = corner["name"]
        own[name] = Run(base / name, corner, corner["temp"])
        for temp in temps:
            swept[name, temp] = Run(base / temp_folder(name, temp), corner, temp)
    views = {tuple(sorted(run.views.items())) for run in [*own.values(), *swept.values()]}
    if len(views) != 1:
        raise RecordError("the runs were not all given the same netlist views")
    return corners, temps, own, swept


# ---------------------------------------------------------------- figures
def calibrated_error(value, reference):
    """Error in % of a gain against its value at the calibration temperature."""
    return (value / reference - 1) * 100


def figures(corners, temps, own, swept):
    linearity, noise, gain = {}, {}, {}
    for corner in corners:
        name = corner["name"]
        try:
            linearity[name] = model.linearity(own[name].curves)
            parameters = own[name].parameters
            noise[name] = [model.integrated_noise(parameters, low, high) for low, high in NOISE_BANDS]
            values = {temp: abs(complex(model.transimpedance(swept[name, temp].parameters, SPOT)))
                      for temp in temps}
        except model.ModelError as error:
            raise RecordError(f"{name}: {error}") from None
        if not all(math.isfinite(value) and value > 0 for value in [*noise[name], *values.values()]):
            raise RecordError(f"{name}: a noise current or a transimpedance is not a positive number")
        gain[name] = {temp: (value, calibrated_error(value, values[CALIBRATION]))
                      for temp, value in values.items()}
    return linearity, noise, gain


# ---------------------------------------------------------------- document
def number(value, digits):
    text = f"{value:.{digits}f}"
    return f"{0:.{digits}f}" if float(text) == 0 else text


def table(header, lines):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header, *lines]:
        out += [f"   * - {line[0]}"] + [f"     - {cell}".rstrip() for cell in line[1:]]
    return out + [""]


def frequency(hertz):
    return f"{hertz / 1e3:g} kHz" if hertz >= 1e3 else f"{hertz:g} Hz"


def heading(text, rule):
    return [text, rule * len(text), ""]


def paragraph(text):
    """Text filled to 76 columns; a ``literal`` is never broken."""
    words = re.findall(r"\S*``[^`]*``\S*|\S+", text)
    lines, line = [], ""
    for word in words:
        if line and len(line) + 1 + len(word) > 76:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}" if line else word
    return lines + [line, ""]


def spoken(items):
    items = [str(item) for item in items]
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


def corner_label(corner):
    passives = ", ".join(sorted({corner[key] for key in ("res", "cap", "hbt") if key in corner}))
    return passives or "typical"


def render(run_folder, config, corners, temps, own, linearity, noise, gain):
    command = f"signoff sim {config} model --out {run_folder}"
    names = [corner["name"] for corner in corners]
    views = next(iter(own.values())).views
    extracted = [cell for cell, view in views.items() if view == "extracted"]
    schematic = [cell for cell, view in views.items() if view == "schematic"]
    runs = f"the transistor-level block runs of ``{command}``"
    folders = f"``{run_folder}/spec/model``"
    corner_folders = f"``{run_folder}/spec/model/CORNER``"
    swept_folders = f"``{run_folder}/spec/model/CORNER_temp_T``"

    out = [".. Generated by records/model.py from make records; do not edit by hand.",
           ".. Remake it with make records.", ""]
    out += ["=" * 26, "pipnirsfront model records", "=" * 26, ""]

    # runs
    out += heading("1. Runs", "-")
    text = ("Every figure of this record comes from the error-and-noise model "
            "(pipnirsfront/model.py), not from a simulation of the whole chain. The "
            f"model's parameters and DC curves come from {runs}, whose folders are "
            f"under {folders}. The model bench simulates each block of the front end "
            "alone at one corner and writes what it fitted to model.json in that "
            "corner's folder.")
    if extracted:
        text += f" The netlist holds the {spoken(extracted)} extracted from the layout"
        text += f" and the {spoken(schematic)} as schematics." if schematic else "."
    else:
        text += " The netlist holds every block as its schematic."
    out += paragraph(text)
    out += paragraph(f"The corners of {config} are listed below with their own temperature "
                     "and the folder of that run.")
    out += table(["Corner", "Process", "vdd", "Temperature", "res, cap, hbt", "Folder"],
                 [[corner["name"], corner["process"], f"{corner['vdd']:.2f} V", f"{corner['temp']} C",
                   corner_label(corner), f"``{corner['name']}``"] for corner in corners])
    out += paragraph(
        f"Every corner was also run at {spoken(temps)} C with its own process, supply and "
        f"passives, in the folders ``CORNER_temp_T`` (for example "
        f"``{temp_folder(names[0], temps[0])}``).")

    # linearity
    out += heading("2. Static linearity", "-")
    out += paragraph(
        "The static transfer below comes from the model (model.linearity), which joins the "
        f"DC curves of the inverter, the feedback resistor and the FDA from {runs}, "
        f"each corner at its own temperature (folder {corner_folders}). The error is the "
        "distance from the least-squares line over 0 to full scale (150 nA), in % of the "
        "full-scale output.")
    out += paragraph("The slope of that line and the worst error up to once and twice full "
                     "scale are given below.")
    lines = []
    for name in names:
        rows, slope = linearity[name]
        inside = max(abs(row[2]) for row in rows if row[0] <= model.FULL_SCALE * (1 + 1e-9))
        whole = max(abs(row[2]) for row in rows)
        lines.append([name, number(slope / 1e6, 4), number(inside, 3), number(whole, 3)])
    out += table(["Corner", "Slope (Mohm)", "Worst error to 150 nA (%)", "Worst error to 300 nA (%)"],
                 lines)
    out += paragraph("The differential output and its error at each photocurrent are listed below.")
    header = ["Photocurrent (nA)"]
    for name in names:
        header += [f"{name} v_od (mV)", f"{name} error (%)"]
    lines = []
    for index, row in enumerate(linearity[names[0]][0]):
        line = [number(row[0] * 1e9, 2)]
        for name in names:
            _, output, error = linearity[name][0][index]
            line += [number(output * 1e3, 2), number(error, 3)]
        lines.append(line)
    out += table(header, lines)

    # noise
    out += heading("3. Integrated input noise", "-")
    out += paragraph(
        "The input-referred noise current below comes from the model "
        "(model.integrated_noise), which refers the noise spectrum of each block to the "
        f"input, with parameters and spectra from {runs}, each corner at its own temperature "
        f"(folder {corner_folders}). The specification's band runs from 1 Hz to 150 kHz, and "
        "the two narrower bands are given for reference.")
    out += paragraph("The rms noise current in each band is listed below.")
    labels = [f"{frequency(low)} to {frequency(high)} (pA rms)" for low, high in NOISE_BANDS]
    out += table(["Corner", *labels],
                 [[name, *(number(value * 1e12, 1) for value in noise[name])] for name in names])

    # calibration
    out += heading(f"4. Gain after a calibration at {CALIBRATION} C", "-")
    out += paragraph(
        "The transimpedance at 1 kHz below comes from the model (model.transimpedance), with "
        f"parameters from {runs} at each temperature (folder {swept_folders}). A "
        "corner keeps its process, supply and passives, and only the temperature moves. The "
        f"error is against the value at {CALIBRATION} C of the same corner, which is what "
        "remains after a gain calibration at that one temperature.")
    out += paragraph("The transimpedance and its calibrated error are listed below, with the "
                     "worst error over the range in the last line.")
    header = ["Temperature (C)"]
    for name in names:
        header += [f"{name} (Mohm)", f"{name} error (%)"]
    lines = []
    for temp in temps:
        line = [str(temp)]
        for name in names:
            value, error = gain[name][temp]
            line += [number(value / 1e6, 4), number(error, 2)]
        lines.append(line)
    worst = ["Worst"]
    for name in names:
        worst += ["", number(max(abs(error) for _, error in gain[name].values()), 2)]
    out += table(header, lines + [worst])
    return "\n".join(out).rstrip() + "\n"


# ---------------------------------------------------------------- main
def main(argv=None):
    parser = argparse.ArgumentParser(prog="records/model.py",
                                     description="Model records of a model bench run")
    parser.add_argument("run_folder")
    parser.add_argument("output")
    parser.add_argument("--config", default=str(CONFIG))
    arguments = parser.parse_args(argv)
    try:
        corners, temps, own, swept = read_runs(arguments.run_folder, Path(arguments.config))
        results = figures(corners, temps, own, swept)
    except (RecordError, model.ModelError) as error:
        print(f"model records: {error}", file=sys.stderr)
        return 1
    config = Path(arguments.config).resolve()
    config = config.relative_to(ROOT) if config.is_relative_to(ROOT) else config
    text = render(arguments.run_folder.rstrip("/"), config, corners, temps, own, *results)
    Path(arguments.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
