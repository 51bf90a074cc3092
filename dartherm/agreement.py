import os
import re
import subprocess
import sys
from pathlib import Path

from dartherm import blocks, model

CHANNEL = blocks.ROOT / "benches" / "channel.sp"
SUPPLY = "VDD vdd_source 0 {vdd}"

# The supply ramps up over the first 200 ns, before reset is released, and the settle count gives the
# bias 20 us to start. At a full-supply operating point every logic output is low, so no unit feeds
# the follower, and at tt and -40 C the transient cannot solve that state.
RAMP = "VDD vdd_source 0 pwl(0 0 200n {vdd})"
POINTER = 0


def rooted(text):
    """A deck's text with $ROOT filled in, and the bench's own include files put in place."""
    lines = []
    for line in text.replace("$ROOT", str(blocks.ROOT)).splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].endswith(".inc"):
            lines += rooted(Path(words[1]).read_text()).splitlines()
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def channel_deck(header, netlist):
    """The channel deck from a supply ramp, with the run's models and cells as signoff would give them."""
    text = CHANNEL.read_text()
    if text.count(SUPPLY) != 1:
        raise blocks.SimulationError(f"{CHANNEL.name}: no single supply line '{SUPPLY}'")
    lines = rooted(text.replace(SUPPLY, RAMP)).splitlines()
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"


def transistor_code(folder, header, netlist):
    deck = folder / "channel.sp"
    deck.write_text(channel_deck(header, netlist))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "channel.log").write_text(log)
    if result.returncode != 0 or re.search(r"^error", log, flags=re.M | re.I):
        raise blocks.SimulationError("channel: the conversion did not complete")
    values = blocks.read_values(log, ["code", "fractional_code", "step_mv", "vs_drift_lsb"])
    if values["code"] != int(values["code"]):
        raise blocks.SimulationError("channel: the code is not an integer")
    return values


def main():
    try:
        temperature = float(os.environ["SIGNOFF_TEMP"])
        supply = round(float(os.environ["SIGNOFF_VDD"]), 2)
        if supply not in blocks.SUPPLY_KEYS:
            raise blocks.SimulationError(f"no model at {supply} V")
        folder, header, netlist = blocks.environment()
        measured = transistor_code(folder, header, netlist)
        part = blocks.simulate()
    except (KeyError, ValueError) as failure:
        print(f"error: no corner temperature or supply: {failure}", file=sys.stderr)
        return 1
    except blocks.SimulationError as failure:
        print(f"error: {failure}", file=sys.stderr)
        return 1

    code = int(model.convert(part, temperature, supply, POINTER)[0])
    level = model.threshold(part, temperature, supply, POINTER)
    step = model.follower_step(part, temperature, supply, POINTER)
    print(f"transistor_code = {int(measured['code'])}")
    print(f"model_code = {code}")
    print(f"model_error_lsb = {int(measured['code']) - code}")
    print(f"transistor_fractional_code = {measured['fractional_code']:.3f}")
    print(f"model_threshold = {level:.3f}")
    print(f"transistor_step_mv = {measured['step_mv']:.4f}")
    print(f"model_step_mv = {1e3 * step:.4f}")
    print(f"model_droop_uv = {1e6 * model.hold_droop(part, temperature)[-1]:.3f}")
    print(f"vs_drift_lsb = {measured['vs_drift_lsb']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
