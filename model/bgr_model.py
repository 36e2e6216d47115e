"""Model of VREF(T) of the bandgap core"""

from dataclasses import dataclass, field, fields

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
REFERENCE_TEMP = 27.0

# Q2 has eight times the units of Q1
AREA_RATIO = 8

# Ra is seven divider units, and the ladder's bits 0 to 5 are these counts of its own unit, as drawn
RA_UNITS = 7
LADDER_UNITS = (0.25, 0.5, 1.0, 2.0, 4.0, 8.0)
BITS = len(LADDER_UNITS)
CODES = np.arange(1 << BITS)

ITERATIONS = 60
TOLERANCE = 1e-12


class ModelError(Exception):
    pass


def thermal_voltage(temperature):
    return BOLTZMANN * (np.asarray(temperature, float) + KELVIN) / CHARGE


def ladder_units(code):
    """Ladder units left in series at a code, where a set bit shorts its segment."""
    code = np.asarray(code)
    return sum(units * (1 - (code >> bit & 1)) for bit, units in enumerate(LADDER_UNITS))


@dataclass
class Core:
    """Operating points of the core with Ia and Ib steered off, one entry a temperature.

    Voltages are node voltages of the core bench, i_out is the output leg's current into the
    ladder, and the unit resistances are the kit's rppd units of the divider and the ladder.
    """
    temperature: np.ndarray
    vref: np.ndarray
    vbe: np.ndarray
    x: np.ndarray
    y: np.ndarray
    q2: np.ndarray
    r2a: np.ndarray
    r2b: np.ndarray
    i_out: np.ndarray
    divider_unit: np.ndarray
    ladder_unit: np.ndarray
    code: int = 32

    def __post_init__(self):
        for item in fields(self):
            if item.name != "code":
                setattr(self, item.name, np.asarray(getattr(self, item.name), float))
        lengths = {len(getattr(self, item.name)) for item in fields(self) if item.name != "code"}
        if len(lengths) != 1:
            raise ModelError("the core's curves differ in length")
        if np.any(np.diff(self.temperature) <= 0):
            raise ModelError("the core's temperatures do not rise")
        for item in fields(self):
            values = getattr(self, item.name)
            if item.name != "code" and not np.all(np.isfinite(values)):
                raise ModelError(f"the core's {item.name} is not finite")
        if np.any(self.i_out <= 0) or np.any(self.y - self.q2 <= 0) or np.any(self.vbe <= 0):
            raise ModelError("the core is not running: no PTAT voltage across R1 or no output current")
        if not 0 <= self.code < 1 << BITS:
            raise ModelError(f"code {self.code} is outside the ladder")

    # Terms of the core's equation
    @property
    def offset(self):
        """Op-amp offset, x - y."""
        return self.x - self.y

    @property
    def delta_vbe(self):
        return self.x - self.q2

    @property
    def v_r1(self):
        return self.y - self.q2

    @property
    def gain(self):
        """R2/R1 with the ladder at the bench's code, from the voltages across them."""
        return (self.vref - self.r2b) / self.v_r1

    @property
    def multiplier(self):
        """1 + Ra/Rb, the VBE multiplier of Q3, Ra's share of Q3's base current included."""
        return self.r2b / self.vbe

    @property
    def emission(self):
        """NF of the core, from delta VBE at the 1:8 ratio with equal currents in Q1 and Q2."""
        return self.delta_vbe / (thermal_voltage(self.temperature) * np.log(AREA_RATIO))

    @property
    def i_q3(self):
        return self.i_out - (self.r2b - self.vbe) / (RA_UNITS * self.divider_unit)

    @property
    def r2(self):
        return (self.vref - self.r2b) / self.i_out

    def gain_at(self, code):
        """R2/R1 at another code, the ladder's segments taken as whole kit units without switches."""
        step = (ladder_units(code) - ladder_units(self.code)) * self.ladder_unit
        return self.gain * (self.r2 + step) / self.r2

    def at(self, temperature):
        """Index of a temperature of the curves."""
        index = np.flatnonzero(np.isclose(self.temperature, temperature, rtol=0, atol=1e-6))
        if len(index) != 1:
            raise ModelError(f"the core has no point at {temperature:g} C")
        return int(index[0])


@dataclass
class Shifts:
    """Departures of one mismatch draw from the blocks as simulated.

    The offset and the constant part of delta VBE are in volts; the PTAT parts are in volts at
    27 C and scale with absolute temperature; the rest are relative.
    """
    offset: float = 0.0
    delta_vbe: float = 0.0
    delta_vbe_ptat: float = 0.0
    vbe_ptat: float = 0.0
    multiplier: float = 0.0
    gain: float = 0.0
    ia: float = 0.0
    ib: float = 0.0


@dataclass
class Solution:
    temperature: np.ndarray
    vref: np.ndarray
    scale: np.ndarray
    vbe: np.ndarray
    delta_vbe: np.ndarray
    vbe_term: np.ndarray
    ptat_term: np.ndarray
    code: int
    terms: dict = field(default_factory=dict)


def solve(core, ia, ib, code=None, shifts=None):
    """VREF(T) with Ia into Q1 and Ib out of Q2, at a code.

    VREF = (1 + Ra/Rb) VBE3 + (R2/R1) (NF VT ln(8 I1/I2) - Vos) with I1 = I_PTAT + Ia and
    I2 = I_PTAT - Ib. I_PTAT is the core's own current scaled by the change of the voltage across
    R1, and VBE3 moves as NF VT ln of its current, so both are solved together.
    """
    shifts = shifts or Shifts()
    code = core.code if code is None else code
    ia = np.asarray(ia, float) * (1 + shifts.ia)
    ib = np.asarray(ib, float) * (1 + shifts.ib)
    if ia.shape != core.temperature.shape or ib.shape != core.temperature.shape:
        raise ModelError("Ia and Ib must have one value for each temperature of the core")
    if not (np.all(np.isfinite(ia)) and np.all(np.isfinite(ib))):
        raise ModelError("Ia or Ib is not finite")

    thermal = thermal_voltage(core.temperature)
    absolute = (core.temperature + KELVIN) / (REFERENCE_TEMP + KELVIN)
    nf = core.emission
    offset = core.offset + shifts.offset
    mismatch = shifts.delta_vbe + shifts.delta_vbe_ptat * absolute
    leg = core.i_out

    # Solve the current scale of the legs, I_PTAT over the core's own
    scale = np.ones_like(thermal)
    for _ in range(ITERATIONS):
        i1, i2 = scale * leg + ia, scale * leg - ib
        if np.any(i1 <= 0) or np.any(i2 <= 0):
            raise ModelError("Ia or Ib exceeds the PTAT current")
        delta_vbe = nf * thermal * np.log(AREA_RATIO * i1 / i2) + mismatch
        updated = (delta_vbe - offset) / core.v_r1
        if np.all(np.abs(updated - scale) < TOLERANCE):
            scale = updated
            break
        scale = updated
    else:
        raise ModelError("the current of the legs did not converge")

    # Move VBE3 with the current of Q3
    i_q3 = core.i_q3 + (scale - 1) * leg
    if np.any(i_q3 <= 0) or np.any(core.i_q3 <= 0):
        raise ModelError("Q3 carries no current")
    vbe = core.vbe + nf * thermal * np.log(i_q3 / core.i_q3) - shifts.vbe_ptat * absolute

    i1, i2 = scale * leg + ia, scale * leg - ib
    multiplier = core.multiplier * (1 + shifts.multiplier)
    gain = core.gain_at(code) * (1 + shifts.gain)
    vbe_term = multiplier * vbe
    ptat_term = gain * scale * core.v_r1
    terms = {
        "vbe": vbe_term,
        "ptat": gain * nf * thermal * np.log(AREA_RATIO),
        "compensation": gain * nf * thermal * np.log(i1 / i2),
        "offset": -gain * offset,
        "mismatch": gain * mismatch,
    }
    return Solution(core.temperature, vbe_term + ptat_term, scale, vbe, delta_vbe, vbe_term, ptat_term, code, terms)


def vref_at(core, ia, ib, temperature, codes=CODES, shifts=None):
    """VREF at one temperature for each code."""
    index = core.at(temperature)
    solution = solve(core, ia, ib, shifts=shifts)
    ratio = np.array([core.gain_at(code)[index] for code in codes]) / core.gain_at(core.code)[index]
    return solution.vbe_term[index] + solution.ptat_term[index] * ratio


def trim(core, ia, ib, target, temperature=REFERENCE_TEMP, shifts=None):
    """The code whose VREF at the trim temperature lies closest to the target, and that VREF."""
    vref = vref_at(core, ia, ib, temperature, shifts=shifts)
    best = int(np.argmin(np.abs(vref - target)))
    return best, float(vref[best])


def largest_error(model, reference):
    """Largest absolute difference of two curves, and its index."""
    model, reference = np.asarray(model, float), np.asarray(reference, float)
    if model.shape != reference.shape or model.size == 0:
        raise ModelError("the curves differ in length or are empty")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(reference))):
        raise ModelError("a curve is not finite")
    difference = np.abs(model - reference)
    index = int(np.argmax(difference))
    return float(difference[index]), index


def sensitivity(core, ia, ib, temperature, step=1e-10):
    """dVREF/dIa and dVREF/dIb at one temperature, in V/A."""
    index = core.at(temperature)
    bump = np.zeros_like(core.temperature)
    bump[index] = step
    base = solve(core, ia, ib).vref[index]
    into_x = (solve(core, ia + bump, ib).vref[index] - base) / step
    out_of_q2 = (solve(core, ia, ib + bump).vref[index] - base) / step
    return into_x, out_of_q2


def integrate(frequency, density):
    """RMS of a noise density over its frequencies, each interval taken as a power law."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if len(frequency) < 2 or frequency.shape != density.shape or np.any(np.diff(frequency) <= 0):
        raise ModelError("a noise density needs rising frequencies")
    if np.any(frequency <= 0) or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ModelError("a noise density must be finite and not negative at positive frequencies")
    power = density ** 2
    low, high = power[:-1], power[1:]
    start, stop = frequency[:-1], frequency[1:]
    total = 0.0
    for p0, p1, f0, f1 in zip(low, high, start, stop):
        if p0 == 0 or p1 == 0:
            total += 0.5 * (p0 + p1) * (f1 - f0)
            continue
        exponent = np.log(p1 / p0) / np.log(f1 / f0)
        if abs(exponent + 1) < 1e-9:
            total += p0 * f0 * np.log(f1 / f0)
        else:
            total += p0 * f0 / (exponent + 1) * ((f1 / f0) ** (exponent + 1) - 1)
    return float(np.sqrt(total))


def output_noise(frequency, contributions):
    """Total output noise and each contribution's share, from uncorrelated densities.

    contributions maps a name to its density at the output (V/sqrt(Hz)). Returns the total RMS
    and a list of (name, RMS) from the largest down.
    """
    if not contributions:
        raise ModelError("no noise contributions")
    shares = [(name, integrate(frequency, density)) for name, density in contributions.items()]
    total_density = np.sqrt(sum(np.asarray(density, float) ** 2 for density in contributions.values()))
    return integrate(frequency, total_density), sorted(shares, key=lambda share: -share[1])

