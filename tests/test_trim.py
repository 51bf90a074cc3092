import json
import math

import numpy as np
import pytest

from dartherm import transfer, trim

NOISE_LSB = 1.2
SLOPE = 0.18e-3


class Comparator:
    """Decision 1 while the forced code is below the threshold, with Gaussian input noise."""

    def __init__(self, thresholds, noise=0.0, seed=1):
        self.thresholds = thresholds
        self.noise = noise
        self.random = np.random.default_rng(seed)
        self.calls = 0

    def __call__(self, pointer, code):
        self.calls += 1
        disturbance = self.noise * self.random.standard_normal() if self.noise else 0.0
        return int(code < self.thresholds[pointer] + disturbance)


def spread(threshold, noise, counts):
    """Standard deviation of the counted threshold: the variance of each fraction of ones, summed over the codes."""
    variance = 0.0
    for code in range(math.floor(threshold) - 20, math.floor(threshold) + 21):
        ones = 0.5 * math.erfc((code - threshold) / (noise * math.sqrt(2)))
        variance += ones * (1 - ones) / counts
    return math.sqrt(variance)


# COUNTED SEARCH
@pytest.mark.parametrize("threshold", [430.2, 612.37, 639.5, 735.81])
def test_noisy_threshold_gives_known_point(threshold):
    counts = 400
    comparator = Comparator({0: threshold}, noise=NOISE_LSB, seed=round(threshold * 100))
    tolerance = 4 * spread(threshold, NOISE_LSB, counts)
    assert tolerance < 0.25

    found = trim.threshold(comparator, 0, counts=counts, budget=20000)
    assert found == pytest.approx(threshold, abs=tolerance)
    assert trim.point(found) == pytest.approx(threshold - 0.5, abs=tolerance)


def test_production_counts_keep_a_reading_within_budget():
    # 0.25 C at 3 sigma for a trim point carried 70 C below the 30 C point: both points add, the far one doubled
    per_pointer = spread(600.4, NOISE_LSB, trim.COUNTS)
    reading_c = 3 * per_pointer * math.sqrt(trim.POINTERS) / (trim.POINTERS * 1024 * SLOPE / transfer.VREF)
    assert reading_c * math.sqrt(2 ** 2 + 1) < 0.25


def test_trim_point_sums_nine_pointers():
    thresholds = {pointer: 600.3 + 0.4 * (pointer - 4) for pointer in range(9)}
    comparator = Comparator(thresholds, noise=NOISE_LSB, seed=3)
    tolerance = 4 * math.sqrt(9) * spread(600.3, NOISE_LSB, 1000)

    found = trim.trim_point(comparator, counts=1000, budget=20000)
    assert found == pytest.approx(sum(thresholds.values()) - 4.5, abs=tolerance)
    assert tolerance < 0.5


# NOISE-FREE SEARCH
@pytest.mark.parametrize("threshold", [0.5, 430.01, 511.99, 512.0001, 639.5, 735.99, 1022.3])
def test_noise_free_search_gives_flip_code(threshold):
    comparator = Comparator({0: threshold})
    flip = trim.flip_code(comparator, 0)
    assert flip == math.floor(threshold)
    assert comparator(0, flip) == 1 and comparator(0, flip + 1) == 0
    assert comparator.calls - 2 <= trim.FLIP_DECISIONS


def test_noise_free_counting_gives_flip_plus_half():
    comparator = Comparator({2: 612.8})
    found = trim.threshold(comparator, 2, counts=3)
    assert found == 612.5
    assert trim.point(found) == 612


def test_flip_outside_code_range_fails():
    with pytest.raises(ValueError):
        trim.flip_code(Comparator({0: 1030.0}), 0)
    with pytest.raises(ValueError):
        trim.flip_code(Comparator({0: -2.0}), 0)


# DECISION BUDGET
def test_flip_search_stops_at_its_budget():
    comparator = Comparator({0: 600.4})
    with pytest.raises(trim.BudgetExhausted):
        trim.flip_code(comparator, 0, budget=5)
    assert comparator.calls == 5


def test_counting_stops_at_its_budget():
    comparator = Comparator({0: 600.4}, noise=NOISE_LSB)
    with pytest.raises(trim.BudgetExhausted):
        trim.threshold(comparator, 0, counts=64, budget=300)
    assert comparator.calls == 300


def test_comparator_that_never_settles_stops_at_its_budget():
    random = np.random.default_rng(5)
    calls = []

    def coin(pointer, code):
        calls.append(code)
        return int(random.random() < 0.5)

    with pytest.raises(trim.BudgetExhausted):
        trim.threshold(coin, 0, counts=64, budget=2000)
    assert len(calls) == 2000


def test_decision_that_is_not_a_bit_fails():
    with pytest.raises(ValueError):
        trim.flip_code(lambda pointer, code: 0.5, 0)


# TRIM OF A LINEAR SENSOR
def test_linear_sensor_trims_to_zero_error():
    offsets = [0.3, -0.2, 0.1, -0.4, 0.25, 0.05, -0.15, 0.2, -0.15]

    def step(temperature):
        return 0.0488 + SLOPE * temperature

    def comparator(temperature, seed):
        centre = transfer.CODES * step(temperature) / transfer.VREF
        return Comparator({pointer: centre + offset for pointer, offset in enumerate(offsets)},
                          noise=NOISE_LSB, seed=seed)

    counts = 256
    points = {temperature: trim.trim_point(comparator(temperature, seed), counts=counts, budget=20000)
              for seed, temperature in enumerate(transfer.TRIM_TEMPERATURES)}
    gain, offset = trim.coefficients(points)

    # each trim point carries 3 sigma per pointer, and an end of the range 70 C away moves by twice the near point's error
    point_c = 3 * math.sqrt(9) * spread(600.3, NOISE_LSB, counts) / (9 * transfer.CODES * SLOPE / transfer.VREF)
    tolerance = point_c * math.sqrt(2 ** 2 + 1)
    assert tolerance < 0.1
    for temperature in (-40.0, 0.0, 30.0, 60.0, 100.0, 125.0):
        found = transfer.temperature(transfer.reading(step(temperature)), gain, offset, curvature=0.0)
        assert found == pytest.approx(temperature, abs=tolerance)


# COEFFICIENT FILE
def test_coefficients_round_trip(tmp_path):
    path = tmp_path / "trim.json"
    trim.write_coefficients(path, 0.0612, -273.4)
    assert trim.load_coefficients(path) == (0.0612, -273.4)


def test_missing_coefficient_file_fails(tmp_path):
    with pytest.raises(OSError):
        trim.load_coefficients(tmp_path / "absent.json")


@pytest.mark.parametrize("text", [
    "",
    "gain 0.0612\n",
    '{"gain_c": 0.0612, "offset_c": -273.4',
    '[0.0612, -273.4]',
    '{"gain_c": 0.0612, "trim_temperatures_c": [30, 100], "trim_supply_v": 1.2}',
    '{"gain_c": "fast", "offset_c": -273.4, "trim_temperatures_c": [30, 100], "trim_supply_v": 1.2}',
    '{"gain_c": NaN, "offset_c": -273.4, "trim_temperatures_c": [30, 100], "trim_supply_v": 1.2}',
    '{"gain_c": -0.0612, "offset_c": -273.4, "trim_temperatures_c": [30, 100], "trim_supply_v": 1.2}',
    '{"gain_c": 0.0612, "offset_c": -273.4, "trim_temperatures_c": [27, 100], "trim_supply_v": 1.2}',
])
def test_garbled_coefficient_file_fails(tmp_path, text):
    path = tmp_path / "trim.json"
    path.write_text(text)
    with pytest.raises(ValueError):
        trim.load_coefficients(path)


def test_coefficient_file_holds_the_fitted_trim(tmp_path):
    points = {30.0: 5200.0, 100.0: 6300.0}
    gain, offset = trim.coefficients(points)
    trim.write_coefficients(tmp_path / "trim.json", gain, offset)
    record = json.loads((tmp_path / "trim.json").read_text())
    assert record["gain_c"] == pytest.approx(70.0 / 1100.0)
    assert record["gain_c"] * 5200.0 + record["offset_c"] == pytest.approx(30.0)


# FRACTIONAL CODES OF THE TRIM BENCH
def bisected_plates(level, lsb, drift=0.0):
    """TOPD - TOPS at the forced codes of a noise-free bisection on a sample at a known level."""
    plates, below, above = [], -1, 1024
    while above - below > 1:
        code = (below + above) // 2
        plates.append((code, (level + drift * len(plates) - code) * lsb))
        if code < level:
            below = code
        else:
            above = code
    return plates, below


def test_fractional_codes_of_known_levels():
    from dartherm import trim_bench

    channel = trim_bench.Channel(None, 1.2)
    channel.plates, flip = bisected_plates(612.37, 90e-6)
    channel.residue = (612.80 - 612) * 90e-6
    conversion, search, lsb = channel.fractional_codes(612, flip)
    assert flip == 612
    assert lsb == pytest.approx(90e-6, rel=1e-9)
    assert conversion == pytest.approx(612.80, abs=1e-9)
    assert search == pytest.approx(612.37, abs=1e-9)

    # a sample that falls by 0.05 LSB a decision reads at the mean of its two readings beside the flip
    channel.plates, flip = bisected_plates(300.5, 90e-6, drift=0.05)
    readings = [code + value / 90e-6 for code, value in channel.plates if code in (flip, flip + 1)]
    _, search, _ = channel.fractional_codes(300, flip)
    assert search == pytest.approx(np.mean(readings), abs=1e-3)
    assert search > 300.5


def test_fractional_codes_without_readings_fail():
    from dartherm import trim_bench

    channel = trim_bench.Channel(None, 1.2)
    channel.residue = 0.0
    channel.plates = [(511, 1e-3), (255, 2e-3)]
    with pytest.raises(trim_bench.SimulationFailed):
        channel.fractional_codes(300, 300)
    channel.plates, flip = bisected_plates(612.37, 90e-6)
    with pytest.raises(trim_bench.SimulationFailed):
        channel.fractional_codes(612, flip + 5)
    channel.plates = [(code, value * 1e3) for code, value in channel.plates]
    with pytest.raises(trim_bench.SimulationFailed):
        channel.fractional_codes(612, flip)
