# ----------------------------------------------------------------------------
# test_table.py  Corner table of a sign-off run
# ----------------------------------------------------------------------------

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "records"))
import table  # noqa: E402


def write_run(folder, rows, items):
    (folder / "spec").mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"] + [",".join(row) for row in rows]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    (folder / "report.json").write_text(json.dumps(
        {"name": "crossings", "checks": {"spec": {"items": items}}}))


def test_table_places_values_and_verdicts(tmp_path):
    write_run(tmp_path, [("bw", "ff_hot_low", "201.5", "kHz", "schematic"),
                         ("bw", "tt", "236.0", "kHz", "schematic"),
                         ("bw", "tt", "240.0", "kHz", "schematic"),
                         ("bw", "tt sample 3", "1.0", "kHz", "schematic"),
                         ("bw", '"tt, sigma of 20 samples"', "0.5", "kHz", "schematic"),
                         ("gain", "tt vos=0.01", "2.0", "V", "schematic")],
              [{"name": "bw", "status": "pass", "text": ""},
               {"name": "gain", "status": "error", "text": "1 of 2 runs gave no value"}])
    output = tmp_path / "table.rst"
    assert table.main([str(tmp_path), str(output)]) == 0
    text = output.read_text()

    header = text[text.index("* - Row"):text.index("* - bw")]
    assert header.index("- tt") < header.index("- ff_hot_low")
    assert "sample" not in text and "- tt," not in text
    bw = text[text.index("* - bw"):text.index("* - gain")].split("\n")
    assert bw[2].strip() == "- 236 / 240" and bw[3].strip() == "- 201.5"
    assert "* - gain (vos=0.01)" in text
    assert "* gain (error): 1 of 2 runs gave no value" in text


@pytest.mark.parametrize("kind", ["missing", "garbled", "empty"])
def test_table_refuses_a_bad_run(tmp_path, kind):
    if kind != "missing":
        write_run(tmp_path, [("bw", "tt", "236.0", "kHz", "schematic")], [])
        if kind == "garbled":
            (tmp_path / "report.json").write_text("{ no json")
    assert table.main([str(tmp_path), str(tmp_path / "table.rst")]) == 1
    assert not (tmp_path / "table.rst").exists()
