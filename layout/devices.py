# ----------------------------------------------------------------------------
# devices.py  Kit device cells for the drawn core
# ----------------------------------------------------------------------------
"""Run with the kit's Python ($PYTHON_EXE): python layout/devices.py OUT.gds"""
import ast
import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

# ---------------------------------------------------------------- core
CORE = {
    "dev_head":      ("pmos",  {"w": "40u",   "l": "2u",    "ng": "4"}),
    "dev_pinv":      ("pmos",  {"w": "60u",   "l": "0.5u",  "ng": "6"}),
    "dev_ninv":      ("nmos",  {"w": "60u",   "l": "2u",    "ng": "6"}),
    "dev_pair":      ("pmos",  {"w": "10u",   "l": "1u",    "ng": "1"}),
    "dev_rhigh":     ("rhigh", {"w": "0.5u",  "l": "53.5u"}),
    "dev_rppd":      ("rppd",  {"w": "0.5u",  "l": "83u"}),
    "dev_rhigh2":    ("rhigh", {"w": "0.5u",  "l": "30.53u"}),
    "dev_rppd2":     ("rppd",  {"w": "0.5u",  "l": "47.31u"}),
    "dev_switch":    ("nmos",  {"w": "4u",    "l": "0.5u",  "ng": "1"}),
    "tap_ninv":      ("ptap1", {"w": "14.58u", "l": "0.78u"}),
    "tap_array":     ("ptap1", {"w": "46.78u", "l": "0.78u"}),
    "tap_side_low":  ("ptap1", {"w": "0.78u", "l": "92.5u"}),
    "tap_side_high": ("ptap1", {"w": "0.78u", "l": "57.6u"}),
    "well_head":     ("ntap1", {"w": "9.82u", "l": "1u"}),
    "well_pinv":     ("ntap1", {"w": "5.58u", "l": "1u"}),
    "well_pair":     ("ntap1", {"w": "24u",   "l": "1u"}),
}

# ---------------------------------------------------------------- fda
FDA = {
    "fda_unit":       ("rppd",  {"w": "0.5u",  "l": "48u"}),
    "fda_zero":       ("rppd",  {"w": "1u",    "l": "46u"}),
    "fda_miller":     ("cmim",  {"w": "40u",   "l": "40u"}),
    "fda_lead":       ("cmim",  {"w": "10u",   "l": "10u"}),
    "fda_load":       ("nmos",  {"w": "1.25u", "l": "4u",    "ng": "1"}),
    "fda_stage":      ("nmos",  {"w": "3u",    "l": "1u",    "ng": "1"}),
    "fda_switch":     ("nmos",  {"w": "1u",    "l": "0.5u",  "ng": "1"}),
    "fda_source":     ("pmos",  {"w": "10u",   "l": "2u",    "ng": "1"}),
    "fda_tie_column": ("ptap1", {"w": "0.78u", "l": "49.8u"}),
    "fda_tie_stage":  ("ptap1", {"w": "64u",   "l": "0.78u"}),
    "fda_tie_load":   ("ptap1", {"w": "75u",   "l": "0.78u"}),
    "fda_well":       ("ntap1", {"w": "30u",   "l": "1u"}),
}

# ---------------------------------------------------------------- cmfb
CMFB = {
    "cmfb_average":   ("rppd",  {"w": "0.5u",   "l": "48u"}),
    "cmfb_degen":     ("rppd",  {"w": "0.5u",   "l": "38u"}),
    "cmfb_tail":      ("pmos",  {"w": "10u",    "l": "2u",    "ng": "1"}),
    "cmfb_pair":      ("pmos",  {"w": "10u",    "l": "1u",    "ng": "1"}),
    "cmfb_diode":     ("nmos",  {"w": "1.25u",  "l": "4u",    "ng": "1"}),
    "cmfb_tap_row":   ("ptap1", {"w": "30.78u", "l": "0.78u"}),
    "cmfb_tap_left":  ("ptap1", {"w": "0.78u",  "l": "67.2u"}),
    "cmfb_tap_right": ("ptap1", {"w": "0.78u",  "l": "57.2u"}),
    "cmfb_well_pair": ("ntap1", {"w": "13.68u", "l": "1u"}),
    "cmfb_well_tail": ("ntap1", {"w": "2.2u",   "l": "1u"}),
}

# ---------------------------------------------------------------- bias
BIAS = {
    "bias_unit":      ("nmos",  {"w": "2u",     "l": "2u",    "ng": "1"}),
    "bias_sense":     ("nmos",  {"w": "2u",     "l": "1u",    "ng": "1"}),
    "bias_kick":      ("nmos",  {"w": "1u",     "l": "1u",    "ng": "1"}),
    "bias_hold":      ("nmos",  {"w": "0.5u",   "l": "1u",    "ng": "1"}),
    "bias_switch_n":  ("nmos",  {"w": "1u",     "l": "0.5u",  "ng": "1"}),
    "bias_mirror":    ("pmos",  {"w": "10u",    "l": "2u",    "ng": "1"}),
    "bias_switch_p":  ("pmos",  {"w": "2u",     "l": "0.5u",  "ng": "1"}),
    "bias_pull":      ("pmos",  {"w": "0.15u",  "l": "30u",   "ng": "1"}),
    "bias_resistor":  ("rppd",  {"w": "0.5u",   "l": "38.8u"}),
    "bias_cap":       ("cmim",  {"w": "36u",    "l": "36u"}),
    "bias_tap_row":   ("ptap1", {"w": "33u",    "l": "0.78u"}),
    "bias_tap_low":   ("ptap1", {"w": "41.2u",  "l": "0.78u"}),
    "bias_well":      ("ntap1", {"w": "31.8u",  "l": "1u"}),
}

# ---------------------------------------------------------------- reference
REFERENCE = {
    "ref_branch":  ("pmos",  {"w": "20u",   "l": "4u",   "ng": "2"}),
    "ref_dummy":   ("pmos",  {"w": "10u",   "l": "4u",   "ng": "1"}),
    "ref_release": ("pmos",  {"w": "1u",    "l": "2u",   "ng": "1"}),
    "ref_pd_gate": ("pmos",  {"w": "2u",    "l": "0.5u", "ng": "1"}),
    "ref_mirror":  ("nmos",  {"w": "2u",    "l": "2u",   "ng": "1"}),
    "ref_kick":    ("nmos",  {"w": "0.5u",  "l": "4u",   "ng": "1"}),
    "ref_pd_kick": ("nmos",  {"w": "0.5u",  "l": "1u",   "ng": "1"}),
    "ref_strip":   ("rppd",  {"w": "0.5u",  "l": "46u"}),
    "ref_cv":      ("cmim",  {"w": "36u",   "l": "36u"}),
    "ref_cg":      ("cmim",  {"w": "60u",   "l": "60u"}),
    "ref_tie":     ("ptap1", {"w": "0.78u", "l": "56u"}),
    "ref_well":    ("ntap1", {"w": "20u",   "l": "1u"}),
}

# ---------------------------------------------------------------- refamp
REFAMP = {
    "amp_pair":       ("nmos",  {"w": "4u",     "l": "4u",    "ng": "1"}),
    "amp_mirror":     ("pmos",  {"w": "10u",    "l": "4u",    "ng": "1"}),
    "amp_tail":       ("nmos",  {"w": "0.8u",   "l": "2u",    "ng": "1"}),
    "amp_tap":        ("ptap1", {"w": "52u",    "l": "0.78u"}),
    "amp_well":       ("ntap1", {"w": "52u",    "l": "1u"}),
}

# ---------------------------------------------------------------- ctrl
CTRL = {
    "ctrl_nmos":      ("nmos",  {"w": "0.5u",   "l": "0.13u", "ng": "1"}),
    "ctrl_nmos_wide": ("nmos",  {"w": "1u",     "l": "0.13u", "ng": "1"}),
    "ctrl_pmos":      ("pmos",  {"w": "1u",     "l": "0.13u", "ng": "1"}),
    "ctrl_pmos_wide": ("pmos",  {"w": "2u",     "l": "0.13u", "ng": "1"}),
    "ctrl_tap":       ("ptap1", {"w": "8u",     "l": "0.78u"}),
    "ctrl_well":      ("ntap1", {"w": "8u",     "l": "1u"}),
}

# ---------------------------------------------------------------- ambdac
def ambdac_devices():
    """The DAC's cells, from the size table at the head of layout/ambdac.py.

    The table is read as text, because the kit's Python has no gdstk, so that
    a size change there is the only edit.
    """
    with open(os.path.join(os.path.dirname(os.path.abspath(__file__)), "ambdac.py")) as script:
        tree = ast.parse(script.read())
    table = next(node.value for node in tree.body
                 if isinstance(node, ast.Assign) and getattr(node.targets[0], "id", "") == "SIZES")
    cells = {}
    for name, (kit, width, length, fingers) in ast.literal_eval(table).items():
        parameters = {"w": f"{width * fingers:.4g}u", "l": f"{length:.4g}u"}
        if kit in ("pmos", "nmos"):
            parameters["ng"] = str(fingers)
        cells[name] = (kit, parameters)
    return cells


AMBDAC = ambdac_devices()

DEVICES = {**CORE, **FDA, **CMFB, **BIAS, **REFERENCE, **REFAMP, **CTRL, **AMBDAC}


def main(path):
    library = db.Layout()
    library.dbu = 0.001
    for name, (pcell, parameters) in DEVICES.items():
        # one PCell at a time, each in its own scratch layout
        scratch = db.Layout()
        scratch.dbu = 0.001
        device = scratch.create_cell(pcell, "SG13_dev", parameters)
        if device is None:
            sys.exit(f"devices: the kit has no PCell {pcell}")
        holder = scratch.create_cell(name)
        holder.insert(db.CellInstArray(device.cell_index(), db.Trans()))
        holder.flatten(-1, True)
        library.create_cell(name).copy_tree(holder)
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    library.write(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/devices.gds")
