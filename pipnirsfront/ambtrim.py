# ----------------------------------------------------------------------------
# ambtrim.py: ambient DAC trim search and the trimmed chain
# ----------------------------------------------------------------------------

import math
import os
import re
import sys
from functools import cache
from pathlib import Path
from types import SimpleNamespace

import numpy as np

from pipnirsfront import measure, post
from pipnirsfront.modelbench import check_cells, check_header
from pipnirsfront.modeldecks import LOG_FAULTS, Bench, chain, chain_net, library, netlist_cells, rest
from pipnirsfront.modelread import BenchError, printed, read_complex, read_real

BITS              = 5
AMBIENTS          = (("1u0", 1.0e-6), ("1u2", 1.2e-6))    # A, drawn out of in_lit
NOISE_AMBIENT     = "1u2"
SIGNAL_AMBIENT    = "1u0"

# residual sweep about the trimmed operating point, A
RESIDUAL_ABOVE    = 20e-9
RESIDUAL_BELOW    = 100e-9
RESIDUAL_STEP     = 5e-9

NOISE_SPOT        = 10e3       # Hz
SUPPLY_SPOT       = 100e3      # Hz
IDLE_WINDOW       = (50e-6, 250e-6)    # A, live supply current
VOCM_WINDOW       = (0.35, 0.55)       # V, live output common mode

# 37.5 nA (1 - cos), 75 nA peak to peak
THD_SIGNAL        = 37.5e-9    # A
THD_FREQUENCY     = 10e3       # Hz
THD_PERIODS       = 4
THD_LEAD          = 1          # periods let settle before the judged ones
THD_STEP          = 0.25e-6    # s, largest time step
# A dead output is linear too. Half the 48.75 mV peak that 37.5 nA gives at
# the lowest transimpedance is judged live, as the thd post does at full scale.
MIN_FUNDAMENTAL   = 0.025      # V peak

# code step from 0 to the trimmed code
CODE_ZERO_AT      = 1e-6       # s, code 0 from the trimmed operating point
CODE_STEP_AT      = 15e-6      # s, range 1 saturated and settled by then
SETTLE_RECORD     = 40e-6      # s
SETTLE_STEP       = 0.1e-6     # s
SETTLE_BAND       = 3e-3       # V
MIN_SATURATION    = 0.1        # V above the final v_od before the step

# power-down cycles, as benches/powerdown.sp from a settled operating point
PD_PHOTO          = 75e-9      # A
PD_FIRST          = 25e-6      # s, after the 21 us that the settled level needs
PD_WIDTH          = 50e-6      # s
PD_PERIOD         = 100e-6     # s
PD_RECORD         = PD_FIRST + 2 * PD_PERIOD + PD_WIDTH + 50e-6
# At 0.1 and 0.2 us the slow record on the schematics stopped with 'Timestep
# too small' in the reference's HBTs about 1 us after a release of pd.
PD_STEP           = 0.05e-6    # s, as benches/powerdown.sp
RNG_HOLD          = 4e-6       # s, rng high after each release of pd

KIT_RESISTORS     = {"rhigh", "rppd", "rsil"}
PRIMITIVE_NODES   = {"m": 4, "q": 3, "e": 4, "g": 4}    # others have two


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"ambtrim: {error.args[0]} is not set, and the bench runs only under signoff", file=sys.stderr)
        return 1
    try:
        check_header(Path(header))
        bench = TrimBench(folder, header, netlist)
        check_cells(bench.netlist_text)
        if "ambdac" not in netlist_cells(bench.netlist_text):
            raise BenchError("the netlist holds no ambdac")
        run(bench)
    except (BenchError, measure.MeasureError) as error:
        note(str(error))
        return 1
    except Exception as error:
        # a traceback quotes source lines, which could read as figures
        note(f"{type(error).__name__}: {error}")
        return 1
    return 0


def figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}f}", flush=True)


def note(text):
    # the sign-off tool takes any "word = value" line as a figure
    print("ambtrim: " + text.replace("=", ":"), file=sys.stderr, flush=True)


# ---------------------------------------------------------------- nodesets
class TrimBench(Bench):
    """The model's bench, with nodesets only on nets that this netlist has
    and that ngspice can hold.

    KLU cannot hold a nodeset on a net that touches nothing but the kit's
    r3_cmc resistors (the nets between the strips of a schematic RF or
    reference divider), and stops with 'cannot create a new element'. An
    extracted net carries its capacitance, so it is kept there.
    """

    def __init__(self, folder, header, netlist):
        super().__init__(folder, header, netlist)
        self.nets = held_nets(self.netlist_text + "\n" + library(self.netlist_text))

    def starts(self, rename, from_rest=True):
        return super().starts(lambda net: known_net(rename(net), self.nets), from_rest)

    def run(self, name, body, control, rename=chain_net, outputs=(), supply_ac=False):
        # The rest gives levels and nodesets only, and the fallback gets node
        # voltages right. On the schematics at slow, Newton did not converge
        # from opstart.sp's nodesets.
        if name == "rest":
            return self.run_loose(name, body, control, outputs)
        return super().run(name, body, control, rename, outputs, supply_ac)

    def run_loose(self, name, body, control, outputs=()):
        """A run whose operating point may come from the transient fallback."""
        log, status = self.simulate(name, body, control, chain_net, outputs, False, from_rest=True)
        if status:
            raise BenchError(f"{name}: ngspice exited with {status}; see {name}.log")
        for pattern, what in LOG_FAULTS:
            found = pattern.search(log)
            if found and not pattern.search("Transient op started"):
                raise BenchError(f"{name}: {what} ({found.group(0).strip()}); see {name}.log")
        for output in outputs:
            if not (self.folder / output).is_file():
                raise BenchError(f"{name}: ngspice wrote no {output}; see {name}.log")
        if "Transient op started" in log:
            note(f"{name}: operating point by the transient fallback")
        return log


def known_net(net, nets):
    """net, or its schematic path for an extracted name such as
    xdut.xcore.xinv_lit_head, or None when the deck has no such net."""
    if not net or "." not in net or net in nets:
        return net
    head, _, last = net.rpartition(".")
    for split in [match.start() for match in re.finditer("_", last)][::-1]:
        candidate = f"{head}.{last[:split]}.{last[split + 1:]}"
        if candidate in nets:
            return candidate
    return None


def subcircuit_table(text):
    """{name: (ports, [(instance, nets, model)])} of every .subckt in a netlist."""
    lines = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    cells, current = {}, None
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            current = ([word for word in words[2:] if "=" not in word], [])
            cells[words[1]] = current
        elif words[0].startswith(".ends"):
            current = None
        elif current is not None and not words[0].startswith("."):
            nets = [word for word in words[1:] if "=" not in word]
            if words[0].startswith("x"):
                model = nets.pop() if nets else ""
            else:
                model, nets = "", nets[:PRIMITIVE_NODES.get(words[0][0], 2)]
            current[1].append((words[0], nets, model))
    return cells


def held_nets(text, top="pipnirsfront_loops", instance="xdut"):
    """Full names of the inner nets of the chain under instance that touch
    anything but a kit resistor, so that a nodeset can hold them."""
    cells = subcircuit_table(text)
    if top not in cells:
        raise BenchError(f"the netlist and library define no {top}")

    @cache
    def held(cell, net):
        for _, nets, model in cells[cell][1]:
            if net not in nets:
                continue
            if model not in cells:
                if model not in KIT_RESISTORS:
                    return True
                continue
            ports = cells[model][0]
            if any(held(model, port) for port, name in zip(ports, nets) if name == net):
                return True
        return False

    found, waiting = set(), [(top, instance)]
    while waiting:
        cell, path = waiting.pop()
        ports, elements = cells[cell]
        for name, nets, model in elements:
            found.update(f"{path}.{net}" for net in nets if net not in ports and held(cell, net))
            if model in cells:
                waiting.append((model, f"{path}.{name}"))
    return found


# ---------------------------------------------------------------- search
def binary_search(vod_of):
    """Largest code that does not over-cancel, from the sign of v_od: each
    bit from the most significant down is set, and kept if v_od >= 0."""
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        if vod_of(trial) >= 0:
            code = trial
    return code


def code_parameters(code, **more):
    """The code and any other bench parameters of a deck."""
    text = f".param code={code}"
    for name, value in more.items():
        text += f" {name}={value}"
    return text + "\n"


def ambient_source(ambient):
    return f"iamb in_lit 0 dc {ambient:.9g}\n"


VOD_CONTROL = "op\nlet vod = v(out_p)-v(out_n)\nprint vod\n"


def search(bench, label, ambient):
    def vod_of(code):
        name = f"search_{label}_{code:02d}"
        # a sign needs only the node voltages, which the fallback gets right
        log = bench.run_loose(name, code_parameters(code) + ambient_source(ambient) + chain(), VOD_CONTROL)
        return printed(log, ["vod"], name)["vod"]
    return binary_search(vod_of)


def residual(ambient, currents, vod, rest_vod):
    """Ambient less the DAC current, from a DC sweep of the ambient with the
    code held: the ambient at which v_od comes back to its rest value (no
    ambient, code 0) is the DAC current."""
    currents, vod = np.asarray(currents, dtype=float), np.asarray(vod, dtype=float)
    order = np.argsort(currents)
    currents, vod = currents[order], vod[order]
    if currents.size < 3 or np.any(np.diff(vod) <= 0):
        raise BenchError("v_od does not rise with the ambient over the residual sweep")
    if not vod[0] <= rest_vod <= vod[-1]:
        raise BenchError(f"v_od at rest ({rest_vod * 1e3:.2f} mV) lies outside the sweep, "
                         f"{vod[0] * 1e3:.2f} to {vod[-1] * 1e3:.2f} mV")
    return ambient - float(np.interp(rest_vod, vod, currents))


def trim(bench, label, ambient):
    """The trimmed code, its residual in A and its v_od. Its operating point
    must converge without the transient fallback."""
    code = search(bench, label, ambient)
    name = f"trim_{label}"
    control = (VOD_CONTROL + f"dc iamb {ambient + RESIDUAL_ABOVE:.9g} {ambient - RESIDUAL_BELOW:.9g} "
               f"{-RESIDUAL_STEP:.9g}\nwrdata {name}.txt v(out_p)-v(out_n)\n")
    log = bench.run(name, code_parameters(code) + ambient_source(ambient) + chain(), control,
                    outputs=(f"{name}.txt",))
    vod = printed(log, ["vod"], name)["vod"]
    if vod < 0:
        raise BenchError(f"{name}: v_od is {vod * 1e3:.2f} mV at code {code}, so every code over-cancels")
    currents, (curve,) = read_real(bench.folder / f"{name}.txt", 1)
    rest_vod = bench.rest["out_p"] - bench.rest["out_n"]
    return code, residual(ambient, currents, curve, rest_vod), vod


# ---------------------------------------------------------------- trimmed chain
def dac_noise(bench, code, ambient):
    body = code_parameters(code) + ambient_source(ambient) + "iph in_lit 0 dc 0 ac 1\n" + chain()
    control = (f"noise v(out_p,out_n) iph lin 1 {NOISE_SPOT:g} {NOISE_SPOT:g} 1\nsetplot noise1\n"
               "set filetype=ascii\nwrite noise.raw\n")
    bench.run("noise", body, control, outputs=("noise.raw",))
    values = measure.read_raw_ascii(bench.folder / "noise.raw")
    shares = measure.noise_shares(values, measure.extracted_groups(bench.netlist_text))
    return shares["noise_ambdac"], values["inoise_spectrum"]


def distortion(bench, code, ambient):
    end = (THD_LEAD + THD_PERIODS) / THD_FREQUENCY
    body = (code_parameters(code) + ambient_source(ambient)
            + f"iph in_lit 0 dc 0 sin({THD_SIGNAL:g} {THD_SIGNAL:g} {THD_FREQUENCY:g} 0 0 -90)\n"
            + ".save v(out_p) v(out_n)\n" + chain())
    control = (f"tran {THD_STEP / 2:g} {end:g} 0 {THD_STEP:g}\nset wr_singlescale\nset wr_vecnames\n"
               "wrdata thd.txt v(out_p) v(out_n)\n")
    bench.run("thd", body, control, outputs=("thd.txt",))
    time, positive, negative = measure.read_wrdata(bench.folder / "thd.txt", ("time",) + post.OUTPUTS)
    output = positive - negative
    peak = measure.fundamental_peak(time, output, THD_FREQUENCY, THD_PERIODS)
    if peak < MIN_FUNDAMENTAL:
        note(f"thd not printed, the fundamental is {peak * 1e3:.4g} mV peak, "
             f"below {MIN_FUNDAMENTAL * 1e3:g} mV")
        return None, peak
    return measure.thd_dbc(time, output, THD_FREQUENCY, THD_PERIODS), peak


def supply_rejection(bench, code, ambient):
    body = code_parameters(code) + ambient_source(ambient) + chain()
    control = ("op\nlet idle = -i(vsup)\nlet vocm_op = (v(out_p)+v(out_n))/2\nprint idle\nprint vocm_op\n"
               f"ac lin 1 {SUPPLY_SPOT:g} {SUPPLY_SPOT:g}\nwrdata psrr.txt (v(out_p)-v(out_n))/v(vdd)\n")
    log = bench.run("psrr", body, control, outputs=("psrr.txt",), supply_ac=True)
    level = printed(log, ["idle", "vocm_op"], "psrr")
    _, (gain,) = read_complex(bench.folder / "psrr.txt", 1, rows=1)
    live = (IDLE_WINDOW[0] < level["idle"] < IDLE_WINDOW[1]
            and VOCM_WINDOW[0] < level["vocm_op"] < VOCM_WINDOW[1])
    if not live:
        note(f"psrr_100k not printed, the operating point is not live (supply "
             f"{level['idle'] * 1e6:.4g} uA, output common mode {level['vocm_op']:.4g} V)")
        return None
    return -20 * math.log10(abs(gain[0]))


def code_settling(bench, code, ambient):
    # The record starts from the trimmed operating point and steps to code 0
    # first. On the schematics at slow, the operating point of code 0 did not
    # converge without the transient fallback, with or without the ambient.
    body = (code_parameters(code, code_next=0, tcode=f"{CODE_ZERO_AT:g}", code_last=code,
                            tlast=f"{CODE_STEP_AT:g}")
            + ambient_source(ambient) + ".save v(out_p) v(out_n)\n" + chain())
    control = (f"tran {SETTLE_STEP / 2:g} {SETTLE_RECORD:g} 0 {SETTLE_STEP:g}\nset wr_singlescale\n"
               "set wr_vecnames\nwrdata settle.txt v(out_p) v(out_n)\n")
    bench.run("settle", body, control, outputs=("settle.txt",))
    time, positive, negative = measure.read_wrdata(bench.folder / "settle.txt", ("time",) + post.OUTPUTS)
    return settling(time, positive - negative)


def settling(time, vod):
    """Time from the code step until v_od stays within SETTLE_BAND of its
    final value, and v_od before the step, which must be saturated."""
    after = time >= CODE_STEP_AT
    final = measure.final_value(time[after], vod[after])
    before = measure.mean_between(time, vod, CODE_STEP_AT - 2e-6, CODE_STEP_AT)
    if before - final < MIN_SATURATION:
        raise measure.MeasureError(f"v_od is {before * 1e3:.4g} mV before the code step and "
                                   f"{final * 1e3:.4g} mV after it, so range 1 was not saturated")
    value = measure.recovery_time(time, vod, CODE_STEP_AT, final, SETTLE_BAND)
    return value, before, final


def power_down(bench, code, ambient):
    body = (code_parameters(code, tpd=f"{PD_FIRST:g}", tpd_width=f"{PD_WIDTH:g}", tpd_period=f"{PD_PERIOD:g}",
                            twake=f"{PD_FIRST + PD_WIDTH:g}", rng_hold=f"{RNG_HOLD:g}")
            + ambient_source(ambient) + f"iph in_lit 0 dc {PD_PHOTO:g}\n"
            + ".save v(out_p) v(out_n) v(pd) i(vsup) v(xdut.vref)\n" + chain())
    control = (f"tran {PD_STEP / 4:g} {PD_RECORD:g} 0 {PD_STEP:g}\nlet isupply = -i(vsup)\n"
               "set wr_singlescale\nset wr_vecnames\n"
               "wrdata powerdown.txt v(out_p) v(out_n) v(pd) isupply v(xdut.vref)\n")
    bench.run("powerdown", body, control, outputs=("powerdown.txt",))
    post.post_powerdown(bench.folder, SimpleNamespace(vref="v(xdut.vref)"))


def run(bench):
    rest(bench)
    codes = {}
    for label, ambient in AMBIENTS:
        code, current, vod = trim(bench, label, ambient)
        codes[label] = code
        figure(f"code_{label}", code, 0)
        figure(f"residual_{label}", current * 1e9, 2)
        figure(f"vod_{label}", vod * 1e3, 2)

    ambient = dict(AMBIENTS)
    share, total = dac_noise(bench, codes[NOISE_AMBIENT], ambient[NOISE_AMBIENT])
    figure("noise_dac", share * 1e12)
    figure("noise_total", total * 1e12)

    code, ambient = codes[SIGNAL_AMBIENT], ambient[SIGNAL_AMBIENT]
    value, peak = distortion(bench, code, ambient)
    figure("thd_fundamental", peak * 1e3, 2)
    if value is not None:
        figure("thd", value, 2)

    value = supply_rejection(bench, code, ambient)
    if value is not None:
        figure("psrr_100k", value, 2)

    value, before, final = code_settling(bench, code, ambient)
    figure("vod_saturated", before * 1e3, 2)
    figure("vod_trimmed", final * 1e3, 2)
    if value is None:
        note("t_settle not printed, v_od is still outside the band at the end of the record")
    else:
        figure("t_settle", value * 1e6, 3)

    power_down(bench, code, ambient)
    figure("t_rng_hold", RNG_HOLD * 1e6, 2)


if __name__ == "__main__":
    sys.exit(main())
