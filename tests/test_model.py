import numpy as np
import pytest

from dartherm import blocks, model, transfer

GRID = np.arange(-40.0, 126.0, 5.0)
COMPARATOR = np.array([-40.0, 60.0, 125.0])
UNIT_CURRENT = 0.5e-6


def synthetic_part(errors=None, noise=0.0, alpha=0.9, offset=0.0, frozen=0.0):
    """An ideal follower (step UT ln ratio), an exact binary array and a comparator of known offset and noise."""
    errors = np.zeros(model.UNITS) if errors is None else np.asarray(errors)
    currents = np.outer(np.ones_like(GRID), UNIT_CURRENT * (1 + errors))
    ratio = (currents.sum(axis=1) - currents[:, 0]) / currents[:, 0]
    step = model.thermal_voltage(GRID) * np.log(ratio)
    lsb = 0.87 / 1024
    zeros = np.zeros_like(GRID)
    flat = np.zeros(3)
    return model.Part(
        temperatures=GRID, step={1.08: step, 1.2: step, 1.32: step}, unit_currents=currents,
        unit_currents_alone=currents,
        weights=lsb * 2.0 ** np.arange(model.BITS), array_scale=np.ones(3), alpha_sample=np.full(3, alpha),
        plate_topd=3.5e-12, plate_tops=3.5e-12, leakage_topd=zeros, leakage_tops=zeros,
        follower_sample=zeros + (frozen / alpha) ** 2, follower_decision=zeros,
        settling_temperatures=np.array([-40.0, 125.0]), settling=np.zeros((2, model.BITS)),
        comparator_temperatures=COMPARATOR,
        preamp_offset={supply: flat + offset for supply in (1.08, 1.2, 1.32)},
        preamp_gain={supply: flat + 6.0 for supply in (1.08, 1.2, 1.32)},
        preamp_noise=flat + noise ** 2, latch_offset={supply: flat.copy() for supply in (1.08, 1.2, 1.32)},
        latch_noise=flat)


def test_dem_residual_matches_closed_form():
    errors = np.array([0.012, -0.008, 0.003, -0.015, 0.009, 0.0, -0.004, 0.011, -0.008])
    part = synthetic_part(errors - errors.mean())
    shares = 1 + (errors - errors.mean())
    point = 60.0
    ut = model.thermal_voltage(point)
    average = np.mean([model.follower_step(part, point, 1.2, pointer) for pointer in range(model.UNITS)])
    exact = ut * np.mean(np.log((shares.sum() - shares) / shares))
    assert average == pytest.approx(exact, rel=1e-9)
    square = np.mean((errors - errors.mean()) ** 2)
    assert average - ut * np.log(8) == pytest.approx(ut * 63 / 128 * square, rel=0.05)
    single = model.follower_step(part, point, 1.2, 3) - ut * np.log(8)
    assert abs(single) > 20 * abs(average - ut * np.log(8))


def test_ratio_error_has_sign_of_unit_error():
    errors = np.array([0.01, -0.01, 0, 0, 0, 0, 0, 0, 0])
    part = synthetic_part(errors)
    assert model.ratio_error(part, 27.0, 0) == pytest.approx((8 - 0.01) / (8 * 1.01) - 1, rel=1e-9)
    assert model.ratio_error(part, 27.0, 1) == pytest.approx((8 + 0.01) / (8 * 0.99) - 1, rel=1e-9)


def test_linear_sensor_trims_to_zero():
    part = synthetic_part(offset=1e-3)
    terms = model.systematic_terms(part, curvature=0.0)
    for values in terms.values():
        assert max(abs(value) for value in values.values()) < 1e-6


def test_offset_drift_is_not_trimmed():
    part = synthetic_part()
    part.preamp_offset = {supply: np.array([0.0, 0.0, 0.0]) for supply in (1.2, 1.08)}
    part.preamp_offset[1.32] = np.array([1e-4, 1e-4, 1e-4])
    terms = model.systematic_terms(part, curvature=0.0)["comparator_offset"]
    lsb = model.VREF * part.weights[0]
    gain, _ = model.two_point_trim(part)
    assert gain == pytest.approx(model.ideal_gain() * 0.87 / 0.9, rel=1e-3)
    expected = -gain * model.UNITS * 1e-4 / lsb
    assert terms[(125.0, 1.32)] == pytest.approx(expected, rel=0.02)
    assert terms[(125.0, 1.08)] == pytest.approx(0.0, abs=1e-6)


def test_latch_offset_is_taken_at_each_supply():
    part = synthetic_part()
    part.latch_offset[1.08] = np.array([6e-4, 6e-4, 6e-4])
    part.latch_offset[1.32] = np.array([-3e-4, -3e-4, -3e-4])
    assert model.comparator_offset(part, 60.0, 1.08) == pytest.approx(1e-4, rel=1e-9)
    assert model.comparator_offset(part, 60.0, 1.32) == pytest.approx(-0.5e-4, rel=1e-9)
    assert model.comparator_offset(part, 60.0, 1.2) == pytest.approx(0.0, abs=1e-15)
    shift = model.threshold(part, 60.0, 1.2, 0) - model.threshold(part, 60.0, 1.08, 0)
    assert shift == pytest.approx(1e-4 / model.average_lsb(part, 60.0), rel=1e-6)


def test_fractional_code_leaves_out_the_offset():
    part = synthetic_part(offset=2e-4)
    lsb = model.average_lsb(part, 60.0)
    shift = model.fractional_code(part, 60.0, 1.2, 0) - model.threshold(part, 60.0, 1.2, 0)
    assert shift == pytest.approx(2e-4 / lsb, rel=1e-6)
    assert shift == pytest.approx(2.35, abs=0.01)
    plain = synthetic_part()
    assert model.fractional_code(part, 60.0, 1.2, 0) == pytest.approx(model.threshold(plain, 60.0, 1.2, 0), abs=1e-9)


def test_settling_moves_the_last_decisions():
    # VS still 0.2 LSB short of its level at the MSB, settled from the third bit on: the code
    # follows the last decision, and a level just below a code boundary stays there.
    part = synthetic_part()
    lsb = model.average_lsb(part, 60.0)
    late = np.zeros(model.BITS)
    late[-1] = 0.3 * lsb / 0.9
    part.settling = np.array([late, late])
    plain = synthetic_part()
    shift = model.threshold(part, 60.0, 1.2, 0) - model.threshold(plain, 60.0, 1.2, 0)
    assert shift == pytest.approx(0.3, rel=1e-3)
    assert model.settling(part, 60.0)[-1] == pytest.approx(late[-1], rel=1e-12)
    part.settling = np.array([late, -late])
    assert model.settling(part, -40.0 + 165.0 / 2)[-1] == pytest.approx(0.0, abs=1e-15)


def test_codes_are_floor_of_threshold():
    part = synthetic_part()
    for point in (-40.0, 30.0, 125.0):
        level = model.threshold(part, point, 1.2, 0)
        assert model.convert(part, point, 1.2, 0)[0] == int(np.floor(level))


def test_dithered_reading_averages_to_trim_estimator():
    # With one LSB of noise a sum of nine codes averages 9 x - 4.5, which the trim
    # point x - 0.5 of each pointer reproduces (design review finding 9).
    part = synthetic_part(noise=0.87e-4)
    random = np.random.default_rng(7)
    codes = model.convert(part, 60.0, 1.2, 0, random, count=20000)
    expected = model.trim_point(part, 60.0, 0)
    assert codes.mean() == pytest.approx(expected, abs=0.03)
    assert codes.mean() - model.threshold(part, 60.0, 1.2, 0) == pytest.approx(-0.5, abs=0.03)


def test_population_has_known_three_sigma():
    # Noise frozen at sampling dithers the whole conversion, so each code is the floor of the
    # threshold plus one draw, and a reading of nine codes has a spread known in closed form.
    frozen = 2 * 0.87e-4
    part = synthetic_part(frozen=frozen)
    found = []
    for seed in range(300):
        errors, _ = model.errors(part, np.random.default_rng(seed), trim_noise=False)
        found.append(errors[(125.0, 1.32)])
    lsb = 0.87 * model.VREF / 1023
    reset = 2 * model.BOLTZMANN * (125 + model.KELVIN) / 3.5e-12
    code_sigma = np.sqrt((frozen ** 2 + reset) / lsb ** 2 + 1 / 12)
    gain, _ = model.two_point_trim(part)
    expected = 3 * gain * np.sqrt(model.UNITS) * code_sigma
    assert expected == pytest.approx(1.143, abs=0.01)
    assert 3 * np.std(found) == pytest.approx(expected, rel=0.12)


def test_missing_table_fails(tmp_path):
    with pytest.raises(blocks.SimulationError):
        blocks.read_table(tmp_path / "steps.txt", ["vs"])


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "steps.txt"
    path.write_text(" temp-sweep vs\n-4.0e+01 4.4e-01\n-3.5e+01 nan\n")
    with pytest.raises(blocks.SimulationError):
        blocks.read_table(path, ["vs"])
    path.write_text(" temp-sweep vs\n-4.0e+01 4.4e-01\n-3.5e+01 0.4x\n")
    with pytest.raises(blocks.SimulationError):
        blocks.read_table(path, ["vs"])
    path.write_text(" temp-sweep vcm\n-4.0e+01 4.4e-01\n")
    with pytest.raises(blocks.SimulationError):
        blocks.read_table(path, ["vs"])


def test_echoed_values_must_appear_once():
    log = "weight_0 = 8.5e-4\nweight_1 = 1.7e-3\nweight_1 = 1.7e-3\nweight_2 = nan\n"
    assert blocks.read_values(log, ["weight_0"]) == {"weight_0": 8.5e-4}
    with pytest.raises(blocks.SimulationError):
        blocks.read_values(log, ["weight_1"])
    with pytest.raises(blocks.SimulationError):
        blocks.read_values(log, ["weight_2"])
    with pytest.raises(blocks.SimulationError):
        blocks.read_values(log, ["weight_3"])


def test_latch_noise_known_value():
    # 4 kT / 1e-14 s*S at 27 C is (1.29 mV)^2, and the reset term of 5 fF adds 2 kT C / area^2
    energy = model.BOLTZMANN * (27 + model.KELVIN)
    value = blocks.latch_noise(27.0, 1e-14, 5e-15 * blocks.LATCH_WINDOW_VOLTS)
    assert value == pytest.approx(4 * energy / 1e-14 + 2 * energy * 5e-15 / 1e-28, rel=1e-9)
    assert np.sqrt(4 * energy / 1e-14) == pytest.approx(1.287e-3, rel=1e-3)


def test_cds_weight():
    frequency = np.array([0.0, 1 / 4e-6, 1 / 2e-6, 1e9])
    weight = blocks.cds_half_weight(frequency, 2e-6)
    assert weight == pytest.approx([0.0, 2.0, 0.0, 1.0], abs=1e-12)


EXTRACTED_LATCH = """.subckt dt_latch VDD VSS INP INN CLK DEC
X1 tail INN xb VDD sg13_lv_pmos w=4u l=0.5u
X5 xa INP tail VDD sg13_lv_pmos w=4u l=0.5u
X6 tail reset VDD VDD sg13_lv_pmos w=1.5u l=1u
X7 tail INP xa VDD sg13_lv_pmos w=4u l=0.5u
X12 oa ob xa VDD sg13_lv_pmos w=4u l=0.5u
X15 xa INP tail VDD sg13_lv_pmos w=4u l=0.5u
X16 tail INP xa VDD sg13_lv_pmos w=4u l=0.5u
X20 xa INP xa VDD sg13_lv_pmos w=4u l=0.5u
.ends
"""


def test_latch_devices_counts_every_finger_either_way_round(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED_LATCH)
    devices, drain = blocks.latch_devices(netlist)
    assert devices == ["x5", "x7", "x15", "x16"]
    assert drain == "xa"


def test_latch_devices_on_two_drains_fail(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED_LATCH.replace("X16 tail INP xa", "X16 tail INP xb"))
    with pytest.raises(blocks.SimulationError):
        blocks.latch_devices(netlist)
    netlist.write_text(EXTRACTED_LATCH.replace(" INP ", " INQ "))
    with pytest.raises(blocks.SimulationError):
        blocks.latch_devices(netlist)
