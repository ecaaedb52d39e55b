"""Sense-core trim on one die, then its gain error after trim."""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass

import numpy as np

from kolsense import measure

# trim codes and the design's step sizes
OFFSET_BITS = 6
GAIN_BITS = 5
OFFSET_MID = 32
GAIN_MID = 16
OFFSET_STEP_MV = 0.25
GAIN_STEP_PCT = 0.4
TARGET_GAIN = 1e-3

# The step sizes are measured on the die, so the design's values above only bound them.
STEP_TOLERANCE = 2.0
# Moving the codes by 15 and 7 toggles the low bits, which set most trims.
OFFSET_MOVE = 15
GAIN_MOVE = 7
# A code estimated from the wide move can sit a code or two off where the bits carry.
MAX_WALK = 3

# trim conditions
TRIM_TEMP = 27
TRIM_VIN = 2.0
TRIM_CURRENTS = (0.2, 0.4)

# use conditions
VDDC = 3.3
VOUT = 3.3
CURRENTS = (0.2, 0.3, 0.4)
READ_DELAY = 150e-9
INDUCTOR = 4.7e-6
VALLEY_CURRENT = -0.05


class TrimError(ValueError):
    pass


class SimulationError(RuntimeError):
    pass


# trim equations

@dataclass
class Sensed:
    gain: float
    offset: float


def sensed(first, second):
    """Gain and input-referred offset (amperes of switch current) from two (switch, replica) readings."""
    values = [*first, *second]
    if len(values) != 4 or not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise TrimError(f"garbled readings {first} and {second}")
    (current_a, replica_a), (current_b, replica_b) = first, second
    if current_a == current_b:
        raise TrimError(f"both readings at {current_a} A")

    gain = (replica_b - replica_a) / (current_b - current_a)
    if gain <= 0:
        raise TrimError(f"sensed gain {gain:.4g} is not positive")
    offset = replica_a / gain - current_a
    return Sensed(gain, offset)


def steps(before, after, offset_move, gain_move):
    """Offset step (amperes of switch current a code, lowering the offset) and relative gain step."""
    offset_step = (before.offset - after.offset) / offset_move
    gain_step = (after.gain / before.gain - 1) / gain_move
    return offset_step, gain_step


def check_steps(offset_step_mv, gain_step_pct):
    offset_low, offset_high = OFFSET_STEP_MV / STEP_TOLERANCE, OFFSET_STEP_MV * STEP_TOLERANCE
    if not offset_low <= abs(offset_step_mv) <= offset_high:
        raise TrimError(f"offset step {offset_step_mv:.4g} mV, {offset_low:.3g} to {offset_high:.3g} expected")

    gain_low, gain_high = GAIN_STEP_PCT / STEP_TOLERANCE, GAIN_STEP_PCT * STEP_TOLERANCE
    if not gain_low <= gain_step_pct <= gain_high:
        raise TrimError(f"gain step {gain_step_pct:.4g} %, {gain_low:.3g} to {gain_high:.3g} expected")


def nearest(value):
    return math.floor(value + 0.5)


def codes(mid, offset_step, gain_step):
    """Codes that cancel the offset and bring the gain to TARGET_GAIN, from readings at the mid codes."""
    offset_code = OFFSET_MID + nearest(mid.offset / offset_step)
    gain_code = GAIN_MID + nearest((TARGET_GAIN / mid.gain - 1) / gain_step)

    # An end code may be clipped, so it trims nothing reliably.
    for name, code, bits in (("offset", offset_code, OFFSET_BITS), ("gain", gain_code, GAIN_BITS)):
        top = 2**bits - 1
        if not 0 < code < top:
            raise TrimError(f"{name} code {code} is at or beyond the end of its range (0 to {top})")
    return offset_code, gain_code


def direction(residual):
    return 1 if residual >= 0 else -1


def offset_residual(reading, offset_step):
    """Offset left at a code, in codes: a positive value wants a higher code."""
    return reading.offset / offset_step


def gain_residual(reading, gain_step):
    return (TARGET_GAIN / reading.gain - 1) / gain_step


def descend(read, code, first, residual, top):
    """Moves a code one at a time towards its residual while that makes the residual smaller.

    read(code) gives the reading at a code and first is the reading at the starting code. Returns
    the code kept and its reading, the code one further and its reading (the single-code step),
    and the number of codes moved.
    """
    step_to = direction(residual(first))
    best_code, best = code, first
    candidate_code = code + step_to
    candidate = read(candidate_code)
    neighbour = (candidate_code, candidate)
    moved = 0
    while (abs(residual(candidate)) < abs(residual(best)) and 0 < candidate_code < top
           and moved < MAX_WALK):
        best_code, best = candidate_code, candidate
        moved += 1
        if abs(residual(best)) <= 0.5 or moved == MAX_WALK:
            break
        candidate_code += step_to
        candidate = read(candidate_code)
    return best_code, best, neighbour, moved


def gain_shift_pct(tested, used):
    """Gain read in use less gain read in TEST, largest in size, from (current, replica) pairs."""
    if len(tested) != len(used) or not tested:
        raise TrimError(f"{len(tested)} TEST readings against {len(used)} in use")
    shifts = []
    for (trim_current, trim_replica), (current, replica) in zip(tested, used):
        values = (trim_current, trim_replica, current, replica)
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise TrimError(f"garbled readings {tested} and {used}")
        if trim_current <= 0 or current <= 0:
            raise TrimError(f"switch current {min(trim_current, current):.4g} A is not positive")
        shifts.append((replica / current - trim_replica / trim_current) / TARGET_GAIN * 100)
    return max(shifts, key=abs)


def gain_error_pct(current, replica):
    return abs(replica / (TARGET_GAIN * current) - 1) * 100


def worst_gain_error_pct(points):
    return max(gain_error_pct(current, replica) for current, replica in points)


# testbench

def bits(code, count):
    return [(code >> index) & 1 for index in range(count)]


def pwl(points):
    return "[ " + " ".join(f"{value:.6g}" for point in points for value in point) + " ]"


def held(value, end):
    return [(0, value), (end, value)]


CIRCUIT = """\
* The converter benches' tolerances, but with gear: trap stopped two of eight ss_cold
* samples at the first turn-on (LX falling from 4.1 V), at step limits of 1 and 0.5 ns.
.options method=gear maxord=2 reltol=1e-4 abstol=1e-12 vntol=1e-6 chgtol=1e-15 trtol=7 gmin=1e-12

* supplies and trim mode
VDDC vddc 0 {vddc}
VOUT vout 0 {vout}
VIN vin 0 {vin}
VEN en 0 {vddc}
VTEST test 0 PWL(0 0 1 0)
VAT atest 0 0.3

* switch and core timing
VON ons 0 PWL(0 0 1 0)
VGN gns 0 PWL(0 0 1 0)
VPS gps 0 PWL(0 {vout} 1 {vout})
RON ons on 50
RGN gns gn 20
CON on 0 0.5p

* trim bits
{trim_sources}

* forced switch current and the PMOS switch
IL vin lxf PWL(0 0 1 0)
VML lxf lx 0
RPS gps gp 20
XPSW lx vout gp psw

* one die
Xbias en vddc 0 ibsns 0 0 0 bias
XSW lx gn 0 lsw
XDUT lx gn 0 0 vddc on test {trim_pins} ibsns isns atest sense_core
VMS isns vs 0
XRS vs 0 0 rppd w=2u l=7.7u b=0
"""

OFFSET_PINS = [f"tos{index}" for index in range(OFFSET_BITS)]
GAIN_PINS = [f"tgn{index}" for index in range(GAIN_BITS)]


def write_deck(folder, header, netlist):
    sources = "\n".join(f"V{pin.upper()} {pin} 0 PWL(0 0 1 0)" for pin in OFFSET_PINS + GAIN_PINS)
    circuit = CIRCUIT.format(vin=TRIM_VIN, vddc=VDDC, vout=VOUT, trim_sources=sources,
                             trim_pins=" ".join(OFFSET_PINS + GAIN_PINS))
    path = os.path.join(folder, "trim.sp")
    with open(path, "w") as handle:
        handle.write(f"sense trim on one die\n.include {header}\n.include {netlist}\n{circuit}.end\n")
    return path


# A failed operating point silently becomes a transient one, which can leave the bias off, so
# the fallback counts as a failure.
FAILURE = re.compile(r"error|abort|too small|singular|no convergence|not found|cannot|stepping failed|transient op",
                     re.IGNORECASE)
PROMPT = re.compile(r"ngspice \d+ ->")


def failures(lines):
    return [line.strip() for line in lines if FAILURE.search(line) and not PROMPT.match(line)]


class Session:
    """One interactive ngspice session, so that every step sees the same mismatch draw."""

    def __init__(self, deck, folder):
        self.folder = folder
        self.log = open(os.path.join(folder, "ngspice.log"), "w")
        self.process = subprocess.Popen(
            ["stdbuf", "-oL", "ngspice", "-p", deck], cwd=folder, text=True,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.count = 0
        self.run(["set wr_singlescale", "set wr_vecnames", "set noaskquit"])

    def run(self, lines):
        self.count += 1
        marker = f"@@ {self.count} @@"
        try:
            self.process.stdin.write("\n".join([*lines, f'echo "{marker}"']) + "\n")
            self.process.stdin.flush()
        except OSError as error:
            raise SimulationError(f"ngspice is gone before step {self.count}: {error}") from error

        block = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            block.append(line)
        else:
            raise SimulationError(f"ngspice ended before step {self.count}")

        problems = failures(block)
        if problems:
            raise SimulationError(problems[0])
        return block

    def tran(self, name, stop, max_step, vectors):
        path = os.path.join(self.folder, f"{name}.dat")
        self.run([f"save {' '.join(vectors)}", f"tran {max_step / 2:.4g} {stop:.6g} 0 {max_step:.4g}",
                  f"wrdata {path} {' '.join(vectors)}"])
        return measure.read_wrdata(path, vectors)

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            self.process.wait()
        self.log.close()


def code_lines(offset_points, gain_points):
    """Alter lines for the trim bits, from (time, code) pairs of each trim."""
    lines = []
    for pins, points, count in ((OFFSET_PINS, offset_points, OFFSET_BITS), (GAIN_PINS, gain_points, GAIN_BITS)):
        for index, pin in enumerate(pins):
            levels = [(time, VDDC * bits(code, count)[index]) for time, code in points]
            lines.append(f"alter @v{pin}[pwl] = {pwl(levels)}")
    return lines


def sample(data, vector, time):
    # np.interp holds the end value, which would hide a run that ended early
    if not data["time"][0] <= time <= data["time"][-1]:
        raise measure.MeasureError(f"{vector} has no value at {time:.4g} s")
    return float(np.interp(time, data["time"], data[vector]))


def reading(data, time):
    return sample(data, "i(vml)", time), sample(data, "i(vat)", time)


# TEST timing: one transient a pair of codes, each current held for 0.5 us
SETTLE = 0.5e-6
HOLD = 0.5e-6
TRIM_TIMES = [SETTLE, SETTLE + HOLD]
TEST_VECTORS = ["i(vml)", "i(vat)", "v(lx)"]


def trim_points(mid, moved):
    """Readings at the mid codes, readings with the codes moved, and the switch resistance."""
    at_mid = [reading(mid, time) for time in TRIM_TIMES]
    at_moved = [reading(moved, time) for time in TRIM_TIMES]
    ron = sample(mid, "v(lx)", TRIM_TIMES[0]) / at_mid[0][0]
    if not ron > 0:
        raise measure.MeasureError(f"switch resistance {ron:.4g} Ohm")
    return at_mid, at_moved, ron


# Every transient starts from an operating point at its own codes. A bit that turns on
# empties its floating unit drains into the input, and code edges of 2, 20 and 200 ns inside
# a transient stopped ss_cold, tt and ff_hot samples with 'timestep too small'.
def trim_mode_run(spice, name, offset_code, gain_code, currents):
    first, end = TRIM_TIMES
    forced = [(0, currents[0]), (first, currents[0]), (first + 50e-9, currents[1]), (end, currents[1])]
    spice.run([f"alter @il[pwl] = {pwl(forced)}", *code_lines(held(offset_code, end), held(gain_code, end))])
    return spice.tran(name, end, 5e-9, TEST_VECTORS)


def trim_readings(spice):
    end = TRIM_TIMES[-1]
    spice.run([
        f"option temp={TRIM_TEMP}",
        f"alter VIN dc={TRIM_VIN}",
        f"alter @vtest[pwl] = {pwl(held(VDDC, end))}",
        f"alter @von[pwl] = {pwl(held(VDDC, end))}",
        f"alter @vgn[pwl] = {pwl(held(VDDC, end))}",
        f"alter @vps[pwl] = {pwl(held(VOUT, end))}",
    ])
    mid = trim_mode_run(spice, "trim_mid", OFFSET_MID, GAIN_MID, TRIM_CURRENTS)
    moved = trim_mode_run(spice, "trim_moved", OFFSET_MID + OFFSET_MOVE, GAIN_MID + GAIN_MOVE, TRIM_CURRENTS[::-1])
    return trim_points(mid, moved)


def check_readings(spice, offset_code, gain_code):
    """TEST readings at 27 C and at both trim currents with the codes applied."""
    data = trim_mode_run(spice, "check", offset_code, gain_code, TRIM_CURRENTS)
    return [reading(data, time) for time in TRIM_TIMES]


EDGE_STEP = 1e-9


def cycle_lines(starts, end):
    """Gate, ON and PMOS-switch sources for on-times of 447 ns from each start."""
    gate, on, pmos = [(0, 0)], [(0, 0)], [(0, 0)]
    for start in starts:
        gate += [(start, 0), (start + 3e-9, VDDC), (start + 450e-9, VDDC), (start + 453e-9, 0)]
        on += [(start - 5e-9, 0), (start - 3e-9, VDDC), (start + 445e-9, VDDC), (start + 447e-9, 0)]
        pmos += [(start - 10e-9, 0), (start - 9e-9, VOUT), (start + 461e-9, VOUT), (start + 462e-9, 0)]
    gate.append((end, 0))
    on.append((end, 0))
    pmos.append((end, pmos[-1][1]))
    return [f"alter @vgn[pwl] = {pwl(gate)}", f"alter @von[pwl] = {pwl(on)}", f"alter @vps[pwl] = {pwl(pmos)}"]


def use_conditions(temp, vin, end):
    return [f"option temp={temp}", f"alter VIN dc={vin}", f"alter @vtest[pwl] = {pwl(held(0, end))}"]


def switching_readings(spice, temp, vin):
    """Replica 150 ns after turn-on in the second of two cycles at each current."""
    first = SETTLE + 0.5e-6
    starts = [first + index * 1e-6 for index in range(2 * len(CURRENTS))]
    end = starts[-1] + 0.5e-6
    forced = [(0, CURRENTS[0])]
    for index, current in enumerate(CURRENTS[1:], 1):
        change = starts[2 * index] - 0.3e-6
        forced += [(change, CURRENTS[index - 1]), (change + 50e-9, current)]
    forced.append((end, CURRENTS[-1]))

    spice.run([*use_conditions(temp, vin, end), *cycle_lines(starts, end), f"alter @il[pwl] = {pwl(forced)}"])
    data = spice.tran("switching", end, EDGE_STEP, ["i(vml)", "i(vms)"])
    readings = []
    for index in range(len(CURRENTS)):
        time = starts[2 * index + 1] + 1.5e-9 + READ_DELAY
        readings.append((sample(data, "i(vml)", time), sample(data, "i(vms)", time)))
    return readings


def valley_recovery_ns(spice, temp, vin):
    """Recovery of the replica after a current that starts negative crosses zero, in the first on-time."""
    start = SETTLE + 0.5e-6
    end = start + 0.5e-6
    slope = vin / INDUCTOR
    forced = [(0, VALLEY_CURRENT), (start, VALLEY_CURRENT), (start + 450e-9, VALLEY_CURRENT + slope * 450e-9),
              (end, VALLEY_CURRENT + slope * 450e-9)]
    spice.run([*use_conditions(temp, vin, end), *cycle_lines([start], end), f"alter @il[pwl] = {pwl(forced)}"])
    data = spice.tran("valley", end, EDGE_STEP, ["i(vml)", "i(vms)"])
    return recovery_ns(data["time"], data["i(vml)"], data["i(vms)"], start + 435e-9)


def recovery_ns(time, current, replica, until):
    """Time from the zero crossing of the current until the replica stays within 5 % or 5 mA of it.

    A replica still outside that band at `until` has not recovered, and the second value is then False.
    """
    crossings = measure.rising_edges(time, current, 0.0)
    if len(crossings) != 1:
        raise measure.MeasureError(f"{len(crossings)} zero crossings of the switch current, one expected")
    zero = crossings[0]
    window = (time > zero) & (time < until)
    if window.sum() < 2:
        raise measure.MeasureError("no samples between the zero crossing and the end of the on-time")
    band = np.maximum(0.05 * np.abs(current), 5e-3)
    missed = (np.abs(replica / TARGET_GAIN - current) > band) & window
    if not missed.any():
        return 0.0, True
    return (time[missed].max() - zero) * 1e9, not missed[window][-1]


def run(folder, header, netlist, temp, vin):
    figures = {}
    spice = Session(write_deck(folder, header, netlist), folder)
    try:
        at_mid, at_moved, ron = trim_readings(spice)
        mid = sensed(*at_mid)
        moved = sensed(*at_moved)
        offset_step, gain_step = steps(mid, moved, OFFSET_MOVE, GAIN_MOVE)
        figures["offset_mv"] = mid.offset * ron * 1e3
        figures["offset_step_mv"] = offset_step * ron * 1e3
        figures["gain_step_pct"] = gain_step * 100
        figures["gain_mid_pct"] = (mid.gain / TARGET_GAIN - 1) * 100
        check_steps(figures["offset_step_mv"], figures["gain_step_pct"])
        offset_code, gain_code = codes(mid, offset_step, gain_step)
        figures["offset_estimate"] = offset_code
        figures["gain_estimate"] = gain_code

        # one code at a time from the estimate
        readings = {}

        def read(offset, gain):
            if (offset, gain) not in readings:
                readings[offset, gain] = check_readings(spice, offset, gain)
            return sensed(*readings[offset, gain])

        start = read(offset_code, gain_code)
        estimate = offset_code
        offset_code, at_offset, (probe_code, probe), moved = descend(
            lambda code: read(code, gain_code), offset_code, start,
            lambda reading: offset_residual(reading, offset_step), 2**OFFSET_BITS - 1)
        single, _ = steps(start, probe, probe_code - estimate, 1)
        figures["offset_step_single_mv"] = single * ron * 1e3
        figures["offset_walk"] = moved

        estimate = gain_code
        gain_code, _, (probe_code, probe), moved = descend(
            lambda code: read(offset_code, code), gain_code, at_offset,
            lambda reading: gain_residual(reading, gain_step), 2**GAIN_BITS - 1)
        _, single = steps(at_offset, probe, 1, probe_code - estimate)
        figures["gain_step_single_pct"] = single * 100
        figures["gain_walk"] = moved
        check_steps(figures["offset_step_single_mv"], figures["gain_step_single_pct"])
        figures["offset_code"] = offset_code
        figures["gain_code"] = gain_code

        # The codes last applied are those of the last probe, so the kept codes go in again.
        checked = check_readings(spice, offset_code, gain_code)
        figures["trim_gain_error_pct"] = worst_gain_error_pct(checked)

        # TEST against switching at the trim conditions, then in use at the corner
        at_trim = switching_readings(spice, TRIM_TEMP, TRIM_VIN)
        figures["test_to_switching_pct"] = gain_shift_pct(checked, [at_trim[0], at_trim[-1]])

        switching = switching_readings(spice, temp, vin)
        for (current, replica), nominal in zip(switching, CURRENTS):
            figures[f"gain_error_{round(nominal * 1000)}ma_pct"] = gain_error_pct(current, replica)
        figures["gain_error_pct"] = worst_gain_error_pct(switching)
        figures["trim_to_use_pct"] = gain_shift_pct(checked, [switching[0], switching[-1]])

        recovery, recovered = valley_recovery_ns(spice, temp, vin)
        figures["recover_ns"] = recovery
        figures["recovered"] = int(recovered)
    finally:
        spice.close()
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
    return figures


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        temp = float(os.environ["SIGNOFF_TEMP"])
        vin = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"trim: missing or bad setting {error}", file=sys.stderr)
        return 1
    try:
        run(folder, header, netlist, temp, vin)
    except (TrimError, SimulationError, measure.MeasureError) as error:
        print(f"trim failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
