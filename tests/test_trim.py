import math
import os

import numpy as np
import pytest

from kolsense import measure, trim

CASES = os.path.join(os.path.dirname(__file__), "cases")

# sensor of the trim cases: 0.22 mV steps at 0.25 Ohm, 0.4 % gain steps
OFFSET_STEP = 0.88e-3
GAIN_STEP = 0.004


def sensor(offset_steps, gain_error):
    def replica(current, offset_code, gain_code):
        gain = trim.TARGET_GAIN * (1 + gain_error) * (1 + (gain_code - trim.GAIN_MID) * GAIN_STEP)
        return gain * (current + (offset_steps - offset_code + trim.OFFSET_MID) * OFFSET_STEP)
    return replica


def trimmed(replica):
    low, high = trim.TRIM_CURRENTS
    moved = (trim.OFFSET_MID + trim.OFFSET_MOVE, trim.GAIN_MID + trim.GAIN_MOVE)
    mid = trim.sensed((low, replica(low, trim.OFFSET_MID, trim.GAIN_MID)),
                      (high, replica(high, trim.OFFSET_MID, trim.GAIN_MID)))
    after = trim.sensed((high, replica(high, *moved)), (low, replica(low, *moved)))
    offset_step, gain_step = trim.steps(mid, after, trim.OFFSET_MOVE, trim.GAIN_MOVE)
    return trim.codes(mid, offset_step, gain_step)


def read_case(name):
    return measure.read_wrdata(os.path.join(CASES, name), trim.TEST_VECTORS)


# codes from a sensor with known offset and gain

def test_codes_of_known_sensor():
    assert trimmed(sensor(3.2, -0.02)) == (35, 21)


def test_codes_of_opposite_sensor():
    assert trimmed(sensor(-4.7, 0.03)) == (27, 9)


def test_trim_case_file():
    at_mid, at_moved, ron = trim.trim_points(read_case("trim_mid.dat"), read_case("trim_moved.dat"))
    assert ron == pytest.approx(0.25)
    mid, moved = trim.sensed(*at_mid), trim.sensed(*at_moved)
    assert mid.gain == pytest.approx(0.98e-3)
    assert mid.offset == pytest.approx(3.2 * OFFSET_STEP)
    offset_step, gain_step = trim.steps(mid, moved, trim.OFFSET_MOVE, trim.GAIN_MOVE)
    assert offset_step * ron * 1e3 == pytest.approx(0.22)
    assert gain_step == pytest.approx(GAIN_STEP)
    assert trim.codes(mid, offset_step, gain_step) == (35, 21)


# readings in either order

def test_sensed_same_in_both_orders():
    first, second = (0.2, 0.201e-3), (0.4, 0.396e-3)
    forward, backward = trim.sensed(first, second), trim.sensed(second, first)
    assert forward.gain == pytest.approx(0.975e-3)
    assert backward.gain == pytest.approx(forward.gain)
    assert backward.offset == pytest.approx(forward.offset)
    assert forward.offset == pytest.approx(0.201e-3 / 0.975e-3 - 0.2)


def test_worst_gain_error_in_both_orders():
    points = [(0.2, 0.202e-3), (0.4, 0.397e-3)]
    assert trim.worst_gain_error_pct(points) == pytest.approx(1.0)
    assert trim.worst_gain_error_pct(points[::-1]) == pytest.approx(1.0)


# missing or garbled readings

@pytest.mark.parametrize("first, second", [
    ((0.2, None), (0.4, 0.4e-3)),
    ((0.2, math.nan), (0.4, 0.4e-3)),
    ((0.2,), (0.4, 0.4e-3)),
    ((0.2, 0.2e-3), (0.2, 0.2e-3)),
    ((0.2, 0.3e-3), (0.4, 0.2e-3)),
])
def test_bad_readings_fail(first, second):
    with pytest.raises(trim.TrimError):
        trim.sensed(first, second)


@pytest.mark.parametrize("name", ["trim_missing.dat", "trim_garbled.dat", "trim_short.dat", "no_such_file.dat"])
def test_bad_case_files_fail(name):
    with pytest.raises(measure.MeasureError):
        trim.trim_points(read_case(name), read_case("trim_moved.dat"))
    with pytest.raises(measure.MeasureError):
        trim.trim_points(read_case("trim_mid.dat"), read_case(name))


def test_settings_missing_fail(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert trim.main() == 1


# codes at the ends of their ranges

@pytest.mark.parametrize("offset_steps", [30.6, 31, 40, -32, -35])
def test_offset_code_at_end_fails(offset_steps):
    with pytest.raises(trim.TrimError, match="offset code"):
        trim.codes(trim.Sensed(trim.TARGET_GAIN, offset_steps * OFFSET_STEP), OFFSET_STEP, GAIN_STEP)


@pytest.mark.parametrize("units", [15, 20, -16, -20])
def test_gain_code_at_end_fails(units):
    with pytest.raises(trim.TrimError, match="gain code"):
        trim.codes(trim.Sensed(trim.TARGET_GAIN / (1 + units * GAIN_STEP), 0.0), OFFSET_STEP, GAIN_STEP)


def test_codes_next_to_ends_pass():
    assert trim.codes(trim.Sensed(trim.TARGET_GAIN / (1 + 14 * GAIN_STEP), 30.4 * OFFSET_STEP),
                      OFFSET_STEP, GAIN_STEP) == (62, 30)
    assert trim.codes(trim.Sensed(trim.TARGET_GAIN / (1 - 15 * GAIN_STEP), -31 * OFFSET_STEP),
                      OFFSET_STEP, GAIN_STEP) == (1, 1)


# measured steps against the design's

@pytest.mark.parametrize("offset_mv, gain_pct", [(0.1, 0.4), (0.6, 0.4), (0.25, 0.9), (0.25, 0.15), (0.25, -0.4)])
def test_steps_off_the_design_fail(offset_mv, gain_pct):
    with pytest.raises(trim.TrimError):
        trim.check_steps(offset_mv, gain_pct)


def test_steps_near_the_design_pass():
    trim.check_steps(0.22, 0.46)
    trim.check_steps(-0.22, 0.4)


# gain error and recovery

def test_gain_error_known():
    assert trim.gain_error_pct(0.2, 0.204e-3) == pytest.approx(2.0)
    assert trim.gain_error_pct(0.4, 0.392e-3) == pytest.approx(2.0)


def valley(replica_from):
    """A switch current rising from -50 mA and a replica that follows it from replica_from."""
    time = np.linspace(0, 500e-9, 1001)
    current = -0.05 + 0.4e6 * time
    return time, current, np.where(time > replica_from, current * trim.TARGET_GAIN, 0.0)


def test_recovery_known():
    time, current, replica = valley(300e-9)
    recovery, recovered = trim.recovery_ns(time, current, replica, 450e-9)
    assert recovery == pytest.approx(175, abs=1)
    assert recovered
    assert trim.recovery_ns(time, current, current * trim.TARGET_GAIN, 450e-9) == (0.0, True)


def test_recovery_too_late():
    time, current, replica = valley(460e-9)
    recovery, recovered = trim.recovery_ns(time, current, replica, 450e-9)
    assert recovery == pytest.approx(325, abs=1)
    assert not recovered


def test_recovery_needs_zero_crossing():
    time = np.linspace(0, 500e-9, 1001)
    with pytest.raises(measure.MeasureError):
        trim.recovery_ns(time, 0.01 + 0.4e6 * time, 0 * time, 450e-9)


# simulator output

def test_failures_found_in_output():
    lines = [
        "ngspice 12 -> wrdata /run/error_case/trim.dat i(vml)\n",
        "Note: Dynamic gmin stepping completed\n",
        'doAnalyses: TRAN:  Timestep too small; time = 1e-06, timestep = 1.25e-21: trouble with node "lx"\n',
        "Warning: source stepping failed\n",
    ]
    assert trim.failures(lines) == [lines[2].strip(), lines[3].strip()]
    assert trim.failures(lines[:2]) == []


# one code at a time from the estimate

def walker(replica, gain_code=trim.GAIN_MID, offset_code=None):
    """Reader of the trim cases' sensor along one code, the other held."""
    low, high = trim.TRIM_CURRENTS

    def read(code):
        codes = (code, gain_code) if offset_code is None else (offset_code, code)
        return trim.sensed((low, replica(low, *codes)), (high, replica(high, *codes)))
    return read


def offset_residual(reading):
    return trim.offset_residual(reading, OFFSET_STEP)


def gain_residual(reading):
    return trim.gain_residual(reading, GAIN_STEP)


@pytest.mark.parametrize("start, moved", [(33, 2), (37, 2), (35, 0), (34, 1)])
def test_offset_walk_from_either_side(start, moved):
    read = walker(sensor(3.2, 0.0))
    first = read(start)
    code, reading, (probe_code, probe), count = trim.descend(read, start, first, offset_residual, 63)
    assert (code, count) == (35, moved)
    assert offset_residual(reading) == pytest.approx(0.2)
    assert probe_code == start + (1 if start < 35.2 else -1)
    single, _ = trim.steps(first, probe, probe_code - start, 1)
    assert single == pytest.approx(OFFSET_STEP)


@pytest.mark.parametrize("start", [19, 23])
def test_gain_walk_from_either_side(start):
    read = walker(sensor(0.0, -0.02), offset_code=trim.OFFSET_MID)
    first = read(start)
    code, reading, (probe_code, probe), count = trim.descend(read, start, first, gain_residual, 31)
    assert (code, count) == (21, 2)
    assert reading.gain == pytest.approx(trim.TARGET_GAIN * 0.98 * 1.02)
    _, single = trim.steps(first, probe, 1, probe_code - start)
    assert single == pytest.approx(GAIN_STEP / (1 + (start - trim.GAIN_MID) * GAIN_STEP))


def test_walk_stops_after_its_limit():
    read = walker(sensor(3.2, 0.0))
    code, _, _, count = trim.descend(read, 28, read(28), offset_residual, 63)
    assert (code, count) == (28 + trim.MAX_WALK, trim.MAX_WALK)


def test_walk_never_takes_an_end_code():
    read = walker(sensor(31.4, 0.0))
    code, _, _, count = trim.descend(read, 61, read(61), offset_residual, 63)
    assert (code, count) == (62, 1)


def test_walk_with_garbled_reading_fails():
    read = walker(sensor(3.2, 0.0))

    def garbled(code):
        return trim.sensed((0.2, math.nan), (0.4, 0.4e-3))
    with pytest.raises(trim.TrimError):
        trim.descend(garbled, 33, read(33), offset_residual, 63)


# TEST reading against the switching reading

def test_gain_shift_known():
    tested = [(0.2, 0.2e-3), (0.4, 0.4e-3)]
    used = [(0.2, 0.2006e-3), (0.4, 0.3996e-3)]
    assert trim.gain_shift_pct(tested, used) == pytest.approx(0.3)
    assert trim.gain_shift_pct(used, tested) == pytest.approx(-0.3)


def test_gain_shift_worst_in_both_orders():
    tested = [(0.2, 0.2e-3), (0.4, 0.4e-3)]
    used = [(0.2, 0.2006e-3), (0.4, 0.398e-3)]
    assert trim.gain_shift_pct(tested, used) == pytest.approx(-0.5)
    assert trim.gain_shift_pct(tested[::-1], used[::-1]) == pytest.approx(-0.5)


@pytest.mark.parametrize("tested, used", [
    ([(0.2, 0.2e-3)], [(0.2, 0.2e-3), (0.4, 0.4e-3)]),
    ([], []),
    ([(0.2, math.nan), (0.4, 0.4e-3)], [(0.2, 0.2e-3), (0.4, 0.4e-3)]),
    ([(0.2, 0.2e-3), (0.4, 0.4e-3)], [(0.0, 0.2e-3), (0.4, 0.4e-3)]),
    ([(0.2, 0.2e-3), (0.4, None)], [(0.2, 0.2e-3), (0.4, 0.4e-3)]),
])
def test_gain_shift_bad_readings_fail(tested, used):
    with pytest.raises(trim.TrimError):
        trim.gain_shift_pct(tested, used)
