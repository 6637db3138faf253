# ----------------------------------------------------------------------------
# model_case.py: trims a model bench run into a test case
# ----------------------------------------------------------------------------
"""Writes tests/cases/model_tt.json from the model.json of one model bench
run: its parameters and the chain's transimpedance, nothing else.

    build/venv/bin/python tests/cases/model_case.py RUN/model.json tests/cases/model_tt.json
"""

import json
import sys

KEPT = ("corner", "temp", "vdd", "parameters", "chain")


def main(source, target):
    run = json.load(open(source))
    case = {"generated_by": f"tests/cases/model_case.py from {run['generated_by']}, "
                            "signoff sim signoff/pipnirsfront.toml model --corner tt"}
    case |= {key: run[key] for key in KEPT}
    with open(target, "w") as file:
        json.dump(case, file, indent=1)
        file.write("\n")


if __name__ == "__main__":
    main(*sys.argv[1:])
