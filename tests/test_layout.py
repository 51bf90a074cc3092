import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "layout"))
import dt_sensor  # noqa: E402

TOLERANCE_UM = 0.01


def centroid_offsets(placed):
    """Offset of every unit's centroid from the centre of all placed unit devices, in um."""
    units = {}
    for device in placed:
        units.setdefault(device["unit"], []).append((device["x"], device["y"]))
    if sorted(units) != list(range(dt_sensor.UNITS)):
        raise ValueError(f"units placed: {sorted(units)}")
    for unit, places in units.items():
        if len(places) != dt_sensor.STAGES:
            raise ValueError(f"unit {unit} has {len(places)} devices")
    every = [place for places in units.values() for place in places]
    centre_x = sum(x for x, _ in every) / len(every)
    centre_y = sum(y for _, y in every) / len(every)
    return {unit: (sum(x for x, _ in places) / len(places) - centre_x,
                   sum(y for _, y in places) / len(places) - centre_y)
            for unit, places in units.items()}


def worst_offset(placed):
    return max(max(abs(dx), abs(dy)) for dx, dy in centroid_offsets(placed).values())


@pytest.fixture(scope="module")
def placed():
    return dt_sensor.draw(write=False)[1]


def test_grid_holds_every_stage_once(placed):
    assert len(placed) == dt_sensor.UNITS * dt_sensor.STAGES
    for unit in range(dt_sensor.UNITS):
        stages = sorted(device["stage"] for device in placed if device["unit"] == unit)
        assert stages == list(range(dt_sensor.STAGES))
    for row in range(dt_sensor.STAGES):
        assert sorted(device["unit"] for device in placed if device["row"] == row) == list(range(dt_sensor.UNITS))


def test_every_unit_centred_on_the_grid(placed):
    assert worst_offset(placed) < TOLERANCE_UM


def test_rotated_last_rows_are_caught():
    grid = [[(column - row) % dt_sensor.UNITS for column in range(dt_sensor.UNITS)] for row in range(dt_sensor.STAGES)]
    offsets = centroid_offsets(dt_sensor.draw(grid, write=False)[1])
    # Three extra rotations spread the column centroids from 3.25 to 4.75 pitches.
    spread = max(dx for dx, _ in offsets.values()) - min(dx for dx, _ in offsets.values())
    assert spread == pytest.approx(1.5 * dt_sensor.PITCH_X, rel=1e-6)


@pytest.mark.parametrize("first, second", [(0, 1), (1, 0)])
def test_two_exchanged_devices_are_caught(first, second):
    grid = dt_sensor.arrangement()
    row = grid[0]
    a, b = row.index(first), row.index(second)
    row[a], row[b] = row[b], row[a]
    offsets = centroid_offsets(dt_sensor.draw(grid, write=False)[1])
    shift = abs(a - b) * dt_sensor.PITCH_X / dt_sensor.STAGES
    assert offsets[first][0] == pytest.approx(-offsets[second][0], abs=TOLERANCE_UM)
    assert abs(offsets[first][0]) == pytest.approx(shift, abs=TOLERANCE_UM)
    assert worst_offset(dt_sensor.draw(grid, write=False)[1]) > TOLERANCE_UM


def test_missing_or_foreign_devices_fail(placed):
    with pytest.raises(ValueError):
        centroid_offsets(placed[1:])
    with pytest.raises(ValueError):
        centroid_offsets(placed + [dict(placed[0], unit=dt_sensor.UNITS)])
    with pytest.raises(ValueError):
        centroid_offsets([])
