# ----------------------------------------------------------------------------
# model_case.py: trims a model bench run into a test case
# ----------------------------------------------------------------------------
"""Writes tests/cases/model_tt.json from the model.json of one model bench
run: its parameters and the chain's transimpedance in both ranges, nothing
else. The cells.spice beside model.json tells whether the core was
extracted, and the case says so.

    build/venv/bin/python tests/cases/model_case.py RUN/model.json tests/cases/model_tt.json
"""

import json
import re
import sys
from pathlib import Path

KEPT = ("corner", "temp", "vdd", "parameters", "chain", "range2")


def core_view(source):
    text = (Path(source).parent / "cells.spice").read_text()
    core = re.search(r"(?ms)^\.subckt core\b.*?^\.ends", text)
    return "extracted core" if core and "pre_layout=0" in core[0] else "core from schematic"


def main(source, target):
    run = json.load(open(source))
    case = {"generated_by": f"tests/cases/model_case.py from {run['generated_by']}, "
                            f"signoff sim signoff/pipnirsfront.toml model --corner tt, {core_view(source)}"}
    case |= {key: run[key] for key in KEPT}
    with open(target, "w") as file:
        json.dump(case, file, indent=1)
        file.write("\n")


if __name__ == "__main__":
    main(*sys.argv[1:])
