from dataclasses import dataclass
from functools import lru_cache

import numpy as np

from dartherm import transfer, trim

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

BITS = 10
UNITS = 9
CYCLE = 500e-9
STEP_CYCLES = 2
VREF = transfer.VREF

# Decision k (0 for the MSB) is fired half a cycle into bit cycle k, which starts
# STEP_CYCLES after the plates are released.
HOLD_TIMES = np.array([(STEP_CYCLES + bit + 0.5) * CYCLE for bit in range(BITS)])

ROW_TEMPERATURES = (-40.0, 0.0, 60.0, 125.0)
ROW_SUPPLIES = (1.08, 1.32)
ONE_POINT_TEMPERATURES = (-40.0, 125.0)
ONE_POINT_TRIM = 30.0

# Thermal noise factor of the latch's input pair. The pair integrates in moderate
# inversion, where the factor lies between about 0.7 and 1, so 1 errs high.
LATCH_GAMMA = 1.0


@dataclass
class Part:
    """Block figures of one part at one process corner, from its own simulations."""

    temperatures: np.ndarray        # C, grid of the follower and leakage runs
    step: dict                      # V, pointer 0 step by supply over temperatures
    unit_currents: np.ndarray       # A, nine units over temperatures, 1.2 V, drain at the 8I level
    unit_currents_alone: np.ndarray # A, the same with the drain at the I level
    weights: np.ndarray             # TOPD - TOPS per volt on bit k's bottom plates, LSB first, 27 C
    array_scale: np.ndarray         # whole array's response over its 27 C sum, over comparator temperatures
    alpha_sample: np.ndarray        # TOPS - TOPD per volt at VS, over comparator temperatures
    plate_topd: float               # F
    plate_tops: float               # F
    leakage_topd: np.ndarray        # A out of TOPD over temperatures (hold level)
    leakage_tops: np.ndarray        # A out of TOPS
    follower_sample: np.ndarray     # V^2 at VS, unit alone, frozen at release, over temperatures
    follower_decision: np.ndarray   # V^2 at VS, eight units, at each decision
    settling_temperatures: np.ndarray
    settling: np.ndarray            # V, step at each decision less the settled step, by temperature and bit, 1.2 V
    comparator_temperatures: np.ndarray
    preamp_offset: dict             # V by supply over comparator temperatures
    preamp_gain: dict               # by supply over comparator temperatures
    preamp_noise: np.ndarray        # V^2 input-referred, 1.2 V, over comparator temperatures
    latch_offset: dict              # V at the latch input by supply over comparator temperatures
    latch_noise: np.ndarray         # V^2 at the latch input


def thermal_voltage(temperature):
    return BOLTZMANN * (temperature + KELVIN) / CHARGE


@lru_cache(maxsize=4096)
def polynomial(points, values):
    return np.polyfit(points, values, min(len(points) - 1, 2))


def interpolate(points, values, temperature):
    """Quadratic through three points, linear through two, exact at each."""
    return float(np.polyval(polynomial(tuple(map(float, points)), tuple(map(float, values))), temperature))


# SENSOR

def unit_ratio(part, temperature, pointer):
    """Current of the eight other units over unit p alone."""
    def at(currents):
        return np.array([np.interp(temperature, part.temperatures, currents[:, unit]) for unit in range(UNITS)])

    eight = at(part.unit_currents)
    return (eight.sum() - eight[pointer]) / at(part.unit_currents_alone)[pointer]


def ratio_error(part, temperature, pointer):
    """Raw I:8I ratio error of pointer p before DEM."""
    return unit_ratio(part, temperature, pointer) / 8 - 1


def follower_step(part, temperature, supply, pointer):
    """VS(I) - VS(8I) with unit p alone in the I state.

    Pointer 0 is simulated. In weak inversion with the bulk on ground the step is
    UT ln(ratio), so another pointer moves it by UT_eff ln(ratio_p / ratio_0), with
    UT_eff the simulated step of pointer 0 over its own ln(ratio)."""
    base = float(np.interp(temperature, part.temperatures, part.step[supply]))
    slope = base / np.log(unit_ratio(part, temperature, 0))
    return base + slope * np.log(unit_ratio(part, temperature, pointer) / unit_ratio(part, temperature, 0))


def settling(part, temperature):
    """Step at each decision less the settled step, linear between the temperature ends."""
    return np.array([np.interp(temperature, part.settling_temperatures, part.settling[:, bit]) for bit in range(BITS)])


def decision_step(part, temperature, supply, pointer):
    """Follower step at each decision: the settled step and what VS still moves after the release."""
    return follower_step(part, temperature, supply, pointer) + settling(part, temperature)


# ARRAY

def attenuation(part, temperature):
    """Change of TOPS - TOPD per volt of follower step."""
    return interpolate(part.comparator_temperatures, part.alpha_sample, temperature)


def bit_levels(part, codes, temperature):
    """TOPD - TOPS in volts that each code takes off, from the simulated bit weights."""
    codes = np.asarray(codes)
    bits = (codes[..., None] >> np.arange(BITS)) & 1
    scale = interpolate(part.comparator_temperatures, part.array_scale, temperature)
    return VREF * scale * (bits * part.weights).sum(axis=-1)


def code_steps(part, temperature=27.0):
    """Step from each code to the next, in average LSB."""
    levels = bit_levels(part, np.arange(1 << BITS), temperature)
    return np.diff(levels) / average_lsb(part, temperature)


def dac_attenuation(part, temperature=27.0):
    """Top-plate LSB over VREF/1024."""
    return average_lsb(part, temperature) * 1024 / VREF


# COMPARATOR

def comparator_offset(part, temperature, supply):
    """TOPD - TOPS at which the decision flips: preamp offset plus latch offset over the preamp gain."""
    points = part.comparator_temperatures
    preamp = part.preamp_offset[supply]
    latch = part.latch_offset[supply] / part.preamp_gain[supply]
    return interpolate(points, preamp + latch, temperature)


def offset_constant_and_ptat(part, supply=transfer.TRIM_SUPPLY):
    """Constant and PTAT parts of the offset through both temperature ends, and what is left in between."""
    points = part.comparator_temperatures
    offsets = np.array([comparator_offset(part, point, supply) for point in points])
    kelvin = points + KELVIN
    ptat = (offsets[-1] - offsets[0]) / (kelvin[-1] - kelvin[0])
    constant = offsets[0] - ptat * kelvin[0]
    rest = offsets - (constant + ptat * kelvin)
    return constant, ptat, float(np.max(np.abs(rest)))


# HOLD

def hold_droop(part, temperature):
    """Change of TOPD - TOPS at each decision from the plates' leakage."""
    topd = np.interp(temperature, part.temperatures, part.leakage_topd) / part.plate_topd
    tops = np.interp(temperature, part.temperatures, part.leakage_tops) / part.plate_tops
    return -(topd - tops) * HOLD_TIMES


# NOISE

def reset_noise(part, temperature):
    """kT/C of both top plates, frozen at release, V rms."""
    energy = BOLTZMANN * (temperature + KELVIN)
    return np.sqrt(energy / part.plate_topd + energy / part.plate_tops)


def follower_noise_sample(part, temperature):
    """Follower noise frozen on TOPS at release, V rms at TOPS."""
    return attenuation(part, temperature) * np.sqrt(np.interp(temperature, part.temperatures, part.follower_sample))


def follower_noise_decision(part, temperature):
    """Follower noise on TOPS at each decision, V rms."""
    return attenuation(part, temperature) * np.sqrt(np.interp(temperature, part.temperatures, part.follower_decision))


def preamp_noise(part, temperature):
    return np.sqrt(max(interpolate(part.comparator_temperatures, part.preamp_noise, temperature), 0.0))


def latch_noise(part, temperature, supply):
    """Latch noise referred to the comparator input through the preamp gain."""
    points = part.comparator_temperatures
    referred = part.latch_noise / part.preamp_gain[supply] ** 2
    return np.sqrt(max(interpolate(points, referred, temperature), 0.0))


def frozen_noise(part, temperature):
    return np.hypot(reset_noise(part, temperature), follower_noise_sample(part, temperature))


def decision_noise(part, temperature, supply):
    return np.sqrt(follower_noise_decision(part, temperature) ** 2 + preamp_noise(part, temperature) ** 2
                   + latch_noise(part, temperature, supply) ** 2)


# CONVERSION

def convert(part, temperature, supply, pointer, random=None, count=1):
    """Codes of count conversions, MSB first, each bit kept while TOPD - TOPS is above the offset."""
    signal = attenuation(part, temperature) * decision_step(part, temperature, supply, pointer)
    threshold = comparator_offset(part, temperature, supply)
    droop = hold_droop(part, temperature)
    frozen = np.zeros(count)
    decisions = np.zeros((count, BITS))
    if random is not None:
        frozen = random.normal(0.0, frozen_noise(part, temperature), count)
        decisions = random.normal(0.0, decision_noise(part, temperature, supply), (count, BITS))
    levels = bit_levels(part, np.arange(1 << BITS), temperature)
    codes = np.zeros(count, dtype=int)
    for bit in range(BITS):
        trial = codes | (1 << (BITS - 1 - bit))
        difference = signal[bit] + frozen + droop[bit] + decisions[:, bit] - levels[trial]
        codes = np.where(difference > threshold, trial, codes)
    return codes


def code_of_level(part, level, temperature):
    """Real-valued code at which the array takes off a level, between the two codes around it."""
    codes = np.arange(1 << BITS)
    levels = bit_levels(part, codes, temperature)
    below = int(np.searchsorted(np.sort(levels), level, side="right")) - 1
    order = np.argsort(levels)
    if below < 0:
        return level / levels[order[1]]
    if below >= len(codes) - 1:
        return float(codes[-1]) + (level - levels[order[-1]]) / average_lsb(part, temperature)
    low, high = levels[order[below]], levels[order[below + 1]]
    return float(codes[order[below]]) + (level - low) / (high - low)


def average_lsb(part, temperature=27.0):
    scale = interpolate(part.comparator_temperatures, part.array_scale, temperature)
    return VREF * scale * part.weights.sum() / ((1 << BITS) - 1)


def threshold(part, temperature, supply, pointer):
    """Code at which the decision of the last bit flips without noise, as a real number."""
    signal = attenuation(part, temperature) * decision_step(part, temperature, supply, pointer)[-1]
    level = signal + hold_droop(part, temperature)[-1] - comparator_offset(part, temperature, supply)
    return code_of_level(part, level, temperature)


def fractional_code(part, temperature, supply, pointer):
    """Code of the top plates' difference at the last decision, without the comparator offset.

    This is what a conversion on transistors reads as its code plus the residue over the LSB."""
    offset = comparator_offset(part, temperature, supply) / average_lsb(part, temperature)
    return threshold(part, temperature, supply, pointer) + offset


def reading(part, temperature, supply, random=None):
    """Nine-conversion sum, one conversion at each DEM pointer."""
    return int(sum(convert(part, temperature, supply, pointer, random)[0] for pointer in range(UNITS)))


# TRIM

def search_oracle(part, temperature, random):
    """Decisions of the test mode at a forced code, each on a fresh sample, as the trim search sees them."""
    supply = transfer.TRIM_SUPPLY
    signals = [attenuation(part, temperature) * decision_step(part, temperature, supply, pointer)[-1]
               for pointer in range(UNITS)]
    levels = bit_levels(part, np.arange(1 << BITS), temperature)
    droop = hold_droop(part, temperature)[-1]
    offset = comparator_offset(part, temperature, supply)
    frozen, decision = frozen_noise(part, temperature), decision_noise(part, temperature, supply)

    def decide(pointer, code):
        noise = random.normal(0.0, frozen) + random.normal(0.0, decision)
        return int(signals[pointer] + droop + noise - levels[code] > offset)

    return decide


def trim_point(part, temperature, pointer, random=None):
    """50% threshold minus 0.5 LSB, as a conversion averages to (design review finding 9).

    With noise the trim procedure's own counted search runs against the model's comparator."""
    if random is None:
        return threshold(part, temperature, transfer.TRIM_SUPPLY, pointer) - 0.5
    return trim.point(trim.threshold(search_oracle(part, temperature, random), pointer))


def two_point_trim(part, random=None):
    """Gain and offset of T = gain sum + offset from the trim points at 30 and 100 C, 1.2 V."""
    points = {point: sum(trim_point(part, point, pointer, random) for pointer in range(UNITS))
              for point in transfer.TRIM_TEMPERATURES}
    return trim.coefficients(points)


def ideal_gain():
    """Kelvin per unit of the sum for a step of exactly UT ln 8."""
    return VREF / (UNITS * 1024 * BOLTZMANN / CHARGE * np.log(8))


def one_point_trim(part, random=None):
    """Offset at 30 C with the ideal gain."""
    total = sum(trim_point(part, ONE_POINT_TRIM, pointer, random) for pointer in range(UNITS))
    gain = ideal_gain()
    return gain, ONE_POINT_TRIM - gain * total


def read_temperature(value, gain, offset, curvature=transfer.CURVATURE):
    return transfer.temperature(value, gain, offset, curvature)


# ERROR BUDGET

def errors(part, random, coefficients=None, trim_noise=True):
    """Signed errors at the eight row points after two-point trim, and at both one-point points.

    The two-point coefficients are searched on the part, or read from a file that the trim
    procedure wrote."""
    trim_random = random if trim_noise else None
    if coefficients is None:
        gain, offset = two_point_trim(part, trim_random)
    else:
        gain, offset = trim.load_coefficients(coefficients)
    found = {}
    for supply in ROW_SUPPLIES:
        for point in ROW_TEMPERATURES:
            found[(point, supply)] = read_temperature(reading(part, point, supply, random), gain, offset) - point
    gain, offset = one_point_trim(part, trim_random)
    one_point = {point: read_temperature(reading(part, point, transfer.TRIM_SUPPLY, random), gain, offset, 0.0) - point
                 for point in ONE_POINT_TEMPERATURES}
    return found, one_point


def systematic_terms(part, curvature=transfer.CURVATURE):
    """Error in C at each row point that each systematic term leaves after the two-point trim.

    Each term is switched on alone on an ideal conversion (no noise, no quantization),
    so the terms are separable and their sum is close to the whole."""
    def trimmed(level):
        sums = [level(point, transfer.TRIM_SUPPLY) for point in transfer.TRIM_TEMPERATURES]
        gain, offset = transfer.fit_trim(sums)
        return {(point, supply): read_temperature(level(point, supply), gain, offset, curvature) - point
                for supply in ROW_SUPPLIES for point in ROW_TEMPERATURES}

    def follower(point, supply):
        return sum(attenuation(part, point) * decision_step(part, point, supply, pointer)[-1]
                   / average_lsb(part, point) - 0.5 for pointer in range(UNITS))

    def with_offset(point, supply):
        return follower(point, supply) - UNITS * comparator_offset(part, point, supply) / average_lsb(part, point)

    def with_droop(point, supply):
        return follower(point, supply) + UNITS * hold_droop(part, point)[-1] / average_lsb(part, point)

    base = trimmed(follower)
    terms = {"follower_and_supply": base}
    terms["comparator_offset"] = {key: value - base[key] for key, value in trimmed(with_offset).items()}
    terms["hold_droop"] = {key: value - base[key] for key, value in trimmed(with_droop).items()}
    return terms


def random_terms(part, temperature, supply):
    """One-sigma size in C of each random term of one reading at a row point."""
    lsb = average_lsb(part, temperature)
    gain, _ = two_point_trim(part)
    per_conversion = {
        "reset_kt_c": reset_noise(part, temperature),
        "follower_sampled": follower_noise_sample(part, temperature),
        "follower_decision": follower_noise_decision(part, temperature),
        "preamp": preamp_noise(part, temperature),
        "latch": latch_noise(part, temperature, supply),
    }
    terms = {name: gain * value / lsb * np.sqrt(UNITS) for name, value in per_conversion.items()}
    terms["quantization"] = gain * np.sqrt(UNITS / 12)
    return terms
