# ----------------------------------------------------------------------------
# modeldecks.py: the model's block decks, written and run
# ----------------------------------------------------------------------------

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from pipnirsfront import model
from pipnirsfront.modelread import (BenchError, band, group_noise, printed, read_complex, read_raw_table,
                                    read_real, read_two_way, resistor_fit)

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "circuit" / "pipnirsfront.sp"
PARTS = ROOT / "benches" / "parts.sp"
OPSTART = ROOT / "benches" / "opstart.sp"

# The inverter's gain in the chain peaks near 3 MHz, where the FDA loads its
# output. Fitted to 1 MHz, its first-order section became a doublet in the
# right half plane at fast, so it is fitted only to 300 kHz.
INVERTER_BAND = (1e3, 300e3)
CHAIN_POINTS = "dec 40 1k 150k"     # 88 points
NOISE_SWEEP = "dec 10 1 1meg 1"    # 1: each device's part at every point
SENSE = 1e3                         # Ohm, holds rf_lit in the rf_noise deck
MINUTES = 10                        # per ngspice run

LOOP_NETS = ("tia_lit", "tia_dark", "sum_p", "sum_n", "ctl", "pgate")
RANGE_NETS = ("rng", "rng_drive", "xdut.rng_on")
STRIPS = ("rhigh", "rppd", "rsil")
HEAD = re.compile(r"((?:^|\.)xcore\.xinv_(?:lit|dark))_head$")

# The fault that ngspice reports only in its log. After a transient fallback
# the small-signal values of the kit's r3_cmc resistors can be 40 % off.
LOG_FAULTS = (
    (re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|"
                r"Timestep too small|no such vector|Unable to open|"
                r"Too (few|many) parameters", re.M), "ngspice error"),
    (re.compile(r"Transient op started"), "operating point only by the transient fallback"),
    (re.compile(r"Nodeset on non-existent node"), "a nodeset on a net that is not there"),
)
NO_OPERATING_POINT = re.compile(r"operating point could not be simulated|Transient op started")


# ---------------------------------------------------------------- netlist
def subcircuits(path, seen=None):
    """[(name, text)] of every .subckt in a file and the files it includes."""
    seen = set() if seen is None else seen
    path = Path(path).resolve()
    if path in seen:
        return []
    seen.add(path)
    found, current = [], None
    for line in path.read_text().splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".include" and current is None:
            found += subcircuits(path.parent / words[1].strip("\"'"), seen)
        elif keyword == ".subckt":
            current = [words[1], [line]]
        elif current is not None:
            current[1].append(line)
            if keyword == ".ends":
                found.append((current[0], "\n".join(current[1])))
                current = None
    return found


def netlist_cells(text):
    return {words[1] for words in (line.split() for line in text.splitlines())
            if len(words) > 1 and words[0].lower() == ".subckt"}


def core_text(netlist_text):
    found = re.search(r"(?ms)^\.subckt\s+core\b.*?^\.ends", netlist_text)
    return found[0] if found else ""


def cell_lines(text):
    """{cell: [(words of one element)]} of every .subckt, continuations joined;
    the first entry is the header."""
    plain = re.sub(r"(?m)(^\*.*|\s[$;].*)$", "", text)
    joined = re.sub(r"\n\+", " ", plain)
    return {found[1]: [line.split() for line in found[0].splitlines() if line.split()]
            for found in re.finditer(r"(?ms)^\.subckt\s+(\S+).*?^\.ends", joined)}


def strip_nodes(text, top="pipnirsfront_loops", path="xdut"):
    """Names, as the rest deck gives them, of the nets that join nothing but
    the ends of resistor strips, in a cell or through the ports of the cells
    below it. The kit's r3_cmc strips leave no matrix entry on such a net,
    and KLU cannot add one for a nodeset there."""
    cells, found, bare = cell_lines(text), set(), {}

    def ends_only(cell):
        """The nets of a cell that join only strip ends, and its instances."""
        if cell not in bare:
            ends, others, below = set(), set(), []
            for words in cells[cell][1:]:
                nets = [word.lower() for word in words[1:] if "=" not in word]
                if words[0][:1].lower() != "x" or not nets:
                    others.update(nets)
                elif nets[-1] in STRIPS:
                    ends.update(nets[:2])
                    others.update(nets[2:-1])
                elif nets[-1] in cells:
                    ports = [word.lower() for word in cells[nets[-1]][0][2:] if "=" not in word]
                    inside = ends_only(nets[-1])[0]
                    for net, port in zip(nets, ports):
                        (ends if port in inside else others).add(net)
                    below.append((words[0].lower(), nets[-1]))
                else:
                    others.update(nets[:-1])
            bare[cell] = (ends - others, below)
        return bare[cell]

    def walk(cell, prefix):
        nets, below = ends_only(cell)
        ports = {word.lower() for word in cells[cell][0][2:] if "=" not in word}
        found.update(f"{prefix}.{net}" for net in nets - ports)
        for instance, child in below:
            walk(child, f"{prefix}.{instance}")

    if top in cells:
        walk(top, path)
    return found


def library(netlist_text):
    """The project's subcircuits that the netlist does not already define."""
    given = netlist_cells(netlist_text)
    return "\n".join(text for name, text in subcircuits(TOP) if name not in given)


def nodesets(rename):
    """opstart.sp's nodesets, each net passed through rename (None drops it)."""
    lines = []
    for line in OPSTART.read_text().splitlines():
        if not line.lower().startswith(".nodeset"):
            continue
        for net, value in re.findall(r"v\(([\w.]+)\)=(\S+)", line):
            new = rename(net)
            if new:
                lines.append(f".nodeset v({new})={value}")
    return "\n".join(lines)


def chain_net(net):
    """Nets of the top cell's chain, for a deck that holds pipnirsfront_loops as xdut."""
    if net.startswith("xdut.xchain."):
        return "xdut." + net[len("xdut.xchain."):]
    if net.startswith("xdut.") and net[5:] in LOOP_NETS:
        return net[5:]
    return net


def core_net(net):
    """Nets of the core and bias alone (tia_out deck)."""
    net = chain_net(net)
    if net in ("in_lit", "in_dark", "tia_lit", "tia_dark", "rng", "rng_drive"):
        return net
    for inside, outside in (("xdut.xcore.", "xcore."), ("xdut.xbias.", "xbias."), ("xdut.xctrl.", "xctrl.")):
        if net.startswith(inside):
            return outside + net[len(inside):]
    if net in ("xdut.pbias", "xdut.nbias", "xdut.rng_on"):
        return net[5:]
    return None


def schematic_net(net):
    """A drawn core's inner net by its schematic name. opstart.sp names the
    inverters' heads as the extractor flattens them (xinv_lit_head), and the
    bench refuses a nodeset on a net that is not there."""
    return HEAD.sub(r"\1.head", net)


def range_net(net):
    """Nets that the range pin sets, as the rest deck names them."""
    return net in RANGE_NETS or net.startswith("xdut.xctrl.")


# ---------------------------------------------------------------- decks
# The parts' output loads need a DC path in the decks that leave the FDA out.
OUTPUT_TIES = "rtie_p out_p 0 1g\nrtie_n out_n 0 1g\n"


def chain(rf_lit="tia_lit"):
    return (f"xdut in_lit in_dark out_p out_n rng pd amb0 amb1 amb2 amb3 amb4 vdd 0 tia_lit {rf_lit} tia_dark tia_dark "
            "sum_p sum_p sum_n sum_n ctl ctl pgate pgate pipnirsfront_loops\n")


class Bench:
    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header, self.netlist = Path(header), Path(netlist)
        text = self.netlist.read_text()
        (self.folder / "library.spice").write_text(library(text) + "\n")
        self.netlist_text = text
        self.strips = strip_nodes(text + "\n" + library(text))
        self.drawn_core = "xinv_lit_head" in core_text(text)
        self.rng = 0
        self.rest = {}
        self.rest_op = {}

    def name(self, stem):
        """A deck's name, marked in range 2."""
        return f"{stem}_range2" if self.rng else stem

    def starts(self, rename, from_rest=True):
        """Nodesets: the whole rest operating point of this corner once the
        rest deck has run, opstart.sp's before that or when asked."""
        if not (from_rest and self.rest_op):
            if self.drawn_core:
                return nodesets(rename)
            return nodesets(lambda net: rename(net) and schematic_net(rename(net)))
        lines = []
        for net, value in self.rest_op.items():
            new = rename(net)
            if new:
                lines.append(f".nodeset v({new})={value:.9g}")
        return "\n".join(lines)

    def run(self, name, body, control, rename=chain_net, outputs=(), supply_ac=False):
        log, status = self.simulate(name, body, control, rename, outputs, supply_ac, from_rest=True)
        # A deck with no operating point from the rest's nodesets is run once
        # more from opstart.sp's. The fda deck needed this at ss, 1.08 V, bcs
        # and 85 C, where the nodeset on the reference's emitter alone kept
        # Newton from converging.
        if rename and self.rest_op and NO_OPERATING_POINT.search(log):
            print(f"modelbench: {name}: no operating point from the rest's nodesets; "
                  "run again from opstart.sp's", file=sys.stderr)
            (self.folder / f"{name}.log").rename(self.folder / f"{name}_from_rest.log")
            log, status = self.simulate(name, body, control, rename, outputs, supply_ac, from_rest=False)
        if status:
            raise BenchError(f"{name}: ngspice exited with {status}; see {name}.log")
        for pattern, what in LOG_FAULTS:
            found = pattern.search(log)
            if found:
                raise BenchError(f"{name}: {what} ({found.group(0).strip()}); see {name}.log")
        for output in outputs:
            if not (self.folder / output).is_file():
                raise BenchError(f"{name}: ngspice wrote no {output}; see {name}.log")
        return log

    def simulate(self, name, body, control, rename, outputs, supply_ac, from_rest):
        deck = self.folder / f"{name}.sp"
        starts = self.starts(rename, from_rest) if rename else ""
        deck.write_text(deck_text(name, self.header, self.netlist, body, control, starts, self.rng, supply_ac))
        for output in outputs:
            (self.folder / output).unlink(missing_ok=True)
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True,
                                  text=True, timeout=MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{name}: ngspice ran over {MINUTES} minutes") from None
        log = done.stdout + done.stderr
        (self.folder / f"{name}.log").write_text(log)
        return log, done.returncode


def deck_text(name, header, netlist, body, control, starts="", rng=0, supply_ac=False):
    ripple = " ac 1" if supply_ac else ""
    # ngspice has no noise analysis with KLU, which the configuration selects
    solver = ".options sparse\n" if re.search(r"(?m)^noise ", control) else ""
    return (f"model bench: {name}\n"
            f'.include "{header}"\n.include "{netlist}"\n.include "library.spice"\n'
            f'.include "{PARTS}"\n.param rng={rng}\nvsup vsrc 0 dc {{vdd}}{ripple}\n{body}\n'
            ".options noopiter=0\n"      # Newton from the nodesets, as opstart.sp
            f"{solver}"
            f"{starts}\n.control\nset num_threads=1\nset numdgt=12\n{control}\n.endc\n.end\n")


def two_way_sweep(source, rest, below, above, step, stem, vector):
    """Two DC sweeps that each start at the rest, where the nodesets hold,
    and run down by below and up by above. A sweep that starts far from the
    rest left the inverter deck at the slow corner to the transient
    fallback."""
    return (f"dc {source} {rest:.9g} {rest + below:.9g} {-step:g}\nwrdata {stem}_down.txt {vector}\n"
            f"dc {source} {rest:.9g} {rest + above:.9g} {step:g}\nwrdata {stem}_up.txt {vector}\n")


# ---------------------------------------------------------------- runs
def rest(bench):
    nets = ("in_lit", "tia_lit", "in_dark", "tia_dark", "sum_p", "sum_n", "out_p", "out_n",
            "xdut.tail", "xdut.d_p", "xdut.d_n")
    name = bench.name("rest")
    log = bench.run(name, chain(), "op\n" + "\n".join(f"print v({net})" for net in nets)
                    + f"\nset filetype=ascii\nwrite {name}_op.raw\n", outputs=(f"{name}_op.raw",))
    levels = {net: value for net, value in zip(nets, printed(log, [f"v({net})" for net in nets], name).values())}
    common = (levels["out_p"] + levels["out_n"]) / 2
    if not 0.3 < common < 0.6 or not 0.1 < levels["tia_lit"] < 0.5:
        raise BenchError(f"{name}: output common mode {common:.3f} V and TIA output {levels['tia_lit']:.3f} V "
                         "are not a live operating point")
    bench.rest = levels
    # Every node of this corner's rest, as the start of the other decks.
    # Branch currents, the models' inner nodes (named with '#') and the nets
    # between resistor strips are left out.
    table = read_raw_table(bench.folder / f"{name}_op.raw")
    bench.rest_op = {key[2:-1]: float(value[0]) for key, value in table.items()
                     if key.startswith("v(") and key.endswith(")") and "#" not in key
                     and key[2:-1] not in bench.strips}
    if len(bench.rest_op) < 20:
        raise BenchError(f"{name}: only {len(bench.rest_op)} node voltages in {name}_op.raw")
    return levels


def input_run(bench, sweep=True):
    """Feedback admittance and the capacitances at in_lit, with the TIA
    output and RF's far end held; with sweep, RF's DC curve too."""
    level, name = bench.rest, bench.name("input")
    body = (f"vforce in_lit 0 dc {level['in_lit']:.9g} ac 1\n"
            f"vtia tia_lit 0 dc {level['tia_lit']:.9g} ac 0\n"
            f"vrf rf_lit 0 dc {level['tia_lit']:.9g} ac 0\n" + chain("rf_lit"))
    control = f"ac dec 20 100 10meg\nwrdata {name}.txt -i(vforce) i(vtia) i(vrf)\n"
    outputs = [f"{name}.txt"]
    if sweep:
        control += (f"dc vrf {level['tia_lit']:.9g} {level['tia_lit'] + 0.6:.9g} 0.01\n"
                    f"wrdata {name}_dc.txt i(vrf)\n")
        outputs.append(f"{name}_dc.txt")
    bench.run(name, body, control, outputs=outputs)
    frequency, (source, tia, rf) = read_complex(bench.folder / f"{name}.txt", 3)
    w = 2 * math.pi * frequency
    low = frequency <= 1.001e3
    r_f, tau_f = resistor_fit(frequency, rf)
    c_gd = float(np.median(tia[low].imag / w[low]))
    g_m = float(np.median(-tia[low].real))
    c_in = float(np.median((source[low] - rf[low]).imag / w[low])) - c_gd
    found = {"r_f": r_f, "tau_f": tau_f, "c_gd": c_gd, "g_m": g_m, "c_in": c_in}
    if not sweep:
        return found, None, (frequency, rf)
    # i(vrf) flows from rf_lit through the source, so the current through RF
    # from the TIA output to its input is -i(vrf).
    volts, (amps,) = read_real(bench.folder / f"{name}_dc.txt", 1)
    return found, {"rf_volts": list(volts - level["in_lit"]), "rf_amps": list(-amps)}, (frequency, rf)


def rf_noise(bench, core_groups, y_f):
    level = bench.rest
    body = (f"vforce in_lit 0 dc {level['in_lit']:.9g} ac 1\n"
            f"vtia tia_lit 0 dc {level['tia_lit']:.9g} ac 0\n"
            f"vhold hold 0 dc {level['tia_lit']:.9g}\n"
            f"rsense rf_lit hold {SENSE:g}\n" + chain("rf_lit"))
    control = (f"noise v(rf_lit) vforce {NOISE_SWEEP}\nsetplot noise1\nset filetype=ascii\n"
               "write rf_noise.raw\n")
    bench.run("rf_noise", body, control, outputs=("rf_noise.raw",))
    table = read_raw_table(bench.folder / "rf_noise.raw")
    groups = group_noise(table, core_groups)
    frequency = table["frequency"]
    node = np.abs(1 / SENSE + y_f(frequency))
    return frequency, groups.get("noise_rf", np.zeros_like(frequency)) * node


def inverter_run(bench, core_groups, found, feedback, full=True):
    """A(s) and C_gd; with full, the inverter's noise and DC curve too."""
    level, name = bench.rest, bench.name("inverter")
    body = f"vforce in_lit 0 dc {level['in_lit']:.9g} ac 1\n" + chain()
    control = f"ac dec 20 100 10meg\nlet yin = -i(vforce)\nwrdata {name}.txt v(tia_lit)/v(in_lit) yin\n"
    outputs = [f"{name}.txt"]
    if full:
        # The noise run comes before the DC sweeps: after two sweeps ngspice
        # names its spectrum plot otherwise than noise1.
        control += (f"noise v(tia_lit) vforce {NOISE_SWEEP}\nsetplot noise1\nset filetype=ascii\n"
                    f"write {name}_noise.raw\nset filetype=binary\n"
                    + two_way_sweep("vforce", level["in_lit"], -0.06, 0.02, 0.0005, f"{name}_dc", "v(tia_lit)"))
        outputs += [f"{name}_dc_down.txt", f"{name}_dc_up.txt", f"{name}_noise.raw"]
    bench.run(name, body, control, outputs=outputs)
    frequency, (ratio, admittance) = read_complex(bench.folder / f"{name}.txt", 2)
    gain = -ratio
    # C_gd as the loop sees it. The input run held the output and gave the sum
    # C_in + C_gd; with RF in place the input admittance is
    #     Y_in = s (C_in + C_gd) + (1 + A) Y_F + A s C_gd,
    # so the rest, r = A s C_gd, fitted over the band, splits the sum. Read from
    # the held output alone at 1 kHz, C_gd took the inverter's small phase of
    # g_m with it and the model was 0.17 dB high at 150 kHz at the slow corner.
    f, a, y = band(frequency, gain, admittance)
    s = 2j * math.pi * f
    whole = found["c_in"] + found["c_gd"]
    rest = y - s * whole - (1 + a) * feedback(f)
    basis = a * s
    c_gd = float(np.sum((np.conj(basis) * rest).real) / np.sum(np.abs(basis) ** 2))
    numerator, denominator = model.fit_rational(*band(frequency, gain, high=INVERTER_BAND[1]), 1, 1)
    a_0, f_az, f_ap = model.first_order_terms(numerator, denominator)
    found = {"a_0": a_0, "f_az": f_az, "f_ap": f_ap, "c_gd": c_gd, "c_in": whole - c_gd}
    if not full:
        return found, None, None, None, (frequency, gain)
    volts, out = read_two_way(bench.folder, f"{name}_dc")
    table = read_raw_table(bench.folder / f"{name}_noise.raw")
    groups = group_noise(table, core_groups)
    noise_f = table["frequency"]
    at = np.abs(np.interp(noise_f, frequency, np.abs(gain), left=abs(gain[0])))
    e_inv = groups.get("noise_inverters", np.zeros_like(noise_f)) / at
    return found, {"inverter_in": list(volts), "inverter_out": list(out)}, noise_f, e_inv, (frequency, gain)


def tia_out_run(bench):
    level, name = bench.rest, bench.name("tia_out")
    body = ("xcore in_lit in_dark tia_lit tia_dark tia_lit tia_dark pbias sum_p sum_n tail d_p d_n rng_on vdd 0 core\n"
            "xbias pbias nbias pd_on pd_off vdd 0 bias\nxctrl rng pd rng_on pd_on pd_off vdd 0 ctrl\n"
            f"vsum_p sum_p 0 dc {level['sum_p']:.9g}\nvsum_n sum_n 0 dc {level['sum_n']:.9g}\n"
            f"vtail tail 0 dc {level['xdut.tail']:.9g}\n"
            f"vd_p d_p 0 dc {level['xdut.d_p']:.9g}\nvd_n d_n 0 dc {level['xdut.d_n']:.9g}\n"
            "iinj 0 tia_dark dc 0 ac 1\n" + OUTPUT_TIES)
    control = f"op\nprint v(tia_dark)\nac dec 20 100 10meg\nwrdata {name}.txt v(tia_dark)\n"
    log = bench.run(name, body, control, rename=core_net, outputs=(f"{name}.txt",))
    # The core alone must rest where it rests in the chain; another solution
    # of the bias loop once gave seven times the output impedance.
    alone = printed(log, ["v(tia_dark)"], name)["v(tia_dark)"]
    if abs(alone - level["tia_dark"]) > 0.01:
        raise BenchError(f"{name}: the dark TIA rests at {alone:.4f} V alone and {level['tia_dark']:.4f} V in the chain")
    frequency, (impedance,) = read_complex(bench.folder / f"{name}.txt", 1)
    numerator, denominator = model.fit_rational(*band(frequency, impedance), 1, 1)
    r_o, f_oz, f_op = model.first_order_terms(numerator, denominator)
    return {"r_o": r_o, "f_oz": f_oz, "f_op": f_op}, (frequency, impedance)


def fda_run(bench, core_groups):
    name = bench.name("fda")
    body = "iinj 0 tia_lit dc 0 ac 1\n" + chain()
    control = ("ac dec 20 100 10meg\n"
               f"wrdata {name}.txt (v(out_p)-v(out_n))/(v(tia_lit)-v(tia_dark)) v(sum_p)/(v(tia_lit)+v(tia_dark))\n"
               f"noise v(out_p,out_n) iinj {NOISE_SWEEP}\nsetplot noise1\nset filetype=ascii\n"
               f"write {name}_noise.raw\n")
    bench.run(name, body, control, outputs=(f"{name}.txt", f"{name}_noise.raw"))
    frequency, (gain, ratio) = read_complex(bench.folder / f"{name}.txt", 2)
    numerator, denominator = model.fit_rational(*band(frequency, gain), 0, 2)
    h_0, f_h, q_h = model.second_order_terms(numerator, denominator)
    numerator, denominator = model.fit_rational(*band(frequency, ratio), 0, 1)
    k_0, _, f_k = model.first_order_terms(numerator, denominator)
    table = read_raw_table(bench.folder / f"{name}_noise.raw")
    groups = group_noise(table, core_groups)
    noise_f = table["frequency"]
    at = np.interp(noise_f, frequency, np.abs(gain), left=abs(gain[0]))
    zero = np.zeros_like(noise_f)
    e_fda = groups.get("noise_fda", zero) / at
    e_gain = groups.get("noise_gain_res", zero) / at
    e_cm = np.sqrt(groups.get("noise_cmfb", zero) ** 2 + groups.get("noise_bias", zero) ** 2) / at
    return ({"h_0": h_0, "f_h": f_h, "q_h": q_h, "k_0": k_0, "f_k": f_k},
            noise_f, e_fda, e_gain, e_cm, (frequency, gain))


def fda_dc_run(bench):
    level = bench.rest
    body = f"vlit tia_lit 0 dc {level['tia_lit']:.9g}\n" + chain()
    control = two_way_sweep("vlit", level["tia_lit"], -0.05, 0.6, 0.005, "fda_dc", "v(out_p)-v(out_n)")
    bench.run("fda_dc", body, control, outputs=("fda_dc_down.txt", "fda_dc_up.txt"))
    volts, out = read_two_way(bench.folder, "fda_dc")
    return {"fda_in": list(volts), "fda_out": list(out)}


def gain_network_run(bench):
    level = bench.rest
    body = (f"xunit a b 0 rin_unit\nva a 0 dc {level['tia_lit']:.9g} ac 1\nvb b 0 dc {level['sum_n']:.9g} ac 0\n"
            + OUTPUT_TIES)
    control = "ac lin 3 1k 3k\nwrdata gain_net.txt i(vb)\n"
    bench.run("gain_net", body, control, rename=None, outputs=("gain_net.txt",))
    _, (current,) = read_complex(bench.folder / "gain_net.txt", 1, rows=3)
    return {"r_in": float(1 / current[0].real)}


STEP = 15e-9                        # A, a tenth of full scale
STEP_AT, STEP_END = 2e-6, 20e-6      # s


def step_run(bench):
    """The chain's differential output after a small photocurrent step, from rest."""
    body = f"iph in_lit 0 dc 0 pwl(0 0 {STEP_AT:g} 0 {STEP_AT + 1e-9:g} {STEP:g})\n" + chain()
    control = (f"tran 5n {STEP_END:g}\nlet vod = v(out_p)-v(out_n)\nlinearize vod\n"
               "wrdata step.txt vod\n")
    bench.run("step", body, control, outputs=("step.txt",))
    times, (output,) = read_real(bench.folder / "step.txt", 1)
    before = output[times < STEP_AT].mean()
    return times - STEP_AT, output - before


def chain_run(bench, noise=True):
    """Z_t of the transistors; with noise, their input noise too."""
    name = bench.name("chain")
    body = "iph in_lit 0 dc 0 ac 1\n" + chain()
    control = f"ac {CHAIN_POINTS}\nwrdata {name}.txt v(out_p)-v(out_n)\n"
    outputs = [f"{name}.txt"]
    if noise:
        control += (f"noise v(out_p,out_n) iph {NOISE_SWEEP.rsplit(' ', 1)[0]}\nsetplot noise1\n"
                    f"wrdata {name}_noise.txt inoise_spectrum\n")
        outputs.append(f"{name}_noise.txt")
    bench.run(name, body, control, outputs=outputs)
    frequency, (zt,) = read_complex(bench.folder / f"{name}.txt", 1)
    if frequency[0] > 1.001e3 or frequency[-1] < 149.9e3 or frequency.size < 40:
        raise BenchError(f"{name}: {frequency.size} points from {frequency[0]:g} to {frequency[-1]:g} Hz")
    if not noise:
        return frequency, zt, None, None
    noise_f, (density,) = read_real(bench.folder / f"{name}_noise.txt", 1)
    return frequency, zt, noise_f, density


# ---------------------------------------------------------------- ambient DAC
FEEDS = ("xbias.", "xref.", "xamp.", "xctrl.", "xamb.")
FEED_NETS = ("pbias", "nbias", "vref", "sense_a", "sense_b", "rng_on", "pd_on", "pd_off")


def dac_net(net):
    """Nets of the DAC and the blocks that feed it (ambdac decks)."""
    net = chain_net(net)
    if net in ("in_lit", "pgate", "rng", "rng_drive", "pd", "pd_drive", "vsrc", "vdd"):
        return net
    if net.startswith("xdut.") and (net[5:] in FEED_NETS or net[5:].startswith(FEEDS)):
        return net[5:]
    return None


def dac_body(code):
    """The DAC with its bias, reference, refamp and ctrl as benches/ambdac.sp
    holds them, at one code. Both outputs run into in_lit, held at the TIA
    input's rest level by one core inverter with its input on its output,
    the lit one through vlit, whose current hout gives as a voltage."""
    return ("xctrl rng pd rng_on pd_on pd_off vdd 0 ctrl\n"
            "xbias pbias nbias pd_on pd_off vdd 0 bias\n"
            "xref vref pgate sense_a sense_b pbias pd_on pd_off vdd 0 reference\n"
            "xamp sense_a sense_b pgate nbias vdd 0 refamp\n"
            "xamb amb0 amb1 amb2 amb3 amb4 dac_lit dac_dark pgate nbias pd_off vdd 0 ambdac\n"
            "vlit dac_lit in_lit dc 0 ac 1\n"
            "vdark dac_dark in_dark dc 0\n"
            "vtie in_dark in_lit dc 0\n"
            "xrest in_lit in_lit pbias vdd 0 inverter\n"
            "hout dac_out 0 vlit 1\n"
            + OUTPUT_TIES + f".param code={code}\n")


def dac_lsb_run(bench):
    """The DAC's output at codes 31 and 0, A."""
    # The pins fall to code 0 by alter, not alterparam, because alterparam
    # needs a reset that loads the whole deck again.
    low = "\n".join(f"alter vamb{bit} dc=0" for bit in range(5))
    control = f"op\nlet top = i(vlit)\nprint top\n{low}\nop\nlet bottom = i(vlit)\nprint bottom\n"
    log = bench.run("ambdac_lsb", dac_body(model.DAC_TOP), control, rename=dac_net)
    found = printed(log, ["top", "bottom"], "ambdac_lsb")
    return found["top"], found["bottom"]


def dac_noise_run(bench, code):
    """The DAC's output current at one code, A, and its noise density, A/rtHz."""
    control = (f"op\nlet current = i(vlit)\nprint current\n"
               f"noise v(dac_out) vlit {NOISE_SWEEP.rsplit(' ', 1)[0]}\nsetplot noise1\n"
               "wrdata ambdac_noise.txt onoise_spectrum\n")
    log = bench.run("ambdac_noise", dac_body(code), control, rename=dac_net, outputs=("ambdac_noise.txt",))
    current = printed(log, ["current"], "ambdac_noise")["current"]
    frequency, (density,) = read_real(bench.folder / "ambdac_noise.txt", 1)
    return current, frequency, density


SUPPLY_SPOT = 100e3                  # Hz, the specification's supply rejection frequency


def spot_run(bench, name, drive, supply_ac=False):
    """TIA outputs and the differential output at 1 kHz and at SUPPLY_SPOT,
    as complex numbers, for one AC drive."""
    control = ("ac lin 1 1k 1k\nwrdata spot_low.txt v(tia_lit) v(tia_dark) v(out_p)-v(out_n)\n"
               f"ac lin 1 {SUPPLY_SPOT:g} {SUPPLY_SPOT:g}\n"
               "wrdata spot_high.txt v(tia_lit) v(tia_dark) v(out_p)-v(out_n)\n")
    bench.run(name, drive + chain(), control, outputs=("spot_low.txt", "spot_high.txt"),
              supply_ac=supply_ac)
    found = []
    for stem in ("spot_low", "spot_high"):
        frequency, vectors = read_complex(bench.folder / f"{stem}.txt", 3, rows=1)
        if frequency.size != 1:
            raise BenchError(f"{name}: {stem}.txt holds {frequency.size} rows, one expected")
        found.append([complex(vector[0]) for vector in vectors])
    return found
