# ----------------------------------------------------------------------------
# test_latchup.py: LU.b measurement on small drawn cases
# ----------------------------------------------------------------------------

import subprocess
import sys

import gdstk
import pytest

from pipnirsfront import latchup

ACTIV   = {"layer": 1, "datatype": 0}
PSD     = {"layer": 14, "datatype": 0}
NWELL   = {"layer": 31, "datatype": 0}


# ---------------------------------------------------------------- helpers

def strip_with_ties(path, length, ties, extra=()):
    """An N+ strip 0.5 um tall from x = 0 to length, with 0.78 um ties whose right edges lie at ties."""
    cell = gdstk.Cell("top")
    cell.add(gdstk.rectangle((0, 0), (length, 0.5), **ACTIV))
    for right in ties:
        cell.add(gdstk.rectangle((right - 0.78, 0), (right, 0.78), **ACTIV))
        cell.add(gdstk.rectangle((right - 0.81, -0.03), (right + 0.03, 0.81), **PSD))
    for shape in extra:
        cell.add(shape)
    library = gdstk.Library()
    library.add(cell)
    library.write_gds(str(path))
    return path


def run(*args):
    return subprocess.run([sys.executable, "-m", "pipnirsfront.latchup", *map(str, args)],
                          capture_output=True, text=True)


# ---------------------------------------------------------------- distance

def test_long_strip_tied_at_one_end_fails(tmp_path):
    gds = strip_with_ties(tmp_path / "one.gds", 30.0, [-1.0])
    result = run(gds)
    assert result.returncode == 1
    assert "lu_b_max_um = 31.0" in result.stdout


def test_same_strip_tied_at_both_ends_passes(tmp_path):
    gds = strip_with_ties(tmp_path / "both.gds", 30.0, [-1.0, 31.78])
    result = run(gds)
    assert result.returncode == 0, result.stderr
    worst, _ = latchup.measure(gds)
    assert 16.0 == pytest.approx(worst, abs=0.1)


def test_distance_is_taken_from_the_far_end(tmp_path):
    # The far end lies 19 um from the tie, the strip's middle only 10 um.
    gds = strip_with_ties(tmp_path / "far.gds", 18.0, [-1.0])
    worst, where = latchup.measure(gds)
    assert worst == pytest.approx(19.0, abs=0.1)
    assert where[0] == pytest.approx(18.0, abs=0.05)
    assert run(gds).returncode == 0
    longer = strip_with_ties(tmp_path / "longer.gds", 21.0, [-1.0])
    assert run(longer).returncode == 1


def test_nplus_inside_a_well_is_not_judged(tmp_path):
    well_tap = [gdstk.rectangle((100, 0), (101, 1), **ACTIV), gdstk.rectangle((99, -1), (102, 2), **NWELL)]
    gds = strip_with_ties(tmp_path / "well.gds", 5.0, [-1.0], well_tap)
    worst, _ = latchup.measure(gds)
    assert worst == pytest.approx(6.0, abs=0.1)


def test_no_tie_at_all_fails(tmp_path):
    gds = strip_with_ties(tmp_path / "none.gds", 5.0, [])
    result = run(gds)
    assert result.returncode == 1
    assert "no substrate tie" in result.stderr


# ---------------------------------------------------------------- bad input

def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == 1
    assert "no such file" in result.stderr


def test_garbled_file_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    assert run(gds).returncode == 1


def test_truncated_file_fails(tmp_path):
    whole = strip_with_ties(tmp_path / "whole.gds", 30.0, [-1.0, 31.78]).read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole[:len(whole) // 2])
    assert run(cut).returncode == 1


def test_layout_without_nplus_fails(tmp_path):
    cell = gdstk.Cell("top")
    cell.add(gdstk.rectangle((0, 0), (1, 1), **ACTIV), gdstk.rectangle((-1, -1), (2, 2), **PSD))
    library = gdstk.Library()
    library.add(cell)
    library.write_gds(str(tmp_path / "ptap_only.gds"))
    result = run(tmp_path / "ptap_only.gds")
    assert result.returncode == 1
    assert "nothing to measure" in result.stderr
