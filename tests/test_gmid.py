# ----------------------------------------------------------------------------
# test_gmid.py: gm/ID sweeper, parser and lookup tests
# ----------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from pipnirsfront import gmid
from pipnirsfront.gmid import NgspiceOutputError, SizingError, TableError

CASES             = Path(__file__).parent / "cases"
LEVEL1_MODEL      = CASES / "level1_nmos.lib"
WRDATA            = CASES / "gmid_wrdata.txt"
KP                = 200e-6     # A/V2, as in the level-1 model
VTO               = 0.4        # V
CHECK_VGS         = (0.5, 0.6, 0.7, 0.8, 0.9)
CHECK_LENGTHS     = (0.5, 1.0, 2.0)
CHECK_VDS         = 0.6        # saturated up to Vgs = 1 V
TOLERANCE         = 0.01


# ---------------------------------------------------------------- helpers

@pytest.fixture(scope="module")
def ngspice():
    assert shutil.which("ngspice"), "ngspice is not on the PATH"


@pytest.fixture(scope="module")
def level1_table(ngspice, tmp_path_factory):
    out = tmp_path_factory.mktemp("level1")
    (path,) = gmid.sweep(out, devices=("nmos",), corners=("tt",), temps=(27,),
                         model_file=LEVEL1_MODEL)
    return path


def known_answer_error(path):
    """Largest relative error of gm/ID and ID/W against the square law."""
    table = gmid.load_table(path)
    errors = []
    for length in CHECK_LENGTHS:
        curve = gmid.select(table, 27, length, CHECK_VDS)
        for vgs in CHECK_VGS:
            index = int(np.argmin(abs(curve["vgs"] - vgs)))
            assert curve["vgs"][index] == pytest.approx(vgs)
            overdrive = vgs - VTO
            errors.append(curve["gm_id"][index] / (2 / overdrive) - 1)
            errors.append(curve["id_per_um"][index] / (KP / 2 / length * overdrive**2) - 1)
    return max(abs(error) for error in errors)


def rewrite_table(source, destination, change):
    """Copy a table with each data row passed through change(fields)."""
    lines = Path(source).read_text().splitlines()
    rows = [",".join(change(line.split(","))) for line in lines[1:-1]]
    Path(destination).write_text("\n".join([lines[0], *rows, lines[-1]]) + "\n")
    return destination


def double_gm(fields):
    return fields[:7] + [f"{2 * float(fields[7]):g}", f"{2 * float(fields[8]):g}"]


def swap_gm_id_and_current(fields):
    # gm/ID is zero in cutoff, and the loader already refuses a zero current,
    # so only conducting rows are swapped to reach the comparison
    if float(fields[7]) <= 0:
        return fields
    return fields[:6] + [fields[7], fields[6]] + fields[8:]


# ---------------------------------------------------------------- known answer

@pytest.mark.usefixtures("ngspice")
def test_level1_known_answer(level1_table):
    assert known_answer_error(level1_table) < TOLERANCE


@pytest.mark.usefixtures("ngspice")
@pytest.mark.parametrize("change", [double_gm, swap_gm_id_and_current])
def test_known_answer_catches_faults(level1_table, tmp_path, change):
    faulty = rewrite_table(level1_table, tmp_path / level1_table.name, change)
    assert known_answer_error(faulty) > TOLERANCE


@pytest.mark.usefixtures("ngspice")
def test_size_and_at_agree_on_level1(level1_table):
    curve = gmid.select(gmid.load_table(level1_table), 27, 1, 0.6)
    sized = gmid.size(curve, 10, 20e-6)
    assert sized["vgs"] == pytest.approx(0.6, abs=1e-3)
    assert sized["w_um"] == pytest.approx(20e-6 / (KP / 2 * 0.2**2), rel=TOLERANCE)
    biased = gmid.bias(curve, sized["w_um"], 20e-6)
    assert biased["gm_id"] == pytest.approx(10, rel=TOLERANCE)


# ---------------------------------------------------------------- refusals

@pytest.mark.usefixtures("ngspice")
@pytest.mark.parametrize("arguments, message", [
    (["--l", "1.5", "--gmid", "10"], "not on the grid"),
    (["--l", "1", "--gmid", "1e6"], "outside the table range"),
])
def test_cli_refuses_off_grid_and_out_of_range(level1_table, arguments, message):
    command = [sys.executable, "-m", "pipnirsfront.gmid", "size", "nmos",
               "--table", str(level1_table.parent), "--vds", "0.6", "--id", "1e-6", *arguments]
    run = subprocess.run(command, capture_output=True, text=True,
                         cwd=Path(__file__).parent.parent)
    assert run.returncode != 0
    assert message in run.stderr


@pytest.mark.usefixtures("ngspice")
@pytest.mark.parametrize("kind", ["missing", "truncated"])
def test_table_refused(level1_table, tmp_path, kind):
    path = tmp_path / level1_table.name
    if kind == "truncated":
        text = level1_table.read_text()
        path.write_text(text[:len(text) // 2])
    with pytest.raises(TableError):
        gmid.load_table(path)


def test_sizing_refuses_gm_id_out_of_range():
    vgs = gmid.VGS_GRID
    curve = {"vgs": vgs, "id_per_um": np.exp(vgs), "gm_id": 30 - 20 * vgs,
             "gm_gds": np.full_like(vgs, 50.0)}
    with pytest.raises(SizingError):
        gmid.size(curve, 31, 1e-6)
    with pytest.raises(SizingError):
        gmid.bias(curve, 1, 1e-9)


# ---------------------------------------------------------------- ngspice output

NAMES = gmid.output_names("nmos")


def garble(kind, lines):
    if kind == "truncated":
        return "\n".join(lines[:120]) + "\n" + lines[120][:30]
    if kind == "cut at a row":
        return "\n".join(lines[:120]) + "\n"
    if kind == "header":
        return "\n".join([lines[0].replace("i(vm3)", "i(vm9)"), *lines[1:]]) + "\n"
    if kind == "nan":
        lines[50] = lines[50].replace(lines[50].split()[2], "nan", 1)
    if kind == "text":
        lines[50] = lines[50].replace(lines[50].split()[2], "1.0e-0x", 1)
    if kind == "not monotonic":
        lines[80], lines[81] = lines[81], lines[80]
    return "\n".join(lines) + "\n"


def test_parser_reads_kit_output():
    data = gmid.parse_output(WRDATA, NAMES)
    assert data.shape == (gmid.POINTS, len(NAMES))
    assert np.allclose(data[:, 0], gmid.VGS_GRID)


@pytest.mark.parametrize("kind", ["missing", "truncated", "cut at a row", "header", "nan",
                                  "text", "not monotonic"])
def test_parser_refuses(tmp_path, kind):
    path = tmp_path / WRDATA.name
    if kind != "missing":
        path.write_text(garble(kind, WRDATA.read_text().splitlines()))
    with pytest.raises(NgspiceOutputError):
        gmid.parse_output(path, NAMES)
