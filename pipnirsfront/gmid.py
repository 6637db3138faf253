# ----------------------------------------------------------------------------
# gmid.py: gm/ID tables and sizing lookup for SG13G2 LV MOS
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

DEVICES           = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
CORNERS           = ("tt", "ss", "ff")
TEMPS             = (-20, 27, 85)                  # C
LENGTHS           = (0.13, 0.5, 1.0, 2.0, 4.0)     # um
VDS               = (0.15, 0.3, 0.6)               # V, magnitude
WIDTH             = 10.0                           # um
VGS_STEP          = 0.005                          # V
VGS_MAX           = 1.2                            # V
POINTS            = 241                            # Vgs points, 0 to 1.2 V
VDS_STEP          = 0.005                          # V, each side of the gds difference
GRID_TOLERANCE    = 1e-3                           # um or V, match to a grid value
MAX_JOBS          = 2                              # ngspice processes at once
DECK_TIMEOUT      = 120                            # s
KIT               = "ihp-sg13g2"
COLUMNS           = ("device", "corner", "temp", "l_um", "vds", "vgs",
                     "id_per_um", "gm_id", "gm_gds", "ft_hz")
FOOTER            = re.compile(r"# end of table, (\d+) rows")

VGS_GRID = np.arange(POINTS) * VGS_STEP

# The tables hold for 10 um fingers. Narrow fingers need more Vgs at the same
# ID/W (NMOS L 2 um at 0.5 uA/um: +16 mV at 5 um, +29 mV at 2 um), and so does
# a single 20 um PMOS finger (+20 mV), so wide devices should use ng = W / 10 um.


class GmidError(Exception):
    """A sweep, table or lookup that cannot give a trustworthy answer."""


class NgspiceOutputError(GmidError):
    """An ngspice wrdata file that is missing, cut short or garbled."""


class TableError(GmidError):
    """A gm/ID table file that is missing, cut short or garbled."""


class SizingError(GmidError):
    """A lookup outside the grid or outside the range of a table."""


# ---------------------------------------------------------------- ngspice output

def parse_output(path, names, points=POINTS):
    """Return a wrdata file of a DC sweep as an array, one column per name.

    The file must hold the header ``names`` (wr_vecnames, wr_singlescale),
    exactly ``points`` rows of finite numbers and a strictly monotonic sweep
    in the first column.
    """
    path = Path(path)
    if not path.is_file():
        raise NgspiceOutputError(f"{path}: missing ngspice output")
    text = path.read_text(errors="replace")

    # header
    lines = text.splitlines()
    if not lines:
        raise NgspiceOutputError(f"{path}: empty file")
    header = lines[0].split()
    if header != list(names):
        raise NgspiceOutputError(f"{path}: header {' '.join(header)!r} is not "
                                 f"the expected {' '.join(names)!r}")

    # ngspice ends every row with a newline, so a file without one was cut short
    if not text.endswith("\n"):
        raise NgspiceOutputError(f"{path}: truncated, the last row has no line end")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if len(rows) != points:
        raise NgspiceOutputError(f"{path}: {len(rows)} rows, expected {points} "
                                 "(truncated or aborted sweep)")
    for number, row in enumerate(rows, 2):
        if len(row) != len(names):
            raise NgspiceOutputError(f"{path}: line {number} has {len(row)} fields, "
                                     f"expected {len(names)}")

    # values
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise NgspiceOutputError(f"{path}: non-numeric entry ({error})") from None
    bad = ~np.isfinite(data).all(axis=1)
    if bad.any():
        raise NgspiceOutputError(f"{path}: NaN or infinite value on line "
                                 f"{int(np.argmax(bad)) + 2}")
    step = np.diff(data[:, 0])
    if not (np.all(step > 0) or np.all(step < 0)):
        raise NgspiceOutputError(f"{path}: sweep column {names[0]} is not monotonic "
                                 f"near line {int(np.argmax(step * np.sign(step[0]) <= 0)) + 3}")
    return data


# ---------------------------------------------------------------- decks

def deck_stem(device, corner, temp):
    return f"{DEVICES[device]}_{corner}_{str(temp).replace('-', 'm')}"


def output_names(device, kit=True):
    """Vector names of every wrdata file: sweep, drain currents, then fug."""
    names = ["v-sweep"] + [f"i(vm{k})" for k in range(1, len(LENGTHS) + 1)]
    if kit:
        names += [f"@n.xm{k}.n{DEVICES[device]}[fug]" for k in range(1, len(LENGTHS) + 1)]
    return names


def output_file(stem, vds, side):
    return f"{stem}_vds{round(vds * 1000)}_{side}.txt"


def make_deck(device, corner, temp, model_file=None):
    """One deck sweeps every L at one device, corner and temperature.

    Each Vds gets three Vgs sweeps, at Vds and 5 mV either side, for the
    central difference that gives gds.
    """
    cell = DEVICES[device]
    sign = 1 if device == "nmos" else -1
    stem = deck_stem(device, corner, temp)
    vectors = " ".join(output_names(device, model_file is None)[1:])
    lines = [f"* gm/ID sweep of {cell}, {corner}, {temp} C",
             f".include {model_file}" if model_file else f".lib cornerMOSlv.lib mos_{corner}",
             f".temp {temp}",
             ".options reltol=1e-6",
             "",
             "vg g 0 0",
             f"vd d 0 {sign * VDS[0]}"]
    for k, length in enumerate(LENGTHS, 1):
        lines += [f"vm{k} d d{k} 0",
                  f"xm{k} d{k} g 0 0 {cell} w={WIDTH:g}u l={length:g}u ng=1"]
    lines += ["",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              f"save {vectors}"]
    for vds in VDS:
        for side, offset in (("lo", -VDS_STEP), ("mid", 0.0), ("hi", VDS_STEP)):
            lines += [f"alter vd dc={sign * (vds + offset):.4f}",
                      f"dc vg 0 {sign * VGS_MAX:g} {sign * VGS_STEP:g}",
                      f"wrdata {output_file(stem, vds, side)} {vectors}"]
    lines += [".endc", "", ".end", ""]
    return stem, "\n".join(lines)


# ---------------------------------------------------------------- sweep

def run_deck(deck, run_dir):
    env = dict(os.environ, PDK=KIT, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    log = deck.with_suffix(".log")
    with open(log, "w") as handle:
        try:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, env=env,
                                    stdout=handle, stderr=subprocess.STDOUT,
                                    timeout=DECK_TIMEOUT)
        except subprocess.TimeoutExpired:
            raise GmidError(f"{deck}: ngspice timed out after {DECK_TIMEOUT} s") from None
    if result.returncode != 0:
        raise GmidError(f"{deck}: ngspice exit status {result.returncode}, see {log}")


def curve_rows(run_dir, device, corner, temp, kit):
    """Table rows of one deck, from its wrdata files.

    gm/ID is the second-order central difference of ln ID over the 5 mV Vgs
    steps, exact for an exponential, and gds the central difference over
    Vds +-5 mV. Both agree with the PSP outputs gm and gds to 0.1 % above
    0.2 V of Vgs. They need reltol=1e-6, because at the default of 1e-3 single
    points of gm are 1 % off. ID is the drain terminal current, so junction
    leakage lowers gm/ID near Vgs = 0 (most in the cold PMOS). ft is the PSP
    output fug, gm over 2 pi times the whole gate capacitance, which agrees
    with f |h21| of an AC run to 0.1 %. A foreign model file gives no ft.
    """
    sign = 1 if device == "nmos" else -1
    stem = deck_stem(device, corner, temp)
    names = output_names(device, kit)
    count = len(LENGTHS)
    rows = []
    for vds in VDS:
        low, middle, high = (parse_output(run_dir / output_file(stem, vds, side), names)
                             for side in ("lo", "mid", "hi"))
        vgs = np.abs(middle[:, 0])
        for data in (low, middle, high):
            if not np.allclose(sign * data[:, 0], VGS_GRID, rtol=0, atol=1e-9):
                raise NgspiceOutputError(f"{run_dir / stem}: sweep is not the Vgs grid")
        for k, length in enumerate(LENGTHS, 1):
            current = sign * middle[:, k]
            with np.errstate(invalid="ignore"):
                gm = current * np.gradient(np.log(current), vgs, edge_order=2)
            gds = sign * (high[:, k] - low[:, k]) / (2 * VDS_STEP)
            ft = middle[:, count + k] if kit else np.full(POINTS, np.nan)
            with np.errstate(divide="ignore", invalid="ignore"):
                values = np.column_stack((vgs, current / WIDTH, gm / current, gm / gds, ft))
            if not np.isfinite(values[:, :4]).all():
                raise GmidError(f"{stem}: L {length:g} um, Vds {vds:g} V gives a zero "
                                "current or gds, so gm/ID or gm/gds is undefined")
            rows += [(DEVICES[device], corner, temp, length, vds, *row) for row in values]
    return rows


def write_table(path, rows, kit):
    columns = COLUMNS if kit else COLUMNS[:-1]
    lines = [",".join(columns)]
    for device, corner, temp, length, vds, vgs, current, gm_id, gain, ft in rows:
        line = (f"{device},{corner},{temp:g},{length:g},{vds:g},{vgs:.3f},"
                f"{current:.6e},{gm_id:.6g},{gain:.6g}")
        lines.append(line + (f",{ft:.6e}" if kit else ""))
    lines.append(f"# end of table, {len(rows)} rows")

    # written aside and renamed, so an interrupted sweep never leaves a short table
    partial = path.with_name(path.name + ".partial")
    partial.write_text("\n".join(lines) + "\n")
    partial.replace(path)


def sweep(out, devices=tuple(DEVICES), corners=CORNERS, temps=TEMPS,
          model_file=None, jobs=MAX_JOBS):
    """Run the decks and write one table per device and corner; return the paths."""
    if shutil.which("ngspice") is None:
        raise GmidError("ngspice is not on the PATH")
    if not 1 <= jobs <= MAX_JOBS:
        raise GmidError(f"jobs must be 1 to {MAX_JOBS}")
    spiceinit = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT
                 / "libs.tech/ngspice/.spiceinit")
    if not spiceinit.is_file():
        raise GmidError(f"{spiceinit}: kit .spiceinit not found")
    if model_file is not None:
        model_file = Path(model_file).resolve()
        if not model_file.is_file():
            raise GmidError(f"{model_file}: model file not found")
    out = Path(out)
    run_dir = out / "run"
    run_dir.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, run_dir / ".spiceinit")

    # decks, with stale results removed first
    decks = []
    for device in devices:
        for corner in corners:
            for temp in temps:
                stem, text = make_deck(device, corner, temp, model_file)
                for old in run_dir.glob(f"{stem}_vds*.txt"):
                    old.unlink()
                deck = run_dir / f"{stem}.sp"
                deck.write_text(text)
                decks.append(deck)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(lambda deck: run_deck(deck, run_dir), decks))

    # tables
    paths = []
    for device in devices:
        for corner in corners:
            rows = []
            for temp in temps:
                rows += curve_rows(run_dir, device, corner, temp, model_file is None)
            path = out / f"{DEVICES[device]}_{corner}.csv"
            write_table(path, rows, model_file is None)
            paths.append(path)
    return paths


# ---------------------------------------------------------------- tables

def table_path(folder, device, corner):
    return Path(folder) / f"{DEVICES[device]}_{corner}.csv"


def load_table(path):
    """Read a table into curves keyed by (temp, l_um, vds), each a dict of arrays."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: missing table, run the sweep first")
    lines = path.read_text(errors="replace").splitlines()

    # header and footer
    if not lines:
        raise TableError(f"{path}: empty table")
    columns = lines[0].split(",")
    if columns not in (list(COLUMNS), list(COLUMNS[:-1])):
        raise TableError(f"{path}: header {lines[0]!r} is not a gm/ID table header")
    footer = FOOTER.fullmatch(lines[-1])
    if footer is None or int(footer.group(1)) != len(lines) - 2:
        raise TableError(f"{path}: truncated, the end-of-table line is missing or "
                         "does not match the row count")
    rows = [line.split(",") for line in lines[1:-1]]
    for number, row in enumerate(rows, 2):
        if len(row) != len(columns):
            raise TableError(f"{path}: line {number} has {len(row)} fields, "
                             f"expected {len(columns)}")
    try:
        numbers = np.array([row[2:] for row in rows], dtype=float)
    except ValueError as error:
        raise TableError(f"{path}: non-numeric entry ({error})") from None
    if numbers.size == 0 or not np.isfinite(numbers).all():
        raise TableError(f"{path}: no rows, or a NaN or infinite entry")
    if (numbers[:, 4] <= 0).any():
        raise TableError(f"{path}: zero or negative id_per_um")

    # curves
    curves = {}
    for key in sorted(set(map(tuple, numbers[:, :3]))):
        block = numbers[(numbers[:, :3] == key).all(axis=1)]
        if len(block) < 3 or not np.all(np.diff(block[:, 3]) > 0):
            raise TableError(f"{path}: the curve at temp {key[0]:g} C, L {key[1]:g} um, "
                             f"Vds {key[2]:g} V is short or its Vgs is not increasing")
        curves[key] = dict(zip(columns[5:], block[:, 3:].T))
    return {"device": rows[0][0], "corner": rows[0][1], "curves": curves}


def pick(value, grid, name, unit):
    nearest = min(grid, key=lambda entry: abs(entry - value))
    if abs(nearest - value) > GRID_TOLERANCE:
        listed = ", ".join(f"{entry:g}" for entry in grid)
        raise SizingError(f"{name} {value:g} {unit} is not on the grid ({listed} {unit})")
    return nearest


def select(table, temp, length, vds):
    """The Vgs curve of a table at grid values of temperature, L and Vds."""
    keys = table["curves"]
    temp = pick(temp, sorted({key[0] for key in keys}), "temp", "C")
    length = pick(length, sorted({key[1] for key in keys}), "L", "um")
    vds = pick(vds, sorted({key[2] for key in keys}), "Vds", "V")
    if (temp, length, vds) not in keys:
        raise TableError(f"no curve at temp {temp:g} C, L {length:g} um, Vds {vds:g} V")
    return keys[(temp, length, vds)]


def at_vgs(curve, vgs, current):
    """Interpolated operating point at one Vgs for a given drain current."""
    grid = curve["vgs"]
    id_per_um = math.exp(np.interp(vgs, grid, np.log(curve["id_per_um"])))
    gm_id = float(np.interp(vgs, grid, curve["gm_id"]))
    gm_gds = float(np.interp(vgs, grid, curve["gm_gds"]))
    gm = gm_id * current
    point = {"w_um": current / id_per_um, "vgs": float(vgs), "id_per_um": id_per_um,
             "gm_id": gm_id, "gm": gm, "gds": gm / gm_gds, "gm_gds": gm_gds}
    if "ft_hz" in curve:
        point["ft_hz"] = float(np.interp(vgs, grid, curve["ft_hz"]))
    return point


def size(curve, gm_id, current):
    """Width and bias for a target gm/ID and drain current.

    Only the branch from the gm/ID peak towards strong inversion is used,
    where gm/ID falls monotonically with Vgs.
    """
    values = curve["gm_id"]
    peak = int(np.argmax(values))
    end = peak
    while end + 1 < len(values) and values[end + 1] < values[end]:
        end += 1
    if not values[end] <= gm_id <= values[peak]:
        raise SizingError(f"gm/ID {gm_id:g} 1/V is outside the table range "
                          f"{values[end]:.4g} to {values[peak]:.4g} 1/V")
    vgs = np.interp(gm_id, values[peak:end + 1][::-1], curve["vgs"][peak:end + 1][::-1])
    return at_vgs(curve, vgs, current)


def bias(curve, width, current):
    """Vgs and gm/ID of a device of known width at a given drain current."""
    values = curve["id_per_um"]
    start = len(values) - 1
    while start > 0 and values[start - 1] < values[start]:
        start -= 1
    target = current / width
    if not values[start] <= target <= values[-1]:
        raise SizingError(f"ID/W {target:.4g} A/um is outside the table range "
                          f"{values[start]:.4g} to {values[-1]:.4g} A/um")
    vgs = np.interp(math.log(target), np.log(values[start:]), curve["vgs"][start:])
    return at_vgs(curve, vgs, current)


# ---------------------------------------------------------------- command line

def report(point, table, args, fields):
    units = {"w_um": ("W", 1, "um"), "vgs": ("|Vgs|", 1, "V"),
             "gm_id": ("gm/ID", 1, "1/V"), "gm": ("gm", 1e6, "uS"),
             "gds": ("gds", 1e6, "uS"), "gm_gds": ("gm/gds", 1, ""),
             "ft_hz": ("ft", 1e-6, "MHz")}
    print(f"{table['device']}  {table['corner']}  {args.temp:g} C  L {args.l:g} um  "
          f"|Vds| {args.vds:g} V  ID {args.id * 1e6:g} uA  (10 um fingers)")
    for field in fields:
        if field in point:
            label, scale, unit = units[field]
            print(f"  {label:<8}{point[field] * scale:>12.4f}  {unit}".rstrip())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pipnirsfront.gmid",
                                     description="gm/ID tables of the SG13G2 LV MOS devices")
    commands = parser.add_subparsers(dest="command", required=True)

    run = commands.add_parser("sweep", help="run ngspice and write the tables")
    run.add_argument("--out", default="build/gmid")
    run.add_argument("--devices", nargs="+", choices=tuple(DEVICES), default=tuple(DEVICES))
    run.add_argument("--corners", nargs="+", choices=CORNERS, default=CORNERS)
    run.add_argument("--temps", nargs="+", type=int, default=TEMPS)
    run.add_argument("--model-file", help="stand-in for the kit models, defining "
                     "subcircuits named like the kit devices")
    run.add_argument("--jobs", type=int, default=MAX_JOBS)

    for name, text in (("size", "W and Vgs for a gm/ID and a current"),
                       ("at", "Vgs and gm/ID for a W and a current")):
        lookup = commands.add_parser(name, help=text)
        lookup.add_argument("device", choices=tuple(DEVICES))
        lookup.add_argument("--table", default="build/gmid", help="table folder")
        lookup.add_argument("--corner", choices=CORNERS, default="tt")
        lookup.add_argument("--temp", type=float, default=27)
        lookup.add_argument("--l", type=float, required=True, help="um")
        lookup.add_argument("--vds", type=float, required=True, help="V, magnitude")
        lookup.add_argument("--id", type=float, required=True, help="A")
        if name == "size":
            lookup.add_argument("--gmid", type=float, required=True, help="1/V")
        else:
            lookup.add_argument("--w", type=float, required=True, help="um")
    args = parser.parse_args(argv)

    try:
        if args.command == "sweep":
            start = time.monotonic()
            paths = sweep(args.out, args.devices, args.corners, args.temps,
                          args.model_file, args.jobs)
            for path in paths:
                print(f"wrote {path}")
            print(f"sweep took {time.monotonic() - start:.1f} s")
            return 0
        if args.id <= 0:
            raise SizingError("the drain current must be positive")
        table = load_table(table_path(args.table, args.device, args.corner))
        curve = select(table, args.temp, args.l, args.vds)
        if args.command == "size":
            point = size(curve, args.gmid, args.id)
            fields = ("w_um", "vgs", "gm", "gds", "gm_gds", "ft_hz")
        else:
            if args.w <= 0:
                raise SizingError("the width must be positive")
            point = bias(curve, args.w, args.id)
            fields = ("vgs", "gm_id", "gm", "gds", "gm_gds", "ft_hz")
        report(point, table, args, fields)
        return 0
    except GmidError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
