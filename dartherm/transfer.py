import math
import os
import sys
from pathlib import Path

TRIM_TEMPERATURES = (30.0, 100.0)
TRIM_SUPPLY = 1.2
TEMPERATURES = (-40.0, 0.0, 30.0, 60.0, 100.0, 125.0)
SUPPLIES = (1.08, 1.2, 1.32)
CONVERSIONS = 9
CODES = 1024
VREF = 0.1

# Fixed second-order correction in 1/C, common to every part and never fitted
# per corner or part. It is fit_curvature of the linearity bench at tt, 1.2 V,
# with the 1 uA bias (signoff sim benches/runs.toml linearity --corner tt). The
# 4 uA bias fits 1.2e-6 in the same run, which moves no residual at tt, slow or
# fast by more than 0.001 C, so the constant was kept.
CURVATURE = 1.7e-6

STEP_RANGE = (0.02, 0.15)


def reading(step):
    """Nine-conversion sum that a follower step in volts gives on average."""
    return CONVERSIONS * (CODES * step / VREF - 0.5)


def fit_trim(readings, temperatures=TRIM_TEMPERATURES):
    """Gain and offset of the linear trim through two (reading, temperature) points."""
    (low, high), (cold, hot) = readings, temperatures
    if high == low:
        raise ValueError("both trim readings are equal")
    gain = (hot - cold) / (high - low)
    return gain, cold - gain * low


def temperature(value, gain, offset, curvature=CURVATURE):
    """Temperature in C from a reading, with the fixed correction that vanishes at both trim points."""
    linear = gain * value + offset
    cold, hot = TRIM_TEMPERATURES
    return linear + curvature * (linear - cold) * (linear - hot)


def load_steps(path):
    """Steps in volts by supply and temperature, from the table that benches/linearity.sp writes."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path}: no steps")
    header, rows = lines[0], lines[1:]
    supplies = []
    for name in header[1:]:
        if not name.startswith("step_") or not name[5:].isdigit():
            raise ValueError(f"{path}: unexpected column {name}")
        supplies.append(int(name[5:]) / 100)
    table = {supply: {} for supply in supplies}
    for row in rows:
        if len(row) != len(header):
            raise ValueError(f"{path}: row of {len(row)} values under {len(header)} columns")
        values = [float(value) for value in row]
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}: value that is not finite")
        for supply, step in zip(supplies, values[1:]):
            if not STEP_RANGE[0] < step < STEP_RANGE[1]:
                raise ValueError(f"{path}: step of {step} V at {values[0]} C and {supply} V")
            table[supply][round(values[0], 3)] = step
    return table


def trim_points(table):
    """Readings at both trim temperatures and the trim supply."""
    if TRIM_SUPPLY not in table:
        raise ValueError(f"no steps at the trim supply of {TRIM_SUPPLY} V")
    try:
        return [reading(table[TRIM_SUPPLY][point]) for point in TRIM_TEMPERATURES]
    except KeyError as missing:
        raise ValueError(f"no step at the trim temperature {missing} C") from None


def residuals(table, curvature=CURVATURE):
    """Error in C at every supply and temperature of the table after the two-point trim."""
    gain, offset = fit_trim(trim_points(table))
    return {supply: {point: temperature(reading(step), gain, offset, curvature) - point
                     for point, step in steps.items()}
            for supply, steps in table.items()}


def fit_curvature(table):
    """Least-squares correction that removes the residual at the trim supply, for setting CURVATURE once."""
    linear = residuals(table, curvature=0.0)[TRIM_SUPPLY]
    cold, hot = TRIM_TEMPERATURES
    shape = {point: (point - cold) * (point - hot) for point in linear}
    weight = sum(value * value for value in shape.values())
    if weight == 0:
        raise ValueError("no temperature away from the trim points")
    return -sum(linear[point] * shape[point] for point in linear) / weight


def worst(errors):
    """Signed error of largest size, over every supply and temperature."""
    values = [value for by_point in errors.values() for value in by_point.values()]
    if not values:
        raise ValueError("no errors to compare")
    return max(values, key=abs)


def label(point, supply):
    name = f"m{-point:g}" if point < 0 else f"{point:g}"
    return f"{name}_{int(supply)}v{round(supply * 100) % 100:02d}"


def main(argv):
    if len(argv) > 1:
        path = Path(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / "steps.txt"
    else:
        print("usage: python3 -m dartherm.transfer [STEPS]", file=sys.stderr)
        return 2
    try:
        table = load_steps(path)
        errors = residuals(table)
        for supply in SUPPLIES:
            for point in TEMPERATURES:
                step = table[supply][point]
                print(f"step_{label(point, supply)}_mv = {1e3 * step:.4f}")
                print(f"residual_{label(point, supply)}_c = {errors[supply][point]:.3f}")
        print(f"residual_worst_c = {worst(errors):.3f}")
        print(f"curvature_fit_per_c = {fit_curvature(table):.4e}")
    except (OSError, ValueError, KeyError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
