# ----------------------------------------------------------------------------
# modelread.py: reading and fitting the model decks' output
# ----------------------------------------------------------------------------

import math
import re
import warnings
from pathlib import Path

import numpy as np

from pipnirsfront import measure

FIT_BAND = (1e3, 1e6)               # Hz, block responses fitted here


class BenchError(Exception):
    """A run that failed, or a result that cannot be read."""


# ---------------------------------------------------------------- readers
def printed(log, names, deck):
    """{name: value} of 'name = value' lines; every name must be there."""
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", log)
        if not found:
            raise BenchError(f"{deck}: {name} was not printed")
        try:
            values[name] = float(found[-1])
        except ValueError:
            raise BenchError(f"{deck}: {name} = {found[-1]} is not a number") from None
    return values


def load_table(path):
    """A wrdata file as an array; an empty file is an error, not a warning."""
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error")
            return np.loadtxt(path, ndmin=2)
    except (OSError, ValueError, UserWarning) as error:
        raise BenchError(f"{Path(path).name}: cannot be read ({error})") from None


def read_complex(path, count, rows=10):
    """Frequency and count complex vectors of a wrdata file (f, re, im per
    vector), with at least rows points."""
    data = load_table(path)
    if data.shape[1] != 3 * count or data.shape[0] < rows:
        raise BenchError(f"{path.name}: {data.shape[1]} columns and {data.shape[0]} rows, "
                         f"{3 * count} columns and {rows} rows at least expected")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name}: the frequencies do not rise, or a value is not finite")
    return frequency, [data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2] for index in range(count)]


def read_real(path, count):
    """Sweep variable and count real vectors of a wrdata file."""
    data = load_table(path)
    if data.shape[1] != 2 * count or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name}: {data.shape[1]} columns and {data.shape[0]} rows, "
                         f"{2 * count} finite columns and 10 rows at least expected")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


def read_two_way(folder, stem):
    """The two halves of modeldecks.two_way_sweep as one rising curve."""
    down_x, (down_y,) = read_real(folder / f"{stem}_down.txt", 1)
    up_x, (up_y,) = read_real(folder / f"{stem}_up.txt", 1)
    x = np.concatenate([down_x[::-1], up_x[1:]])
    y = np.concatenate([down_y[::-1], up_y[1:]])
    if np.any(np.diff(x) <= 0):
        raise BenchError(f"{stem}: the two sweeps do not join into one rising sweep")
    return x, y


def read_raw_table(path):
    """{name: array} of a many-point ngspice ASCII raw file."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{Path(path).name}: cannot be read ({error})") from None
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:")
        values_at = lines.index("Values:")
    except (StopIteration, ValueError):
        raise BenchError(f"{Path(path).name}: not an ASCII raw file") from None
    names = [line.split("\t")[2] for line in lines[start + 1:start + 1 + count]]
    numbers = " ".join(lines[values_at + 1:]).split()
    if len(names) != count or len(numbers) != points * (count + 1):
        raise BenchError(f"{Path(path).name}: {len(numbers)} numbers for {points} points of {count} variables")
    try:
        table = np.array([float(word) for word in numbers]).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise BenchError(f"{Path(path).name}: a value is not a number") from None
    return {name: table[:, index] for index, name in enumerate(names)}


def group_noise(table, core_groups):
    """{group: output noise density array} from the per-device onoise vectors.

    Groups are those of the noise post (measure.NOISE_GROUPS), and their
    powers must add up to onoise_spectrum within 2 %.
    """
    if "onoise_spectrum" not in table:
        raise BenchError("no onoise_spectrum among the noise vectors")
    power = {}
    for name in measure.device_totals(table):
        group = measure.device_group(name, core_groups)
        power[group] = power.get(group, 0) + table[name] ** 2
    whole = sum(power.values())
    if np.any(np.abs(whole - table["onoise_spectrum"] ** 2) > 0.02 * table["onoise_spectrum"] ** 2):
        raise BenchError("the device parts of the noise do not add up to onoise_spectrum")
    return {group: np.sqrt(value) for group, value in power.items()}


# ---------------------------------------------------------------- fits
def band(frequency, *vectors, low=FIT_BAND[0], high=FIT_BAND[1]):
    inside = (frequency >= low * 0.999) & (frequency <= high * 1.001)
    return (frequency[inside], *(vector[inside] for vector in vectors))


def resistor_fit(frequency, admittance):
    """R and tau of Y = 1/(R (1 + s tau)): R below 1 kHz, tau over the fit band."""
    low = frequency <= 1.001e3
    if not np.any(low):
        raise BenchError("no point at or below 1 kHz to read a resistance from")
    resistance = float(np.median(1 / admittance[low].real))
    f, y = band(frequency, admittance)
    tau = float(np.median(((1 / y) / resistance - 1).imag / (2 * math.pi * f)))
    return resistance, tau


def branch_fit(range1, range2):
    """R_F2 and tau_F2 of the range-2 branch: the feedback admittance of
    range 2 less that of range 1, at the same frequencies."""
    (frequency, alone), (again, both) = range1, range2
    if frequency.shape != again.shape or np.any(np.abs(again / frequency - 1) > 1e-6):
        raise BenchError("the two ranges' input runs do not share their frequencies")
    r_f2, tau_f2 = resistor_fit(frequency, both - alone)
    if not r_f2 > 0:
        raise BenchError(f"the range-2 branch fits a resistance of {r_f2:g} Ohm")
    return {"r_f2": r_f2, "tau_f2": tau_f2}
