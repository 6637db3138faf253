# ----------------------------------------------------------------------------
# test_wakeup.py: wake-up curve of the datasheet
# ----------------------------------------------------------------------------

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
spec = importlib.util.spec_from_file_location("wakeup", ROOT / "doc" / "wakeup.py")
wakeup = importlib.util.module_from_spec(spec)
spec.loader.exec_module(wakeup)

NAMES = ("time", "v(out_p)", "v(out_n)", "v(pd)", "isupply")


def run_folder(path, corner, released=True):
    folder = path / corner
    folder.mkdir()
    time = np.linspace(0, 450e-6, 4501)
    pin = np.where((time >= 150e-6) & (time < 200e-6), 1.2, 0.0) if released else np.full_like(time, 1.2)
    level = np.where(pin > 0, 0.0, 0.144)
    columns = (time, 0.45 + level / 2, 0.45 - level / 2, pin, np.where(pin > 0, 5e-9, 1e-4))
    lines = [" " + "".join(f"{name:<15} " for name in NAMES)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in zip(*columns)]
    (folder / "powerdown.txt").write_text("\n".join(lines) + "\n")
    (folder / "run.sp").write_text("title\n.temp 27\n.param vdd=1.2\n")
    (folder / "cells.spice").write_text("* The cells of bench powerdown\n* core, extracted by Magic\n"
                                        ".subckt core a\n.ends\n* fda\n.subckt fda a\n.ends\n")
    return folder


def test_draws_the_curve(tmp_path):
    folders = [run_folder(tmp_path, corner) for corner in ("tt", "slow")]
    target = tmp_path / "wakeup.png"
    assert wakeup.main(["--out", str(target), "--run", "test", *map(str, folders)]) == 0
    assert target.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("damage", ["missing", "never_released", "no_temperature"])
def test_a_bad_run_fails(tmp_path, capsys, damage):
    folder = run_folder(tmp_path, "tt", released=damage != "never_released")
    if damage == "missing":
        (folder / "powerdown.txt").unlink()
    elif damage == "no_temperature":
        (folder / "run.sp").write_text("title\n.param vdd=1.2\n")
    target = tmp_path / "wakeup.png"
    assert wakeup.main(["--out", str(target), "--run", "test", str(folder)]) == 1
    assert not target.exists()
    assert "wakeup.py:" in capsys.readouterr().err
