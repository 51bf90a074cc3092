import json
import math
from pathlib import Path

from dartherm import transfer

POINTERS = transfer.CONVERSIONS
CODES = transfer.CODES

# The flip search halves 1025 candidate positions (below code 0 to above code 1023), so it needs
# 11 decisions at most.
FLIP_DECISIONS = math.ceil(math.log2(CODES + 1))

# Production counting: decisions per code, codes on either side of the coarse flip, and a bound on
# all decisions of one pointer, window widening included. With the noise budget's 1.2 LSB at the
# comparator, 64 decisions a code leave 0.1 LSB rms on each pointer's threshold (computed, not
# simulated), so a trim point carries 0.12 C at 3 sigma once extrapolated to -40 C, inside the
# 0.25 C that the error budget gives it.
COUNTS = 64
WINDOW = 6
POINTER_BUDGET = 2000


class BudgetExhausted(RuntimeError):
    """The search used its whole decision count before it found the threshold."""


class Counted:
    """Decision oracle that refuses any decision beyond a fixed count."""

    def __init__(self, decide, budget):
        if budget < 1:
            raise ValueError(f"decision budget of {budget}")
        self.decide = decide
        self.budget = budget
        self.used = 0

    def __call__(self, pointer, code):
        if self.used >= self.budget:
            raise BudgetExhausted(f"{self.used} decisions used at pointer {pointer}")
        self.used += 1
        decision = self.decide(pointer, code)
        if decision not in (0, 1):
            raise ValueError(f"decision {decision!r} at pointer {pointer}, code {code}")
        return int(decision)


# NOISE-FREE SEARCH
def flip_code(decide, pointer=0, budget=FLIP_DECISIONS):
    """Code c with decision 1 at c and 0 at c + 1, one decision per code, bisecting as the SAR does."""
    counted = decide if isinstance(decide, Counted) else Counted(decide, budget)
    below, above = -1, CODES
    while above - below > 1:
        code = (below + above) // 2
        if counted(pointer, code):
            below = code
        else:
            above = code
    if below < 0 or above >= CODES:
        raise ValueError(f"no flip inside codes 0 to {CODES - 1} at pointer {pointer}")
    return below


def flip_threshold(decide, pointer=0, budget=FLIP_DECISIONS):
    """50% threshold of a noise-free comparator, taken half an LSB above its flip code."""
    return flip_code(decide, pointer, budget) + 0.5


# COUNTED SEARCH
def fraction_of_ones(counted, pointer, code, counts):
    return sum(counted(pointer, code) for _ in range(counts)) / counts


def threshold(decide, pointer, counts=COUNTS, window=WINDOW, budget=POINTER_BUDGET):
    """50% threshold in LSB of one pointer, from decisions counted at codes around a coarse flip.

    Every decision should come from a fresh sample, so that the noise frozen at sampling averages
    out along with the comparator's own.

    The window is widened until every decision at its lowest code is 1 and every decision at its
    highest code is 0. The sum of the fractions of ones then counts the codes below the threshold,
    so the threshold is the window's lowest code less half an LSB plus that sum. This is the median
    of any symmetric noise, and c + 0.5 for a noise-free flip at c.
    """
    counted = Counted(decide, budget)
    coarse = flip_code(counted, pointer)

    low, high = max(coarse - window, 0), min(coarse + window + 1, CODES - 1)
    fractions = {code: fraction_of_ones(counted, pointer, code, counts) for code in range(low, high + 1)}
    while fractions[low] < 1.0:
        if low == 0:
            raise ValueError(f"decisions at code 0 are not all 1 at pointer {pointer}")
        low -= 1
        fractions[low] = fraction_of_ones(counted, pointer, low, counts)
    while fractions[high] > 0.0:
        if high == CODES - 1:
            raise ValueError(f"decisions at code {high} are not all 0 at pointer {pointer}")
        high += 1
        fractions[high] = fraction_of_ones(counted, pointer, high, counts)

    return low - 0.5 + sum(fractions.values())


def point(threshold_lsb):
    """Trim point of one pointer: a conversion returns the floor of its threshold, which averages half an LSB lower."""
    return threshold_lsb - 0.5


def trim_point(decide, counts=COUNTS, window=WINDOW, budget=POINTER_BUDGET):
    """Trim point in units of a reading, summed over the nine pointers."""
    return sum(point(threshold(decide, pointer, counts, window, budget)) for pointer in range(POINTERS))


# TRIM COEFFICIENTS
def coefficients(points):
    """Gain and offset of T = a·sum + b from the trim points by trim temperature."""
    return transfer.fit_trim([points[temperature] for temperature in transfer.TRIM_TEMPERATURES])


def write_coefficients(path, gain, offset):
    record = {"gain_c": gain, "offset_c": offset,
              "trim_temperatures_c": list(transfer.TRIM_TEMPERATURES), "trim_supply_v": transfer.TRIM_SUPPLY}
    Path(path).write_text(json.dumps(record, indent=2) + "\n")


def load_coefficients(path):
    """Gain and offset from a coefficient file; a missing, garbled or foreign file raises."""
    record = json.loads(Path(path).read_text())
    if not isinstance(record, dict):
        raise ValueError(f"{path}: not a coefficient record")
    try:
        gain, offset = float(record["gain_c"]), float(record["offset_c"])
        temperatures = tuple(float(value) for value in record["trim_temperatures_c"])
        supply = float(record["trim_supply_v"])
    except (KeyError, TypeError, ValueError) as failure:
        raise ValueError(f"{path}: {failure}") from None
    if temperatures != transfer.TRIM_TEMPERATURES or supply != transfer.TRIM_SUPPLY:
        raise ValueError(f"{path}: trimmed at {temperatures} C and {supply} V")
    if not (math.isfinite(gain) and math.isfinite(offset)) or gain <= 0:
        raise ValueError(f"{path}: gain {gain}, offset {offset}")
    return gain, offset
