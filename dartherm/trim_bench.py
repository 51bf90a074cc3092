import os
import re
import resource
import string
import subprocess
import sys
from pathlib import Path

import numpy as np

from dartherm import trim

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "trim.sp"
LOGIC = [ROOT / "benches" / "dt_sar_test_cosim.sv", ROOT / "rtl" / "dt_sar.sv"]

MARKER = "@@ done"
CYCLE = 500e-9
FIRST_EDGE = 100.5e-9         # middle of the first rising clock edge
END = 80e-6                   # beyond the last stop
POINTER = 0
BITS = 10

# Edges after the one that ends the normal conversion: the test sequence leaves IDLE at the next
# edge, releases the plates 8 edges later, and puts the first forced code on the DAC at the edge of
# the LSB trial, 20 edges after the conversion's end. Its decision is registered one edge later.
RELEASE_EDGES = 9
FIRST_FORCED_EDGES = 20
CONVERSION_EDGES = 13         # plate release to code_valid in a normal conversion

# The latch fires half a cycle before the registering edge. Its output is read 25 ns before that
# edge, so the next forced code is on the logic's inputs when the edge samples it.
BEFORE_EDGE = 25e-9
AFTER_EDGE = 50e-9

SAVED = ["v(dec)", "v(tested)", "v(valid)", "v(rst)", "v(xchannel.topd)", "v(xchannel.tops)"] \
    + [f"v(c{bit})" for bit in range(BITS)] + [f"v(d{bit})" for bit in range(BITS)]

# The conversion's residue is read 50 ns before code_valid, while the DAC still holds the final code.
RESIDUE_BEFORE = 50e-9


class SimulationFailed(RuntimeError):
    pass


# NGSPICE IN PIPE MODE
class Pipe:
    def __init__(self, deck, folder):
        self.log = open(folder / "ngspice.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", str(deck)], cwd=folder, text=True, bufsize=1,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.started = False

    def command(self, text):
        """Lines that one command prints, up to the marker echoed after it."""
        self.process.stdin.write(f"{text}\necho {MARKER}\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise SimulationFailed(f"ngspice ended during '{text}'")
            self.log.write(line)
            line = line.rstrip("\n")
            if line == MARKER:
                break
            lines.append(line)
        # ngspice echoes each command line after its prompt, which is no output
        output = [line for line in lines if "->" not in line]
        for line in output:
            if re.search(r"\berror\b|aborted|too small|not available", line, re.IGNORECASE):
                raise SimulationFailed(f"'{text}': {line.strip()}")
        return output

    def run_until(self, condition):
        """Run the transient until the condition holds, and return the time reached."""
        self.command("delete all")
        self.command(f"stop when {condition}")
        output = self.command("resume" if self.started else f"tran 2n {END:g}")
        self.started = True
        if not any("condition met" in line for line in output):
            raise SimulationFailed(f"the transient ended before {condition}")
        return self.values("time")[0]

    def values(self, *expressions):
        """Values of the expressions at the last time point."""
        self.command("let last = length(time) - 1")
        found = []
        for expression in expressions:
            output = self.command(f"print {expression}[last]")
            match = [line for line in output if line.startswith(f"{expression}[last] = ")]
            if len(match) != 1:
                raise SimulationFailed(f"no value of {expression}: {output}")
            found.append(float(match[0].split("=")[1]))
        return found

    def alter(self, source, value):
        self.command(f"alter {source} dc = {value:g}")

    def close(self):
        if self.process.poll() is None:
            remaining, _ = self.process.communicate("quit\n")
            self.log.write(remaining)
        self.log.close()


# CHANNEL IN TEST MODE
def edge(index):
    return FIRST_EDGE + index * CYCLE


def edge_index(time):
    return round((time - FIRST_EDGE) / CYCLE)


class Channel:
    def __init__(self, pipe, supply):
        self.pipe = pipe
        self.supply = supply
        self.code = 0
        self.end = None
        self.decisions = []
        self.residue = None
        self.plates = []

    def level(self, value, name):
        if value > 0.8 * self.supply:
            return 1
        if value < 0.2 * self.supply:
            return 0
        raise SimulationFailed(f"{name} at {value:.3f} V is neither 0 nor 1")

    def word(self, prefix, names):
        values = self.pipe.values(*[f"v({prefix}{bit})" for bit in names])
        return sum(self.level(value, f"{prefix}{bit}") << bit for bit, value in zip(names, values))

    def set_code(self, code):
        for bit in range(BITS):
            if (code ^ self.code) >> bit & 1:
                self.pipe.alter(f"vcode{bit}", self.supply * (code >> bit & 1))
        self.code = code

    def stop_at(self, time):
        reached = self.pipe.run_until(f"time > {time:.6e}")
        if not time <= reached < time + 10e-9:
            raise SimulationFailed(f"stopped at {reached:.4e} s instead of {time:.4e} s")

    def release(self):
        """Time at which the top plates are next released after a reset."""
        self.pipe.run_until(f"v(rst) > {self.supply / 2:g}")
        return self.pipe.run_until(f"v(rst) < {self.supply / 2:g}")

    def conversion(self):
        """Code of one normal conversion, after which the logic waits in test mode."""
        # the bridges start with unknown levels, so edges are looked for from 1 us on
        self.stop_at(1e-6)
        release = self.release()
        self.pipe.alter("vtest", self.supply)

        self.stop_at(edge(edge_index(release) + CONVERSION_EDGES) - RESIDUE_BEFORE)
        self.residue = self.plate_difference()
        valid = self.pipe.run_until(f"v(valid) > {self.supply / 2:g}")
        if edge_index(valid) - edge_index(release) != CONVERSION_EDGES:
            raise SimulationFailed(f"plates released at {release:.4e} s and code valid at {valid:.4e} s")
        self.end = edge_index(valid)

        self.stop_at(edge(self.end) + AFTER_EDGE)
        code = self.word("c", range(BITS))

        release = self.release()
        if edge_index(release) != self.end + RELEASE_EDGES:
            raise SimulationFailed(f"test sample released at {release:.4e} s, conversion ended at {valid:.4e} s")
        return code

    def decide(self, pointer, code):
        """Latch decision on a forced code, read before the edge that registers it."""
        if pointer != POINTER:
            raise ValueError(f"the bench holds pointer {POINTER}")
        self.set_code(code)
        registering = self.end + FIRST_FORCED_EDGES + 1 + len(self.decisions)
        self.stop_at(edge(registering) - BEFORE_EDGE)

        dac = self.word("d", range(BITS))
        if dac != ~code & (1 << BITS) - 1:
            raise SimulationFailed(f"DAC holds {dac:010b} for forced code {code}")
        decision = self.level(self.pipe.values("v(dec)")[0], "dec")
        if self.decisions:
            self.check_registered(self.decisions[-1])
        self.decisions.append(decision)
        self.plates.append((code, self.plate_difference()))
        return decision

    def plate_difference(self):
        topd, tops = self.pipe.values("v(xchannel.topd)", "v(xchannel.tops)")
        return topd - tops

    def fractional_codes(self, code, flip):
        """Fractional code of the conversion and of the test sample at its flip, in top-plate LSB.

        Each is the code on the DAC plus TOPD - TOPS over the LSB, which the forced codes give as
        the slope of TOPD - TOPS over code. The test sample's level is the mean of its readings at
        the codes on both sides of the flip."""
        codes = np.array([pair[0] for pair in self.plates], dtype=float)
        differences = np.array([pair[1] for pair in self.plates])
        if len(set(codes)) < 3 or codes.max() - codes.min() < 64:
            raise SimulationFailed("too few forced codes to give the top-plate LSB")
        lsb = -np.polyfit(codes, differences, 1)[0]
        if not 10e-6 < lsb < 200e-6:
            raise SimulationFailed(f"the forced codes give a top-plate LSB of {lsb:.3e} V")
        around = [value / lsb + level for level, value in self.plates if level in (flip, flip + 1)]
        if not around:
            raise SimulationFailed(f"no forced decision at code {flip} or {flip + 1}")
        return code + self.residue / lsb, float(np.mean(around)), lsb

    def check_registered(self, expected):
        registered = self.level(self.pipe.values("v(tested)")[0], "tested")
        if registered != expected:
            raise SimulationFailed(f"test_decision {registered} after latch decision {expected}")

    def last_registered(self):
        self.stop_at(edge(self.end + FIRST_FORCED_EDGES + len(self.decisions)) + AFTER_EDGE)
        self.check_registered(self.decisions[-1])


# BENCH
def deck(folder):
    text = string.Template(TEMPLATE.read_text()).substitute(
        ROOT=ROOT, SIGNOFF_DIR=folder,
        SIGNOFF_HEADER=os.environ["SIGNOFF_HEADER"], SIGNOFF_NETLIST=os.environ["SIGNOFF_NETLIST"])
    path = folder / "trim.sp"
    path.write_text(text)
    return path


def compile_logic(folder):
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "dt_sar_test.vvp")] + [str(path) for path in LOGIC],
                   check=True)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    compile_logic(folder)
    pipe = Pipe(deck(folder), folder)
    try:
        pipe.command("save " + " ".join(SAVED))
        channel = Channel(pipe, supply)
        code = channel.conversion()

        # noise-free transient: one decision per code on the held sample
        threshold = trim.flip_threshold(channel.decide, POINTER)
        channel.last_registered()
    finally:
        pipe.close()
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)

    point = trim.point(threshold)
    flip = int(round(threshold - 0.5))
    conversion, search, lsb = channel.fractional_codes(code, flip)
    print(f"conversion_code = {code}")
    print(f"search_trim_point_lsb = {point:g}")
    print(f"search_decisions = {len(channel.decisions)}")
    print(f"search_error_lsb = {point - code:g}")

    # FRACTIONAL CODES
    # The conversion's code plus its residue, against the test sample's level at the flip.
    print(f"conversion_fractional_code = {conversion:.3f}")
    print(f"search_fractional_code = {search:.3f}")
    print(f"search_fractional_error_lsb = {search - conversion:.3f}")
    print(f"top_plate_lsb_uv = {1e6 * lsb:.3f}")
    print(f"simulated_us = {1e6 * edge(channel.end + FIRST_FORCED_EDGES + len(channel.decisions)):.1f}")
    print(f"cpu_s = {cpu.ru_utime + cpu.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, KeyError, OSError, subprocess.CalledProcessError) as failure:
        print(f"error: {failure}", file=sys.stderr)
        sys.exit(1)
