# ----------------------------------------------------------------------------
# wakeup.py  Datasheet curve of the wake-up from power-down
# ----------------------------------------------------------------------------
"""Generator of doc/wakeup.png.

Usage: build/venv/bin/python doc/wakeup.py --out doc/wakeup.png --run WHAT RUN_FOLDER...

Each RUN_FOLDER is one corner's run folder of the power-down bench (it holds
powerdown.txt, run.sp and cells.spice). The first release of pd is drawn:
v(out_p) - v(out_n) and the supply current from 5 us before it to 25 us after.
"""
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from pipnirsfront import measure, post  # noqa: E402
from plots import PlotError, extracted_cells  # noqa: E402

SIZE      = (5.0, 3.5)          # in
DPI       = 100
SPAN      = (-5e-6, 25e-6)      # s around the first release
COLUMNS   = ("time",) + post.OUTPUTS + ("v(pd)", "isupply")
COLOURS   = {"tt": "C0", "slow": "C3", "fast": "C2"}


def conditions(folder):
    """Corner name, temperature and supply from the run's deck."""
    text = (folder / "run.sp").read_text()
    temp = re.search(r"(?m)^\.temp\s+(\S+)", text)
    vdd = re.search(r"(?m)^\.param\s+vdd=(\S+)", text)
    if not (temp and vdd):
        raise measure.MeasureError(f"{folder}/run.sp: no .temp or vdd parameter")
    return f"{folder.name}, {float(temp.group(1)):g} °C, {float(vdd.group(1)):.2f} V"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Draw wakeup.png from power-down runs.")
    parser.add_argument("--out", required=True, help="PNG file to write")
    parser.add_argument("--run", required=True, help="what made the runs, for the footnote")
    parser.add_argument("folders", nargs="+", type=Path, help="run folder of each corner")
    options = parser.parse_args(arguments)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True,
                                          gridspec_kw={"height_ratios": [3, 1.6]})
    views = []
    try:
        for index, folder in enumerate(options.folders):
            time, positive, negative, pin, current = measure.read_wrdata(folder / "powerdown.txt", COLUMNS)
            _, falling = measure.edges(time, pin)
            if not falling:
                raise measure.MeasureError(f"{folder}: pd is never released")
            shown = (time >= falling[0] + SPAN[0]) & (time <= falling[0] + SPAN[1])
            moment = (time[shown] - falling[0]) * 1e6
            colour = COLOURS.get(folder.name, f"C{4 + index}")
            name = conditions(folder)
            upper.plot(moment, (positive - negative)[shown] * 1e3, color=colour, lw=1.0, label=name)
            lower.plot(moment, current[shown] * 1e6, color=colour, lw=1.0)
            views.append(extracted_cells(folder / "powerdown.txt"))
        if any(view != views[0] for view in views):
            raise PlotError("the runs differ in which cells were extracted")
    except (measure.MeasureError, PlotError, OSError) as error:
        print(f"wakeup.py: {error}", file=sys.stderr)
        plt.close(figure)
        return 1

    upper.axvline(0, color="0.6", lw=0.6, ls=":")
    lower.axvline(0, color="0.6", lw=0.6, ls=":")
    upper.set_ylabel("v_od (mV)", fontsize=8)
    lower.set_ylabel("supply (uA)", fontsize=8)
    lower.set_xlabel("time from the release of pd (us)", fontsize=8)
    for axes in (upper, lower):
        axes.tick_params(labelsize=7)
        axes.grid(True, lw=0.3, color="0.85")
    upper.legend(fontsize=6.5, loc="upper right")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    drawn, schematic = views[0]
    cells = [f"{', '.join(names)} from {what}" for names, what in
             ((drawn, "extracted layout"), (schematic, "schematic")) if names]
    note = (f"Power-down bench of {options.run}, 75 nA present, first of three cycles. "
            f"Transistors: {'; '.join(cells)}.")
    figure.text(0.01, 0.005, note, fontsize=5.5, color="0.35", ha="left", va="bottom", wrap=True)
    figure.savefig(options.out, dpi=DPI)
    plt.close(figure)
    return 0


if __name__ == "__main__":
    sys.exit(main())
