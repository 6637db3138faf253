# ----------------------------------------------------------------------------
# model.py: error-and-noise model of the front end
# ----------------------------------------------------------------------------
r"""Small-signal, noise and static model of pipnirsfront.

Symbols, with s = j 2 pi f:

    R_F, tau_F   feedback resistor and the time constant of its distributed
                 capacitance:  Y_F(s) = 1 / (R_F (1 + s tau_F))
    R_F2, tau_F2 range 2's branch (RF2 and its switch), in parallel with RF:
                 Y_F2(s) = Y_F(s) + 1 / (R_F2 (1 + s tau_F2)); R_F2 = 0 in
                 range 1, where the branch is off
    C_in         capacitance from the TIA input to ground (photodiode and
                 inverter gate)
    C_gd         capacitance from the TIA input to its output (inverter), as
                 the closed loop sees it
    A(s)         inverter voltage gain into its real load (RF and Rin):
                 A(s) = A_0 (1 + s/w_Az) / (1 + s/w_Ap)
    Z_o(s)       closed-loop output impedance of the dark TIA:
                 Z_o(s) = R_o (1 + s/w_oz) / (1 + s/w_op)
    R_in         input resistor of the FDA's gain network
    k(s)         summing node over the sum of the two TIA outputs:
                 k(s) = k_0 / (1 + s/w_k), k_0 near Rfb / (2 (Rin + Rfb)) = 1/3
    H(s)         FDA gain from the TIA outputs to the differential output:
                 H(s) = H_0 / (1 + s/(Q_H w_H) + s^2/w_H^2), H_0 near Rfb/Rin = 2

Transimpedance. The lit TIA closes A(s) around Y_F and C_gd:

    Z_lit(s) = A / (s C_in + (1 + A) (Y_F + s C_gd))

Range 2 has its own parameter set, Y_F2 in place of Y_F, and the A(s),
C_in, C_gd and Z_o(s) of its own block runs. RF2 loads the inverter and
closes the dark TIA's loop too. The FDA's k(s), H(s) and R_in are those of
range 1.

The summing nodes move with the TIA outputs, and the dark TIA's output
impedance turns that into a share of the lit output:

    z(s) = Z_o / (Z_o + R_in),   delta(s) = z k / (1 - z k)

    Z_t(s) = H(s) Z_lit(s) (1 - delta(s))

At low frequency this is 2 R_F A_0/(1 + A_0) (1 - delta), less the FDA's
gain error.

Input noise. Each group's density comes from its own block run as a spectrum:
i_F (either feedback resistor, as a current), e_inv (either inverter, as a
voltage at its input), and e_fda, e_gain, e_cm (FDA transistors, gain
network, and common-mode and bias circuits, as voltages at the FDA's
differential input). An inverter's input voltage noise reaches the input
current through the admittance of its input node, and the FDA's through
the TIA:

    i_n^2 = 2 i_F^2 + 2 e_inv^2 |s C_in + Y_F + s C_gd|^2
            + (e_fda^2 + e_gain^2 + e_cm^2) / |Z_lit (1 - delta)|^2

The two sides are drawn as a matched pair, so each side's resistor and
inverter are counted twice.

In range 2 each side's feedback noise also holds the thermal noise of its
branch at the circuit's temperature T,

    i_F2^2 = i_F^2 + 4 k T Re{1 / (R_F2 (1 + s tau_F2))}

and e_inv, e_fda, e_gain and e_cm are range 1's. The branch loads the
inverters but leaves their input-referred noise as it is, and it does not
reach the FDA. The same sum then refers them to the input through range 2's
C_in, Y_F2, C_gd and Z_lit (1 - delta).

Ambient cancellation. The DAC sources its current into in_lit, so its
noise density i_dac, from its own block run at the code that cancels the
ambient, adds to the input noise as it stands:

    i_n,amb^2 = i_n^2 + i_dac^2

The code is the largest that does not cancel more than the ambient current
I_amb, with the LSB from the DAC's own currents at codes 31 and 0:

    LSB = (I_31 - I_0) / 31,    code = min(floor(I_amb / LSB), 31)

Step response. A photocurrent step I at t = 0 gives

    v_od(t) = L^-1{ Z_t(s) I / s }

Mismatch shares. A mismatch sample's output offset and supply gain are split
into the TIA pair's share, the FDA's gain times the difference of the two
TIA outputs, and the FDA's share, the rest:

    V_os = H_0 (V_lit - V_dark) + V_os,FDA
    a_od = H(s) (a_lit - a_dark) + a_FDA

Static transfer. The inverter's DC curve v_lit = f(v_in) with its real load,
the current of RF against its voltage, and the FDA's DC curve v_od = F(v_lit)
(with the dark TIA moved by the summing nodes) give, for a photocurrent I
above the dark rest,

    I_RF(v_lit - f^-1(v_lit)) - I_RF(rest) = I,    v_od = F(v_lit)
"""

import math
from dataclasses import asdict, dataclass, field, fields, replace

import numpy as np

BOLTZMANN = 1.380649e-23
FULL_SCALE = 150e-9                 # A, peak photocurrent of the specification
BAND = (1e3, 150e3)                 # Hz, the band of the agreement figure
NOISE_SPOT = 10e3                   # Hz
AMBIENT = 1.2e-6                    # A, ambient photocurrent to cancel
DAC_TOP = 31                        # full-scale code of the ambient DAC


class ModelError(Exception):
    """A parameter set or a response that the model cannot use."""


# ---------------------------------------------------------------- parameters
@dataclass
class Parameters:
    """One corner's parameters, each taken from a block run of that corner."""

    r_f: float          # Ohm
    tau_f: float        # s
    c_in: float         # F
    c_gd: float         # F
    g_m: float          # S, inverter transconductance (error budget only)
    a_0: float
    f_az: float         # Hz
    f_ap: float         # Hz
    r_o: float          # Ohm
    f_oz: float         # Hz
    f_op: float         # Hz
    r_in: float         # Ohm
    k_0: float
    f_k: float          # Hz
    h_0: float
    f_h: float          # Hz
    q_h: float
    r_f2: float = 0.0   # Ohm
    tau_f2: float = 0.0 # s
    noise_f: list = field(default_factory=list)     # Hz
    i_rf: list = field(default_factory=list)        # A/rtHz
    e_inv: list = field(default_factory=list)       # V/rtHz
    e_fda: list = field(default_factory=list)       # V/rtHz
    e_gain: list = field(default_factory=list)      # V/rtHz
    e_cm: list = field(default_factory=list)        # V/rtHz
    i_dac: list = field(default_factory=list)       # A/rtHz, ambient DAC at its code

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if item.type is float:
                if not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise ModelError(f"parameter {item.name} is {value!r}, not a finite number")
        for name in ("r_f", "c_in", "a_0", "r_o", "r_in", "k_0", "h_0", "f_h", "q_h"):
            if getattr(self, name) <= 0:
                raise ModelError(f"parameter {name} is {getattr(self, name)!r}; it must be positive")
        # A C_gd of the wrong sign moves Z_t by only 0.4 dB at 150 kHz (tt),
        # inside the agreement limit, so it is refused here. The inverter's
        # doublet (f_az, f_ap) may sit at negative frequencies: it shapes a
        # gain that moves by under 1 % in the band, and the data do not fix
        # its sign.
        for name in ("tau_f", "c_gd", "g_m", "f_op", "f_k", "r_f2", "tau_f2"):
            if getattr(self, name) < 0:
                raise ModelError(f"parameter {name} is {getattr(self, name)!r}; it must not be negative")
        lengths = {len(getattr(self, name)) for name in NOISE_TABLES}
        if len(lengths) != 1 or (self.i_dac and len(self.i_dac) != len(self.noise_f)):
            raise ModelError("the noise tables differ in length")

    @classmethod
    def from_dict(cls, values):
        names = {item.name for item in fields(cls)}
        missing = sorted(names - set(values) - set(BRANCH) - set(DAC))
        if missing:
            raise ModelError(f"parameters missing: {', '.join(missing)}")
        return cls(**{name: values[name] for name in names if name in values})

    def to_dict(self):
        return asdict(self)


NOISE_TABLES = ("noise_f", "i_rf", "e_inv", "e_fda", "e_gain", "e_cm")
BRANCH = ("r_f2", "tau_f2")         # absent from a range-1 set written before range 2
DAC = ("i_dac",)                    # absent from a set written before the ambient DAC


def _s(frequency):
    return 2j * math.pi * np.asarray(frequency, dtype=float)


def _first_order(value, zero, pole, s):
    """value (1 + s/w_z) / (1 + s/w_p); a zero or pole at 0 Hz is absent."""
    numerator = 1 + (s / (2 * math.pi * zero) if zero else 0)
    denominator = 1 + (s / (2 * math.pi * pole) if pole else 0)
    return value * numerator / denominator


# ---------------------------------------------------------------- blocks
def feedback_resistors(p, frequency):
    """Y_F, with range 2's branch when there is one."""
    s = _s(frequency)
    admittance = 1 / (p.r_f * (1 + s * p.tau_f))
    if p.r_f2:
        admittance = admittance + 1 / (p.r_f2 * (1 + s * p.tau_f2))
    return admittance


def feedback_admittance(p, frequency):
    """Y_F + s C_gd, from the TIA output back to its input."""
    return feedback_resistors(p, frequency) + _s(frequency) * p.c_gd


def inverter_gain(p, frequency):
    return _first_order(p.a_0, p.f_az, p.f_ap, _s(frequency))


def lit_transimpedance(p, frequency):
    s, gain = _s(frequency), inverter_gain(p, frequency)
    return gain / (s * p.c_in + (1 + gain) * feedback_admittance(p, frequency))


def output_impedance(p, frequency):
    return _first_order(p.r_o, p.f_oz, p.f_op, _s(frequency))


def summing_ratio(p, frequency):
    return _first_order(p.k_0, 0, p.f_k, _s(frequency))


def dark_share(p, frequency):
    """delta: the dark TIA's output over the lit TIA's output."""
    impedance = output_impedance(p, frequency)
    coupling = impedance / (impedance + p.r_in) * summing_ratio(p, frequency)
    return coupling / (1 - coupling)


def fda_gain(p, frequency):
    s, w = _s(frequency), 2 * math.pi * p.f_h
    return p.h_0 / (1 + s / (p.q_h * w) + (s / w) ** 2)


def transimpedance(p, frequency):
    """Z_t(s) in Ohm, complex."""
    return fda_gain(p, frequency) * lit_transimpedance(p, frequency) * (1 - dark_share(p, frequency))


# ---------------------------------------------------------------- figures
def bandwidth(p, reference=1e3, highest=100e6, points=4000):
    """-3 dB frequency of |Z_t| against its value at the reference, in Hz."""
    grid = np.geomspace(reference, highest, points)
    level = 20 * np.log10(np.abs(transimpedance(p, grid)))
    below = np.nonzero(level <= level[0] - 3)[0]
    if not below.size:
        raise ModelError(f"|Z_t| does not fall by 3 dB below {highest:g} Hz")
    low, high = grid[below[0] - 1], grid[below[0]]
    for _ in range(60):
        middle = math.sqrt(low * high)
        if 20 * math.log10(abs(transimpedance(p, middle))) <= level[0] - 3:
            high = middle
        else:
            low = middle
    return float(math.sqrt(low * high))


def peaking(p, reference=1e3, highest=100e6, points=4000):
    grid = np.geomspace(reference, highest, points)
    level = 20 * np.log10(np.abs(transimpedance(p, grid)))
    return float(level.max() - level[0])


def step_response(p, step, times, points=2 ** 15):
    """Differential output in V after a photocurrent step of step A at t = 0.

    The step is one edge of a square wave whose half period is twice the
    last time asked for, taken through Z_t(f) by FFT and read from the level
    just before the edge.
    """
    times = np.asarray(times, dtype=float)
    period = 4 * times.max()
    grid = np.arange(points) * period / points
    current = np.where(grid < period / 2, step, 0.0)
    frequency = np.fft.rfftfreq(points, period / points)
    output = np.fft.irfft(np.fft.rfft(current) * transimpedance(p, frequency), points)
    return np.interp(times, grid, output) - output[-1]


def _spectrum(p, name, f):
    """One noise table at the frequencies f, interpolated on log scales."""
    if not p.noise_f:
        raise ModelError("no noise tables")
    table = np.asarray(p.noise_f, dtype=float)
    if f.min() < table[0] * 0.999 or f.max() > table[-1] * 1.001:
        raise ModelError(f"noise wanted from {f.min():g} to {f.max():g} Hz, tables hold {table[0]:g} to {table[-1]:g} Hz")
    values = np.asarray(getattr(p, name), dtype=float)
    if np.any(values < 0):
        raise ModelError(f"noise table {name} holds a negative density")
    return np.exp(np.interp(np.log(f), np.log(table), np.log(np.maximum(values, 1e-40))))


def noise_groups(p, frequency):
    """Input-referred noise density of each group, A/rtHz, at the given frequencies."""
    f = np.asarray(frequency, dtype=float)

    def spectrum(name):
        return _spectrum(p, name, f)

    s = _s(f)
    input_node = np.abs(s * p.c_in + feedback_admittance(p, f))
    through_tia = np.abs(lit_transimpedance(p, f) * (1 - dark_share(p, f)))
    return {
        "rf":         math.sqrt(2) * spectrum("i_rf"),
        "inverters":  math.sqrt(2) * spectrum("e_inv") * input_node,
        "fda":        spectrum("e_fda") / through_tia,
        "gain_res":   spectrum("e_gain") / through_tia,
        "cm_bias":    spectrum("e_cm") / through_tia,
    }


def branch_noise(p, frequency, kelvin):
    """Thermal current noise of range 2's branch, A/rtHz; none without one."""
    f = np.asarray(frequency, dtype=float)
    if not p.r_f2:
        return np.zeros_like(f)
    conductance = (1 / (p.r_f2 * (1 + _s(f) * p.tau_f2))).real
    return np.sqrt(4 * BOLTZMANN * kelvin * conductance)


def with_branch_noise(p, kelvin):
    """The set with its branch's thermal noise added to the i_F table."""
    i_rf = np.hypot(np.asarray(p.i_rf, dtype=float), branch_noise(p, p.noise_f, kelvin))
    return replace(p, i_rf=[float(value) for value in i_rf])


def input_noise(p, frequency):
    """Total input-referred noise density, A/rtHz."""
    return np.sqrt(sum(part ** 2 for part in noise_groups(p, frequency).values()))


def ambient_code(lsb, ambient=AMBIENT, top=DAC_TOP):
    """The largest code whose current does not exceed the ambient, at most top.
    An ambient on a code boundary takes that code, though the division can
    fall a rounding error short of it."""
    if not (math.isfinite(lsb) and lsb > 0) or not (math.isfinite(ambient) and ambient >= 0):
        raise ModelError(f"no code for an LSB of {lsb!r} A and an ambient of {ambient!r} A")
    return min(math.floor(ambient / lsb * (1 + 1e-9)), top)


def dac_noise(p, frequency):
    """Noise density of the ambient DAC at its code, A/rtHz."""
    if not p.i_dac:
        raise ModelError("no DAC noise table")
    return _spectrum(p, "i_dac", np.asarray(frequency, dtype=float))


def ambient_noise(p, frequency):
    """Input-referred noise density with the ambient cancelled, A/rtHz."""
    return np.hypot(input_noise(p, frequency), dac_noise(p, frequency))


def integrated_noise(p, low, high, points=400):
    """rms input noise current from low to high, A."""
    grid = np.geomspace(low, high, points)
    return float(np.sqrt(np.trapezoid(input_noise(p, grid) ** 2, grid)))


def resistor_noise(resistance, kelvin):
    """4kT/R current noise, A/rtHz."""
    return math.sqrt(4 * BOLTZMANN * kelvin / resistance)


# ---------------------------------------------------------------- agreement
def zt_error(model_zt, transistor_zt):
    """Largest difference of magnitude in dB, and its signed value.

    Returns (worst absolute dB, signed dB at that point, index).
    """
    model = np.abs(np.asarray(model_zt))
    circuit = np.abs(np.asarray(transistor_zt))
    if model.shape != circuit.shape or not model.size:
        raise ModelError(f"{model.size} model points against {circuit.size} transistor points")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(circuit))) or np.any(model <= 0) or np.any(circuit <= 0):
        raise ModelError("a transimpedance magnitude is not a positive finite number")
    difference = 20 * np.log10(model / circuit)
    index = int(np.argmax(np.abs(difference)))
    return float(abs(difference[index])), float(difference[index]), index


# ---------------------------------------------------------------- fitting
def fit_rational(frequency, response, zeros, poles):
    """Least-squares fit of N(s)/D(s) with real coefficients (Levy's method,
    weighted by 1/|response|). Returns (numerator, denominator) coefficients in
    rising powers of s, with D(0) = 1."""
    s, h = _s(frequency), np.asarray(response, dtype=complex)
    if s.size < zeros + poles + 2 or not np.all(np.isfinite(h)) or np.any(h == 0):
        raise ModelError("too few or unusable points to fit")
    weight = 1 / np.abs(h)
    columns = [s ** j for j in range(zeros + 1)] + [-h * s ** i for i in range(1, poles + 1)]
    matrix = np.array(columns).T * weight[:, None]
    target = h * weight
    stacked = np.vstack([matrix.real, matrix.imag])
    scale = np.abs(stacked).max(axis=0)
    solution = np.linalg.lstsq(stacked / scale, np.concatenate([target.real, target.imag]), rcond=None)[0] / scale
    return solution[:zeros + 1], np.concatenate([[1.0], solution[zeros + 1:]])


def first_order_terms(numerator, denominator):
    """(value, zero Hz, pole Hz) of value (1 + s/w_z)/(1 + s/w_p). A
    coefficient of 0 gives 0 Hz, read as no zero or no pole."""
    value = float(numerator[0])
    b1 = float(numerator[1]) if len(numerator) > 1 else 0.0
    a1 = float(denominator[1]) if len(denominator) > 1 else 0.0
    zero = value / (2 * math.pi * b1) if b1 else 0.0
    pole = 1 / (2 * math.pi * a1) if a1 else 0.0
    return value, zero, pole


def second_order_terms(numerator, denominator):
    """(H_0, f_H, Q_H) of H_0 / (1 + s/(Q w) + s^2/w^2)."""
    a1, a2 = float(denominator[1]), float(denominator[2])
    if a2 <= 0 or a1 <= 0:
        raise ModelError(f"the fitted FDA response has no stable pole pair (a1 {a1:g}, a2 {a2:g})")
    w = 1 / math.sqrt(a2)
    return float(numerator[0]), w / (2 * math.pi), 1 / (a1 * w)


# ---------------------------------------------------------------- static
@dataclass
class StaticCurves:
    """DC curves of the blocks at one corner, volts and amperes."""

    inverter_in: list       # v_in, rising
    inverter_out: list      # v_lit = f(v_in)
    rf_volts: list          # voltage across RF, rising
    rf_amps: list           # its current
    fda_in: list            # v_lit, rising
    fda_out: list           # v_od = F(v_lit)
    rest_out: float         # v_lit at rest


def static_output(curves, currents):
    """v_od against photocurrent above the rest, from the block DC curves."""
    v_in = np.asarray(curves.inverter_in, dtype=float)
    v_out = np.asarray(curves.inverter_out, dtype=float)
    order = np.argsort(v_out)
    if np.any(np.diff(v_out[order]) <= 0):
        raise ModelError("the inverter's DC curve is not monotonic")
    lit = np.linspace(v_out.min(), v_out.max(), 4000)
    across = lit - np.interp(lit, v_out[order], v_in[order])
    current = np.interp(across, curves.rf_volts, curves.rf_amps)
    rest_across = curves.rest_out - np.interp(curves.rest_out, v_out[order], v_in[order])
    current = current - np.interp(rest_across, curves.rf_volts, curves.rf_amps)
    wanted = np.asarray(currents, dtype=float)
    if wanted.max() > current.max() or wanted.min() < current.min():
        raise ModelError("the inverter's DC curve does not reach the photocurrents asked for")
    lit_at = np.interp(wanted, current, lit)
    if lit_at.max() > max(curves.fda_in) or lit_at.min() < min(curves.fda_in):
        raise ModelError("the FDA's DC curve does not span the TIA output")
    return np.interp(lit_at, curves.fda_in, curves.fda_out)


def linearity(curves, full_scale=FULL_SCALE, points=17):
    """Static transfer from 0 to twice full scale.

    Returns rows (current A, v_od V, error % of full-scale output), the error
    being the difference from the least-squares line over 0 to full scale.
    """
    currents = np.linspace(0, 2 * full_scale, points)
    output = static_output(curves, currents)
    inside = currents <= full_scale * (1 + 1e-9)
    slope, offset = np.polyfit(currents[inside], output[inside], 1)
    span = slope * full_scale
    error = (output - (slope * currents + offset)) / span * 100
    return [(float(c), float(v), float(e)) for c, v, e in zip(currents, output, error)], float(slope)
