import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

from dartherm import model

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"

SUPPLY_KEYS = {1.32: 0, 1.2: 1, 1.08: 2}
COMPARATOR_TEMPERATURES = (-40.0, 60.0, 125.0)
LEAKAGE_TEMPERATURES = (-40.0, 0.0, 30.0, 60.0, 100.0, 125.0)
SETTLING_TEMPERATURES = (-40.0, 125.0)
SETTLED_TIME = 20e-6
LATCH_WINDOW_VOLTS = 0.35
LATCH_SEARCH_SPAN = 0.04
LATCH_SEARCH_STEPS = 10
LATCH_SUPPLY_WINDOW = 0.00125
LATCH_SUPPLIES = (1.2, 1.08, 1.32)
LATCH_SUPPLY_TEMPERATURES = (-40.0, 125.0)


class SimulationError(RuntimeError):
    pass


# RUNNING DECKS

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
    return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]


def run_deck(template, folder, substitutions):
    """Fill a deck of benches/model/, run ngspice on it in folder, return its log."""
    text = (DECKS / template).read_text()
    for key, value in substitutions.items():
        text = text.replace(f"@{key}@", str(value))
    if "@" in re.sub(r"@n\.|@\w+\[", "", text.split(".control")[0]):
        raise SimulationError(f"{template}: a placeholder was left unfilled")
    deck = folder / template
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / (deck.stem + ".log")).write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{template}: ngspice exited with {result.returncode}")
    for line in log.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "simulation interrupted" in lowered or "timestep too small" in lowered:
            raise SimulationError(f"{template}: {line.strip()}")
    return log


def tag_of(point):
    return f"{point:g}".replace("-", "m")


# READING OUTPUTS

def read_table(path, columns):
    """Columns of a wrdata file with single scale and vector names, each checked for finite values."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path.name}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise SimulationError(f"{path.name}: no rows")
    header = lines[0]
    if header[1:] != list(columns):
        raise SimulationError(f"{path.name}: columns {header[1:]} where {list(columns)} were expected")
    try:
        rows = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError:
        raise SimulationError(f"{path.name}: a value is not a number") from None
    if rows.shape[1] != len(header) or not np.all(np.isfinite(rows)):
        raise SimulationError(f"{path.name}: a row is short or holds a value that is not finite")
    return rows


def read_values(log, names):
    """Values echoed as 'name = number' in a log; each must appear exactly once."""
    found = {}
    for name in names:
        matches = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", log, flags=re.M)
        if len(matches) != 1:
            raise SimulationError(f"{name}: printed {len(matches)} times")
        try:
            value = float(matches[0])
        except ValueError:
            raise SimulationError(f"{name}: '{matches[0]}' is not a number") from None
        if not math.isfinite(value):
            raise SimulationError(f"{name}: not finite")
        found[name] = value
    return found


def integrate(frequency, density):
    return float(trapezoid(density, frequency))


def cds_half_weight(frequency, interval):
    """Half of the correlated double sampling weight 4 sin^2(pi f T), its mean above 2/T."""
    weight = 2 * np.sin(np.pi * frequency * interval) ** 2
    return np.where(frequency <= 2 / interval, weight, 1.0)


# SENSOR

def sensor(folder, header, netlist):
    run_deck("sensor.sp", folder, {"HEADER": header, "NETLIST": netlist, "ROOT": ROOT})
    units = [f"unit{unit}" for unit in range(model.UNITS)]
    single = read_table(folder / "temperature_0.txt", ["vs", "vcm", "pbias"] + units)
    eight = read_table(folder / "temperature_1.txt", ["vs", "vcm", "pbias"] + units)
    coarse = read_table(folder / "temperature_2.txt", ["vs", "vcm", "pbias"] + units)
    temperatures = single[:, 0]
    if not np.allclose(temperatures, eight[:, 0]) or len(temperatures) != 34 \
            or not np.allclose(coarse[:, 0], np.arange(-40.0, 126.0, 15.0)):
        raise SimulationError("sensor: the temperature sweeps are not the expected ones")
    other = np.column_stack([temperatures] + [np.interp(temperatures, coarse[:, 0], coarse[:, column])
                                              for column in range(1, coarse.shape[1])])
    step = {1.2: single[:, 1] - eight[:, 1]}

    # Unit 0 is at the 8I level in the dump of the unit 1 sweep, unit 1 at the I level in it.
    # The others take the mean drain term of these two.
    currents = eight[:, 4:].copy()
    currents[:, 0] = other[:, 4]
    alone = currents.copy()
    alone[:, 0] = single[:, 4]
    alone[:, 1] = other[:, 5]
    drain = (alone[:, 0] / currents[:, 0] + alone[:, 1] / currents[:, 1]) / 2
    alone[:, 2:] = currents[:, 2:] * drain[:, None]
    if np.any(currents < 0.05e-6) or np.any(currents > 5e-6) or np.any(np.abs(drain - 1) > 0.05):
        raise SimulationError("sensor: a unit current is out of range")

    ends = {}
    for point in ("-40", "125"):
        levels = read_table(folder / f"supply_0_{point}.txt", ["vs"])
        lower = read_table(folder / f"supply_1_{point}.txt", ["vs"])
        if len(levels) != 3 or not np.allclose(levels[:, 0], [1.32, 1.2, 1.08]):
            raise SimulationError(f"sensor: supply sweep at {point} C is not 1.32, 1.2, 1.08 V")
        ends[point] = levels[:, 1] - lower[:, 1]
    for supply, index in SUPPLY_KEYS.items():
        if supply == 1.2:
            continue
        shift = [ends[point][index] - ends[point][SUPPLY_KEYS[1.2]] for point in ("-40", "125")]
        step[supply] = step[1.2] + np.interp(temperatures, [-40.0, 125.0], shift)
    for supply, values in step.items():
        if np.any(values < 0.02) or np.any(values > 0.15):
            raise SimulationError(f"sensor: step out of range at {supply} V")

    # Each state takes half of the CDS weight of the last decision's interval.
    noise = {}
    interval = model.HOLD_TIMES[-1]
    for state in (0, 1):
        variances = []
        for point in ("-40", "125"):
            spectrum = read_table(folder / f"noise_{state}_{point}.txt", ["onoise_spectrum"])
            if len(spectrum) < 70:
                raise SimulationError(f"sensor: short noise spectrum in state {state} at {point} C")
            frequency, density = spectrum[:, 0], spectrum[:, 1] ** 2
            variances.append(integrate(frequency, density * cds_half_weight(frequency, interval)))
        noise[state] = np.interp(temperatures, [-40.0, 125.0], variances)

    bias = {"vcm": single[:, 2], "pbias": single[:, 3]}
    return temperatures, step, (currents, alone), noise, bias


# SETTLING

def settling(folder, header, netlist):
    """Step at each decision less the settled step, by temperature and bit, at 1.2 V.

    The plates are released in the I state, the 8I state follows a cycle later, and VS is read at
    each decision and again 20 us on, where it has settled."""
    times = [model.HOLD_TIMES[bit] for bit in range(model.BITS)]
    lines = []
    for point in SETTLING_TEMPERATURES:
        tag = tag_of(point)
        lines += [f"option temp = {point:g}", f"tran 2n {SETTLED_TIME:.4g} 0 50n",
                  "let level = -1", f"meas tran level find v(vs) at={SETTLED_TIME:.4g}",
                  f'echo "vs_settled_{tag} = $&level"']
        for bit, time in enumerate(times):
            lines += ["let level = -1", f"meas tran level find v(vs) at={time:.4g}",
                      f'echo "vs_decision_{tag}_{bit} = $&level"']
    log = run_deck("settling.sp", folder, {"HEADER": header, "NETLIST": netlist, "POINTS": "\n".join(lines) + "\n"})

    # The level that VS settles to is read in the same run, because two operating points of
    # different decks can differ by tens of uV within the solver's tolerance.
    drift = []
    for point in SETTLING_TEMPERATURES:
        tag = tag_of(point)
        names = [f"vs_settled_{tag}"] + [f"vs_decision_{tag}_{bit}" for bit in range(model.BITS)]
        values = read_values(log, names)
        if min(values.values()) <= 0:
            raise SimulationError(f"settling: VS not found at {point:g} C")
        drift.append([values[f"vs_settled_{tag}"] - values[f"vs_decision_{tag}_{bit}"] for bit in range(model.BITS)])
    drift = np.array(drift)
    if np.any(np.abs(drift) > 2e-3):
        raise SimulationError("settling: VS at a decision is more than 2 mV from its settled level")
    return drift


# ARRAY

def array(folder, header, netlist, temperatures, step, bias):
    def levels(point, geometry):
        """Bias levels, and the plates both half a step below VCM or, as in the first bit cycles,
        TOPD at VCM and TOPS a whole step below."""
        drop = 0.83 * float(np.interp(point, temperatures, step[1.2]))
        topd, tops = (drop / 2, drop / 2) if geometry == "middle" else (0.0, drop)
        return (f"alter vpbias dc = {np.interp(point, temperatures, bias['pbias']):.6f}",
                f"alter vvcm dc = {np.interp(point, temperatures, bias['vcm']):.6f}",
                f"alter vdropd dc = {topd:.6f}", f"alter vdrops dc = {tops:.6f}")

    over = []
    for point in COMPARATOR_TEMPERATURES:
        tag = tag_of(point)
        over += [f"option temp = {point:g}", *levels(point, "middle"),
                 "alter vref ac = 1", "ac lin 1 10k 10k",
                 "let value = real(v(topd)) - real(v(tops))", f'echo "array_{tag} = $&value"',
                 "alter vref ac = 0", "alter vvs ac = 1", "ac lin 1 10k 10k",
                 "let value = (real(v(tops)) - real(v(topd))) / real(v(vs))", f'echo "alpha_{tag} = $&value"',
                 "alter vvs ac = 0"]
    leakage = []
    for point in LEAKAGE_TEMPERATURES:
        tag = tag_of(point)
        leakage += [f"option temp = {point:g}", *levels(point, "first"), "op",
                    "let value = i(vhd)", f'echo "leak_topd_{tag} = $&value"',
                    "let value = i(vhs)", f'echo "leak_tops_{tag} = $&value"']
    room = 27.0
    pbias, vcm, topd, tops = (line.split()[-1] for line in levels(room, "middle"))
    log = run_deck("array.sp", folder, {
        "HEADER": header, "NETLIST": netlist, "ROOT": ROOT, "PBIAS": pbias, "VCM": vcm, "DROPD": topd, "DROPS": tops,
        "TEMPERATURES": "\n".join(over) + "\n", "LEAKAGE": "\n".join(leakage) + "\n"})

    names = ["plate_topd_f", "plate_tops_f"] + [f"weight_{bit}" for bit in range(model.BITS)]
    names += [f"{kind}_{tag_of(point)}" for kind in ("array", "alpha") for point in COMPARATOR_TEMPERATURES]
    names += [f"leak_{plate}_{tag_of(point)}" for plate in ("topd", "tops") for point in LEAKAGE_TEMPERATURES]
    values = read_values(log, names)
    weights = np.array([values[f"weight_{bit}"] for bit in range(model.BITS)])
    scale = np.array([values[f"array_{tag_of(point)}"] for point in COMPARATOR_TEMPERATURES]) / weights.sum()
    alpha = np.array([values[f"alpha_{tag_of(point)}"] for point in COMPARATOR_TEMPERATURES])
    if np.any(weights <= 0) or weights.sum() >= 1 or np.any(np.abs(scale - 1) > 0.2):
        raise SimulationError("array: a bit weight is not between 0 and the whole plate")
    if np.any(alpha < 0.5) or np.any(alpha > 1.0):
        raise SimulationError("array: the sampling attenuation is out of range")
    leak = {plate: np.interp(temperatures, LEAKAGE_TEMPERATURES,
                             [values[f"leak_{plate}_{tag_of(point)}"] for point in LEAKAGE_TEMPERATURES])
            for plate in ("topd", "tops")}
    return {"weights": weights, "array_scale": scale, "alpha_sample": alpha,
            "plate_topd": values["plate_topd_f"], "plate_tops": values["plate_tops_f"],
            "leakage_topd": leak["topd"], "leakage_tops": leak["tops"]}


# COMPARATOR

def comparator(folder, header, netlist, temperatures, step, alpha):
    lines = []
    for point in COMPARATOR_TEMPERATURES:
        tag = tag_of(point)
        drop = alpha[COMPARATOR_TEMPERATURES.index(point)] * float(np.interp(point, temperatures, step[1.2]))
        lines += [f"option temp = {point:g}",
                  f"alter vdrop dc = {drop:.6f}",
                  "alter vdd dc = 1.2",
                  "dc vdiff -0.25m 0.25m 0.5m vdd 1.32 1.08 -0.12",
                  "let output = v(outp) - v(outn)",
                  "let common = (v(outp) + v(outn)) / 2",
                  f"wrdata preamp_{tag}.txt output common",
                  "alter vdd dc = 1.2",
                  "noise v(outp,outn) vdiff dec 20 1 10g",
                  "setplot previous",
                  f"wrdata preamp_noise_{tag}.txt onoise_spectrum inoise_spectrum",
                  "setplot const"]
    run_deck("comparator.sp", folder, {"HEADER": header, "NETLIST": netlist, "ROOT": ROOT,
                                        "POINTS": "\n".join(lines) + "\n"})
    offsets = {supply: [] for supply in SUPPLY_KEYS}
    gains = {supply: [] for supply in SUPPLY_KEYS}
    commons = {supply: [] for supply in SUPPLY_KEYS}
    noises = []
    for point in COMPARATOR_TEMPERATURES:
        tag = tag_of(point)
        rows = read_table(folder / f"preamp_{tag}.txt", ["output", "common"])
        if len(rows) != 6 or not np.allclose(rows[:, 0], [-0.25e-3, 0.25e-3] * 3):
            raise SimulationError(f"comparator: the sweep at {point:g} C is not the expected one")
        for supply, index in SUPPLY_KEYS.items():
            low, high = rows[2 * index], rows[2 * index + 1]
            gain = (high[1] - low[1]) / 0.5e-3
            if gain < 1:
                raise SimulationError(f"comparator: preamp gain {gain:.2f} at {point:g} C, {supply} V")
            gains[supply].append(gain)
            offsets[supply].append(-(high[1] + low[1]) / 2 / gain)
            commons[supply].append((high[2] + low[2]) / 2)
        spectrum = read_table(folder / f"preamp_noise_{tag}.txt", ["onoise_spectrum", "inoise_spectrum"])
        frequency = spectrum[:, 0]
        low_gain = spectrum[0, 1] / spectrum[0, 2]
        noises.append(integrate(frequency, spectrum[:, 1] ** 2) / low_gain ** 2)
    return ({supply: np.array(values) for supply, values in offsets.items()},
            {supply: np.array(values) for supply, values in gains.items()},
            np.array(noises), {supply: np.array(values) for supply, values in commons.items()})


def latch_devices(netlist):
    """Instance names of every device of dt_latch's input on INP, and the net of their drains.

    The extracted latch holds one device a finger, some with drain and source swapped, so each
    device between TAIL and one other net with its gate on INP counts."""
    text = Path(netlist).read_text()
    body = re.search(r"^\.subckt dt_latch (.*?)^\.ends", text, flags=re.M | re.S | re.I)
    if body is None:
        raise SimulationError("no dt_latch in the netlist")
    devices, drains = [], set()
    for line in body.group(1).splitlines():
        words = line.split()
        if len(words) > 5 and words[0].lower().startswith("x") and words[5] == "sg13_lv_pmos":
            ends = {words[1].lower(), words[3].lower()}
            if words[2].lower() == "inp" and "tail" in ends and len(ends) == 2:
                devices.append(words[0].lower())
                drains |= ends - {"tail"}
    if not devices:
        raise SimulationError("no input device of dt_latch on INP with its source on the tail")
    if len(drains) != 1:
        raise SimulationError(f"the input devices of dt_latch on INP drain into {sorted(drains)}")
    return devices, drains.pop()


def latch_search(low, high, steps):
    """Control lines that bisect the latch's threshold between two inputs."""
    return [f"set low = {low:.6e}",
            f"set high = {high:.6e}",
            f"repeat {steps}",
            "  let middle = ($low + $high) / 2",
            "  alter vdiff dc = $&middle",
            "  tran 0.1n 20n",
            "  let level = -1e9",
            "  meas tran level find v(dec) at=19n",
            "  if level < -1e8",
            '    echo "error: the latch transient stopped early"',
            "    quit 1",
            "  end",
            "  if level > 0.5 * $supply",
            "    set high = \"$&middle\"",
            "  else",
            "    set low = \"$&middle\"",
            "  end",
            "end",
            "let offset = ($low + $high) / 2"]


def latch(folder, header, netlist, commons):
    """Latch offset by supply and integration-phase noise at 1.2 V, over comparator temperatures.

    The offset at 1.2 V is bisected from -40 to +40 mV in ten decisions. At 1.08 and 1.32 V the
    search starts from it, within LATCH_SUPPLY_WINDOW, and reaches the same step of 78 uV, at the
    temperature ends only."""
    devices, drain = latch_devices(netlist)
    probes = [f"@n.xlatch.{device}.nsg13_lv_pmos" for device in devices]
    saved = " ".join(f"{probe}[gm] {probe}[ids]" for probe in probes)
    lines = []
    for point in COMPARATOR_TEMPERATURES:
        tag = tag_of(point)
        index = COMPARATOR_TEMPERATURES.index(point)
        lines += [f"option temp = {point:g}",
                  f"save v(dec) v(clk) v(xlatch.{drain}) {saved}"]
        for supply in LATCH_SUPPLIES:
            label = supply_tag(supply)
            lines += [f"alter vdd dc = {supply}", f"set supply = {supply}",
                      f"alter vcm dc = {commons[supply][index]:.6f}"]
            if supply == 1.2:
                lines += latch_search(-LATCH_SEARCH_SPAN, LATCH_SEARCH_SPAN, LATCH_SEARCH_STEPS)
                lines += ['set centre = "$&offset"', f'echo "latch_offset_{tag}_{label} = $&offset"']
                lines += integration_window(drain, probes, tag)
            elif point in LATCH_SUPPLY_TEMPERATURES:
                steps = LATCH_SEARCH_STEPS - int(round(math.log2(LATCH_SEARCH_SPAN / LATCH_SUPPLY_WINDOW)))
                lines += [f"let low = $centre - {LATCH_SUPPLY_WINDOW}", f"let high = $centre + {LATCH_SUPPLY_WINDOW}",
                          'set low = "$&low"', 'set high = "$&high"']
                lines += latch_search(0, 0, steps)[2:]
                lines += [f'echo "latch_offset_{tag}_{label} = $&offset"']
    log = run_deck("latch.sp", folder, {"HEADER": header, "NETLIST": netlist, "POINTS": "\n".join(lines) + "\n"})

    offsets = {supply: [] for supply in LATCH_SUPPLIES}
    shifts = {supply: [] for supply in LATCH_SUPPLIES if supply != 1.2}
    noises = []
    for point in COMPARATOR_TEMPERATURES:
        tag = tag_of(point)
        names = [f"latch_offset_{tag}_{supply_tag(1.2)}"]
        if point in LATCH_SUPPLY_TEMPERATURES:
            names += [f"latch_offset_{tag}_{supply_tag(supply)}" for supply in shifts]
        names += [f"latch_area_{tag}_{index}" for index in range(len(devices))]
        names += [f"latch_charge_{tag}_{index}" for index in range(len(devices))]
        values = read_values(log, names)
        centre = values[f"latch_offset_{tag}_{supply_tag(1.2)}"]
        if abs(centre) > 0.99 * LATCH_SEARCH_SPAN:
            raise SimulationError(f"latch: offset at the edge of the search at {point:g} C")
        offsets[1.2].append(centre)
        for supply in shifts if point in LATCH_SUPPLY_TEMPERATURES else ():
            shift = values[f"latch_offset_{tag}_{supply_tag(supply)}"] - centre
            if abs(shift) > LATCH_SUPPLY_WINDOW - LATCH_SEARCH_SPAN / 2 ** (LATCH_SEARCH_STEPS - 1):
                raise SimulationError(f"latch: offset at {supply} V at the edge of its window at {point:g} C")
            shifts[supply].append(shift)
        # Devices drawn with drain and source swapped report gm and current with the other sign.
        area = sum(abs(values[f"latch_area_{tag}_{index}"]) for index in range(len(devices)))
        charge = sum(abs(values[f"latch_charge_{tag}_{index}"]) for index in range(len(devices)))
        if area <= 0 or charge <= 0:
            raise SimulationError(f"latch: no integration at {point:g} C")
        noises.append(latch_noise(point, area, charge))

    # The shift with supply is searched at the temperature ends and taken as linear in between.
    for supply, values in shifts.items():
        offsets[supply] = offsets[1.2] + np.interp(COMPARATOR_TEMPERATURES, LATCH_SUPPLY_TEMPERATURES, values)
    return {supply: np.array(values) for supply, values in offsets.items()}, np.array(noises)


def integration_window(drain, probes, tag):
    """Control lines that integrate gm and current of every input device over the last decision."""
    lines = ["let edge = -1",
             "let window = -1",
             "meas tran edge when v(clk)=0.6 rise=1",
             f"meas tran window when v(xlatch.{drain})={LATCH_WINDOW_VOLTS} rise=1 from=10n",
             "if edge < 0 | window < edge",
             '  echo "error: no integration window in the latch transient"',
             "  quit 1",
             "end"]
    for index, probe in enumerate(probes):
        lines += [f"meas tran area integ {probe}[gm] from=$&edge to=$&window",
                  f"meas tran charge integ {probe}[ids] from=$&edge to=$&window",
                  f'echo "latch_area_{tag}_{index} = $&area"',
                  f'echo "latch_charge_{tag}_{index} = $&charge"']
    return lines


def supply_tag(supply):
    return f"{supply:.2f}".replace(".", "v")


def latch_noise(temperature, area, charge):
    """Input-referred variance of the latch's integration phase.

    The pair's drain noise, 4 kT gamma gm one-sided on each side, integrates onto the
    drain nodes with the signal current gm v_in, so the input sees 4 kT gamma / integral
    of gm dt. The reset of those nodes leaves kT/C_X on each, referred through the same
    integral, with C_X the charge that raises a node by the window voltage."""
    energy = model.BOLTZMANN * (temperature + model.KELVIN)
    integration = 4 * energy * model.LATCH_GAMMA / area
    node = charge / LATCH_WINDOW_VOLTS
    reset = 2 * energy * node / area ** 2
    return integration + reset


def simulate():
    """Every block run of one part at one corner, as a model.Part."""
    folder, header, netlist = environment()
    temperatures, step, currents, noise, bias = sensor(folder, header, netlist)
    drift = settling(folder, header, netlist)
    plates = array(folder, header, netlist, temperatures, step, bias)
    offsets, gains, preamp_noise, commons = comparator(folder, header, netlist, temperatures, step,
                                                       plates["alpha_sample"])
    latch_offsets, latch_noises = latch(folder, header, netlist, commons)
    return model.Part(
        temperatures=temperatures, step=step, unit_currents=currents[0], unit_currents_alone=currents[1],
        weights=plates["weights"], array_scale=plates["array_scale"], alpha_sample=plates["alpha_sample"],
        plate_topd=plates["plate_topd"], plate_tops=plates["plate_tops"],
        leakage_topd=plates["leakage_topd"], leakage_tops=plates["leakage_tops"],
        follower_sample=noise[0], follower_decision=noise[1],
        settling_temperatures=np.array(SETTLING_TEMPERATURES), settling=drift,
        comparator_temperatures=np.array(COMPARATOR_TEMPERATURES),
        preamp_offset=offsets, preamp_gain=gains, preamp_noise=preamp_noise,
        latch_offset=latch_offsets, latch_noise=latch_noises)
