import os

import numpy as np
import pytest

from kolsense import measure, post

CASES = os.path.join(os.path.dirname(__file__), "cases")
PERIOD = 1e-6


def clock(time, delay=0.1e-6):
    phase = ((time - delay) % PERIOD) / PERIOD
    return np.where(phase < 0.5, 1.2, 0.0)


def grid(cycles, points=2000):
    return np.linspace(0, cycles * PERIOD, cycles * points + 1)


def cycles_of(time, count=10):
    edges = measure.rising_edges(time, clock(time), 0.6)
    return measure.last_cycles(edges, count)


# edges and cycles

def test_rising_edges_only_up():
    time = grid(5)
    edges = measure.rising_edges(time, clock(time), 0.6)
    assert np.allclose(edges, 0.1e-6 + PERIOD * np.arange(5), atol=1e-9)


def test_last_cycles_needs_enough_edges():
    with pytest.raises(measure.MeasureError):
        measure.last_cycles(np.array([1e-6, 2e-6]), 10)


# deviation, drift, peaks

def test_deviation_known_ripple():
    time = grid(15)
    vout = 3.3 + 0.066 * np.sin(2 * np.pi * time / PERIOD)
    assert measure.deviation_pct(time, vout, cycles_of(time), 3.3) == pytest.approx(2.0, rel=1e-3)


def test_deviation_low_and_high_both_seen():
    time = grid(15)
    low = 3.3 - 0.099 * (np.abs(time - 10.5e-6) < 0.1e-6)
    high = 3.3 + 0.099 * (np.abs(time - 10.5e-6) < 0.1e-6)
    for vout in (low, high):
        assert measure.deviation_pct(time, vout, cycles_of(time), 3.3) == pytest.approx(3.0, rel=1e-3)


def test_drift_sign_and_size():
    time = grid(15)
    ripple = 0.02 * np.sin(2 * np.pi * time / PERIOD)
    cycles = cycles_of(time)
    rising = 3.3 + 300.0 * time + ripple
    assert measure.drift(time, rising, cycles) == pytest.approx(3e-3, rel=0.02)
    assert measure.drift(time, 6.6 - rising, cycles) == pytest.approx(-3e-3, rel=0.02)


def test_peak_jitter_worst_step_in_either_order():
    time = grid(15)
    cycles = cycles_of(time)
    for peaks in ([0.30] * 9 + [0.33], [0.33] + [0.30] * 9):
        current = np.zeros_like(time)
        for (start, end), peak in zip(cycles, peaks):
            middle = (start + end) / 2
            current += peak * np.clip(2 - 2 * np.abs(time - middle) / 0.3e-6, 0, 1)
        expected = 100 * 0.03 / np.mean(peaks)
        assert measure.peak_jitter_pct(time, current, cycles) == pytest.approx(expected, rel=1e-3)


def test_peak_jitter_steady_is_zero():
    time = grid(15)
    current = 0.3 + 0.1 * np.sin(2 * np.pi * (time - 0.1e-6) / PERIOD)
    assert measure.peak_jitter_pct(time, current, cycles_of(time)) == pytest.approx(0, abs=1e-3)


# duty

def gate(time, duties, delay=0.1e-6):
    """A 0 to 3.3 V gate with 2 ns edges that rises at each clock edge and stays high for the cycle's duty."""
    start = np.floor((time - delay) / PERIOD)
    index = np.clip(start.astype(int), 0, len(duties) - 1)
    phase = time - delay - start * PERIOD
    high = np.array(duties)[index] * PERIOD
    level = np.clip(phase / 2e-9, 0, 1) * np.clip((high - phase) / 2e-9 + 0.5, 0, 1)
    return np.where(time < delay, 0.0, 3.3 * level)


def test_cycle_duties_known():
    time = grid(16, 20000)
    duties = [0.3] * 12 + [0.8] * 3
    found = measure.cycle_duties(time, gate(time, duties), 1.65, cycles_of(time))
    assert found == pytest.approx(duties[-10:], abs=2e-3)


def test_cycle_duties_not_inverted():
    time = grid(16, 20000)
    found = measure.cycle_duties(time, 3.3 - gate(time, [0.3] * 15), 1.65, cycles_of(time))
    assert found == pytest.approx([0.7] * 10, abs=2e-3)


def test_cycle_duties_worst_in_either_order():
    time = grid(16, 20000)
    for duties in ([0.4] * 14 + [0.9], [0.4] * 5 + [0.9] + [0.4] * 9):
        assert measure.cycle_duties(time, gate(time, duties), 1.65, cycles_of(time)).max() == pytest.approx(0.9, abs=2e-3)


def test_time_above_coarse_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert measure.time_above(time, np.array([0.0, 2.0, 2.0, 0.0]), 1.0) == pytest.approx(2.0)
    assert measure.time_above(time, np.array([2.0, 0.0, 0.0, 2.0]), 1.0) == pytest.approx(1.0)


# efficiency

def test_efficiency_known_powers():
    time = grid(15)
    cycles = cycles_of(time)
    v_in = np.full_like(time, 2.0)
    i_in = 0.1 + 0.05 * np.sin(2 * np.pi * time / PERIOD)
    v_out = np.full_like(time, 3.3)
    i_out = np.full_like(time, 0.05)
    assert measure.efficiency_pct(time, v_in, i_in, v_out, i_out, cycles) == pytest.approx(82.5, rel=1e-3)


def test_efficiency_counts_stored_energy():
    # VOUT rises 3.3 to 3.31 V over the ten cycles: 4.7 uF stores 155 nJ in 10 us, 15.5 mW
    time = grid(15)
    cycles = cycles_of(time)
    start, end = cycles[0][0], cycles[-1][1]
    v_in = np.full_like(time, 2.0)
    i_in = np.full_like(time, 0.1)
    v_out = 3.3 + 0.01 * (time - start) / (end - start)
    i_out = np.full_like(time, 0.05)
    stored = 4.7e-6 * (3.31**2 - 3.3**2) / 2 / (end - start)
    load = measure.mean_over(time, v_out * i_out, start, end)
    expected = 100 * (load + stored) / 0.2
    assert measure.efficiency_pct(time, v_in, i_in, v_out, i_out, cycles, 4.7e-6) == pytest.approx(expected, rel=1e-4)
    falling = 3.31 - (v_out - 3.3)
    assert measure.efficiency_pct(time, v_in, i_in, falling, i_out, cycles, 4.7e-6) < \
        measure.efficiency_pct(time, v_in, i_in, falling, i_out, cycles) - 4


def test_efficiency_refuses_wrong_sign():
    time = grid(15)
    ones = np.ones_like(time)
    with pytest.raises(measure.MeasureError):
        measure.efficiency_pct(time, 2 * ones, -0.1 * ones, 3.3 * ones, 0.05 * ones, cycles_of(time))


# settling

def test_settle_time_exponential():
    time = np.linspace(0, 200e-6, 20001)
    vout = np.where(time < 10e-6, 1.5, 3.3 - 1.8 * np.exp(-(time - 10e-6) / 10e-6))
    expected = 10e-6 * np.log(1.8 / (0.03 * 3.3))
    assert measure.settle_time(time, vout, 10e-6, 3.3, 3, 20e-6) == pytest.approx(expected, rel=1e-3)


def test_settle_time_from_above():
    time = np.linspace(0, 200e-6, 20001)
    vout = 3.3 + 0.5 * np.exp(-time / 10e-6)
    expected = 10e-6 * np.log(0.5 / (0.03 * 3.3))
    assert measure.settle_time(time, vout, 0, 3.3, 3, 20e-6) == pytest.approx(expected, rel=1e-3)


def test_settle_time_never_or_too_late():
    time = np.linspace(0, 100e-6, 10001)
    assert measure.settle_time(time, np.full_like(time, 3.0), 0, 3.3, 3, 20e-6) is None
    late = np.where(time < 90e-6, 3.0, 3.3)
    assert measure.settle_time(time, late, 0, 3.3, 3, 20e-6) is None


# ring ratio

def step_response(time, t_step, depth, overshoot):
    after = np.clip(time - t_step, 0, None)
    shape = -depth * np.exp(-after / 5e-6) * np.cos(2 * np.pi * after / 40e-6)
    shape[time < t_step] = 0
    bump = overshoot * np.exp(-(((time - t_step - 25e-6) / 4e-6) ** 2))
    return 3.3 + shape + bump


def test_ring_ratio_known():
    time = grid(80, 400)
    t_step = 5.1e-6
    edges = measure.rising_edges(time, clock(time), 0.6)
    after = edges[edges >= t_step]
    cycles_after = list(zip(after[:-1], after[1:]))
    final = measure.last_cycles(edges, 10)
    flat = 3.3 - 0.1 * np.exp(-(((time - 8e-6) / 2e-6) ** 2))
    peaked = flat + 0.05 * np.exp(-(((time - 30e-6) / 3e-6) ** 2))
    assert measure.ring_ratio(time, flat, t_step, cycles_after, final) == pytest.approx(0, abs=0.01)
    assert measure.ring_ratio(time, peaked, t_step, cycles_after, final) == pytest.approx(0.5, rel=0.05)


def test_ring_ratio_needs_undershoot():
    time = grid(40, 400)
    edges = measure.rising_edges(time, clock(time), 0.6)
    cycles = list(zip(edges[:-1], edges[1:]))
    with pytest.raises(measure.MeasureError):
        measure.ring_ratio(time, np.full_like(time, 3.3), 0, cycles, cycles[-10:])


# input files

@pytest.mark.parametrize("name", ["garbled.dat", "missing_column.dat", "nan_value.dat", "absent.dat"])
def test_bad_files_fail(name):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(os.path.join(CASES, name), ["clk", "vo"])


def test_post_fails_on_empty_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "steady"]) == 1
    assert "error" in capsys.readouterr().err


def test_post_refuses_nan():
    with pytest.raises(measure.MeasureError):
        post.format_figures({"x": float("nan")})


def test_post_steady_end_to_end(tmp_path, monkeypatch, capsys):
    time = grid(20)
    columns = {
        "clk": clock(time),
        "vo": 3.3 + 0.033 * np.sin(2 * np.pi * time / PERIOD),
        "il": 0.2 + 0.1 * np.sin(2 * np.pi * (time - 0.1e-6) / PERIOD),
        "vi": np.full_like(time, 2.0),
        "ii": np.full_like(time, 0.1),
        "io": np.full_like(time, 0.05),
    }
    table = np.column_stack([time, *columns.values()])
    header = " ".join(["time", *columns])
    np.savetxt(tmp_path / "steady.dat", table, header=header, comments="")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "steady"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["vout_err_pct"]) == pytest.approx(1.0, rel=1e-3)
    assert float(printed["efficiency_pct"]) == pytest.approx(82.5, rel=1e-3)
    assert float(printed["il_peak_a"]) == pytest.approx(0.3, rel=1e-3)


def write_steady_edge(folder, vout, columns=("clk", "vo", "il", "vc"), cycles=20):
    time = grid(cycles)
    waves = {
        "clk": clock(time),
        "vo": vout(time) + 0.01 * np.sin(2 * np.pi * time / PERIOD),
        "il": 0.01 + 0.09 * np.sin(2 * np.pi * (time - 0.1e-6) / PERIOD),
        "vc": np.full_like(time, 0.011),
    }
    table = np.column_stack([time, *(waves[name] for name in columns)])
    np.savetxt(folder / "steady.dat", table, header=" ".join(["time", *columns]), comments="")


def falling(time):
    # 3.399 V falling at 5 mV/us for 10 us, then held at 3.349 V
    return 3.399 - 5e3 * np.minimum(time, 10e-6)


def rising(time):
    return 3.399 + 1e2 * time


@pytest.mark.parametrize("vout, return_mv, end_pct", [(falling, 37.0, 1.485), (rising, -1.4, 3.050)])
def test_post_steady_edge_return_and_sign(tmp_path, monkeypatch, capsys, vout, return_mv, end_pct):
    # The first five whole cycles centre on 2.6 us and the last five on 16.6 us: 3.386 V against
    # 3.349 V falling, and 14 us apart at 0.1 mV/us rising.
    write_steady_edge(tmp_path, vout)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "steady_edge"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["vout_return_mv"]) == pytest.approx(return_mv, rel=2e-2)
    assert float(printed["vout_end_pct"]) == pytest.approx(end_pct, rel=2e-3)
    assert float(printed["vc_end_v"]) == pytest.approx(0.011, rel=1e-3)
    assert float(printed["il_peak_a"]) == pytest.approx(0.1, rel=1e-3)


@pytest.mark.parametrize("columns, cycles, message", [(("clk", "vo", "il"), 20, "missing columns"),
                                                      (("clk", "vo", "il", "vc"), 10, "whole cycles")])
def test_post_steady_edge_refuses(tmp_path, monkeypatch, capsys, columns, cycles, message):
    write_steady_edge(tmp_path, falling, columns=columns, cycles=cycles)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "steady_edge"]) == 1
    assert message in capsys.readouterr().err


# load steps

def load_profile(time):
    return np.interp(time, [0, 0.5e-6, 10e-6, 10.1e-6, 45e-6, 45.1e-6, 70e-6, 70.1e-6],
                     [0, 0.01, 0.01, 0.1, 0.1, 0.08, 0.08, 0.1])


def test_step_events_levels_and_order():
    time = grid(100, 200)
    events = [event for event in measure.step_events(time, load_profile(time), 1e4) if event[0] > 1e-6]
    assert len(events) == 3
    assert [round(event[0] * 1e6) for event in events] == [10, 45, 70]
    assert events[0][3] > events[0][2] and events[1][3] < events[1][2]


def test_post_load_step_two_ratios(tmp_path, monkeypatch, capsys):
    time = grid(100, 200)
    vout = (3.3 - 0.1 * np.exp(-(((time - 14e-6) / 2e-6) ** 2))
            + 0.025 * np.exp(-(((time - 25e-6) / 3e-6) ** 2))
            - 0.02 * np.exp(-(((time - 74e-6) / 2e-6) ** 2))
            + 0.01 * np.exp(-(((time - 82e-6) / 2e-6) ** 2)))
    table = np.column_stack([time, clock(time), vout, load_profile(time)])
    np.savetxt(tmp_path / "load_step.dat", table, header="time clk vo io", comments="")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "load_step"]) == 0
    ratios = [float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()]
    assert ratios == pytest.approx([0.25, 0.5], rel=0.1)


def test_post_load_step_needs_two_steps(tmp_path, monkeypatch):
    time = grid(60, 200)
    load = np.interp(time, [0, 0.5e-6, 10e-6, 10.1e-6], [0, 0.01, 0.01, 0.1])
    table = np.column_stack([time, clock(time), np.full_like(time, 3.3), load])
    np.savetxt(tmp_path / "load_step.dat", table, header="time clk vo io", comments="")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["post", "load_step"]) == 1


# start-up

def startup_columns(time, duties):
    vddc = np.interp(time, [0, 20e-6, 30e-6], [1.6, 1.6, 3.3])
    return {
        "clk": clock(time),
        "en": np.where(time > 2e-6, 1.2, 0.0),
        "vo": np.interp(time, [0, 2e-6, 40e-6], [1.15, 1.15, 3.3]),
        "vddc": vddc,
        "il": np.interp(time, [0, 10e-6, 30e-6, 80e-6], [0, 0.45, 0.1, 0.05]),
        "gn": vddc * gate(time, duties) / 3.3,
    }


def run_startup(tmp_path, monkeypatch, capsys, columns):
    table = np.column_stack([grid(80, 4000), *columns.values()])
    np.savetxt(tmp_path / "startup.dat", table, header=" ".join(["time", *columns]), comments="")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status = post.main(["post", "startup"])
    return status, dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


@pytest.mark.parametrize("duties", [[0.3] * 3 + [0.8] + [0.3] * 76, [0.3] * 78 + [0.8] + [0.3]])
def test_post_startup_figures(tmp_path, monkeypatch, capsys, duties):
    status, printed = run_startup(tmp_path, monkeypatch, capsys, startup_columns(grid(80, 4000), duties))
    assert status == 0
    assert float(printed["duty_max"]) == pytest.approx(0.8, abs=5e-3)
    assert float(printed["il_peak_a"]) == pytest.approx(0.45, rel=1e-3)
    assert float(printed["vddc_min_v"]) == pytest.approx(1.6, rel=1e-3)
    assert float(printed["settle_us"]) == pytest.approx(36.25, abs=0.05)
    assert float(printed["settled"]) == 1


def test_post_startup_needs_gate(tmp_path, monkeypatch, capsys):
    columns = startup_columns(grid(80, 4000), [0.3] * 80)
    del columns["gn"]
    status, printed = run_startup(tmp_path, monkeypatch, capsys, columns)
    assert status == 1


# controller bias

def write_bias(folder, codes, static_ua, gate_on=True, columns=("clk", "gn", "iddc", "isns")):
    # the gate is high for the first 40 % of each cycle; the replica reads 200 uA there, and the
    # keep-alive sink 11 uA in the off-time
    time = grid(15)
    phase = ((time - 0.1e-6) % PERIOD) / PERIOD
    on = (phase < 0.4) & gate_on
    isns = np.where(on, 200e-6, 11e-6)
    waves = {"clk": clock(time), "gn": np.where(on, 3.3, 0.0), "iddc": static_ua * 1e-6 + 2 * isns, "isns": isns}
    table = np.column_stack([time, *(waves[name] for name in columns)])
    np.savetxt(folder / f"bias_current_{codes}.dat", table, header=" ".join(["time", *columns]), comments="")


def run_bias(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = post.main(["post", "bias_current"])
    captured = capsys.readouterr()
    return status, dict(line.split(" = ") for line in captured.out.splitlines()), captured.err


@pytest.mark.parametrize("mid, low", [(278, 286), (286, 278)])
def test_post_bias_current_keeps_offtime_and_takes_larger(tmp_path, monkeypatch, capsys, mid, low):
    # 278 uA static plus the keep-alive twice over 60 % of the period: 291.2 uA. Taking the replica
    # out over the whole period would read 278, out in the off-time 438, and once only 371.2.
    write_bias(tmp_path, "32_16", mid)
    write_bias(tmp_path, "31_15", low)
    status, printed, _ = run_bias(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert float(printed["supply_32_16_ua"]) == pytest.approx(mid + 13.2, abs=0.3)
    assert float(printed["supply_31_15_ua"]) == pytest.approx(low + 13.2, abs=0.3)
    assert float(printed["supply_ua"]) == pytest.approx(299.2, abs=0.3)
    assert float(printed["isns_off_32_16_ua"]) == pytest.approx(11, abs=0.1)


@pytest.mark.parametrize("missing, message", [("gn", "missing columns"), ("31_15", "cannot read"),
                                              ("switching", "does not switch")])
def test_post_bias_current_refuses(tmp_path, monkeypatch, capsys, missing, message):
    write_bias(tmp_path, "32_16", 278, gate_on=missing != "switching")
    if missing == "gn":
        write_bias(tmp_path, "31_15", 278, columns=("clk", "iddc", "isns"))
    elif missing != "31_15":
        write_bias(tmp_path, "31_15", 278)
    status, _, error = run_bias(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert message in error
