"""Error and noise model of the reference's output voltage.

The model is the circuit's own set of equations:

    Vref = R3 * (a1 * I2 + a2 * I4)
    I2   = (dV + Vos_err) / R1,            dV = VEB1(I1) - VEB2(I2)
    I1   = m * I2 - Idiv
    I4   = (f * VEB1(I1) + Vos_vbe) / R2

    VEB1, VEB2  emitter-base voltage of Q1 and of the 24 units of Q2 against emitter
                current, from the pnp pair's block simulation at the temperature
    R1, R2, R3  the resistors at their operating voltages
    m           I1/I2, the core mirror M1:M2 at its operating point
    a1          I3/I2, the PTAT current that M3 adds into vref
    a2          I5/I4, the output mirror
    f           vdiv/VEB1, the fraction of the two lvt diodes
    Idiv        the divider's current, taken from I1
    Vos_err     vr1 - ve1 at which the error amplifier holds the core's vg
    Vos_vbe     vr2 - vdiv at which the VBE amplifier holds the output mirror's vg2

Every parameter comes from a block simulation at the same corner and temperature, and
the two offsets and the mirror ratios are read where the solution puts vg, vg2 and the
currents. ngspice drops the temperature coefficient of res_xhigh_po, so each simulated
resistance is its 25 C value. silicon() scales R1, R2 and R3 by the coefficient of the
kit's card and solves again: the ratios cancel it, but I1 moves and VEB1 with it. The
block's other res_xhigh_po segments keep their 25 C value, so this is not the block's
curve on silicon.

Mismatch enters through the Errors below, one field for each independent draw of the
kit (a pnp's saturation current, a mirror unit's current, a resistor string, an
amplifier's offset, the divider). sigma_terms() multiplies the model's sensitivity to
each by its sigma, and noise_terms() does the same for the noise densities at 1 kHz.
"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from gainmatch.measure import read_log_value, read_wrdata

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


class ModelError(ValueError):
    pass


def _increasing(x, label):
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or x.size < 3:
        raise ModelError(f"{label}: need at least three points")
    if not np.all(np.isfinite(x)):
        raise ModelError(f"{label}: non-finite value")
    if not np.all(np.diff(x) > 0):
        raise ModelError(f"{label}: not strictly increasing")
    return x


def _finite(y, size, label):
    y = np.asarray(y, dtype=float)
    if y.shape != (size,):
        raise ModelError(f"{label}: {y.size} values for {size} points")
    if not np.all(np.isfinite(y)):
        raise ModelError(f"{label}: non-finite value")
    return y


def _within(x, grid, label):
    if not grid[0] <= x <= grid[-1]:
        raise ModelError(f"{label} {x:.4g} lies outside the simulated {grid[0]:.4g} to {grid[-1]:.4g}")


@dataclass
class Pnp:
    """VEB of Q1 and of the Q2 array against emitter current, at one temperature."""

    current: np.ndarray
    veb1: np.ndarray
    veb2: np.ndarray

    def __post_init__(self):
        self.current = _increasing(self.current, "pnp current")
        if self.current[0] <= 0:
            raise ModelError("pnp current must be positive")
        self.veb1 = _finite(self.veb1, self.current.size, "VEB1")
        self.veb2 = _finite(self.veb2, self.current.size, "VEB2")
        for name, curve in (("VEB1", self.veb1), ("VEB2", self.veb2)):
            if not np.all(np.diff(curve) > 0):
                raise ModelError(f"{name} does not rise with current")
        if not np.all(self.veb1 > self.veb2):
            raise ModelError("VEB1 must exceed VEB2 at equal current, since Q2 has 24 units")

        # a converged sweep bends smoothly; a noisy one would move dV by tenths of a millivolt
        logs = np.log(self.current)
        for name, curve in (("VEB1", self.veb1), ("VEB2", self.veb2)):
            slope = np.diff(curve) / np.diff(logs)
            if np.any(np.abs(np.diff(slope)) > 0.02 * slope[1:]):
                raise ModelError(f"{name} is not smooth in ln(current)")

    def _at(self, curve, current, label):
        _within(current, self.current, f"{label} current")
        return float(np.interp(math.log(current), np.log(self.current), curve))

    def q1(self, current):
        return self._at(self.veb1, current, "Q1")

    def q2(self, current):
        return self._at(self.veb2, current, "Q2")

    def slope(self, curve, current):
        """d VEB / d ln I of one curve near the given current, the pnp's n VT."""
        logs = np.log(self.current)
        index = int(np.clip(np.searchsorted(logs, math.log(current)), 1, logs.size - 1))
        return float((curve[index] - curve[index - 1]) / (logs[index] - logs[index - 1]))


@dataclass
class Mirror:
    """A mirror's reference current and output ratios along a sweep of its gate."""

    gate: np.ndarray
    reference: np.ndarray
    ratios: dict

    def __post_init__(self):
        self.gate = _increasing(self.gate, "mirror gate")
        self.reference = _finite(self.reference, self.gate.size, "mirror reference current")
        self.ratios = {name: _finite(values, self.gate.size, f"mirror ratio {name}") for name, values in self.ratios.items()}

    def _on(self, low):
        # pfet units: current falls as the gate rises
        keep = self.reference > low
        order = np.argsort(self.reference[keep])
        return keep, order

    def at(self, current):
        keep, order = self._on(0.2 * current)
        reference = self.reference[keep][order]
        if reference.size < 3 or not np.all(np.diff(reference) > 0):
            raise ModelError("mirror reference current is not monotonic in the gate")
        _within(current, reference, "mirror reference")
        gate = float(np.interp(current, reference, self.gate[keep][order]))
        ratios = {name: float(np.interp(current, reference, values[keep][order])) for name, values in self.ratios.items()}
        return gate, ratios

    def conductance(self, current):
        """d I / d gate of the reference unit, the degenerated unit's gm."""
        gate, _ = self.at(current)
        step = 0.01
        upper = float(np.interp(gate + step, self.gate, self.reference))
        lower = float(np.interp(gate - step, self.gate, self.reference))
        return abs(upper - lower) / (2 * step)


@dataclass
class Amplifier:
    """Output against differential input (inp - inn) at the operating common mode."""

    differential: np.ndarray
    output: np.ndarray

    def __post_init__(self):
        self.differential = _increasing(self.differential, "amplifier input")
        self.output = _finite(self.output, self.differential.size, "amplifier output")

    def offset(self, target):
        """The input at which the output sits at target; it must cross exactly once."""
        above = self.output > target
        crossings = np.flatnonzero(above[1:] != above[:-1])
        if crossings.size != 1:
            raise ModelError(f"amplifier output crosses {target:.4g} V {crossings.size} times in the sweep")
        index = crossings[0]
        x0, x1 = self.differential[index], self.differential[index + 1]
        y0, y1 = self.output[index], self.output[index + 1]
        return float(x0 + (target - y0) * (x1 - x0) / (y1 - y0))

    def gain(self, target):
        at = self.offset(target)
        index = int(np.clip(np.searchsorted(self.differential, at), 1, self.differential.size - 1))
        return abs((self.output[index] - self.output[index - 1]) / (self.differential[index] - self.differential[index - 1]))


@dataclass
class Blocks:
    """Every block simulation's result at one corner and temperature."""

    temperature: float
    pnp: Pnp
    r1: float
    r2: float
    r3: float
    core_mirror: Mirror
    output_mirror: Mirror
    error_amplifier: Amplifier
    vbe_amplifier: Amplifier
    fraction: float
    divider_current: float

    def __post_init__(self):
        for name in ("r1", "r2", "r3"):
            value = getattr(self, name)
            if not (math.isfinite(value) and 1e5 < value < 1e8):
                raise ModelError(f"{name} = {value!r} ohm is not a resistor of this design")
        if not 0.3 < self.fraction < 0.7:
            raise ModelError(f"divider fraction {self.fraction!r} is not near one half")
        if not (math.isfinite(self.divider_current) and abs(self.divider_current) < 1e-7):
            raise ModelError(f"divider current {self.divider_current!r} A is not a leak")
        for name in ("m", "a1"):
            if name not in self.core_mirror.ratios:
                raise ModelError(f"core mirror has no ratio {name}")
        if "a2" not in self.output_mirror.ratios:
            raise ModelError("output mirror has no ratio a2")


@dataclass
class Errors:
    """One draw of every independent error, as used by the sensitivities."""

    is_q1: float = 0.0           # relative saturation current of Q1
    is_q2: float = 0.0           # relative saturation current of the Q2 array
    unit_m1: float = 0.0         # relative current of the three M1 units together
    unit_m2: float = 0.0
    unit_m3: float = 0.0
    unit_m4: float = 0.0
    unit_m5: float = 0.0
    r1: float = 0.0              # relative value of each string
    r2: float = 0.0
    r3: float = 0.0
    vos_err: float = 0.0         # added input offset (V)
    vos_vbe: float = 0.0
    vdiv: float = 0.0            # added divider output (V)


@dataclass
class Solution:
    i1: float
    i2: float
    i4: float
    veb1: float
    veb2: float
    dv: float
    vdiv: float
    vg: float
    vg2: float
    m: float
    a1: float
    a2: float
    vos_err: float
    vos_vbe: float
    r1: float
    r2: float
    r3: float
    vref: float

    @property
    def ptat(self):
        return self.r3 * self.a1 * self.i2

    @property
    def ctat(self):
        return self.r3 * self.a2 * self.i4


def resistor_scale(temperature, tc1, tc2, tnom=25.0):
    """R(T) / R(tnom) of the kit's card."""
    delta = temperature - tnom
    return 1 + tc1 * delta + tc2 * delta * delta


def solve(blocks, scale=1.0, errors=None):
    """The equations' solution, with every resistor scaled and one draw of errors."""
    errors = errors or Errors()
    pnp = blocks.pnp
    r1 = blocks.r1 * scale * (1 + errors.r1)
    r2 = blocks.r2 * scale * (1 + errors.r2)
    r3 = blocks.r3 * scale * (1 + errors.r3)

    def core(i2):
        vg, ratios = blocks.core_mirror.at(i2)
        m = ratios["m"] * (1 + errors.unit_m1) / (1 + errors.unit_m2)
        i1 = m * i2 - blocks.divider_current

        # a larger saturation current lowers VEB at the same current
        veb1 = pnp.q1(i1) - pnp.slope(pnp.veb1, i1) * math.log1p(errors.is_q1)
        veb2 = pnp.q2(i2) - pnp.slope(pnp.veb2, i2) * math.log1p(errors.is_q2)
        vos = blocks.error_amplifier.offset(vg) + errors.vos_err
        return i1, veb1, veb2, vg, ratios, m, vos

    def residual(i2):
        _, veb1, veb2, _, _, _, vos = core(i2)
        return i2 * r1 - (veb1 - veb2 + vos)

    low, high = _bracket(residual, pnp.current[0] * 1.01, pnp.current[-1] / 3.5, "I2")
    i2 = brentq(residual, low, high, xtol=1e-15, rtol=1e-12)
    i1, veb1, veb2, vg, core_ratios, m, vos_err = core(i2)
    a1 = core_ratios["a1"] * (1 + errors.unit_m3) / (1 + errors.unit_m2)
    vdiv = blocks.fraction * veb1 + errors.vdiv

    def output(i4):
        vg2, ratios = blocks.output_mirror.at(i4)
        vos = blocks.vbe_amplifier.offset(vg2) + errors.vos_vbe
        return vg2, ratios, vos

    def residual_output(i4):
        _, _, vos = output(i4)
        return i4 * r2 - (vdiv + vos)

    reference = blocks.output_mirror.reference
    low, high = _bracket(residual_output, max(reference.min(), 1e-9) * 1.5, reference.max() / 1.05, "I4")
    i4 = brentq(residual_output, low, high, xtol=1e-15, rtol=1e-12)
    vg2, output_ratios, vos_vbe = output(i4)
    a2 = output_ratios["a2"] * (1 + errors.unit_m5) / (1 + errors.unit_m4)

    vref = r3 * (a1 * i2 + a2 * i4)
    return Solution(i1, i2, i4, veb1, veb2, veb1 - veb2, vdiv, vg, vg2, m, a1, a2, vos_err, vos_vbe, r1, r2, r3, vref)


def _bracket(function, low, high, label, points=60):
    grid = np.geomspace(low, high, points)
    values = []
    for x in grid:
        try:
            values.append(function(x))
        except ModelError:
            values.append(math.nan)
    values = np.array(values)
    for index in range(points - 1):
        a, b = values[index], values[index + 1]
        if math.isfinite(a) and math.isfinite(b) and a * b <= 0:
            return grid[index], grid[index + 1]
    raise ModelError(f"no solution for {label} within the simulated range")


def silicon(blocks, tc1, tc2, tnom=25.0):
    """The solution with the kit's temperature coefficient put back on R1, R2 and R3 alone."""
    return solve(blocks, scale=resistor_scale(blocks.temperature, tc1, tc2, tnom))


def read_blocks(folder, temperature):
    """Blocks from the files that the block decks write in one run folder."""
    folder = Path(folder)
    current, (veb1, veb2) = read_wrdata(folder / "pnp.dat", vectors=2)
    pnp = Pnp(current, veb1, veb2)

    # the resistors' sources carry their current alone where every unit is off
    gate, (m1, m2, m3, m4, m5) = read_wrdata(folder / "mirrors.dat", vectors=5)
    if gate[-1] < gate[0]:
        raise ModelError("mirror sweep must rise to the supply")
    m1, m2, m3, m4, m5 = (values - values[-1] for values in (m1, m2, m3, m4, m5))
    core_mirror = Mirror(gate, m2, {"m": _ratio(m1, m2), "a1": _ratio(m3, m2)})
    output_mirror = Mirror(gate, m4, {"a2": _ratio(m5, m4)})
    r1, r2, r3 = (read_log_value(folder / "mirrors.log", f"{name}_ohm") for name in ("r1", "r2", "r3"))

    _, (error_in, error_out, vbe_in, vbe_out) = read_wrdata(folder / "amplifiers.dat", vectors=4)
    ve1 = read_log_value(folder / "divider.log", "ve1_v")
    vdiv = read_log_value(folder / "divider.log", "vdiv_v")
    return Blocks(
        temperature, pnp, r1, r2, r3, core_mirror, output_mirror,
        Amplifier(error_in, error_out), Amplifier(vbe_in, vbe_out),
        vdiv / ve1, read_log_value(folder / "divider.log", "idiv_a"),
    )


def _ratio(numerator, denominator):
    # a unit that is off gives no ratio, and the model reads none there
    return [n / d if abs(d) > 1e-12 else 0.0 for n, d in zip(numerator, denominator)]


# mismatch

def sensitivity(blocks, name, step):
    """d Vref / d error, by a central difference of the model."""
    plus = solve(blocks, errors=Errors(**{name: step})).vref
    minus = solve(blocks, errors=Errors(**{name: -step})).vref
    return (plus - minus) / (2 * step)


STEPS = {
    "is_q1": 1e-3, "is_q2": 1e-3,
    "unit_m1": 1e-3, "unit_m2": 1e-3, "unit_m3": 1e-3, "unit_m4": 1e-3, "unit_m5": 1e-3,
    "r1": 1e-3, "r2": 1e-3, "r3": 1e-3,
    "vos_err": 1e-4, "vos_vbe": 1e-4, "vdiv": 1e-4,
}


def sigma_terms(blocks, sigmas):
    """Each error's share of sigma(Vref) in volts, and Vref itself."""
    nominal = solve(blocks).vref
    terms = {}
    for name, sigma in sigmas.items():
        if name not in STEPS:
            raise ModelError(f"no error named {name}")
        if not (math.isfinite(sigma) and sigma >= 0):
            raise ModelError(f"sigma of {name} is {sigma!r}")
        terms[name] = abs(sensitivity(blocks, name, STEPS[name])) * sigma
    return terms, nominal


def root_sum_square(values):
    return math.sqrt(sum(value * value for value in values))


def unit_sigma(conductance, current, sigma_vth, segment, sigma_segment, segments):
    """Relative current sigma of a degenerated mirror unit.

    A threshold step moves the current by the unit's gm (conductance), a step of one
    segment by conductance * current * segment.
    """
    threshold = conductance * sigma_vth / current
    resistor = conductance * segment * sigma_segment * math.sqrt(segments)
    return math.hypot(threshold, resistor)


def string_sigma(lengths, sigma_of_length, effective):
    """Relative sigma of a series string of segments with their own draws."""
    values = np.array([effective(length) for length in lengths])
    sigmas = np.array([sigma_of_length(length) for length in lengths])
    return float(np.sqrt(np.sum((values * sigmas) ** 2)) / values.sum())


# noise

def thermal(resistance, temperature):
    return 4 * BOLTZMANN * (temperature + 273.15) * resistance


def noise_terms(solution, densities, emitter_resistances, temperature):
    """Each source's share of the output noise density at 1 kHz (V/rtHz).

    densities holds the block simulations' figures: the error and VBE amplifiers'
    input noise (V/rtHz), the divider's output noise with ve1 held (V/rtHz), and the
    output current noise of one degenerated unit of the core and of the output mirror
    (A/rtHz). emitter_resistances are Q1's and Q2's n VT / I. The error loop holds vr1
    on ve1, and M1 carries m times I2, so Q1 and Q2 move together and a noise voltage
    in series with R1 drives I2 through R1 alone. The loops also return M2's noise into
    M3 and M4's into M5.
    """
    s = solution
    q1, q2 = emitter_resistances
    core_path = s.r3 * s.a1 / s.r1
    output_path = s.r3 * s.a2 / s.r2
    unit_core = densities["core_unit"]
    terms = {
        "error amplifier": core_path * densities["error_amplifier"],
        "R1": core_path * math.sqrt(thermal(s.r1, temperature)),
        "Q2 shot": core_path * q2 * math.sqrt(2 * CHARGE * s.i2),
        "Q1 shot and M1": core_path * q1 * math.sqrt(2 * CHARGE * s.i1 + 3 * unit_core**2),
        "M2 and M3": s.r3 * math.sqrt(2) * unit_core,
        "VBE amplifier": output_path * densities["vbe_amplifier"],
        "divider": output_path * densities["divider"],
        "R2": output_path * math.sqrt(thermal(s.r2, temperature)),
        "M4 and M5": s.r3 * math.sqrt(2) * densities["output_unit"],
        "R3": math.sqrt(thermal(s.r3, temperature)),
    }
    for name, value in terms.items():
        if not (math.isfinite(value) and value >= 0):
            raise ModelError(f"noise term {name} is {value!r}")
    return terms


# the kit's card

def card_value(text, name):
    """A plain numeric .param of the kit's cards."""
    match = re.search(rf"\b{re.escape(name)}\s*=\s*({NUMBER})", text)
    if not match:
        raise ModelError(f"no value of {name} in the kit's card")
    return float(match.group(1))


def resistor_tc(card, sheet):
    """tc1 and tc2 of res_xhigh_po's body as the card writes them."""
    match = re.search(
        rf"\.model\s+resbody\s+r\s+tc1\s*=\s*\{{\s*({NUMBER})\s*([-+])\s*({NUMBER})\s*\*\s*"
        rf"sw_sky130_fd_pr__res_xhigh_po_rs\s*\}}\s+tc2\s*=\s*({NUMBER})\s+tnom\s*=\s*({NUMBER})",
        card,
    )
    if not match:
        raise ModelError("the card holds no tc1 of res_xhigh_po's body in the expected form")
    offset, sign, slope, tc2, tnom = match.groups()
    tc1 = float(offset) + (1 if sign == "+" else -1) * float(slope) * sheet
    return tc1, float(tc2), float(tnom)


def sheet_resistance(parameters, corner_factor):
    """res_xhigh_po's sheet resistance at a resistor corner of the kit."""
    match = re.search(
        rf"\.param\s+sw_sky130_fd_pr__res_xhigh_po_rs\s*=\s*\{{\s*({NUMBER})\s*\+\s*corner_factor\s*\*\s*({NUMBER})\s*\}}",
        parameters,
    )
    if not match:
        raise ModelError("the resistor corner holds no sheet resistance of res_xhigh_po")
    return float(match.group(1)) + corner_factor * float(match.group(2))


@dataclass
class Kit:
    """Figures of the kit's cards that the model needs, from a sign-off header."""

    sheet: float
    tc1: float
    tc2: float
    tnom: float
    mismatch: dict

    @classmethod
    def from_header(cls, header):
        header = Path(header)
        text = header.read_text()
        includes = {Path(path).name: Path(path) for path in re.findall(r"^\.include\s+(\S+)", text, re.MULTILINE)}
        parameters = [path for name, path in includes.items() if name.startswith("parameters_res_")]
        if len(parameters) != 1:
            raise ModelError(f"{header}: expected one resistor corner, found {len(parameters)}")
        for needed in ("models_resistors.spice", "models_global.spice"):
            if needed not in includes:
                raise ModelError(f"{header}: no {needed}")
        factor = re.search(rf"^\.param\s+corner_factor\s*=\s*({NUMBER})", text, re.MULTILINE)
        if not factor:
            raise ModelError(f"{header}: no corner_factor")
        sheet = sheet_resistance(parameters[0].read_text(), float(factor.group(1)))
        tc1, tc2, tnom = resistor_tc(includes["models_resistors.spice"].read_text(), sheet)
        globals_text = includes["models_global.spice"].read_text()
        names = [
            "sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is",
            "sw_mm_sky130_fd_pr__res_xhigh_po",
            "sw_mm_vth0_sky130_fd_pr__pfet_01v8",
            "sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt",
            "sw_mm_vth0_sky130_fd_pr__nfet_01v8",
        ]
        mismatch = {name: card_value(globals_text, name) for name in names}
        return cls(sheet, tc1, tc2, tnom, mismatch)

    def vth_sigma(self, model, width, length):
        key = f"sw_mm_vth0_{model}"
        if key not in self.mismatch:
            raise ModelError(f"no threshold mismatch figure for {model}")
        return self.mismatch[key] / math.sqrt(width * length)

    def segment_sigma(self, width, length):
        return self.mismatch["sw_mm_sky130_fd_pr__res_xhigh_po"] / math.sqrt(width * length)
