#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_stb.py  Writes the stability bench stb.sp
# ----------------------------------------------------------------------------
"""Write benches/stb.sp, one Tian measurement per loop of the chain."""

import re
from pathlib import Path

OPSTART = Path(__file__).with_name("opstart.sp")

# probe: (name, receiving net, driving net)
PROBES = [
    ("tl", "rf_lit", "tia_lit"),
    ("td", "rf_dark", "tia_dark"),
    ("fp", "gate_p", "sum_p"),
    ("fn", "gate_n", "sum_n"),
    ("cm", "ctl_load", "ctl"),
    ("rf", "pgate_ref", "pgate"),
]

# loop: (title, figure, [(probe, sign)], reading)
LOOPS = [
    ("TIA, lit side", "pm_tia", [("tl", 1)], "margin"),
    ("TIA, dark side", "pm_tia", [("td", 1)], "margin"),
    ("FDA, differential", "pm_fda", [("fp", 1), ("fn", -1)], "margin"),
    ("FDA, common mode", "lgmax_fda_cm", [("fp", 1), ("fn", 1)], "peak"),
    ("common-mode feedback", "pm_cmfb", [("cm", 1)], "margin"),
    ("reference", "pm_ref", [("rf", 1)], "margin"),
]

HEAD = """\
pipnirsfront stb bench
* ----------------------------------------------------------------------------
* stb.sp  Loop gain of every loop by Tian's two injections
* ----------------------------------------------------------------------------
* Written by make_stb.py; edit that script, not this file.
.include fixture.sp

* Each loop is opened between its driving net and its receiving net by a
* 1 Ohm resistor. A current iv across it is the Norton form of a series
* voltage injection (1 A into 1 Ohm is 1 V), and a current ii injects into
* the receiving side. A series voltage source would be the textbook probe,
* but its branch equation kept the operating point at slow from converging.
* The FDA loop is opened at both summing nodes by a matched pair.
vsup     vsrc   0 dc {vdd}
xdut     in_lit in_dark out_p out_n rng pd amb0 amb1 amb2 amb3 amb4 vdd 0
+        tia_lit rf_lit tia_dark rf_dark sum_p gate_p sum_n gate_n ctl ctl_load
+        pgate pgate_ref pipnirsfront_loops
"""


def start_lines():
    """The small-signal benches' operating-point start, renamed for the loops cell.

    Those benches place the top cell, whose chain is xdut.xchain and whose
    joined loop nets are xdut.NET. Here the chain is xdut itself and each
    loop net is the pair of bench nets on either side of its probe.
    """
    pairs = {driving: (driving, receiving) for _, receiving, driving in PROBES}
    entries = re.findall(r"v\(([^)]+)\)=(\S+)", OPSTART.read_text())
    if not entries:
        raise SystemExit(f"{OPSTART}: no nodeset found")
    lines = ["", "* operating-point start, renamed from opstart.sp", ".options noopiter=0"]
    for net, value in entries:
        if net.startswith("xdut.xchain."):
            nets = ["xdut." + net.removeprefix("xdut.xchain.")]
        elif net.startswith("xdut."):
            nets = pairs[net.removeprefix("xdut.")]
        else:
            nets = [net]
        lines += [f".nodeset v({name})={value}" for name in nets]
    return lines


def probe_lines():
    lines = []
    for name, receiving, driving in PROBES:
        lines += [f"r{name:<7} {receiving:<9} {driving:<9} 1",
                  f"iv{name:<6} {driving:<9} {receiving:<9} dc 0 ac 0",
                  f"ii{name:<6} 0         {receiving:<9} dc 0 ac 0"]
    return lines


def quantities(probes, injected):
    """Half-circuit probe current and receiving-side voltage."""
    nets = {name: (receiving, driving) for name, receiving, driving in PROBES}
    currents, voltages = [], []
    for name, sign in probes:
        receiving, driving = nets[name]
        # the branch current from receiving to driving is the resistor's
        # current less the Norton injection
        flow = f"v({receiving})-v({driving})"
        if injected:
            flow += "-1" if sign > 0 else "+1"
        joiner = "" if not currents else ("+" if sign > 0 else "-")
        lead = "-" if not currents and sign < 0 else ""
        currents.append(f"{joiner}{lead}({flow})")
        voltages.append(f"{joiner}{lead}v({receiving})")
    count = len(probes)
    return f"({''.join(currents)})/{count}", f"({''.join(voltages)})/{count}"


def loop_lines(index, title, figure, probes, reading):
    first = f"ac{2 * index + 1}"
    key = figure.split("_", 1)[1]
    lines = ["", f"* {'-' * 64} {title}"]
    lines += [f"alter iv{name} acmag = {sign}" for name, sign in probes]
    tip, tvx = quantities(probes, True)
    lines += ["ac dec 20 100 1g", f"let tip = {tip}", f"let tvx = {tvx}"]
    lines += [f"alter iv{name} acmag = 0" for name, _ in probes]
    lines += [f"alter ii{name} acmag = {sign}" for name, sign in probes]
    tip, tvx = quantities(probes, False)
    lines += ["ac dec 20 100 1g", f"let tip = {tip}", f"let tvx = {tvx}"]
    lines += [f"alter ii{name} acmag = 0" for name, _ in probes]
    lines += [f"let lg = -1/(1-1/(2*({first}.tip*tvx-{first}.tvx*tip)+{first}.tvx+tip))",
              "let lg_db = db(lg)"]
    if reading == "peak":
        lines += ["* The common-mode path through the summing nodes passes only the tail's",
                  "* output conductance, so it has no crossover; its peak gain is printed.",
                  f"let peak_{key} = -1000",
                  f"meas ac peak_{key} max lg_db",
                  f"if peak_{key} gt -999",
                  f"  let {figure} = peak_{key}",
                  f"  print {figure}",
                  "end"]
        return lines
    lines += ["let lg_deg = 180/pi*cph(lg)",
              f"let ph_{key} = -1000",
              f"meas ac lg0_{key} find lg_db at=100",
              f"meas ac ph_{key} find lg_deg when lg_db=0 fall=last",
              f"if ph_{key} gt -999",
              f"  let {figure} = 180 + ph_{key}",
              f"  print {figure} lg0_{key}",
              "end"]
    return lines


def main():
    lines = HEAD.rstrip("\n").split("\n") + probe_lines() + start_lines()
    lines += [".options method=gear reltol=1e-4", "", ".control", "set num_threads=1", "op"]
    for index, loop in enumerate(LOOPS):
        lines += loop_lines(index, *loop)
    lines += [".endc", ".end", ""]
    Path(__file__).with_name("stb.sp").write_text("\n".join(lines))


if __name__ == "__main__":
    main()
