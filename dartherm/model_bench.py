import os
import resource
import sys

import numpy as np

from dartherm import blocks, model, transfer, trim


def report(part, random, folder):
    # The part's coefficients go through a file, as they go from the tester to the host.
    coefficients = folder / "trim.json"
    trim.write_coefficients(coefficients, *model.two_point_trim(part, random))
    errors, one_point = model.errors(part, random, coefficients)
    for (point, supply), error in errors.items():
        print(f"error_{transfer.label(point, supply)}_c = {error:.4f}")
    for point, error in one_point.items():
        print(f"one_point_{transfer.label(point, 1.2)[:-5]}_c = {error:.4f}")

    # TERMS
    constant, ptat, rest = model.offset_constant_and_ptat(part)
    print(f"offset_constant_mv = {constant * 1e3:.4f}")
    print(f"offset_ptat_uv_per_k = {ptat * 1e6:.4f}")
    print(f"offset_beyond_ptat_uv = {rest * 1e6:.3f}")
    for pointer in range(model.UNITS):
        print(f"ratio_error_p{pointer}_pct = {100 * model.ratio_error(part, -40.0, pointer):.4f}")
    for point, value in zip(part.comparator_temperatures, part.alpha_sample):
        print(f"attenuation_{transfer.label(point, 1.2)[:-5]}c = {value:.5f}")
    print(f"dac_attenuation = {model.dac_attenuation(part):.5f}")
    steps = model.code_steps(part)
    print(f"dac_step_min_lsb = {steps.min():.4f}")
    print(f"dac_step_max_lsb = {steps.max():.4f}")
    for supply in (1.08, 1.2, 1.32):
        print(f"preamp_gain_125c_{transfer.label(125.0, supply)[4:]} = {part.preamp_gain[supply][-1]:.3f}")
    for point in part.settling_temperatures:
        drift = model.settling(part, point) * model.attenuation(part, point) / model.average_lsb(part, point)
        print(f"settling_msb_{transfer.label(point, 1.2)[:-5]}c_lsb = {drift[0]:.4f}")
        print(f"settling_last_bit_{transfer.label(point, 1.2)[:-5]}c_lsb = {drift[-1]:.4f}")
    systematic = model.systematic_terms(part)
    for name, values in systematic.items():
        for (point, supply), value in values.items():
            print(f"term_{name}_{transfer.label(point, supply)}_c = {value:.4f}")
    for supply in model.ROW_SUPPLIES:
        for point in model.ROW_TEMPERATURES:
            for name, value in model.random_terms(part, point, supply).items():
                print(f"sigma_{name}_{transfer.label(point, supply)}_c = {value:.4f}")
            print(f"droop_last_bit_{transfer.label(point, supply)}_uv = {model.hold_droop(part, point)[-1] * 1e6:.3f}")


CURVE_TEMPERATURES = np.arange(-40.0, 126.0, 5.0)


def write_curves(part, random, path):
    """Code and error after trim over temperature, one reading each, for the datasheet's plots."""
    gain, offset = model.two_point_trim(part, random)
    rows = []
    for point in CURVE_TEMPERATURES:
        code = np.mean([model.threshold(part, point, 1.2, pointer) for pointer in range(model.UNITS)])
        errors = [model.read_temperature(model.reading(part, point, supply, random), gain, offset) - point
                  for supply in (1.08, 1.2, 1.32)]
        rows.append([point, code] + errors)
    header = "temperature code_1v20 error_1v08 error_1v20 error_1v32"
    np.savetxt(path, np.array(rows), fmt="%.5f", header=header, comments="")


def main():
    seed = os.environ.get("SIGNOFF_SEED", "")
    try:
        part = blocks.simulate()
    except blocks.SimulationError as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1
    # Without mismatch signoff gives no seed, and the draws start from zero.
    random = np.random.default_rng(int(seed) if seed.isdigit() else 0)
    folder = blocks.environment()[0]
    report(part, random, folder)
    write_curves(part, random, folder / "curves.txt")
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(usage.ru_utime + usage.ru_stime for usage in used):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
